* globalsearch whole pattern at the default trim code
.include ../spice/match_row.sp
.include ../spice/replica_row.sp
.include ../spice/tcam_array.sp
.include ../build/split/globalsearch.sp
.include ../build/stimulus/search.inc

* one copy of the core supply for each block group, so the energy splits by group
VDD VDD 0 {vdd}
.include ../build/split/globalsearch.inc
VWL VWL 0 {vwl}

* globalsearch on its pins, each block group on its own copy of the supply
XDUT CLK SRCH WRITE READ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QM15 QM14 QM13 QM12 QM11 QM10 QM9 QM8 QM7 QM6 QM5 QM4 QM3 QM2 QM1 QM0
+ VDD VWL 0
+ VDD_array VDD_columns VDD_control VDD_decoder VDD_latches VDD_read VDD_replica VDD_trim VDD_wordline globalsearch

.csparam supply={vdd}
.csparam wordline_supply={vwl}

.include ../benches/macro_loads.inc

.option method=gear

.control
set num_threads=1
save v(clk) v(xdut.xcore.cut) v(xdut.xcore.cut_n) i(VWL)
+ i(VDD_array) i(VDD_columns) i(VDD_control) i(VDD_decoder) i(VDD_latches) i(VDD_read) i(VDD_replica) i(VDD_trim) i(VDD_wordline)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11) v(qm12) v(qm13) v(qm14) v(qm15)
+ @n.xdut.xcore.xcolumn0.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn0.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn1.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn1.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn2.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn2.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn3.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn3.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn4.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn4.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn5.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn5.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn6.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn6.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn7.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn7.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn8.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn8.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn9.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn9.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn10.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn10.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn11.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn11.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn12.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn12.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn13.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn13.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn14.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn14.xmprecharge_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn15.xmprecharge_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn15.xmprecharge_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn0.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn0.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn1.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn1.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn2.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn2.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn3.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn3.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn4.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn4.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn5.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn5.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn6.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn6.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn7.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn7.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn8.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn8.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn9.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn9.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn10.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn10.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn11.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn11.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn12.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn12.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn13.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn13.xmkeep_nbit.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcolumn14.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn14.xmkeep_nbit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn15.xmkeep_bit.nsg13_lv_pmos[ids] @n.xdut.xcore.xcolumn15.xmkeep_nbit.nsg13_lv_pmos[ids]
* The step bound sets the accuracy, because the charge tolerance is loose. Trapezoidal
* steps stopped the whole macro at ff_hot (timestep too small on CLK), so the whole
* macro keeps Gear at a 75 ps bound.
tran 50p $&tstop 0 75p uic

* energy per search over the 16 pattern keys, by block group and from the wordline rail
meas tran charge_array integ i(VDD_array) from=$&energy_start to=$&energy_stop
meas tran charge_columns integ i(VDD_columns) from=$&energy_start to=$&energy_stop
meas tran charge_control integ i(VDD_control) from=$&energy_start to=$&energy_stop
meas tran charge_decoder integ i(VDD_decoder) from=$&energy_start to=$&energy_stop
meas tran charge_latches integ i(VDD_latches) from=$&energy_start to=$&energy_stop
meas tran charge_read integ i(VDD_read) from=$&energy_start to=$&energy_stop
meas tran charge_replica integ i(VDD_replica) from=$&energy_start to=$&energy_stop
meas tran charge_trim integ i(VDD_trim) from=$&energy_start to=$&energy_stop
meas tran charge_wordline integ i(VDD_wordline) from=$&energy_start to=$&energy_stop
meas tran charge_vwl integ i(VWL) from=$&energy_start to=$&energy_stop
let energy_array_pj = -supply * charge_array / 16 * 1e12
echo "energy_array_pj = $&energy_array_pj"
let energy_columns_pj = -supply * charge_columns / 16 * 1e12
echo "energy_columns_pj = $&energy_columns_pj"
let energy_control_pj = -supply * charge_control / 16 * 1e12
echo "energy_control_pj = $&energy_control_pj"
let energy_decoder_pj = -supply * charge_decoder / 16 * 1e12
echo "energy_decoder_pj = $&energy_decoder_pj"
let energy_latches_pj = -supply * charge_latches / 16 * 1e12
echo "energy_latches_pj = $&energy_latches_pj"
let energy_read_pj = -supply * charge_read / 16 * 1e12
echo "energy_read_pj = $&energy_read_pj"
let energy_replica_pj = -supply * charge_replica / 16 * 1e12
echo "energy_replica_pj = $&energy_replica_pj"
let energy_trim_pj = -supply * charge_trim / 16 * 1e12
echo "energy_trim_pj = $&energy_trim_pj"
let energy_wordline_pj = -supply * charge_wordline / 16 * 1e12
echo "energy_wordline_pj = $&energy_wordline_pj"
let energy_vwl_pj = -wordline_supply * charge_vwl / 16 * 1e12
echo "energy_vwl_pj = $&energy_vwl_pj"
let energy_pj = -(supply * (charge_array + charge_columns + charge_control + charge_decoder + charge_latches + charge_read + charge_replica + charge_trim + charge_wordline) + wordline_supply * charge_vwl) / 16 * 1e12
echo "energy_pj = $&energy_pj"

* within the column group: the channel charge of the line precharge devices and of
* the keepers, which leaves out their own junction and overlap charge
let precharge_current = @n.xdut.xcore.xcolumn0.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn0.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn1.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn1.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn2.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn2.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn3.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn3.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn4.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn4.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn5.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn5.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn6.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn6.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn7.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn7.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn8.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn8.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn9.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn9.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn10.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn10.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn11.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn11.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn12.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn12.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn13.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn13.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn14.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn14.xmprecharge_nbit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn15.xmprecharge_bit.nsg13_lv_pmos[ids]
let precharge_current = precharge_current + @n.xdut.xcore.xcolumn15.xmprecharge_nbit.nsg13_lv_pmos[ids]
let keeper_current = @n.xdut.xcore.xcolumn0.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn0.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn1.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn1.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn2.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn2.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn3.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn3.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn4.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn4.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn5.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn5.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn6.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn6.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn7.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn7.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn8.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn8.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn9.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn9.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn10.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn10.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn11.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn11.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn12.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn12.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn13.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn13.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn14.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn14.xmkeep_nbit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn15.xmkeep_bit.nsg13_lv_pmos[ids]
let keeper_current = keeper_current + @n.xdut.xcore.xcolumn15.xmkeep_nbit.nsg13_lv_pmos[ids]
meas tran charge_precharge integ precharge_current from=$&energy_start to=$&energy_stop
meas tran charge_keepers integ keeper_current from=$&energy_start to=$&energy_stop
let energy_line_precharge_pj = supply * charge_precharge / 16 * 1e12
let energy_keepers_pj = supply * charge_keepers / 16 * 1e12
echo "energy_line_precharge_pj = $&energy_line_precharge_pj"
echo "energy_keepers_pj = $&energy_keepers_pj"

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
