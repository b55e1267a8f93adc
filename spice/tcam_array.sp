* tcam_array: 16 match rows, the replica row and the column wire loads
* supplies first: ngspice substitutes the parameter vdd for a port named VDD
* that stands beyond the hundredth place of a subcircuit's port list
.subckt tcam_array VDD VSS BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 MLPRE_N0 MLPRE_N1 MLPRE_N2 MLPRE_N3 MLPRE_N4 MLPRE_N5 MLPRE_N6 MLPRE_N7 MLPRE_N8 MLPRE_N9 MLPRE_N10 MLPRE_N11 MLPRE_N12 MLPRE_N13 MLPRE_N14 MLPRE_N15 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 CUT CUT_N MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15
+ RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RWL RMLPRE_N FIRE

* match rows
Xrow0 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL0 MLPRE_N0 RSEL0 CUT CUT_N MISS0 VDD VSS match_row
Xrow1 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL1 MLPRE_N1 RSEL1 CUT CUT_N MISS1 VDD VSS match_row
Xrow2 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL2 MLPRE_N2 RSEL2 CUT CUT_N MISS2 VDD VSS match_row
Xrow3 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL3 MLPRE_N3 RSEL3 CUT CUT_N MISS3 VDD VSS match_row
Xrow4 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL4 MLPRE_N4 RSEL4 CUT CUT_N MISS4 VDD VSS match_row
Xrow5 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL5 MLPRE_N5 RSEL5 CUT CUT_N MISS5 VDD VSS match_row
Xrow6 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL6 MLPRE_N6 RSEL6 CUT CUT_N MISS6 VDD VSS match_row
Xrow7 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL7 MLPRE_N7 RSEL7 CUT CUT_N MISS7 VDD VSS match_row
Xrow8 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL8 MLPRE_N8 RSEL8 CUT CUT_N MISS8 VDD VSS match_row
Xrow9 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL9 MLPRE_N9 RSEL9 CUT CUT_N MISS9 VDD VSS match_row
Xrow10 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL10 MLPRE_N10 RSEL10 CUT CUT_N MISS10 VDD VSS match_row
Xrow11 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL11 MLPRE_N11 RSEL11 CUT CUT_N MISS11 VDD VSS match_row
Xrow12 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL12 MLPRE_N12 RSEL12 CUT CUT_N MISS12 VDD VSS match_row
Xrow13 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL13 MLPRE_N13 RSEL13 CUT CUT_N MISS13 VDD VSS match_row
Xrow14 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL14 MLPRE_N14 RSEL14 CUT CUT_N MISS14 VDD VSS match_row
Xrow15 BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15 WL15 MLPRE_N15 RSEL15 CUT CUT_N MISS15 VDD VSS match_row

* replica row, beside row 15. Cells 0 and 1 both compare against RSL: the
* second compare path makes the replica lead the slowest real single-trit row
* by about 0.2 ns at tt and 0.35 ns at ss_cold, so the trim's lower codes can
* fail with EARLY and DONE comes well before the backstop. DL1 stays a loaded
* dummy line at the driver.
Xreplica RSL RSL DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RWL RMLPRE_N FIRE VDD VSS replica_row

* column wire from the drivers to the array edge; the drawn slices hold the
* run across the array (0.78 fF a line in each of the 16 slices)
Cwire_bit0 BIT0 VSS 1f
Cwire_nbit0 NBIT0 VSS 1f
Cwire_bit1 BIT1 VSS 1f
Cwire_nbit1 NBIT1 VSS 1f
Cwire_bit2 BIT2 VSS 1f
Cwire_nbit2 NBIT2 VSS 1f
Cwire_bit3 BIT3 VSS 1f
Cwire_nbit3 NBIT3 VSS 1f
Cwire_bit4 BIT4 VSS 1f
Cwire_nbit4 NBIT4 VSS 1f
Cwire_bit5 BIT5 VSS 1f
Cwire_nbit5 NBIT5 VSS 1f
Cwire_bit6 BIT6 VSS 1f
Cwire_nbit6 NBIT6 VSS 1f
Cwire_bit7 BIT7 VSS 1f
Cwire_nbit7 NBIT7 VSS 1f
Cwire_bit8 BIT8 VSS 1f
Cwire_nbit8 NBIT8 VSS 1f
Cwire_bit9 BIT9 VSS 1f
Cwire_nbit9 NBIT9 VSS 1f
Cwire_bit10 BIT10 VSS 1f
Cwire_nbit10 NBIT10 VSS 1f
Cwire_bit11 BIT11 VSS 1f
Cwire_nbit11 NBIT11 VSS 1f
Cwire_bit12 BIT12 VSS 1f
Cwire_nbit12 NBIT12 VSS 1f
Cwire_bit13 BIT13 VSS 1f
Cwire_nbit13 NBIT13 VSS 1f
Cwire_bit14 BIT14 VSS 1f
Cwire_nbit14 NBIT14 VSS 1f
Cwire_bit15 BIT15 VSS 1f
Cwire_nbit15 NBIT15 VSS 1f


















* RSL gets 1/16 of a column's wire from the driver, and the replica slice
* holds its runs past cells 0 and 1
Cwire_rsl RSL VSS 0.12f

* CUT and CUT_N from the trim delay to the array; the slices hold about 8 fF
* more of each inside the array
Cwire_cut CUT VSS 12f
Cwire_cut_n CUT_N VSS 12f

.ends tcam_array
