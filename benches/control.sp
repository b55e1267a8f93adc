* timing_control phases over idle, write, search, read, backstop search and double-operation cycles

.subckt bench_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt bench_drv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt bench_nand a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

* replica path stand-in: SE through a loaded inverter chain, gated by the bench
.subckt replica_standin se en done sed vdd vss
XI0 se r1 vdd vss bench_inv
C0 r1 vss 12f
XI1 r1 r2 vdd vss bench_inv
C1 r2 vss 12f
XI2 r2 r3 vdd vss bench_inv
C2 r3 vss 12f
XI3 r3 r4 vdd vss bench_inv
C3 r4 vss 12f
XI4 r4 r5 vdd vss bench_inv
C4 r5 vss 12f
XI5 r5 r6 vdd vss bench_inv
C5 r6 vss 12f
XG1 r6 en g1 vdd vss bench_nand
XG2 g1 g1b vdd vss bench_inv
XG3 g1b se g2 vdd vss bench_nand
XG4 g2 done vdd vss bench_drv
XG5 r2 sedb vdd vss bench_inv
XG6 sedb sed vdd vss bench_inv
.ends

* MISS stand-in: high while SE (delayed) and the bench enable, or the bench hold pulse
.subckt miss_standin sed en hold_b miss vdd vss
XG1 sed en g1 vdd vss bench_nand
XG2 g1 hold_b miss vdd vss bench_nand
.ends

VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VSS VSS 0 0

* clock and operations, 1 kOhm source, 50 ps edges
VCLK clk_src 0 PULSE(0 {vdd} 5n 50p 50p 2.45n 5n)
RCLK clk_src CLK 1k
VSRCH srch_src 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd})
RSRCH srch_src SRCH 1k
VWRITE write_src 0 PWL(0 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0 32.5n 0 32.55n {vdd})
RWRITE write_src WRITE 1k
VREAD read_src 0 PWL(0 0 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0)
RREAD read_src READ 1k
* DONE comes only in the first search
VDEN den_src 0 PWL(0 0 19.0n 0 19.05n {vdd} 24.8n {vdd} 24.85n 0)
RDEN den_src den 1k
* latch A misses in the first search, latch B in the second
VMENA mena_src 0 PWL(0 0 19.0n 0 19.05n {vdd} 24.8n {vdd} 24.85n 0)
RMENA mena_src mena 1k
VMENB menb_src 0 PWL(0 0 29.0n 0 29.05n {vdd} 34.8n {vdd} 34.85n 0)
RMENB menb_src menb 1k
* MISS pulses in the read and double-operation cycles test the hold
VHOLD hold_src 0 PWL(0 {vdd} 25.3n {vdd} 25.35n 0 27.0n 0 27.05n {vdd} 35.3n {vdd} 35.35n 0 37.0n 0 37.05n {vdd})
RHOLD hold_src hold_b 1k

XCTL CLK SRCH WRITE READ DONE PRE_N SE WE WEP RWP REP REN SAE CUT CUT_N VDDC VSS timing_control
XREP SE den DONE sed VDD VSS replica_standin
XMISSA sed mena hold_b miss_a VDD VSS miss_standin
XMISSB sed menb hold_b miss_b VDD VSS miss_standin
XLA miss_a CUT PRE_N match_a VDD VSS match_latch
XLB miss_b CUT PRE_N match_b VDD VSS match_latch

* output loads, estimates
CLPRE_N PRE_N VSS 300f
CLSE SE VSS 60f
CLWE WE VSS 300f
CLWEP WEP VSS 40f
CLRWP RWP VSS 5f
CLREP REP VSS 40f
CLREN REN VSS 10f
CLSAE SAE VSS 80f
CLCUT CUT VSS 60f
CLCUT_N CUT_N VSS 60f
CLMA match_a VSS 20f
CLMB match_b VSS 20f

.control
set num_threads=1
save v(VDD) v(CLK) v(PRE_N) v(SE) v(WE) v(WEP) v(RWP) v(REP) v(REN) v(SAE) v(CUT) v(CUT_N) v(DONE) v(match_a) v(match_b) i(VDDC)
* start from zero, the latches settle in the idle cycle before the first checked edge
tran 20p 41n uic
let vh = v(VDD)[0]/2
let errors = 0
let missing = 0
let latch_errors = 0
let clk0 = -1
meas tran clk0 when v(CLK)=$&vh rise=1 from=4.5n to=5.5n
if clk0 < 0
  let missing = missing + 1
end
let clk1 = -1
meas tran clk1 when v(CLK)=$&vh rise=1 from=9.5n to=10.5n
if clk1 < 0
  let missing = missing + 1
end
let clk2 = -1
meas tran clk2 when v(CLK)=$&vh rise=1 from=14.5n to=15.5n
if clk2 < 0
  let missing = missing + 1
end
let clk3 = -1
meas tran clk3 when v(CLK)=$&vh rise=1 from=19.5n to=20.5n
if clk3 < 0
  let missing = missing + 1
end
let clk4 = -1
meas tran clk4 when v(CLK)=$&vh rise=1 from=24.5n to=25.5n
if clk4 < 0
  let missing = missing + 1
end
let clk5 = -1
meas tran clk5 when v(CLK)=$&vh rise=1 from=29.5n to=30.5n
if clk5 < 0
  let missing = missing + 1
end
let clk6 = -1
meas tran clk6 when v(CLK)=$&vh rise=1 from=34.5n to=35.5n
if clk6 < 0
  let missing = missing + 1
end
meas tran mx max v(PRE_N) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: PRE_N high in cycle 1"
end
meas tran mx max v(SE) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SE high in cycle 1"
end
meas tran mx max v(WE) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WE high in cycle 1"
end
meas tran mx max v(WEP) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WEP high in cycle 1"
end
meas tran mx max v(REP) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REP high in cycle 1"
end
meas tran mx max v(REN) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REN high in cycle 1"
end
meas tran mx max v(SAE) from=10.0n to=14.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SAE high in cycle 1"
end
meas tran mn min v(CUT) from=10.0n to=14.9n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 1"
end
meas tran mx max v(RWP) from=12.5n to=15.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 1"
end
meas tran mx max v(RWP) from=14.5n to=15.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 1"
end
meas tran mx max v(PRE_N) from=15.0n to=19.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: PRE_N missing in cycle 2"
end
meas tran mx max v(SE) from=15.0n to=19.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SE high in cycle 2"
end
meas tran mx max v(WE) from=15.0n to=19.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: WE missing in cycle 2"
end
meas tran mx max v(WEP) from=15.0n to=19.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: WEP missing in cycle 2"
end
meas tran mx max v(REP) from=15.0n to=19.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REP high in cycle 2"
end
meas tran mx max v(REN) from=15.0n to=19.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REN high in cycle 2"
end
meas tran mx max v(SAE) from=15.0n to=19.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SAE high in cycle 2"
end
meas tran mn min v(CUT) from=15.0n to=19.9n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 2"
end
meas tran mx max v(RWP) from=17.5n to=20.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 2"
end
meas tran mx max v(RWP) from=19.5n to=20.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 2"
end
meas tran mx max v(PRE_N) from=20.0n to=24.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: PRE_N missing in cycle 3"
end
meas tran mx max v(SE) from=20.0n to=24.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: SE missing in cycle 3"
end
meas tran mx max v(WE) from=20.0n to=24.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WE high in cycle 3"
end
meas tran mx max v(WEP) from=20.0n to=24.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WEP high in cycle 3"
end
meas tran mx max v(REP) from=20.0n to=24.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REP high in cycle 3"
end
meas tran mx max v(REN) from=20.0n to=24.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REN high in cycle 3"
end
meas tran mx max v(SAE) from=20.0n to=24.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SAE high in cycle 3"
end
meas tran mx max v(DONE) from=20.0n to=24.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: DONE missing in cycle 3"
end
meas tran mn min v(CUT) from=20n to=24.9n
if mn > vh
  let errors = errors + 1
  echo "wrong phase: no cut-off in cycle 3"
end
meas tran mn min v(CUT) from=24.5n to=25.0n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 3"
end
meas tran mx max v(RWP) from=22.5n to=25.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 3"
end
meas tran mx max v(RWP) from=24.5n to=25.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 3"
end
meas tran mx max v(PRE_N) from=25.0n to=29.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: PRE_N missing in cycle 4"
end
meas tran mx max v(SE) from=25.0n to=29.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SE high in cycle 4"
end
meas tran mx max v(WE) from=25.0n to=29.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WE high in cycle 4"
end
meas tran mx max v(WEP) from=25.0n to=29.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WEP high in cycle 4"
end
meas tran mx max v(REP) from=25.0n to=29.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: REP missing in cycle 4"
end
meas tran mx max v(REN) from=25.0n to=29.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: REN missing in cycle 4"
end
meas tran mx max v(SAE) from=25.0n to=29.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: SAE missing in cycle 4"
end
meas tran mn min v(CUT) from=25.0n to=29.9n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 4"
end
meas tran mx max v(RWP) from=27.5n to=30.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 4"
end
meas tran mx max v(RWP) from=29.5n to=30.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 4"
end
meas tran mx max v(PRE_N) from=30.0n to=34.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: PRE_N missing in cycle 5"
end
meas tran mx max v(SE) from=30.0n to=34.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: SE missing in cycle 5"
end
meas tran mx max v(WE) from=30.0n to=34.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WE high in cycle 5"
end
meas tran mx max v(WEP) from=30.0n to=34.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WEP high in cycle 5"
end
meas tran mx max v(REP) from=30.0n to=34.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REP high in cycle 5"
end
meas tran mx max v(REN) from=30.0n to=34.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REN high in cycle 5"
end
meas tran mx max v(SAE) from=30.0n to=34.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SAE high in cycle 5"
end
meas tran mx max v(CUT_N) from=30.0n to=34.9n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: CUT_N missing in cycle 5"
end
meas tran mn min v(CUT) from=30n to=34.9n
if mn > vh
  let errors = errors + 1
  echo "wrong phase: no cut-off in cycle 5"
end
meas tran mn min v(CUT) from=34.5n to=35.0n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 5"
end
meas tran mx max v(RWP) from=32.5n to=35.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 5"
end
meas tran mx max v(RWP) from=34.5n to=35.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 5"
end
meas tran mx max v(PRE_N) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: PRE_N high in cycle 6"
end
meas tran mx max v(SE) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SE high in cycle 6"
end
meas tran mx max v(WE) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WE high in cycle 6"
end
meas tran mx max v(WEP) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: WEP high in cycle 6"
end
meas tran mx max v(REP) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REP high in cycle 6"
end
meas tran mx max v(REN) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: REN high in cycle 6"
end
meas tran mx max v(SAE) from=35.0n to=39.9n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: SAE high in cycle 6"
end
meas tran mn min v(CUT) from=35.0n to=39.9n
if mn < vh
  let errors = errors + 1
  echo "wrong phase: CUT low in cycle 6"
end
meas tran mx max v(RWP) from=37.5n to=40.0n
if mx < vh
  let errors = errors + 1
  echo "wrong phase: RWP missing in cycle 6"
end
meas tran mx max v(RWP) from=39.5n to=40.3n
if mx > vh
  let errors = errors + 1
  echo "wrong phase: RWP high in cycle 6"
end
let pre_r = -1
meas tran pre_r when v(PRE_N)=$&vh rise=1 from=20n to=22n
if pre_r < 0
  let missing = missing + 1
end
let se_r = -1
meas tran se_r when v(SE)=$&vh rise=1 from=20n to=22n
if se_r < 0
  let missing = missing + 1
end
let done_r = -1
meas tran done_r when v(DONE)=$&vh rise=1 from=20n to=24n
if done_r < 0
  let missing = missing + 1
end
let cut_f = -1
meas tran cut_f when v(CUT)=$&vh fall=1 from=20n to=24n
if cut_f < 0
  let missing = missing + 1
end
let pre_f = -1
meas tran pre_f when v(PRE_N)=$&vh fall=1 from=20n to=24.9n
if pre_f < 0
  let missing = missing + 1
end
let se_f = -1
meas tran se_f when v(SE)=$&vh fall=1 from=20n to=24.9n
if se_f < 0
  let missing = missing + 1
end
let cut_r = -1
meas tran cut_r when v(CUT)=$&vh rise=1 from=20n to=24.9n
if cut_r < 0
  let missing = missing + 1
end
let wep_r = -1
meas tran wep_r when v(WEP)=$&vh rise=1 from=15n to=19n
if wep_r < 0
  let missing = missing + 1
end
let wep_f = -1
meas tran wep_f when v(WEP)=$&vh fall=1 from=15n to=19.9n
if wep_f < 0
  let missing = missing + 1
end
let we_f = -1
meas tran we_f when v(WE)=$&vh fall=1 from=15n to=19.9n
if we_f < 0
  let missing = missing + 1
end
let prew_f = -1
meas tran prew_f when v(PRE_N)=$&vh fall=1 from=15n to=19.9n
if prew_f < 0
  let missing = missing + 1
end
let sae_r = -1
meas tran sae_r when v(SAE)=$&vh rise=1 from=25n to=29n
if sae_r < 0
  let missing = missing + 1
end
let rep_r = -1
meas tran rep_r when v(REP)=$&vh rise=1 from=25n to=29n
if rep_r < 0
  let missing = missing + 1
end
let rep_f = -1
meas tran rep_f when v(REP)=$&vh fall=1 from=25n to=29n
if rep_f < 0
  let missing = missing + 1
end
let prer_f = -1
meas tran prer_f when v(PRE_N)=$&vh fall=1 from=25n to=29n
if prer_f < 0
  let missing = missing + 1
end
let bk_f = -1
meas tran bk_f when v(CUT)=$&vh fall=1 from=30n to=34.9n
if bk_f < 0
  let missing = missing + 1
end
let bkpre_f = -1
meas tran bkpre_f when v(PRE_N)=$&vh fall=1 from=30n to=34.9n
if bkpre_f < 0
  let missing = missing + 1
end
let rwp_end = 0
let rwp_f1 = -1
meas tran rwp_f1 when v(RWP)=$&vh fall=1 from=12.5n to=15n
if rwp_f1 < 0
  let missing = missing + 1
end
if rwp_f1 - clk1 > rwp_end
  let rwp_end = rwp_f1 - clk1
end
let rwp_f2 = -1
meas tran rwp_f2 when v(RWP)=$&vh fall=1 from=17.5n to=20n
if rwp_f2 < 0
  let missing = missing + 1
end
if rwp_f2 - clk2 > rwp_end
  let rwp_end = rwp_f2 - clk2
end
let rwp_f3 = -1
meas tran rwp_f3 when v(RWP)=$&vh fall=1 from=22.5n to=25n
if rwp_f3 < 0
  let missing = missing + 1
end
if rwp_f3 - clk3 > rwp_end
  let rwp_end = rwp_f3 - clk3
end
let rwp_f4 = -1
meas tran rwp_f4 when v(RWP)=$&vh fall=1 from=27.5n to=30n
if rwp_f4 < 0
  let missing = missing + 1
end
if rwp_f4 - clk4 > rwp_end
  let rwp_end = rwp_f4 - clk4
end
let rwp_f5 = -1
meas tran rwp_f5 when v(RWP)=$&vh fall=1 from=32.5n to=35n
if rwp_f5 < 0
  let missing = missing + 1
end
if rwp_f5 - clk5 > rwp_end
  let rwp_end = rwp_f5 - clk5
end
let rwp_f6 = -1
meas tran rwp_f6 when v(RWP)=$&vh fall=1 from=37.5n to=40n
if rwp_f6 < 0
  let missing = missing + 1
end
if rwp_f6 - clk6 > rwp_end
  let rwp_end = rwp_f6 - clk6
end
if se_r - pre_r < 30p
  let errors = errors + 1
  echo "wrong phase: SE rises less than 30 ps after PRE_N"
end
if cut_f - done_r > 100p
  let errors = errors + 1
  echo "wrong phase: CUT falls more than 100 ps after DONE"
end
if pre_f - cut_f < 200p
  let errors = errors + 1
  echo "wrong phase: PRE_N falls less than 200 ps after CUT"
end
if se_f - cut_f < 200p
  let errors = errors + 1
  echo "wrong phase: SE falls less than 200 ps after CUT"
end
if we_f - wep_f < 800p or prew_f - wep_f < 800p
  let errors = errors + 1
  echo "wrong phase: WE or PRE_N falls less than 800 ps after WEP"
end
if bkpre_f - bk_f < 200p
  let errors = errors + 1
  echo "wrong phase: PRE_N falls less than 200 ps after the backstop"
end
let errors = errors + missing
meas tran lv max v(match_a) from=24.0n to=25.0n
if lv > vh
  let latch_errors = latch_errors + 1
  echo "latch: match_a wrong in cycle 3 from 4.0 to 5.0 ns"
end
meas tran lv min v(match_b) from=24.0n to=25.0n
if lv < vh
  let latch_errors = latch_errors + 1
  echo "latch: match_b wrong in cycle 3 from 4.0 to 5.0 ns"
end
meas tran lv max v(match_a) from=25.0n to=30.0n
if lv > vh
  let latch_errors = latch_errors + 1
  echo "latch: match_a wrong in cycle 4 from 0.0 to 5.0 ns"
end
meas tran lv min v(match_b) from=25.0n to=30.0n
if lv < vh
  let latch_errors = latch_errors + 1
  echo "latch: match_b wrong in cycle 4 from 0.0 to 5.0 ns"
end
meas tran lv max v(match_a) from=30.0n to=32.8n
if lv > vh
  let latch_errors = latch_errors + 1
  echo "latch: match_a wrong in cycle 5 from 0.0 to 2.8 ns"
end
meas tran lv min v(match_b) from=30.0n to=32.8n
if lv < vh
  let latch_errors = latch_errors + 1
  echo "latch: match_b wrong in cycle 5 from 0.0 to 2.8 ns"
end
meas tran lv min v(match_a) from=34.0n to=35.0n
if lv < vh
  let latch_errors = latch_errors + 1
  echo "latch: match_a wrong in cycle 5 from 4.0 to 5.0 ns"
end
meas tran lv max v(match_b) from=34.0n to=35.0n
if lv > vh
  let latch_errors = latch_errors + 1
  echo "latch: match_b wrong in cycle 5 from 4.0 to 5.0 ns"
end
meas tran lv min v(match_a) from=35.0n to=40.0n
if lv < vh
  let latch_errors = latch_errors + 1
  echo "latch: match_a wrong in cycle 6 from 0.0 to 5.0 ns"
end
meas tran lv max v(match_b) from=35.0n to=40.0n
if lv > vh
  let latch_errors = latch_errors + 1
  echo "latch: match_b wrong in cycle 6 from 0.0 to 5.0 ns"
end
meas tran match_min min v(match_b) from=23.6n to=25n
let match_hold = match_min/v(VDD)[0]
let ma_r = -1
meas tran ma_r when v(match_a)=$&vh rise=1 from=30n to=34.9n
if ma_r < 0
  let latch_errors = latch_errors + 1
end
meas tran qsearch integ i(VDDC) from=20n to=25n
let energy = -qsearch*v(VDD)[0]*1e12
let pre_n_rise = (pre_r - clk3)*1e12
let se_rise = (se_r - clk3)*1e12
let wep_start = (wep_r - clk2)*1e12
let wep_end = (wep_f - clk2)*1e12
let we_end = (we_f - clk2)*1e12
let we_after_wep = (we_f - wep_f)*1e12
if prew_f < we_f
  let we_after_wep = (prew_f - wep_f)*1e12
end
let rwp_end_ps = rwp_end*1e12
let cut_fall = (cut_f - done_r)*1e12
let pre_after_cut = (pre_f - cut_f)*1e12
let cut_rise = (cut_r - clk3)*1e12
let backstop = (bk_f - clk5)*1e9
let sae = (sae_r - clk4)*1e12
let rep_start = (rep_r - clk4)*1e12
let rep_end = (rep_f - clk4)*1e12
let latch = (ma_r - bk_f)*1e12
echo "control.pre_n_rise_ps = $&pre_n_rise"
echo "control.se_rise_ps = $&se_rise"
echo "control.wep_start_ps = $&wep_start"
echo "control.wep_end_ps = $&wep_end"
echo "control.we_end_ps = $&we_end"
echo "control.we_after_wep_ps = $&we_after_wep"
echo "control.rwp_end_ps = $&rwp_end_ps"
echo "control.cut_fall_ps = $&cut_fall"
echo "control.pre_n_after_cut_ps = $&pre_after_cut"
echo "control.cut_rise_ps = $&cut_rise"
echo "control.backstop_ns = $&backstop"
echo "control.sae_ps = $&sae"
echo "control.rep_start_ps = $&rep_start"
echo "control.rep_end_ps = $&rep_end"
echo "control.latch_ps = $&latch"
echo "control.match_hold_vdd = $&match_hold"
echo "control.energy_pj = $&energy"
echo "control.errors = $&errors"
echo "control.latch_errors = $&latch_errors"
.endc
.end
