cell bench: one tcam_cell with its line loads, written and searched

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

Xcell BIT NBIT WL ML VSS tcam_cell

* line loads, estimate: 15 other cells plus wire
Cbit BIT VSS 25f
Cnbit NBIT VSS 25f
Cwl WL VSS 15f
Cml ML VSS 20f

* line drivers, stand-ins for the column driver
Xpb BIT pb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xdb BIT db VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpn NBIT pn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xdn NBIT dn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* sense stage on ML, cut-off open, with one match_latch input and 5 fF of wire on MISS
Xsense ML pml VSS VDD VSS MISS VDD VSS match_sense
XlnMISS VSS MISS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XlpMISS VDD MISS VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
Cmiss MISS VSS 5f

* a lone sense stage for the DC trip point, biased as in evaluate
Xtrip tml MLPRE_T VSS VDD VSS tmiss VDD VSS match_sense
Vtml tml 0 0
Vtpre MLPRE_T 0 {vdd}

* wordline, 1 kOhm stands for the wordline driver
Rwl wl_src WL 1k

* control through 1 kOhm each
Rpb pb_src pb 1k
Rdb db_src db 1k
Rpn pn_src pn 1k
Rdn dn_src dn 1k
Rpml pml_src pml 1k

* write X, then write 1, key 0, key 1, write 0, key 0, key 1, write X, key 0, key 1
* Writing the 1 over an X leaves ML high, so the 1 gets no lift when ML is precharged again.
Vpb pb_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 10.1n 0
+ 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd}
+ 17.6n 0 20.1n 0 20.2n {vdd} 21.65n {vdd} 21.75n 0 25.1n 0
+ 25.2n {vdd} 27.5n {vdd} 27.6n 0 30.1n 0 30.2n {vdd} 32.5n {vdd}
+ 32.6n 0 35.1n 0 35.2n {vdd} 36.65n {vdd} 36.75n 0 40.1n 0
+ 40.2n {vdd} 42.5n {vdd} 42.6n 0 45.1n 0 45.2n {vdd} 47.5n {vdd}
+ 47.6n 0)

Vdb db_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 10.15n 0
+ 10.25n {vdd} 12.45n {vdd} 12.55n 0 20.1n 0 20.2n {vdd} 21.55n {vdd}
+ 21.65n 0 25.15n 0 25.25n {vdd} 27.45n {vdd} 27.55n 0 35.1n 0
+ 35.2n {vdd} 36.55n {vdd} 36.65n 0 40.15n 0 40.25n {vdd} 42.45n {vdd}
+ 42.55n 0)

Vpn pn_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 25.1n 0
+ 25.2n {vdd} 27.5n {vdd} 27.6n 0 30.1n 0 30.2n {vdd} 32.5n {vdd}
+ 32.6n 0 35.1n 0 35.2n {vdd} 36.65n {vdd} 36.75n 0 40.1n 0
+ 40.2n {vdd} 42.5n {vdd} 42.6n 0 45.1n 0 45.2n {vdd} 47.5n {vdd}
+ 47.6n 0)

Vdn dn_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0 15.15n 0 15.25n {vdd} 17.45n {vdd}
+ 17.55n 0 30.15n 0 30.25n {vdd} 32.45n {vdd} 32.55n 0 35.1n 0
+ 35.2n {vdd} 36.55n {vdd} 36.65n 0 45.15n 0 45.25n {vdd} 47.45n {vdd}
+ 47.55n 0)

Vpml pml_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.65n {vdd} 21.75n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0 30.1n 0 30.2n {vdd} 32.5n {vdd} 32.6n 0 35.1n 0
+ 35.2n {vdd} 36.65n {vdd} 36.75n 0 40.1n 0 40.2n {vdd} 42.5n {vdd}
+ 42.6n 0 45.1n 0 45.2n {vdd} 47.5n {vdd} 47.6n 0)

Vwordline wl_src 0 pwl(
+ 0 0 0.35n 0 0.45n {vwl} 1.35n {vwl} 1.45n 0 5.35n 0
+ 5.45n {vwl} 6.35n {vwl} 6.45n 0 20.35n 0 20.45n {vwl} 21.35n {vwl}
+ 21.45n 0 35.35n 0 35.45n {vwl} 36.35n {vwl} 36.45n 0)

.control
set num_threads=1

* DC trip point of the sense stage; ML is swept past the highest VDD of the corners
dc Vtml 0 1.4 2m
let vmid = 0.5*v(VDD)[0]
meas dc trip when v(tmiss)=$&vmid cross=1
set trip_v = $&trip
destroy all

save v(VDD) v(BIT) v(NBIT) v(WL) v(ML) v(MISS) v(xcell.sb1) v(xcell.sb0) v(db) v(dn)
tran 20p 50n

let vmid = 0.5*v(VDD)[0]

* stored levels
meas tran sb1_write find v(xcell.sb1) at=7.5n
meas tran sb1_search min v(xcell.sb1) from=10.2n to=12.4n
meas tran sb0_write find v(xcell.sb0) at=22.5n

* key-0 search of the stored 1
meas tran t_key when v(db)=$&vmid rise=1 td=10n
meas tran t_ml when v(ML)=$trip_v fall=1 td=10n
meas tran t_miss when v(MISS)=$&vmid rise=1 td=10n
let ml_fall_ps = (t_ml - t_key)*1e12
let sense_ps = (t_miss - t_ml)*1e12

* match table, MISS low 1.3 ns after the key means a match
let expect = vector(6)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 1
let tsearch = vector(6)
let tsearch[0] = 11.5n
let tsearch[1] = 16.5n
let tsearch[2] = 26.5n
let tsearch[3] = 31.5n
let tsearch[4] = 41.5n
let tsearch[5] = 46.5n
let errors = 0
let i = 0
while i < 6
  let tprobe = tsearch[i]
  meas tran vmiss find v(MISS) at=$&tprobe
  let got = vmiss lt vmid
  if got ne expect[i]
    let errors = errors + 1
  end
  let i = i + 1
end

echo "sb1_v = $&sb1_write"
echo "sb1_search_v = $&sb1_search"
echo "sb0_v = $&sb0_write"
echo "trip_v = $trip_v"
echo "ml_fall_ps = $&ml_fall_ps"
echo "sense_ps = $&sense_ps"
echo "errors = $&errors"
.endc
.end
