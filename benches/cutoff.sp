* globalsearch cut-off window fills at the default trim code
.include ../spice/match_row.sp
.include ../spice/replica_row.sp
.include ../spice/tcam_array.sp
.include ../spice/globalsearch.sp
.include ../build/stimulus/cutoff.inc

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}

.include ../benches/core.inc

.control
set num_threads=1

* sense nodes by their names in the extracted slice (xsense_sn), which sits
* below the levels of this deck, where signoff does not rename probes
save v(clk) v(xdut.cut) v(xdut.cut_n)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(xdut.xarray.xrow0.ml) v(xdut.xarray.xrow0.xsense_sn)
+ v(xdut.xarray.xrow1.ml) v(xdut.xarray.xrow1.xsense_sn)
+ v(xdut.xarray.xrow2.ml) v(xdut.xarray.xrow2.xsense_sn)
+ v(xdut.xarray.xrow3.ml) v(xdut.xarray.xrow3.xsense_sn)
+ v(xdut.xarray.xrow4.ml) v(xdut.xarray.xrow4.xsense_sn)
+ v(xdut.xarray.xrow5.ml) v(xdut.xarray.xrow5.xsense_sn)
+ v(xdut.xarray.xrow6.ml) v(xdut.xarray.xrow6.xsense_sn)
+ v(xdut.xarray.xrow7.ml) v(xdut.xarray.xrow7.xsense_sn)
+ v(xdut.xarray.xrow8.ml) v(xdut.xarray.xrow8.xsense_sn)
+ v(xdut.xarray.xrow9.ml) v(xdut.xarray.xrow9.xsense_sn)
+ v(xdut.xarray.xrow10.ml) v(xdut.xarray.xrow10.xsense_sn)
+ v(xdut.xarray.xrow11.ml) v(xdut.xarray.xrow11.xsense_sn)
+ v(xdut.xarray.xrow12.ml) v(xdut.xarray.xrow12.xsense_sn)
+ v(xdut.xarray.xrow13.ml) v(xdut.xarray.xrow13.xsense_sn)
+ v(xdut.xarray.xrow14.ml) v(xdut.xarray.xrow14.xsense_sn)
+ v(xdut.xarray.xrow15.ml) v(xdut.xarray.xrow15.xsense_sn)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9) v(bit10) v(bit11) v(bit12) v(bit13) v(bit14) v(bit15)
+ v(nbit0) v(nbit1) v(nbit2) v(nbit3) v(nbit4) v(nbit5) v(nbit6) v(nbit7) v(nbit8) v(nbit9) v(nbit10) v(nbit11) v(nbit12) v(nbit13) v(nbit14) v(nbit15)
* replica and trim for the datasheet plot
save v(xdut.xarray.xreplica.ml) v(xdut.rsl) v(xdut.fire) v(xdut.done)
* The step bound sets the accuracy, because the charge tolerance is loose. Trapezoidal
* steps of 100 ps put the cut-off margin within 45 ps of a converged run.
tran 50p $&tstop 0 100p uic

let cut = v(xdut.cut)
let cut_n = v(xdut.cut_n)
let ml0 = v(xdut.xarray.xrow0.ml)
let sn0 = v(xdut.xarray.xrow0.xsense_sn)
let ml1 = v(xdut.xarray.xrow1.ml)
let sn1 = v(xdut.xarray.xrow1.xsense_sn)
let ml2 = v(xdut.xarray.xrow2.ml)
let sn2 = v(xdut.xarray.xrow2.xsense_sn)
let ml3 = v(xdut.xarray.xrow3.ml)
let sn3 = v(xdut.xarray.xrow3.xsense_sn)
let ml4 = v(xdut.xarray.xrow4.ml)
let sn4 = v(xdut.xarray.xrow4.xsense_sn)
let ml5 = v(xdut.xarray.xrow5.ml)
let sn5 = v(xdut.xarray.xrow5.xsense_sn)
let ml6 = v(xdut.xarray.xrow6.ml)
let sn6 = v(xdut.xarray.xrow6.xsense_sn)
let ml7 = v(xdut.xarray.xrow7.ml)
let sn7 = v(xdut.xarray.xrow7.xsense_sn)
let ml8 = v(xdut.xarray.xrow8.ml)
let sn8 = v(xdut.xarray.xrow8.xsense_sn)
let ml9 = v(xdut.xarray.xrow9.ml)
let sn9 = v(xdut.xarray.xrow9.xsense_sn)
let ml10 = v(xdut.xarray.xrow10.ml)
let sn10 = v(xdut.xarray.xrow10.xsense_sn)
let ml11 = v(xdut.xarray.xrow11.ml)
let sn11 = v(xdut.xarray.xrow11.xsense_sn)
let ml12 = v(xdut.xarray.xrow12.ml)
let sn12 = v(xdut.xarray.xrow12.xsense_sn)
let ml13 = v(xdut.xarray.xrow13.ml)
let sn13 = v(xdut.xarray.xrow13.xsense_sn)
let ml14 = v(xdut.xarray.xrow14.ml)
let sn14 = v(xdut.xarray.xrow14.xsense_sn)
let ml15 = v(xdut.xarray.xrow15.ml)
let sn15 = v(xdut.xarray.xrow15.xsense_sn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) cut cut_n
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9) v(bit10) v(bit11) v(bit12) v(bit13) v(bit14) v(bit15)
+ v(nbit0) v(nbit1) v(nbit2) v(nbit3) v(nbit4) v(nbit5) v(nbit6) v(nbit7) v(nbit8) v(nbit9) v(nbit10) v(nbit11) v(nbit12) v(nbit13) v(nbit14) v(nbit15)
let replica_ml = v(xdut.xarray.xreplica.ml)
let rsl = v(xdut.rsl)
let fire = v(xdut.fire)
let done = v(xdut.done)
wrdata replica.txt v(clk) replica_ml rsl fire done
.endc
.end
