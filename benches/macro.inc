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


Cload_match0 MATCH0 0 20f
Cload_match1 MATCH1 0 20f
Cload_match2 MATCH2 0 20f
Cload_match3 MATCH3 0 20f
Cload_match4 MATCH4 0 20f
Cload_match5 MATCH5 0 20f
Cload_match6 MATCH6 0 20f
Cload_match7 MATCH7 0 20f
Cload_match8 MATCH8 0 20f
Cload_match9 MATCH9 0 20f
Cload_match10 MATCH10 0 20f
Cload_match11 MATCH11 0 20f
Cload_match12 MATCH12 0 20f
Cload_match13 MATCH13 0 20f
Cload_match14 MATCH14 0 20f
Cload_match15 MATCH15 0 20f
Cload_q0 Q0 0 20f
Cload_q1 Q1 0 20f
Cload_q2 Q2 0 20f
Cload_q3 Q3 0 20f
Cload_q4 Q4 0 20f
Cload_q5 Q5 0 20f
Cload_q6 Q6 0 20f
Cload_q7 Q7 0 20f
Cload_q8 Q8 0 20f
Cload_q9 Q9 0 20f
Cload_q10 Q10 0 20f
Cload_q11 Q11 0 20f
Cload_q12 Q12 0 20f
Cload_q13 Q13 0 20f
Cload_q14 Q14 0 20f
Cload_q15 Q15 0 20f
Cload_qm0 QM0 0 20f
Cload_qm1 QM1 0 20f
Cload_qm2 QM2 0 20f
Cload_qm3 QM3 0 20f
Cload_qm4 QM4 0 20f
Cload_qm5 QM5 0 20f
Cload_qm6 QM6 0 20f
Cload_qm7 QM7 0 20f
Cload_qm8 QM8 0 20f
Cload_qm9 QM9 0 20f
Cload_qm10 QM10 0 20f
Cload_qm11 QM11 0 20f
Cload_qm12 QM12 0 20f
Cload_qm13 QM13 0 20f
Cload_qm14 QM14 0 20f
Cload_qm15 QM15 0 20f
