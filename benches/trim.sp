* trim_delay: delay against code, with and without EARLY

* bench inverter that shapes the FIRE edge
.subckt bench_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VSS VSS 0 0

* FIRE stimulus, 1 kOhm source, 50 ps edges
VSTIM stim_src 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
RSTIM stim_src stim 1k

* code pins held through 1 kOhm
RHI tie_hi VDD 1k
RLO tie_lo VSS 1k

XDRVe0c0 stim_b in_e0c0 VDD VSS bench_inv
XTRIMe0c0 in_e0c0 tie_lo tie_lo tie_lo tie_lo out_e0c0 VDD VSS trim_delay
CDONEe0c0 out_e0c0 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c1 stim_b in_e0c1 VDD VSS bench_inv
XTRIMe0c1 in_e0c1 tie_lo tie_lo tie_hi tie_lo out_e0c1 VDD VSS trim_delay
CDONEe0c1 out_e0c1 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c2 stim_b in_e0c2 VDD VSS bench_inv
XTRIMe0c2 in_e0c2 tie_lo tie_hi tie_lo tie_lo out_e0c2 VDD VSS trim_delay
CDONEe0c2 out_e0c2 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c3 stim_b in_e0c3 VDD VSS bench_inv
XTRIMe0c3 in_e0c3 tie_lo tie_hi tie_hi tie_lo out_e0c3 VDD VSS trim_delay
CDONEe0c3 out_e0c3 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c4 stim_b in_e0c4 VDD VSS bench_inv
XTRIMe0c4 in_e0c4 tie_hi tie_lo tie_lo tie_lo out_e0c4 VDD VSS trim_delay
CDONEe0c4 out_e0c4 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c5 stim_b in_e0c5 VDD VSS bench_inv
XTRIMe0c5 in_e0c5 tie_hi tie_lo tie_hi tie_lo out_e0c5 VDD VSS trim_delay
CDONEe0c5 out_e0c5 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c6 stim_b in_e0c6 VDD VSS bench_inv
XTRIMe0c6 in_e0c6 tie_hi tie_hi tie_lo tie_lo out_e0c6 VDD VSS trim_delay
CDONEe0c6 out_e0c6 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe0c7 stim_b in_e0c7 VDD VSS bench_inv
XTRIMe0c7 in_e0c7 tie_hi tie_hi tie_hi tie_lo out_e0c7 VDD VSS trim_delay
CDONEe0c7 out_e0c7 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c0 stim_b in_e1c0 VDD VSS bench_inv
XTRIMe1c0 in_e1c0 tie_lo tie_lo tie_lo tie_hi out_e1c0 VDD VSS trim_delay
CDONEe1c0 out_e1c0 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c1 stim_b in_e1c1 VDD VSS bench_inv
XTRIMe1c1 in_e1c1 tie_lo tie_lo tie_hi tie_hi out_e1c1 VDD VSS trim_delay
CDONEe1c1 out_e1c1 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c2 stim_b in_e1c2 VDD VSS bench_inv
XTRIMe1c2 in_e1c2 tie_lo tie_hi tie_lo tie_hi out_e1c2 VDD VSS trim_delay
CDONEe1c2 out_e1c2 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c3 stim_b in_e1c3 VDD VSS bench_inv
XTRIMe1c3 in_e1c3 tie_lo tie_hi tie_hi tie_hi out_e1c3 VDD VSS trim_delay
CDONEe1c3 out_e1c3 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c4 stim_b in_e1c4 VDD VSS bench_inv
XTRIMe1c4 in_e1c4 tie_hi tie_lo tie_lo tie_hi out_e1c4 VDD VSS trim_delay
CDONEe1c4 out_e1c4 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c5 stim_b in_e1c5 VDD VSS bench_inv
XTRIMe1c5 in_e1c5 tie_hi tie_lo tie_hi tie_hi out_e1c5 VDD VSS trim_delay
CDONEe1c5 out_e1c5 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c6 stim_b in_e1c6 VDD VSS bench_inv
XTRIMe1c6 in_e1c6 tie_hi tie_hi tie_lo tie_hi out_e1c6 VDD VSS trim_delay
CDONEe1c6 out_e1c6 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XDRVe1c7 stim_b in_e1c7 VDD VSS bench_inv
XTRIMe1c7 in_e1c7 tie_hi tie_hi tie_hi tie_hi out_e1c7 VDD VSS trim_delay
CDONEe1c7 out_e1c7 VSS 12f $ DONE input of timing_control (5u NMOS and 3u PMOS gates), estimate
XSHAPE stim stim_b VDD VSS bench_inv

.control
set num_threads=1
save v(VDD) v(in_e0c0) v(out_e0c0) v(in_e0c1) v(out_e0c1) v(in_e0c2) v(out_e0c2) v(in_e0c3) v(out_e0c3) v(in_e0c4) v(out_e0c4) v(in_e0c5) v(out_e0c5) v(in_e0c6) v(out_e0c6) v(in_e0c7) v(out_e0c7) v(in_e1c0) v(out_e1c0) v(in_e1c1) v(out_e1c1) v(in_e1c2) v(out_e1c2) v(in_e1c3) v(out_e1c3) v(in_e1c4) v(out_e1c4) v(in_e1c5) v(out_e1c5) v(in_e1c6) v(out_e1c6) v(in_e1c7) v(out_e1c7)
tran 10p 5n
let vh = v(VDD)[0]/2
let bad = 0
let r_e0c0 = -1
let f_e0c0 = -1
meas tran r_e0c0 trig v(in_e0c0) val=$&vh rise=1 targ v(out_e0c0) val=$&vh rise=1
meas tran f_e0c0 trig v(in_e0c0) val=$&vh fall=1 targ v(out_e0c0) val=$&vh fall=1
if r_e0c0 <= 0
  let bad = bad + 1
end
if f_e0c0 <= 0
  let bad = bad + 1
end
let r_e0c1 = -1
let f_e0c1 = -1
meas tran r_e0c1 trig v(in_e0c1) val=$&vh rise=1 targ v(out_e0c1) val=$&vh rise=1
meas tran f_e0c1 trig v(in_e0c1) val=$&vh fall=1 targ v(out_e0c1) val=$&vh fall=1
if r_e0c1 <= 0
  let bad = bad + 1
end
if f_e0c1 <= 0
  let bad = bad + 1
end
let r_e0c2 = -1
let f_e0c2 = -1
meas tran r_e0c2 trig v(in_e0c2) val=$&vh rise=1 targ v(out_e0c2) val=$&vh rise=1
meas tran f_e0c2 trig v(in_e0c2) val=$&vh fall=1 targ v(out_e0c2) val=$&vh fall=1
if r_e0c2 <= 0
  let bad = bad + 1
end
if f_e0c2 <= 0
  let bad = bad + 1
end
let r_e0c3 = -1
let f_e0c3 = -1
meas tran r_e0c3 trig v(in_e0c3) val=$&vh rise=1 targ v(out_e0c3) val=$&vh rise=1
meas tran f_e0c3 trig v(in_e0c3) val=$&vh fall=1 targ v(out_e0c3) val=$&vh fall=1
if r_e0c3 <= 0
  let bad = bad + 1
end
if f_e0c3 <= 0
  let bad = bad + 1
end
let r_e0c4 = -1
let f_e0c4 = -1
meas tran r_e0c4 trig v(in_e0c4) val=$&vh rise=1 targ v(out_e0c4) val=$&vh rise=1
meas tran f_e0c4 trig v(in_e0c4) val=$&vh fall=1 targ v(out_e0c4) val=$&vh fall=1
if r_e0c4 <= 0
  let bad = bad + 1
end
if f_e0c4 <= 0
  let bad = bad + 1
end
let r_e0c5 = -1
let f_e0c5 = -1
meas tran r_e0c5 trig v(in_e0c5) val=$&vh rise=1 targ v(out_e0c5) val=$&vh rise=1
meas tran f_e0c5 trig v(in_e0c5) val=$&vh fall=1 targ v(out_e0c5) val=$&vh fall=1
if r_e0c5 <= 0
  let bad = bad + 1
end
if f_e0c5 <= 0
  let bad = bad + 1
end
let r_e0c6 = -1
let f_e0c6 = -1
meas tran r_e0c6 trig v(in_e0c6) val=$&vh rise=1 targ v(out_e0c6) val=$&vh rise=1
meas tran f_e0c6 trig v(in_e0c6) val=$&vh fall=1 targ v(out_e0c6) val=$&vh fall=1
if r_e0c6 <= 0
  let bad = bad + 1
end
if f_e0c6 <= 0
  let bad = bad + 1
end
let r_e0c7 = -1
let f_e0c7 = -1
meas tran r_e0c7 trig v(in_e0c7) val=$&vh rise=1 targ v(out_e0c7) val=$&vh rise=1
meas tran f_e0c7 trig v(in_e0c7) val=$&vh fall=1 targ v(out_e0c7) val=$&vh fall=1
if r_e0c7 <= 0
  let bad = bad + 1
end
if f_e0c7 <= 0
  let bad = bad + 1
end
let r_e1c0 = -1
let f_e1c0 = -1
meas tran r_e1c0 trig v(in_e1c0) val=$&vh rise=1 targ v(out_e1c0) val=$&vh rise=1
meas tran f_e1c0 trig v(in_e1c0) val=$&vh fall=1 targ v(out_e1c0) val=$&vh fall=1
if r_e1c0 <= 0
  let bad = bad + 1
end
if f_e1c0 <= 0
  let bad = bad + 1
end
let r_e1c1 = -1
let f_e1c1 = -1
meas tran r_e1c1 trig v(in_e1c1) val=$&vh rise=1 targ v(out_e1c1) val=$&vh rise=1
meas tran f_e1c1 trig v(in_e1c1) val=$&vh fall=1 targ v(out_e1c1) val=$&vh fall=1
if r_e1c1 <= 0
  let bad = bad + 1
end
if f_e1c1 <= 0
  let bad = bad + 1
end
let r_e1c2 = -1
let f_e1c2 = -1
meas tran r_e1c2 trig v(in_e1c2) val=$&vh rise=1 targ v(out_e1c2) val=$&vh rise=1
meas tran f_e1c2 trig v(in_e1c2) val=$&vh fall=1 targ v(out_e1c2) val=$&vh fall=1
if r_e1c2 <= 0
  let bad = bad + 1
end
if f_e1c2 <= 0
  let bad = bad + 1
end
let r_e1c3 = -1
let f_e1c3 = -1
meas tran r_e1c3 trig v(in_e1c3) val=$&vh rise=1 targ v(out_e1c3) val=$&vh rise=1
meas tran f_e1c3 trig v(in_e1c3) val=$&vh fall=1 targ v(out_e1c3) val=$&vh fall=1
if r_e1c3 <= 0
  let bad = bad + 1
end
if f_e1c3 <= 0
  let bad = bad + 1
end
let r_e1c4 = -1
let f_e1c4 = -1
meas tran r_e1c4 trig v(in_e1c4) val=$&vh rise=1 targ v(out_e1c4) val=$&vh rise=1
meas tran f_e1c4 trig v(in_e1c4) val=$&vh fall=1 targ v(out_e1c4) val=$&vh fall=1
if r_e1c4 <= 0
  let bad = bad + 1
end
if f_e1c4 <= 0
  let bad = bad + 1
end
let r_e1c5 = -1
let f_e1c5 = -1
meas tran r_e1c5 trig v(in_e1c5) val=$&vh rise=1 targ v(out_e1c5) val=$&vh rise=1
meas tran f_e1c5 trig v(in_e1c5) val=$&vh fall=1 targ v(out_e1c5) val=$&vh fall=1
if r_e1c5 <= 0
  let bad = bad + 1
end
if f_e1c5 <= 0
  let bad = bad + 1
end
let r_e1c6 = -1
let f_e1c6 = -1
meas tran r_e1c6 trig v(in_e1c6) val=$&vh rise=1 targ v(out_e1c6) val=$&vh rise=1
meas tran f_e1c6 trig v(in_e1c6) val=$&vh fall=1 targ v(out_e1c6) val=$&vh fall=1
if r_e1c6 <= 0
  let bad = bad + 1
end
if f_e1c6 <= 0
  let bad = bad + 1
end
let r_e1c7 = -1
let f_e1c7 = -1
meas tran r_e1c7 trig v(in_e1c7) val=$&vh rise=1 targ v(out_e1c7) val=$&vh rise=1
meas tran f_e1c7 trig v(in_e1c7) val=$&vh fall=1 targ v(out_e1c7) val=$&vh fall=1
if r_e1c7 <= 0
  let bad = bad + 1
end
if f_e1c7 <= 0
  let bad = bad + 1
end
let fall_worst = 0
if f_e0c0 > fall_worst
  let fall_worst = f_e0c0
end
if f_e0c1 > fall_worst
  let fall_worst = f_e0c1
end
if f_e0c2 > fall_worst
  let fall_worst = f_e0c2
end
if f_e0c3 > fall_worst
  let fall_worst = f_e0c3
end
if f_e0c4 > fall_worst
  let fall_worst = f_e0c4
end
if f_e0c5 > fall_worst
  let fall_worst = f_e0c5
end
if f_e0c6 > fall_worst
  let fall_worst = f_e0c6
end
if f_e0c7 > fall_worst
  let fall_worst = f_e0c7
end
if f_e1c0 > fall_worst
  let fall_worst = f_e1c0
end
if f_e1c1 > fall_worst
  let fall_worst = f_e1c1
end
if f_e1c2 > fall_worst
  let fall_worst = f_e1c2
end
if f_e1c3 > fall_worst
  let fall_worst = f_e1c3
end
if f_e1c4 > fall_worst
  let fall_worst = f_e1c4
end
if f_e1c5 > fall_worst
  let fall_worst = f_e1c5
end
if f_e1c6 > fall_worst
  let fall_worst = f_e1c6
end
if f_e1c7 > fall_worst
  let fall_worst = f_e1c7
end
let d0 = r_e0c0*1e12
let d1 = r_e0c1*1e12
let d2 = r_e0c2*1e12
let d3 = r_e0c3*1e12
let d4 = r_e0c4*1e12
let d5 = r_e0c5*1e12
let d6 = r_e0c6*1e12
let d7 = r_e0c7*1e12
let step = (d7 - d0)/7
let slope = ((-3.5)*d0 + (-2.5)*d1 + (-1.5)*d2 + (-0.5)*d3 + 0.5*d4 + 1.5*d5 + 2.5*d6 + 3.5*d7)/42
let mid = (d0 + d1 + d2 + d3 + d4 + d5 + d6 + d7)/8
let worst = 0
let dev = abs(d0 - (mid + (0 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d1 - (mid + (1 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d2 - (mid + (2 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d3 - (mid + (3 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d4 - (mid + (4 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d5 - (mid + (5 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d6 - (mid + (6 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let dev = abs(d7 - (mid + (7 - 3.5)*slope))
if dev > worst
  let worst = dev
end
let guard = (r_e0c4 - r_e1c4)*1e12
let early0 = r_e1c0*1e12
let fall = fall_worst*1e12
echo "trim.d0_ps = $&d0"
echo "trim.d1_ps = $&d1"
echo "trim.d2_ps = $&d2"
echo "trim.d3_ps = $&d3"
echo "trim.d4_ps = $&d4"
echo "trim.d5_ps = $&d5"
echo "trim.d6_ps = $&d6"
echo "trim.d7_ps = $&d7"
echo "trim.step_ps = $&step"
echo "trim.guard_ps = $&guard"
echo "trim.linearity_ps = $&worst"
echo "trim.early_d0_ps = $&early0"
echo "trim.fall_ps = $&fall"
echo "trim.errors = $&bad"
.endc
.end
