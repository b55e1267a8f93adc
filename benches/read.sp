* globalsearch read of a few written rows: all 1, all 0, all X and mixed
.include ../spice/match_row.sp
.include ../spice/replica_row.sp
.include ../spice/tcam_array.sp
.include ../spice/globalsearch.sp
.include ../build/stimulus/read.inc

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}

.include ../benches/macro.inc

.option method=gear

.control
set num_threads=1
save v(clk) v(xdut.vref) v(xdut.sae) v(xdut.xcore.rep) v(xdut.ren)
+ v(xdut.xcore.xarray.xrow2.ml) v(xdut.xcore.rsel2) v(xdut.xcore.xarray.xrow6.ml)
+ v(xdut.xcore.rsel6) v(xdut.xcore.xarray.xrow9.ml) v(xdut.xcore.rsel9)
+ v(xdut.xcore.xarray.xrow13.ml) v(xdut.xcore.rsel13)
+ v(xdut.bit0) v(xdut.nbit0) v(xdut.bit1) v(xdut.nbit1) v(xdut.bit2) v(xdut.nbit2)
+ v(xdut.bit3) v(xdut.nbit3) v(xdut.bit4) v(xdut.nbit4) v(xdut.bit5) v(xdut.nbit5)
+ v(xdut.bit6) v(xdut.nbit6) v(xdut.bit7) v(xdut.nbit7) v(xdut.bit8) v(xdut.nbit8)
+ v(xdut.bit9) v(xdut.nbit9) v(xdut.bit10) v(xdut.nbit10) v(xdut.bit11) v(xdut.nbit11)
+ v(xdut.bit12) v(xdut.nbit12) v(xdut.bit13) v(xdut.nbit13) v(xdut.bit14) v(xdut.nbit14)
+ v(xdut.bit15) v(xdut.nbit15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11)
+ v(qm12) v(qm13) v(qm14) v(qm15)
* The step bound sets the accuracy, because the charge tolerance is loose. Trapezoidal
* steps stopped the whole macro at ff_hot (timestep too small on CLK), so the whole
* macro keeps Gear at a 75 ps bound.
tran 50p $&tstop 0 75p uic

let vref = v(xdut.vref)
let sae = v(xdut.sae)
let rep = v(xdut.xcore.rep)
let bit0 = v(xdut.bit0)
let nbit0 = v(xdut.nbit0)
let bit1 = v(xdut.bit1)
let nbit1 = v(xdut.nbit1)
let bit2 = v(xdut.bit2)
let nbit2 = v(xdut.nbit2)
let bit3 = v(xdut.bit3)
let nbit3 = v(xdut.nbit3)
let bit4 = v(xdut.bit4)
let nbit4 = v(xdut.nbit4)
let bit5 = v(xdut.bit5)
let nbit5 = v(xdut.nbit5)
let bit6 = v(xdut.bit6)
let nbit6 = v(xdut.nbit6)
let bit7 = v(xdut.bit7)
let nbit7 = v(xdut.nbit7)
let bit8 = v(xdut.bit8)
let nbit8 = v(xdut.nbit8)
let bit9 = v(xdut.bit9)
let nbit9 = v(xdut.nbit9)
let bit10 = v(xdut.bit10)
let nbit10 = v(xdut.nbit10)
let bit11 = v(xdut.bit11)
let nbit11 = v(xdut.nbit11)
let bit12 = v(xdut.bit12)
let nbit12 = v(xdut.nbit12)
let bit13 = v(xdut.bit13)
let nbit13 = v(xdut.nbit13)
let bit14 = v(xdut.bit14)
let nbit14 = v(xdut.nbit14)
let bit15 = v(xdut.bit15)
let nbit15 = v(xdut.nbit15)
let ml2 = v(xdut.xcore.xarray.xrow2.ml)
let rsel2 = v(xdut.xcore.rsel2)
let ml6 = v(xdut.xcore.xarray.xrow6.ml)
let rsel6 = v(xdut.xcore.rsel6)
let ml9 = v(xdut.xcore.xarray.xrow9.ml)
let rsel9 = v(xdut.xcore.rsel9)
let ml13 = v(xdut.xcore.xarray.xrow13.ml)
let rsel13 = v(xdut.xcore.rsel13)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) vref sae rep
+ ml2 rsel2 ml6 rsel6 ml9 rsel9 ml13 rsel13
+ bit0 nbit0 bit1 nbit1 bit2 nbit2 bit3 nbit3 bit4 nbit4 bit5 nbit5 bit6 nbit6 bit7 nbit7
+ bit8 nbit8 bit9 nbit9 bit10 nbit10 bit11 nbit11 bit12 nbit12 bit13 nbit13 bit14 nbit14
+ bit15 nbit15
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11)
+ v(qm12) v(qm13) v(qm14) v(qm15)
.endc
.end
