* replica_row: the row that fires with the slowest single-trit mismatch

.subckt replica_row RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWL MLPRE_N FIRE VDD VSS

* cells, every one rewritten with a 1 each cycle
* Cell 0 sits on the replica search line. Cells 1 to 15 sit on dummy lines that stay
* precharged, so they load the match line and drag their lines exactly as matching cells do.
Xcell0 RSL VSS RWL ML VSS tcam_cell
Xcell1 DL1 VSS RWL ML VSS tcam_cell
Xcell2 DL2 VSS RWL ML VSS tcam_cell
Xcell3 DL3 VSS RWL ML VSS tcam_cell
Xcell4 DL4 VSS RWL ML VSS tcam_cell
Xcell5 DL5 VSS RWL ML VSS tcam_cell
Xcell6 DL6 VSS RWL ML VSS tcam_cell
Xcell7 DL7 VSS RWL ML VSS tcam_cell
Xcell8 DL8 VSS RWL ML VSS tcam_cell
Xcell9 DL9 VSS RWL ML VSS tcam_cell
Xcell10 DL10 VSS RWL ML VSS tcam_cell
Xcell11 DL11 VSS RWL ML VSS tcam_cell
Xcell12 DL12 VSS RWL ML VSS tcam_cell
Xcell13 DL13 VSS RWL ML VSS tcam_cell
Xcell14 DL14 VSS RWL ML VSS tcam_cell
Xcell15 DL15 VSS RWL ML VSS tcam_cell

* sense, read pull-down off and cut-off held on
Xsense ML MLPRE_N VSS VDD VSS FIRE VDD VSS match_sense
.ends replica_row
