* globalsearch retention: a stored 1 held 1 us and 5 us with its bit line low, then searched with key 0
.include ../spice/match_row.sp
.include ../spice/replica_row.sp
.include ../spice/tcam_array.sp
.include ../spice/globalsearch.sp
.include ../build/stimulus/retention.inc

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}

.include ../benches/core.inc

* bench pull-down on BIT0 while HOLD is high; 8u outpulls the idle line precharge
XMhold BIT0 HOLD 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* The project's charge tolerance leaves the time step to its bound, which would
* cost 70,000 points over the holds. This deck takes the default tolerance
* back, so the truncation error sets the step and the quiet holds take steps
* of up to 5 ns.
.option chgtol=1e-14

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
+ v(xdut.xarray.xrow0.xcell0_sb1) v(bit0)
tran 50p $&tstop 0 5n uic

* stored 1 at the end of the holds, and its bit line on average over them
meas tran sb1_held find v(xdut.xarray.xrow0.xcell0_sb1) at=$&held_stop
meas tran sb1_written find v(xdut.xarray.xrow0.xcell0_sb1) at=$&held_start
meas tran bit0_held avg v(bit0) from=$&held_start to=$&held_stop
echo "sb1_written_v = $&sb1_written"
echo "sb1_held_v = $&sb1_held"
echo "bit0_held_v = $&bit0_held"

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
.endc
.end
