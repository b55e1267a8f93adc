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

* read path left out: the sense amplifier inputs as line loads
.include ../benches/line_loads.inc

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
