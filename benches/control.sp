* timing_control phases: idle, write, search, read, backstop search, double operation, short and long clock high times

.subckt bench_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt bench_nand a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

* replica stand-in: its match line is precharged while SE is low, as the replica
* wordline driver does, and discharged a delay after SE rises; the bench gates it
.subckt replica_standin se en fire vdd vss
XI0 se r1 vdd vss bench_inv
C0 r1 vss 30f
XI1 r1 r2 vdd vss bench_inv
C1 r2 vss 30f
XMPRE ml se vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNA ml r2 mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNB mid en mid2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNC mid2 se vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CML ml vss 10f
XMP fire ml vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN fire ml vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

* edges at 5, 10, ... 40 ns; high time 2.5 ns, 1 ns in cycle 6 and 4 ns in cycle 7
VCLK clk_src 0 PWL(0 0 4.975n 0 5.025n {vdd} 7.475n {vdd} 7.525n 0
+ 9.975n 0 10.025n {vdd} 12.475n {vdd} 12.525n 0 14.975n 0 15.025n {vdd} 17.475n {vdd} 17.525n 0
+ 19.975n 0 20.025n {vdd} 22.475n {vdd} 22.525n 0 24.975n 0 25.025n {vdd} 27.475n {vdd} 27.525n 0
+ 29.975n 0 30.025n {vdd} 32.475n {vdd} 32.525n 0 34.975n 0 35.025n {vdd} 35.975n {vdd} 36.025n 0
+ 39.975n 0 40.025n {vdd} 43.975n {vdd} 44.025n 0)
RCLK clk_src CLK 100

* operations change 0.3 ns after each edge: idle, write, search, read, search, search+write, search, write
VSRCH srch_src 0 PWL(0 0 10.3n 0 10.35n {vdd} 15.3n {vdd} 15.35n 0 20.3n 0 20.35n {vdd} 35.3n {vdd} 35.35n 0)
RSRCH srch_src SRCH 1k
VWRITE write_src 0 PWL(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 25.3n 0 25.35n {vdd} 30.3n {vdd} 30.35n 0
+ 35.3n 0 35.35n {vdd} 46n {vdd})
RWRITE write_src WRITE 1k
VREAD read_src 0 PWL(0 0 15.3n 0 15.35n {vdd} 20.3n {vdd} 20.35n 0)
RREAD read_src READ 1k
* the replica stand-in fires in every search but the one at 25 ns
VDEN den_src 0 PWL(0 {vdd} 22n {vdd} 22.05n 0 29.9n 0 29.95n {vdd})
RDEN den_src den 1k

XCTL CLK SRCH WRITE READ DONE LE PRE_N SE WE WEP RWP REP REN SAE CUT CUT_N VDDC VSS timing_control
XREP SE den FIRE VDD VSS replica_standin
XTRIM FIRE LE VDD VSS VSS VSS DONE VDD VSS trim_delay

* one row's wordline and the replica wordline, each with 30 fF of cells and wire;
* the replica driver's match-line precharge follows SE, as in the macro
XWL VDD WEP VSS WL RSEL MLPRE_N PRE_N VDD VWL VSS wordline_driver
CWL WL VSS 30f
XRWL VDD RWP VSS RWL RSEL_REPLICA RMLPRE_N SE VDD VWL VSS wordline_driver
CRWL RWL VSS 30f

* output loads: gate and wire estimates of the macro, less the two drivers above
CLLE LE VSS 70f
CLPRE_N PRE_N VSS 250f
CLSE SE VSS 120f
CLWE WE VSS 80f
CLWEP WEP VSS 135f
CLRWP RWP VSS 10f
CLREP REP VSS 50f
CLREN REN VSS 5f
CLSAE SAE VSS 60f
CLCUT CUT VSS 100f
CLCUT_N CUT_N VSS 40f

.control
set num_threads=1
save v(VDD) v(CLK) v(LE) v(PRE_N) v(SE) v(WE) v(WEP) v(RWP) v(REP) v(SAE) v(CUT) v(CUT_N) v(DONE) v(FIRE) v(WL) v(RWL) i(VDDC)
tran 20p 46n uic
let vh = v(VDD)[0] / 2
let vlow = v(VDD)[0] / 10
let bad = 0
let lost = 0

* edge to LE, and no FIRE or DONE left over from the cycle before, at every edge after the first
let le_worst = 0
let k = 1
while k < 8
  let edge = 5e-9 * (k + 1)
  let from_t = edge - 0.2e-9
  let to_t = edge + 0.5e-9
  let le_fall = -1
  meas tran le_fall when v(LE)=$&vh fall=1 from=$&from_t to=$&to_t
  if le_fall > 0
    let delay = le_fall - edge
    if delay > le_worst
      let le_worst = delay
    end
  else
    let lost = lost + 1
  end
  meas tran fire_at find v(FIRE) at=$&edge
  meas tran done_at find v(DONE) at=$&edge
  if fire_at > vlow
    let bad = bad + 1
  end
  if done_at > vlow
    let bad = bad + 1
  end
  let k = k + 1
end

* idle at 5 ns: no wordline moves
meas tran rwl_max_i max v(RWL) from=5n to=9.9n
meas tran wl_max_i max v(WL) from=5n to=9.9n

* write at 10 ns: the wordline pulse, then the replica rewrite, then WE and PRE_N
* together with both wordlines down
let we_rise = -1
let wep_rise = -1
let wep_fall = -1
let rwp_rise = -1
let rwp_fall = -1
let we_fall = -1
let pre_fall_w = -1
meas tran we_rise when v(WE)=$&vh rise=1 from=10n to=11n
meas tran wep_rise when v(WEP)=$&vh rise=1 from=10n to=13n
meas tran wep_fall when v(WEP)=$&vh fall=1 from=10n to=14n
meas tran rwp_rise when v(RWP)=$&vh rise=1 from=10n to=14n
meas tran rwp_fall when v(RWP)=$&vh fall=1 from=10n to=15n
meas tran we_fall when v(WE)=$&vh fall=1 from=10n to=15n
meas tran pre_fall_w when v(PRE_N)=$&vh fall=1 from=10.2n to=15n
if we_fall < 0 or pre_fall_w < 0 or rwp_fall < 0 or wep_fall < 0
  let lost = lost + 1
end
meas tran wl_at_we find v(WL) at=$&we_fall
meas tran rwl_at_we find v(RWL) at=$&we_fall
meas tran wl_at_pre find v(WL) at=$&pre_fall_w
meas tran rwl_at_pre find v(RWL) at=$&pre_fall_w
let wl_release_v = max(wl_at_we, wl_at_pre)
let rwl_release_v = max(rwl_at_we, rwl_at_pre)
let wep_ps = (wep_fall - wep_rise) * 1e12
let rwp_ps = (rwp_fall - rwp_rise) * 1e12
let rwp_gap_ps = (rwp_rise - wep_fall) * 1e12
let release_ps = (we_fall - rwp_fall) * 1e12
let we_pre_ps = (we_fall - pre_fall_w) * 1e12
let write_ns = (pre_fall_w - 10e-9) * 1e9
if wl_release_v > 0.35
  let bad = bad + 1
end
if rwl_release_v > 0.35
  let bad = bad + 1
end
if rwp_gap_ps < 0
  let bad = bad + 1
end
if abs(we_pre_ps) > 100
  let bad = bad + 1
end

* search at 15 ns: DONE, SE and CUT, PRE_N through the capture delay, then LE;
* FIRE resets once SE falls and takes DONE with it
let se_rise = -1
let done_rise = -1
let cut_fall = -1
let cutn_rise = -1
let se_fall = -1
let pre_fall_s = -1
let le_rise_s = -1
let fire_fall = -1
let done_fall = -1
meas tran se_rise when v(SE)=$&vh rise=1 from=15n to=16n
meas tran done_rise when v(DONE)=$&vh rise=1 from=15n to=19n
meas tran cut_fall when v(CUT)=$&vh fall=1 from=15n to=19n
meas tran cutn_rise when v(CUT_N)=$&vh rise=1 from=15n to=19n
meas tran se_fall when v(SE)=$&vh fall=1 from=15.2n to=19n
meas tran pre_fall_s when v(PRE_N)=$&vh fall=1 from=15.2n to=19n
meas tran le_rise_s when v(LE)=$&vh rise=1 from=15.2n to=19n
meas tran fire_fall when v(FIRE)=$&vh fall=1 from=15.2n to=20n
meas tran done_fall when v(DONE)=$&vh fall=1 from=15.2n to=20n
if se_rise < 0 or done_rise < 0 or cut_fall < 0 or se_fall < 0 or pre_fall_s < 0 or fire_fall < 0 or done_fall < 0
  let lost = lost + 1
end
meas tran rwl_max_s max v(RWL) from=15n to=19.9n
meas tran rwp_max_s max v(RWP) from=15n to=19.9n
let se_rise_ps = (se_rise - 15e-9) * 1e12
let done_ns = (done_rise - 15e-9) * 1e9
let cut_ps = (cut_fall - done_rise) * 1e12
let cutn_ps = (cutn_rise - done_rise) * 1e12
let se_fall_ps = (se_fall - done_rise) * 1e12
let latch_ps = (pre_fall_s - cut_fall) * 1e12
let done_pre_ps = (pre_fall_s - done_rise) * 1e12
let pre_ns = (pre_fall_s - 15e-9) * 1e9
let le_pre_ps = (le_rise_s - pre_fall_s) * 1e12
let fire_reset_ns = (fire_fall - 15e-9) * 1e9
let done_reset_ns = (done_fall - 15e-9) * 1e9
if se_fall < done_rise
  let bad = bad + 1
end
if pre_fall_s < cut_fall
  let bad = bad + 1
end

* read at 20 ns
meas tran rep_rise when v(REP)=$&vh rise=1 from=20n to=21n
meas tran sae_rise when v(SAE)=$&vh rise=1 from=20n to=23n
meas tran sae_fall when v(SAE)=$&vh fall=1 from=20n to=25n
meas tran pre_fall_r when v(PRE_N)=$&vh fall=1 from=20.2n to=24n
meas tran rwl_max_r max v(RWL) from=20n to=24.9n
let sae_ps = (sae_rise - rep_rise) * 1e12
let sae_high_ps = (sae_fall - sae_rise) * 1e12
let read_ns = (pre_fall_r - 20e-9) * 1e9

* backstop search at 25 ns, no DONE
let cut_back = -1
let pre_fall_b = -1
meas tran cut_back when v(CUT)=$&vh fall=1 from=25n to=29.9n
meas tran pre_fall_b when v(PRE_N)=$&vh fall=1 from=25.2n to=30n
meas tran rwl_max_b max v(RWL) from=25n to=29.9n
if cut_back < 0 or pre_fall_b < 0
  let lost = lost + 1
end
let backstop_ns = (cut_back - 25e-9) * 1e9
let backstop_pre_ns = (pre_fall_b - 25e-9) * 1e9

* search and write together at 30 ns: nothing may move
meas tran pre_max_d max v(PRE_N) from=30.1n to=34.9n
meas tran se_max_d max v(SE) from=30.1n to=34.9n
meas tran we_max_d max v(WE) from=30.1n to=34.9n
meas tran wep_max_d max v(WEP) from=30.1n to=34.9n
meas tran rwp_max_d max v(RWP) from=30.1n to=34.9n
if pre_max_d > vh
  let bad = bad + 1
end
if se_max_d > vh
  let bad = bad + 1
end
if we_max_d > vh
  let bad = bad + 1
end
if wep_max_d > vh
  let bad = bad + 1
end

* search at 35 ns with a 1 ns high time, the write already on the pins
let cut_short = -1
meas tran cut_short when v(CUT)=$&vh fall=1 from=35n to=39n
meas tran we_max_s max v(WE) from=35.1n to=39.9n
meas tran sae_max_s max v(SAE) from=35.1n to=39.9n
meas tran rwl_max_s2 max v(RWL) from=35n to=39.9n
if we_max_s > vh
  let bad = bad + 1
end
if cut_short < 0 or cut_short > 39e-9
  let bad = bad + 1
end

* write at 40 ns with a 4 ns high time
let pre_fall_l = -1
meas tran wep_rise_l when v(WEP)=$&vh rise=1 from=40n to=43n
meas tran pre_fall_l when v(PRE_N)=$&vh fall=1 from=40.2n to=45n
meas tran se_max_l max v(SE) from=40.1n to=45.5n
meas tran rwl_at_pre_l find v(RWL) at=$&pre_fall_l
if se_max_l > vh
  let bad = bad + 1
end
if pre_fall_l < 0 or rwl_at_pre_l > 0.35
  let bad = bad + 1
end

* the replica wordline stays low in every cycle that is not a write
let rwl_stray_v = max(max(max(rwl_max_i, rwl_max_s), max(rwl_max_r, rwl_max_b)), max(rwl_max_s2, rwp_max_d))
if rwl_stray_v > 0.35
  let bad = bad + 1
end

* supply charge of the control in the search cycle
meas tran charge_search integ i(VDDC) from=14.9n to=19.9n
let search_charge_fc = -charge_search * 1e15
let search_energy_fj = search_charge_fc * vh * 2

let errors = bad + lost
let le_fall_ps = le_worst * 1e12
echo "le_fall_ps = $&le_fall_ps"
echo "se_rise_ps = $&se_rise_ps"
echo "done_ns = $&done_ns"
echo "cut_ps = $&cut_ps"
echo "cutn_ps = $&cutn_ps"
echo "se_fall_ps = $&se_fall_ps"
echo "latch_ps = $&latch_ps"
echo "done_pre_ps = $&done_pre_ps"
echo "pre_ns = $&pre_ns"
echo "le_pre_ps = $&le_pre_ps"
echo "fire_reset_ns = $&fire_reset_ns"
echo "done_reset_ns = $&done_reset_ns"
echo "wep_ps = $&wep_ps"
echo "rwp_ps = $&rwp_ps"
echo "rwp_gap_ps = $&rwp_gap_ps"
echo "release_ps = $&release_ps"
echo "we_pre_ps = $&we_pre_ps"
echo "wl_release_v = $&wl_release_v"
echo "rwl_release_v = $&rwl_release_v"
echo "rwl_stray_v = $&rwl_stray_v"
echo "write_ns = $&write_ns"
echo "sae_ps = $&sae_ps"
echo "sae_high_ps = $&sae_high_ps"
echo "read_ns = $&read_ns"
echo "backstop_ns = $&backstop_ns"
echo "backstop_pre_ns = $&backstop_pre_ns"
echo "search_charge_fc = $&search_charge_fc"
echo "search_energy_fj = $&search_energy_fj"
echo "errors = $&errors"
.endc
.end
