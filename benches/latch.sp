* match latch: capture after the cut-off, hold through precharge, energy per search

.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

VSUPPLY VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* searches every 5 ns from 5 ns with results miss, match, match, miss, miss, match
* PRE_N high 0.1 to 2.0 ns into the cycle, CUT low 1.5 to 2.8 ns, so CUT stays low after the precharge starts
* MISS of a miss rises before the cut-off and falls at 2.5 ns, inside the CUT low time
VPRE pre_src 0 PULSE(0 {vdd} 5.1n 50p 50p 1.9n 5n)
VCUT cut_src 0 PULSE({vdd} 0 6.5n 50p 50p 1.3n 5n)
VMISS miss_src 0 PWL(0 0 6.0n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0 21.0n 0 21.05n {vdd} 22.5n {vdd} 22.55n 0
+ 26.0n 0 26.05n {vdd} 27.5n {vdd} 27.55n 0)

XBPRE pre_src PRE_N VDDB 0 source_buffer
XBCUT cut_src CUT VDDB 0 source_buffer
XBMISS miss_src MISS VDDB 0 source_buffer

X1 MISS CUT PRE_N MATCH VDD 0 match_latch

* MATCH pin load
CPIN MATCH 0 20f

.control
set num_threads=1
save v(VDD) v(MATCH) v(MISS) v(CUT) v(PRE_N) i(VSUPPLY)
tran 10p 36n uic
let supply = v(VDD)[2]
let vh = supply / 2
let errors = 0

* MATCH sampled just before each next search
let want = vector(6)
let want[0] = 0
let want[1] = 1
let want[2] = 1
let want[3] = 0
let want[4] = 0
let want[5] = 1
let k = 0
while k < 6
  let ts = 9.9n + 5n * k
  meas tran m find v(MATCH) at=$&ts
  let got = m gt vh
  if got ne want[k]
    let errors = errors + 1
  end
  let k = k + 1
end

* CUT to MATCH for a miss after a match and for a match after a miss
let miss_s = -1
let match_s = -1
meas tran miss_s trig v(CUT) val=$&vh fall=1 td=21n targ v(MATCH) val=$&vh fall=1 td=21n
meas tran match_s trig v(CUT) val=$&vh fall=1 td=11n targ v(MATCH) val=$&vh rise=1 td=11n
if miss_s lt 0 or match_s lt 0
  let errors = errors + 1
end
let miss_ps = 1e12 * miss_s
let match_ps = 1e12 * match_s

* the latch and its pin load, per search of six
meas tran q integ i(VSUPPLY) from=5n to=35n
let search_fj = -1e15 * q * supply / 6

echo "latch.miss_ps = $&miss_ps"
echo "latch.match_ps = $&match_ps"
echo "latch.search_fj = $&search_fj"
echo "latch.errors = $&errors"
.endc
.end
