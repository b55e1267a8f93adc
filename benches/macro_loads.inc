* macro pin loads, 20 fF each: the next stage and its wire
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
