* match_row: one match line of 16 cells and its sense

.subckt match_row BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15
+ NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15
+ WL MLPRE_N RSEL CUT CUT_N MISS VDD VSS

* cells
Xcell0 BIT0 NBIT0 WL ML VSS tcam_cell
Xcell1 BIT1 NBIT1 WL ML VSS tcam_cell
Xcell2 BIT2 NBIT2 WL ML VSS tcam_cell
Xcell3 BIT3 NBIT3 WL ML VSS tcam_cell
Xcell4 BIT4 NBIT4 WL ML VSS tcam_cell
Xcell5 BIT5 NBIT5 WL ML VSS tcam_cell
Xcell6 BIT6 NBIT6 WL ML VSS tcam_cell
Xcell7 BIT7 NBIT7 WL ML VSS tcam_cell
Xcell8 BIT8 NBIT8 WL ML VSS tcam_cell
Xcell9 BIT9 NBIT9 WL ML VSS tcam_cell
Xcell10 BIT10 NBIT10 WL ML VSS tcam_cell
Xcell11 BIT11 NBIT11 WL ML VSS tcam_cell
Xcell12 BIT12 NBIT12 WL ML VSS tcam_cell
Xcell13 BIT13 NBIT13 WL ML VSS tcam_cell
Xcell14 BIT14 NBIT14 WL ML VSS tcam_cell
Xcell15 BIT15 NBIT15 WL ML VSS tcam_cell

* sense
Xsense ML MLPRE_N RSEL CUT CUT_N MISS VDD VSS match_sense
.ends match_row
