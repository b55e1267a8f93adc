* globalsearch whole pattern at the default trim code
.include ../spice/match_row.sp
.include ../spice/replica_row.sp
.include ../spice/tcam_array.sp
.include ../spice/globalsearch.sp
.include ../build/stimulus/search.inc

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}

.include ../benches/macro.inc

.control
set num_threads=1
save v(clk) v(xdut.xcore.cut) v(xdut.xcore.cut_n) i(VDD) i(VWL)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11) v(qm12) v(qm13) v(qm14) v(qm15)
tran 50p $&tstop uic

* energy per search over the 16 pattern keys, from both supplies
meas tran charge_vdd integ i(VDD) from=$&energy_start to=$&energy_stop
meas tran charge_vwl integ i(VWL) from=$&energy_start to=$&energy_stop
let energy_pj = -(supply * charge_vdd + wordline_supply * charge_vwl) / 16 * 1e12
echo "energy_pj = $&energy_pj"

let cut = v(xdut.xcore.cut)
let cut_n = v(xdut.xcore.cut_n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) cut cut_n
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11) v(qm12) v(qm13) v(qm14) v(qm15)
.endc
.end
