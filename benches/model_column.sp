model column run: two column drivers on their cells, the slowest single-trit line and the held line under sneak rows

* stimulus buffer, gives every control a real driver and edge
.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

* the rows are written by bench line drivers with the column drivers idle, then
* precharged from 2 ns; key 0 in both columns at the edge at 3 ns
VLE le_src 0 PWL(0 {vdd} 3.12n {vdd} 3.18n 0)
VPRE pre_src 0 PWL(0 {vdd} 2n {vdd} 2.06n 0 3.05n 0 3.11n {vdd})
VSE se_src 0 PWL(0 0 3.1n 0 3.16n {vdd})
XBLE le_src LE VDD VSS source_buffer
XBPRE pre_src PRE_N VDD VSS source_buffer
* match-line precharge as in match_sense, held on through the writes
VMLPRE mlpre_src 0 PWL(0 0 3.05n 0 3.11n {vdd})
XBMLPRE mlpre_src MLPRE_N VDD VSS source_buffer
XBSE se_src SE VDD VSS source_buffer
RD D VSS 1k
RM M VSS 1k
RWE WE VSS 1k

* bench line drivers: column A writes 1, column B writes 0 and then 1 in row 1
XUBIT_A BIT_A u_BIT_A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDBIT_A BIT_A d_BIT_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VUBIT_A u_BIT_A 0 PWL(0 0 2n 0 2.05n {vdd})
VDBIT_A d_BIT_A 0 PWL(0 0)
XUNBIT_A NBIT_A u_NBIT_A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDNBIT_A NBIT_A d_NBIT_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VUNBIT_A u_NBIT_A 0 PWL(0 0 0.2n 0 0.25n {vdd})
VDNBIT_A d_NBIT_A 0 PWL(0 0 0.2n 0 0.25n {vdd} 1n {vdd} 1.05n 0)
XUBIT_B BIT_B u_BIT_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDBIT_B BIT_B d_BIT_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VUBIT_B u_BIT_B 0 PWL(0 0 0.2n 0 0.25n {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd})
VDBIT_B d_BIT_B 0 PWL(0 0 0.2n 0 0.25n {vdd} 1n {vdd} 1.05n 0)
XUNBIT_B NBIT_B u_NBIT_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDNBIT_B NBIT_B d_NBIT_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VUNBIT_B u_NBIT_B 0 PWL(0 0 1.1n 0 1.15n {vdd} 1.9n {vdd} 1.95n 0 2n 0 2.05n {vdd})
VDNBIT_B d_NBIT_B 0 PWL(0 0 1.1n 0 1.15n {vdd} 1.9n {vdd} 1.95n 0)
VWLA wla_src 0 PWL(0 0 0.3n 0 0.4n {vwl} 0.85n {vwl} 0.95n 0)
RWLA wla_src WLA 1k
VWLB0 wlb0_src 0 PWL(0 0 0.3n 0 0.4n {vwl} 0.85n {vwl} 0.95n 0)
RWLB0 wlb0_src WLB0 1k
VWLB1 wlb1_src 0 PWL(0 0 1.2n 0 1.3n {vwl} 1.7n {vwl} 1.8n 0)
RWLB1 wlb1_src WLB1 1k

* column A: 15 rows mismatching in this column alone, row 15 storing X
XCA D M LE PRE_N SE WE BIT_A NBIT_A VDD VSS column_driver
Cwire_bit_a BIT_A VSS 14f
Cwire_nbit_a NBIT_A VSS 14f
XA0 BIT_A NBIT_A WLA MLA0 VSS tcam_cell
XPA0 MLA0 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA0 MLA0 VSS {cml}
XA1 BIT_A NBIT_A WLA MLA1 VSS tcam_cell
XPA1 MLA1 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA1 MLA1 VSS {cml}
XA2 BIT_A NBIT_A WLA MLA2 VSS tcam_cell
XPA2 MLA2 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA2 MLA2 VSS {cml}
XA3 BIT_A NBIT_A WLA MLA3 VSS tcam_cell
XPA3 MLA3 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA3 MLA3 VSS {cml}
XA4 BIT_A NBIT_A WLA MLA4 VSS tcam_cell
XPA4 MLA4 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA4 MLA4 VSS {cml}
XA5 BIT_A NBIT_A WLA MLA5 VSS tcam_cell
XPA5 MLA5 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA5 MLA5 VSS {cml}
XA6 BIT_A NBIT_A WLA MLA6 VSS tcam_cell
XPA6 MLA6 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA6 MLA6 VSS {cml}
XA7 BIT_A NBIT_A WLA MLA7 VSS tcam_cell
XPA7 MLA7 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA7 MLA7 VSS {cml}
XA8 BIT_A NBIT_A WLA MLA8 VSS tcam_cell
XPA8 MLA8 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA8 MLA8 VSS {cml}
XA9 BIT_A NBIT_A WLA MLA9 VSS tcam_cell
XPA9 MLA9 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA9 MLA9 VSS {cml}
XA10 BIT_A NBIT_A WLA MLA10 VSS tcam_cell
XPA10 MLA10 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA10 MLA10 VSS {cml}
XA11 BIT_A NBIT_A WLA MLA11 VSS tcam_cell
XPA11 MLA11 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA11 MLA11 VSS {cml}
XA12 BIT_A NBIT_A WLA MLA12 VSS tcam_cell
XPA12 MLA12 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA12 MLA12 VSS {cml}
XA13 BIT_A NBIT_A WLA MLA13 VSS tcam_cell
XPA13 MLA13 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA13 MLA13 VSS {cml}
XA14 BIT_A NBIT_A WLA MLA14 VSS tcam_cell
XPA14 MLA14 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA14 MLA14 VSS {cml}
XA15 BIT_A NBIT_A VSS MLA15 VSS tcam_cell
XPA15 MLA15 MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CA15 MLA15 VSS {cml}

* column B: a full-match row storing 0, a single-trit row storing 1 and 14 rows storing 0
* whose match lines stand for rows mismatching in eight trits, pulled down with the key
XCB D M LE PRE_N SE WE BIT_B NBIT_B VDD VSS column_driver
Cwire_bit_b BIT_B VSS 14f
Cwire_nbit_b NBIT_B VSS 14f
XB0 BIT_B NBIT_B WLB0 MLF VSS tcam_cell
XPF MLF MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CF MLF VSS {cml}
XB1 BIT_B NBIT_B WLB1 MLS VSS tcam_cell
XPS MLS MLPRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
CS MLS VSS {cml}
XB2 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB3 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB4 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB5 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB6 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB7 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB8 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB9 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB10 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB11 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB12 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB13 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB14 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
XB15 BIT_B NBIT_B WLB0 SNEAK_ML VSS tcam_cell
VSNEAK sneak_src 0 PWL(0 {vdd} 3.2n {vdd} 3.4n 0)
RSNEAK sneak_src SNEAK_ML 100

.control
set num_threads=1
save v(BIT_A) v(NBIT_A) v(MLA0) v(MLA14) v(BIT_B) v(NBIT_B) v(MLF) v(MLS) i(VSNEAK) v(xa0.sb1) v(xb0.sb0) v(xb1.sb1)
tran 20p 6.5n 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata column.txt v(BIT_A) v(NBIT_A) v(MLA0) v(MLA14) v(BIT_B) v(NBIT_B) v(MLF) v(MLS) i(VSNEAK) v(xa0.sb1) v(xb0.sb0) v(xb1.sb1)
echo "model column run done"
.endc
.end
