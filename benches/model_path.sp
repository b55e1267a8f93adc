model path run: the replica chain of one search, from the clock edge to a MATCH output

* FIRE stand-in for the trim delays of the code map: the replica sense output stage
.subckt fire_driver a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends

* DONE input of timing_control: the CUT pull-down gate and its PMOS, the SE gate and the wire
.subckt done_load a vdd vss
XMN vss a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMP vdd a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNG vss a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPG vdd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Cwire a vss 3f
.ends

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

* a write cycle at 2.5 ns rewrites the replica, the search edge is at 7.5 ns
VCLK clk_src 0 PWL(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd} 9.95n {vdd} 10.05n 0)
RCLK clk_src CLK 100
VSRCH srch_src 0 PWL(0 0 5n 0 5.1n {vdd})
RSRCH srch_src SRCH 1k
VWRITE write_src 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
RWRITE write_src WRITE 1k
RREAD READ VSS 1k

* trim code pins and EARLY through 1 kOhm
VT2 t2_src 0 {vdd*trim_b2}
VT1 t1_src 0 {vdd*trim_b1}
VT0 t0_src 0 {vdd*trim_b0}
RT2 t2_src T2 1k
RT1 t1_src T1 1k
RT0 t0_src T0 1k
REARLY EARLY VSS 1k

* the replica chain as search_core wires it
Xcontrol CLK SRCH WRITE READ DONE LE PRE_N SE WE WEP RWP REP REN SAE CUT CUT_N VDD VSS timing_control
Xtrim FIRE LE T2 T1 T0 EARLY DONE VDD VSS trim_delay
Xwordline_replica VDD RWP VSS RWL RSEL_REPLICA RMLPRE_N SE VDD VWL VSS wordline_driver
Xreplica_driver PRE_N SE RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDD VSS replica_driver
Xreplica RSL RSL DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RWL RMLPRE_N FIRE VDD VSS replica_row
Cmlwire_replica Xreplica.ML VSS 10f

* one match latch on a mismatching row, MATCH starting high, with its pin load
VMISS miss_src 0 PWL(0 0 7.6n 0 7.7n {vdd})
RMISS miss_src MISS 1k
Xlatch MISS CUT PRE_N MATCH VDD VSS match_latch
Cload_match MATCH VSS 20f
.ic v(MATCH)={vdd} v(Xlatch.HELD_N)=0

* the other loads of the control outputs, as estimated in the control bench
CLLE LE VSS 70f
CLPRE_N PRE_N VSS 250f
CLSE SE VSS 120f
CLWE WE VSS 80f
CLWEP WEP VSS 150f
CLREP REP VSS 50f
CLREN REN VSS 5f
CLSAE SAE VSS 60f
CLCUT CUT VSS 100f
CLCUT_N CUT_N VSS 40f

* trim delays at codes 0 and 7, with and without EARLY, beside the chain; LE is
* held high for 1.2 ns first, so every ramp starts reset at the slow corners
VSTIM stim_src 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0 4.0n 0 4.05n {vdd})
RSTIM stim_src stim 1k
VLEM lem_src 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0 4.3n 0 4.35n {vdd})
RLEM lem_src lem 1k
RHI tie_hi VDD 1k
RLO tie_lo VSS 1k
XFIRE_c0e0 stim in_c0e0 VDD VSS fire_driver
Xtrim_c0e0 in_c0e0 lem tie_lo tie_lo tie_lo tie_lo out_c0e0 VDD VSS trim_delay
XDONE_c0e0 out_c0e0 VDD VSS done_load
XFIRE_c7e0 stim in_c7e0 VDD VSS fire_driver
Xtrim_c7e0 in_c7e0 lem tie_hi tie_hi tie_hi tie_lo out_c7e0 VDD VSS trim_delay
XDONE_c7e0 out_c7e0 VDD VSS done_load
XFIRE_c0e1 stim in_c0e1 VDD VSS fire_driver
Xtrim_c0e1 in_c0e1 lem tie_lo tie_lo tie_lo tie_hi out_c0e1 VDD VSS trim_delay
XDONE_c0e1 out_c0e1 VDD VSS done_load
XFIRE_c7e1 stim in_c7e1 VDD VSS fire_driver
Xtrim_c7e1 in_c7e1 lem tie_hi tie_hi tie_hi tie_hi out_c7e1 VDD VSS trim_delay
XDONE_c7e1 out_c7e1 VDD VSS done_load

.control
set num_threads=1
save v(CLK) v(SE) v(RSL) v(xreplica.ml) v(FIRE) v(DONE) v(CUT) v(CUT_N) v(MATCH)
+ v(in_c0e0) v(out_c0e0) v(in_c7e0) v(out_c7e0) v(in_c0e1) v(out_c0e1) v(in_c7e1) v(out_c7e1)
tran 20p 12.5n 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata path.txt v(CLK) v(SE) v(RSL) v(xreplica.ml) v(FIRE) v(DONE) v(CUT) v(CUT_N) v(MATCH) v(in_c0e0) v(out_c0e0) v(in_c7e0) v(out_c7e0) v(in_c0e1) v(out_c0e1) v(in_c7e1) v(out_c7e1)
echo "model path run done"
.endc
.end
