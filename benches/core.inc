* search_core on its pins, rows selected by the bench, with pin loads
XDUT VDD VWL 0 CLK SRCH WRITE READ
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ TRIM2 TRIM1 TRIM0 EARLY
+ MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15
+ NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15
+ REN SAE LE search_core

* read path on its nets: the reference and the 16 sense amplifiers load the lines,
* SAE and REN as in the macro, and the decoder's address latch loads LE; the row
* selects come from the bench, so the decoder's outputs are left open
Xdecoder 0 0 0 0 LE SEL_OPEN15 SEL_OPEN14 SEL_OPEN13 SEL_OPEN12 SEL_OPEN11 SEL_OPEN10 SEL_OPEN9 SEL_OPEN8 SEL_OPEN7 SEL_OPEN6 SEL_OPEN5 SEL_OPEN4 SEL_OPEN3 SEL_OPEN2 SEL_OPEN1 SEL_OPEN0 VDD 0 row_decoder
Xreference REN VREF VDD 0 sense_reference
Cwire_vref VREF 0 20f
Xsense0 BIT0 NBIT0 VREF SAE Q0 QM0 VDD 0 sense_amp
Xsense1 BIT1 NBIT1 VREF SAE Q1 QM1 VDD 0 sense_amp
Xsense2 BIT2 NBIT2 VREF SAE Q2 QM2 VDD 0 sense_amp
Xsense3 BIT3 NBIT3 VREF SAE Q3 QM3 VDD 0 sense_amp
Xsense4 BIT4 NBIT4 VREF SAE Q4 QM4 VDD 0 sense_amp
Xsense5 BIT5 NBIT5 VREF SAE Q5 QM5 VDD 0 sense_amp
Xsense6 BIT6 NBIT6 VREF SAE Q6 QM6 VDD 0 sense_amp
Xsense7 BIT7 NBIT7 VREF SAE Q7 QM7 VDD 0 sense_amp
Xsense8 BIT8 NBIT8 VREF SAE Q8 QM8 VDD 0 sense_amp
Xsense9 BIT9 NBIT9 VREF SAE Q9 QM9 VDD 0 sense_amp
Xsense10 BIT10 NBIT10 VREF SAE Q10 QM10 VDD 0 sense_amp
Xsense11 BIT11 NBIT11 VREF SAE Q11 QM11 VDD 0 sense_amp
Xsense12 BIT12 NBIT12 VREF SAE Q12 QM12 VDD 0 sense_amp
Xsense13 BIT13 NBIT13 VREF SAE Q13 QM13 VDD 0 sense_amp
Xsense14 BIT14 NBIT14 VREF SAE Q14 QM14 VDD 0 sense_amp
Xsense15 BIT15 NBIT15 VREF SAE Q15 QM15 VDD 0 sense_amp

* read data pin loads, 20 fF each
Cload_q0 Q0 0 20f
Cload_qm0 QM0 0 20f
Cload_q1 Q1 0 20f
Cload_qm1 QM1 0 20f
Cload_q2 Q2 0 20f
Cload_qm2 QM2 0 20f
Cload_q3 Q3 0 20f
Cload_qm3 QM3 0 20f
Cload_q4 Q4 0 20f
Cload_qm4 QM4 0 20f
Cload_q5 Q5 0 20f
Cload_qm5 QM5 0 20f
Cload_q6 Q6 0 20f
Cload_qm6 QM6 0 20f
Cload_q7 Q7 0 20f
Cload_qm7 QM7 0 20f
Cload_q8 Q8 0 20f
Cload_qm8 QM8 0 20f
Cload_q9 Q9 0 20f
Cload_qm9 QM9 0 20f
Cload_q10 Q10 0 20f
Cload_qm10 QM10 0 20f
Cload_q11 Q11 0 20f
Cload_qm11 QM11 0 20f
Cload_q12 Q12 0 20f
Cload_qm12 QM12 0 20f
Cload_q13 Q13 0 20f
Cload_qm13 QM13 0 20f
Cload_q14 Q14 0 20f
Cload_qm14 QM14 0 20f
Cload_q15 Q15 0 20f
Cload_qm15 QM15 0 20f

.csparam supply={vdd}
.csparam wordline_supply={vwl}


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
