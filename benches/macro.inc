* globalsearch on its pins, with pin loads
XDUT CLK SRCH WRITE READ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QM15 QM14 QM13 QM12 QM11 QM10 QM9 QM8 QM7 QM6 QM5 QM4 QM3 QM2 QM1 QM0
+ VDD VWL 0 globalsearch

.csparam supply={vdd}
.csparam wordline_supply={vwl}

.include ../benches/macro_loads.inc
