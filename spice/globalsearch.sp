* globalsearch: 16-row by 16-trit ternary CAM macro

* search_core holds everything but the address decoder and the read sense amplifiers,
* so the reduced benches can drive the row selects themselves. Supplies come first
* because ngspice substitutes the parameter vdd for a port named VDD beyond the
* hundredth place of a port list.
.subckt search_core VDD VWL VSS CLK SRCH WRITE READ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15
+ REN SAE LE

* control
Xcontrol CLK SRCH WRITE READ DONE LE PRE_N SE WE WEP RWP REP REN SAE CUT CUT_N VDD VSS timing_control
Xtrim FIRE LE TRIM2 TRIM1 TRIM0 EARLY DONE VDD VSS trim_delay

* row drivers
Xwordline0 SEL0 WEP REP WL0 RSEL0 MLPRE_N0 PRE_N VDD VWL VSS wordline_driver
Xwordline1 SEL1 WEP REP WL1 RSEL1 MLPRE_N1 PRE_N VDD VWL VSS wordline_driver
Xwordline2 SEL2 WEP REP WL2 RSEL2 MLPRE_N2 PRE_N VDD VWL VSS wordline_driver
Xwordline3 SEL3 WEP REP WL3 RSEL3 MLPRE_N3 PRE_N VDD VWL VSS wordline_driver
Xwordline4 SEL4 WEP REP WL4 RSEL4 MLPRE_N4 PRE_N VDD VWL VSS wordline_driver
Xwordline5 SEL5 WEP REP WL5 RSEL5 MLPRE_N5 PRE_N VDD VWL VSS wordline_driver
Xwordline6 SEL6 WEP REP WL6 RSEL6 MLPRE_N6 PRE_N VDD VWL VSS wordline_driver
Xwordline7 SEL7 WEP REP WL7 RSEL7 MLPRE_N7 PRE_N VDD VWL VSS wordline_driver
Xwordline8 SEL8 WEP REP WL8 RSEL8 MLPRE_N8 PRE_N VDD VWL VSS wordline_driver
Xwordline9 SEL9 WEP REP WL9 RSEL9 MLPRE_N9 PRE_N VDD VWL VSS wordline_driver
Xwordline10 SEL10 WEP REP WL10 RSEL10 MLPRE_N10 PRE_N VDD VWL VSS wordline_driver
Xwordline11 SEL11 WEP REP WL11 RSEL11 MLPRE_N11 PRE_N VDD VWL VSS wordline_driver
Xwordline12 SEL12 WEP REP WL12 RSEL12 MLPRE_N12 PRE_N VDD VWL VSS wordline_driver
Xwordline13 SEL13 WEP REP WL13 RSEL13 MLPRE_N13 PRE_N VDD VWL VSS wordline_driver
Xwordline14 SEL14 WEP REP WL14 RSEL14 MLPRE_N14 PRE_N VDD VWL VSS wordline_driver
Xwordline15 SEL15 WEP REP WL15 RSEL15 MLPRE_N15 PRE_N VDD VWL VSS wordline_driver

* replica wordline, rewritten in every precharge phase; its match-line precharge
* follows SE, so the replica resets at DONE rather than at PRE_N
Xwordline_replica VDD RWP VSS RWL RSEL_REPLICA RMLPRE_N SE VDD VWL VSS wordline_driver

* columns
Xcolumn0 D0 M0 LE PRE_N SE WE BIT0 NBIT0 VDD VSS column_driver
Xcolumn1 D1 M1 LE PRE_N SE WE BIT1 NBIT1 VDD VSS column_driver
Xcolumn2 D2 M2 LE PRE_N SE WE BIT2 NBIT2 VDD VSS column_driver
Xcolumn3 D3 M3 LE PRE_N SE WE BIT3 NBIT3 VDD VSS column_driver
Xcolumn4 D4 M4 LE PRE_N SE WE BIT4 NBIT4 VDD VSS column_driver
Xcolumn5 D5 M5 LE PRE_N SE WE BIT5 NBIT5 VDD VSS column_driver
Xcolumn6 D6 M6 LE PRE_N SE WE BIT6 NBIT6 VDD VSS column_driver
Xcolumn7 D7 M7 LE PRE_N SE WE BIT7 NBIT7 VDD VSS column_driver
Xcolumn8 D8 M8 LE PRE_N SE WE BIT8 NBIT8 VDD VSS column_driver
Xcolumn9 D9 M9 LE PRE_N SE WE BIT9 NBIT9 VDD VSS column_driver
Xcolumn10 D10 M10 LE PRE_N SE WE BIT10 NBIT10 VDD VSS column_driver
Xcolumn11 D11 M11 LE PRE_N SE WE BIT11 NBIT11 VDD VSS column_driver
Xcolumn12 D12 M12 LE PRE_N SE WE BIT12 NBIT12 VDD VSS column_driver
Xcolumn13 D13 M13 LE PRE_N SE WE BIT13 NBIT13 VDD VSS column_driver
Xcolumn14 D14 M14 LE PRE_N SE WE BIT14 NBIT14 VDD VSS column_driver
Xcolumn15 D15 M15 LE PRE_N SE WE BIT15 NBIT15 VDD VSS column_driver
Xreplica_driver PRE_N SE RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDD VSS replica_driver

* array
Xarray VDD VSS BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 MLPRE_N0 MLPRE_N1 MLPRE_N2 MLPRE_N3 MLPRE_N4 MLPRE_N5 MLPRE_N6 MLPRE_N7 MLPRE_N8 MLPRE_N9 MLPRE_N10 MLPRE_N11 MLPRE_N12 MLPRE_N13 MLPRE_N14 MLPRE_N15 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 CUT CUT_N MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15
+ RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RWL RMLPRE_N FIRE tcam_array

* match outputs
Xlatch0 MISS0 CUT PRE_N MATCH0 VDD VSS match_latch
Xlatch1 MISS1 CUT PRE_N MATCH1 VDD VSS match_latch
Xlatch2 MISS2 CUT PRE_N MATCH2 VDD VSS match_latch
Xlatch3 MISS3 CUT PRE_N MATCH3 VDD VSS match_latch
Xlatch4 MISS4 CUT PRE_N MATCH4 VDD VSS match_latch
Xlatch5 MISS5 CUT PRE_N MATCH5 VDD VSS match_latch
Xlatch6 MISS6 CUT PRE_N MATCH6 VDD VSS match_latch
Xlatch7 MISS7 CUT PRE_N MATCH7 VDD VSS match_latch
Xlatch8 MISS8 CUT PRE_N MATCH8 VDD VSS match_latch
Xlatch9 MISS9 CUT PRE_N MATCH9 VDD VSS match_latch
Xlatch10 MISS10 CUT PRE_N MATCH10 VDD VSS match_latch
Xlatch11 MISS11 CUT PRE_N MATCH11 VDD VSS match_latch
Xlatch12 MISS12 CUT PRE_N MATCH12 VDD VSS match_latch
Xlatch13 MISS13 CUT PRE_N MATCH13 VDD VSS match_latch
Xlatch14 MISS14 CUT PRE_N MATCH14 VDD VSS match_latch
Xlatch15 MISS15 CUT PRE_N MATCH15 VDD VSS match_latch

* control wire estimates, across 16 columns and 17 rows
Cwire_pre_n PRE_N VSS 40f
Cwire_le LE VSS 40f
Cwire_se SE VSS 20f
Cwire_we WE VSS 20f
Cwire_wep WEP VSS 20f
Cwire_rep REP VSS 20f
Cwire_sae SAE VSS 20f

.ends search_core

.subckt globalsearch CLK SRCH WRITE READ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QM15 QM14 QM13 QM12 QM11 QM10 QM9 QM8 QM7 QM6 QM5 QM4 QM3 QM2 QM1 QM0
+ VDD VWL VSS

Xcore VDD VWL VSS CLK SRCH WRITE READ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15
+ REN SAE LE search_core

* row select
Xdecoder A3 A2 A1 A0 LE SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VDD VSS row_decoder

* read path
Xreference REN VREF VDD VSS sense_reference
Xsense0 BIT0 NBIT0 VREF SAE Q0 QM0 VDD VSS sense_amp
Xsense1 BIT1 NBIT1 VREF SAE Q1 QM1 VDD VSS sense_amp
Xsense2 BIT2 NBIT2 VREF SAE Q2 QM2 VDD VSS sense_amp
Xsense3 BIT3 NBIT3 VREF SAE Q3 QM3 VDD VSS sense_amp
Xsense4 BIT4 NBIT4 VREF SAE Q4 QM4 VDD VSS sense_amp
Xsense5 BIT5 NBIT5 VREF SAE Q5 QM5 VDD VSS sense_amp
Xsense6 BIT6 NBIT6 VREF SAE Q6 QM6 VDD VSS sense_amp
Xsense7 BIT7 NBIT7 VREF SAE Q7 QM7 VDD VSS sense_amp
Xsense8 BIT8 NBIT8 VREF SAE Q8 QM8 VDD VSS sense_amp
Xsense9 BIT9 NBIT9 VREF SAE Q9 QM9 VDD VSS sense_amp
Xsense10 BIT10 NBIT10 VREF SAE Q10 QM10 VDD VSS sense_amp
Xsense11 BIT11 NBIT11 VREF SAE Q11 QM11 VDD VSS sense_amp
Xsense12 BIT12 NBIT12 VREF SAE Q12 QM12 VDD VSS sense_amp
Xsense13 BIT13 NBIT13 VREF SAE Q13 QM13 VDD VSS sense_amp
Xsense14 BIT14 NBIT14 VREF SAE Q14 QM14 VDD VSS sense_amp
Xsense15 BIT15 NBIT15 VREF SAE Q15 QM15 VDD VSS sense_amp

* reference wire estimate across 16 columns
Cwire_vref VREF VSS 20f

.ends globalsearch
