* sense amplifier input of each line, left out of the reduced deck (estimate)
Csense_bit0 BIT0 0 2f
Csense_nbit0 NBIT0 0 2f
Csense_bit1 BIT1 0 2f
Csense_nbit1 NBIT1 0 2f
Csense_bit2 BIT2 0 2f
Csense_nbit2 NBIT2 0 2f
Csense_bit3 BIT3 0 2f
Csense_nbit3 NBIT3 0 2f
Csense_bit4 BIT4 0 2f
Csense_nbit4 NBIT4 0 2f
Csense_bit5 BIT5 0 2f
Csense_nbit5 NBIT5 0 2f
Csense_bit6 BIT6 0 2f
Csense_nbit6 NBIT6 0 2f
Csense_bit7 BIT7 0 2f
Csense_nbit7 NBIT7 0 2f
Csense_bit8 BIT8 0 2f
Csense_nbit8 NBIT8 0 2f
Csense_bit9 BIT9 0 2f
Csense_nbit9 NBIT9 0 2f
Csense_bit10 BIT10 0 2f
Csense_nbit10 NBIT10 0 2f
Csense_bit11 BIT11 0 2f
Csense_nbit11 NBIT11 0 2f
Csense_bit12 BIT12 0 2f
Csense_nbit12 NBIT12 0 2f
Csense_bit13 BIT13 0 2f
Csense_nbit13 NBIT13 0 2f
Csense_bit14 BIT14 0 2f
Csense_nbit14 NBIT14 0 2f
Csense_bit15 BIT15 0 2f
Csense_nbit15 NBIT15 0 2f
