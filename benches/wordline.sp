* wordline driver: WL level shift and timing, read select, match-line precharge logic, VWL charge in a search

.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VWLR VWLR 0 {vwl}
VDDB VDDB 0 {vdd}

* t0 = 5, 10, 15, 20 ns: (SEL, REP) = (1, 0) write, (0, 0) write, (1, 1) read, (0, 1) read
* t0 = 25 ns: search, with the address changing before it and the replica rewritten on RWP
VSEL sel_src 0 PWL(0 0 4.06n 0 4.12n {vdd} 9.06n {vdd} 9.12n 0 14.06n 0 14.12n {vdd} 19.06n {vdd} 19.12n 0
+ 24.06n 0 24.12n {vdd})
VWEP wep_src 0 PWL(0 0
+ 5.35n 0 5.41n {vdd} 6.35n {vdd} 6.41n 0
+ 10.35n 0 10.41n {vdd} 11.35n {vdd} 11.41n 0)
VREP rep_src 0 PWL(0 0
+ 15.35n 0 15.41n {vdd} 16.7n {vdd} 16.76n 0
+ 20.35n 0 20.41n {vdd} 21.7n {vdd} 21.76n 0)
VPRE pre_src 0 PWL(0 0
+ 5.1n 0 5.16n {vdd} 6.65n {vdd} 6.71n 0
+ 10.1n 0 10.16n {vdd} 11.65n {vdd} 11.71n 0
+ 15.1n 0 15.16n {vdd} 16.7n {vdd} 16.76n 0
+ 20.1n 0 20.16n {vdd} 21.7n {vdd} 21.76n 0
+ 25.1n 0 25.16n {vdd} 26.7n {vdd} 26.76n 0)
VRWP rwp_src 0 PWL(0 0 27.0n 0 27.06n {vdd} 27.6n {vdd} 27.66n 0)

XBSEL sel_src SEL VDDB 0 source_buffer
XBWEP wep_src WEP VDDB 0 source_buffer
XBREP rep_src REP VDDB 0 source_buffer
XBPRE pre_src PRE_N VDDB 0 source_buffer
XBRWP rwp_src RWP VDDB 0 source_buffer

X1 SEL WEP REP WL RSEL MLPRE_N PRE_N VDD VWL 0 wordline_driver

* the replica's driver, on a rail of its own so its charge is seen apart
XREPLICA VDD RWP 0 RWL RSEL_REPLICA RMLPRE_N PRE_N VDD VWLR 0 wordline_driver

* WL load: 32 write-device gates of a row (storage side low, the largest gate load) and its wire
XMW0 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW1 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW2 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW3 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW4 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW5 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW6 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW7 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW8 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW9 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW10 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW11 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW12 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW13 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW14 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW15 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW16 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW17 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW18 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW19 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW20 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW21 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW22 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW23 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW24 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW25 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW26 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW27 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW28 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW29 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW30 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMW31 0 WL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* wire estimate of the wordline across 16 cells
CWLWIRE WL 0 12f
* RWL load: the replica row, loaded as a row
XMRW0 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW1 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW2 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW3 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW4 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW5 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW6 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW7 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW8 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW9 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW10 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW11 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW12 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW13 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW14 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW15 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW16 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW17 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW18 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW19 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW20 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW21 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW22 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW23 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW24 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW25 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW26 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW27 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW28 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW29 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW30 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMRW31 0 RWL 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* wire estimate of the wordline across 16 cells
CRWLWIRE RWL 0 12f
XMRREAD 0 RSEL_REPLICA 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRPRE VDD RMLPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* next stages: one read pull-down gate, two precharge PMOS gates
XMREAD 0 RSEL 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPRE1 VDD MLPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPRE2 VDD MLPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(VDD) v(VWL) v(WEP) v(WL) v(RSEL) v(MLPRE_N) v(RWL) i(VWL) i(VWLR)
tran 20p 30n
let supply = v(VDD)[0]
let rail = v(VWL)[0]
let vh = supply/2
let wl_mid = rail/2
let wl_top = 0.9 * rail
* write device threshold, taken low at 0.5 V
let wl_off = 0.5
let errors = 0

* WL timing from WEP in the selected write
let wl_on = -1
let wl_off_t = -1
meas tran wl_on trig v(WEP) val=$&vh rise=1 targ v(WL) val=$&wl_top rise=1
meas tran wl_off_t trig v(WEP) val=$&vh fall=1 targ v(WL) val=$&wl_off fall=1
let wl_rise_ps = 1e12 * wl_on
let wl_fall_ps = 1e12 * wl_off_t
if wl_on lt 0 or wl_off_t lt 0
  let errors = errors + 1
end
let wl_high = 0
meas tran wl_high avg v(WL) from=6.0n to=6.3n
let wl_high_v = wl_high
if wl_high lt wl_top
  let errors = errors + 1
end

* sample the outputs in the middle of each operation and in the idle part of the cycle
let hi = 0.9 * supply
let lo = 0.1 * supply
let t_op = vector(4)
let t_op[0] = 6.0n
let t_op[1] = 11.0n
let t_op[2] = 16.0n
let t_op[3] = 21.0n
* expected WL, RSEL, MLPRE_N per case
let want_wl = vector(4)
let want_rsel = vector(4)
let want_pre = vector(4)
let want_wl[0] = 1
let want_wl[1] = 0
let want_wl[2] = 0
let want_wl[3] = 0
let want_rsel[0] = 0
let want_rsel[1] = 0
let want_rsel[2] = 1
let want_rsel[3] = 0
let want_pre[0] = 1
let want_pre[1] = 1
let want_pre[2] = 1
let want_pre[3] = 0
let k = 0
while k < 4
  let ts = t_op[k]
  meas tran s_wl find v(WL) at=$&ts
  meas tran s_rsel find v(RSEL) at=$&ts
  meas tran s_pre find v(MLPRE_N) at=$&ts
  let got_wl = s_wl gt 0.5 * rail
  let got_rsel = s_rsel gt vh
  let got_pre = s_pre gt vh
  if got_wl ne want_wl[k] or got_rsel ne want_rsel[k] or got_pre ne want_pre[k]
    let errors = errors + 1
  end
  if s_wl gt 0.1 * rail and s_wl lt 0.9 * rail
    let errors = errors + 1
  end
  if s_rsel gt lo and s_rsel lt hi
    let errors = errors + 1
  end
  if s_pre gt lo and s_pre lt hi
    let errors = errors + 1
  end
  let ts = ts + 2.5n
  meas tran i_pre find v(MLPRE_N) at=$&ts
  meas tran i_wl find v(WL) at=$&ts
  meas tran i_rsel find v(RSEL) at=$&ts
  if i_pre gt lo or i_wl gt 0.1 or i_rsel gt lo
    let errors = errors + 1
  end
  let k = k + 1
end

* charge from VWL over the search cycle: each row driver, the replica driver, and the macro's 16 and 1
meas tran q_row integ i(VWL) from=24n to=29n
meas tran q_replica integ i(VWLR) from=24n to=29n
let row_search_fc = -1e15 * q_row
let replica_search_fc = -1e15 * q_replica
let vwl_search_fc = 16 * row_search_fc + replica_search_fc
let vwl_search_pj = 1e-3 * vwl_search_fc * rail
meas tran rwl_high max v(RWL) from=27n to=28n
if rwl_high lt wl_top
  let errors = errors + 1
end

echo "wordline.wl_rise_ps = $&wl_rise_ps"
echo "wordline.wl_fall_ps = $&wl_fall_ps"
echo "wordline.wl_high_v = $&wl_high_v"
echo "wordline.row_search_fc = $&row_search_fc"
echo "wordline.replica_search_fc = $&replica_search_fc"
echo "wordline.vwl_search_fc = $&vwl_search_fc"
echo "wordline.vwl_search_pj = $&vwl_search_pj"
echo "wordline.errors = $&errors"
.endc
.end
