trim bench: trim_delay at every code, with and without EARLY

* FIRE driver, the output stage of the replica's match_sense
.subckt fire_driver a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends

* DONE input of timing_control: the CUT pull-down gate and its PMOS, the SE gate and the wire
.subckt done_load a vdd vss
XMN vss a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMP vdd a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNG vss a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPG vdd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Cwire a vss 3f
.ends

VDD VDD 0 {vdd}
VSS VSS 0 0

* evaluate from 1 ns to 3 ns, 50 ps edges through 1 kOhm
VSTIM stim_src 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
RSTIM stim_src stim 1k

* LE low over the evaluate phase; it rises after FIRE falls, so the reset
* measured here is the one through FIRE
VLE le_src 0 PWL(0 {vdd} 0.8n {vdd} 0.85n 0 3.3n 0 3.35n {vdd})
RLE le_src le 1k

* code pins through 1 kOhm
RHI tie_hi VDD 1k
RLO tie_lo VSS 1k

XFIREe0c0 stim in_e0c0 VDD VSS fire_driver
XTRIMe0c0 in_e0c0 le tie_lo tie_lo tie_lo tie_lo out_e0c0 VDD VSS trim_delay
XDONEe0c0 out_e0c0 VDD VSS done_load
XFIREe0c1 stim in_e0c1 VDD VSS fire_driver
XTRIMe0c1 in_e0c1 le tie_lo tie_lo tie_hi tie_lo out_e0c1 VDD VSS trim_delay
XDONEe0c1 out_e0c1 VDD VSS done_load
XFIREe0c2 stim in_e0c2 VDD VSS fire_driver
XTRIMe0c2 in_e0c2 le tie_lo tie_hi tie_lo tie_lo out_e0c2 VDD VSS trim_delay
XDONEe0c2 out_e0c2 VDD VSS done_load
XFIREe0c3 stim in_e0c3 VDD VSS fire_driver
XTRIMe0c3 in_e0c3 le tie_lo tie_hi tie_hi tie_lo out_e0c3 VDD VSS trim_delay
XDONEe0c3 out_e0c3 VDD VSS done_load
XFIREe0c4 stim in_e0c4 VDD VSS fire_driver
XTRIMe0c4 in_e0c4 le tie_hi tie_lo tie_lo tie_lo out_e0c4 VDD VSS trim_delay
XDONEe0c4 out_e0c4 VDD VSS done_load
XFIREe0c5 stim in_e0c5 VDD VSS fire_driver
XTRIMe0c5 in_e0c5 le tie_hi tie_lo tie_hi tie_lo out_e0c5 VDD VSS trim_delay
XDONEe0c5 out_e0c5 VDD VSS done_load
XFIREe0c6 stim in_e0c6 VDD VSS fire_driver
XTRIMe0c6 in_e0c6 le tie_hi tie_hi tie_lo tie_lo out_e0c6 VDD VSS trim_delay
XDONEe0c6 out_e0c6 VDD VSS done_load
XFIREe0c7 stim in_e0c7 VDD VSS fire_driver
XTRIMe0c7 in_e0c7 le tie_hi tie_hi tie_hi tie_lo out_e0c7 VDD VSS trim_delay
XDONEe0c7 out_e0c7 VDD VSS done_load
XFIREe1c0 stim in_e1c0 VDD VSS fire_driver
XTRIMe1c0 in_e1c0 le tie_lo tie_lo tie_lo tie_hi out_e1c0 VDD VSS trim_delay
XDONEe1c0 out_e1c0 VDD VSS done_load
XFIREe1c1 stim in_e1c1 VDD VSS fire_driver
XTRIMe1c1 in_e1c1 le tie_lo tie_lo tie_hi tie_hi out_e1c1 VDD VSS trim_delay
XDONEe1c1 out_e1c1 VDD VSS done_load
XFIREe1c2 stim in_e1c2 VDD VSS fire_driver
XTRIMe1c2 in_e1c2 le tie_lo tie_hi tie_lo tie_hi out_e1c2 VDD VSS trim_delay
XDONEe1c2 out_e1c2 VDD VSS done_load
XFIREe1c3 stim in_e1c3 VDD VSS fire_driver
XTRIMe1c3 in_e1c3 le tie_lo tie_hi tie_hi tie_hi out_e1c3 VDD VSS trim_delay
XDONEe1c3 out_e1c3 VDD VSS done_load
XFIREe1c4 stim in_e1c4 VDD VSS fire_driver
XTRIMe1c4 in_e1c4 le tie_hi tie_lo tie_lo tie_hi out_e1c4 VDD VSS trim_delay
XDONEe1c4 out_e1c4 VDD VSS done_load
XFIREe1c5 stim in_e1c5 VDD VSS fire_driver
XTRIMe1c5 in_e1c5 le tie_hi tie_lo tie_hi tie_hi out_e1c5 VDD VSS trim_delay
XDONEe1c5 out_e1c5 VDD VSS done_load
XFIREe1c6 stim in_e1c6 VDD VSS fire_driver
XTRIMe1c6 in_e1c6 le tie_hi tie_hi tie_lo tie_hi out_e1c6 VDD VSS trim_delay
XDONEe1c6 out_e1c6 VDD VSS done_load
XFIREe1c7 stim in_e1c7 VDD VSS fire_driver
XTRIMe1c7 in_e1c7 le tie_hi tie_hi tie_hi tie_hi out_e1c7 VDD VSS trim_delay
XDONEe1c7 out_e1c7 VDD VSS done_load

.control
set num_threads=1
save v(VDD) v(in_e0c0) v(out_e0c0) v(in_e0c1) v(out_e0c1) v(in_e0c2) v(out_e0c2) v(in_e0c3) v(out_e0c3) v(in_e0c4) v(out_e0c4) v(in_e0c5) v(out_e0c5) v(in_e0c6) v(out_e0c6) v(in_e0c7) v(out_e0c7) v(in_e1c0) v(out_e1c0) v(in_e1c1) v(out_e1c1) v(in_e1c2) v(out_e1c2) v(in_e1c3) v(out_e1c3) v(in_e1c4) v(out_e1c4) v(in_e1c5) v(out_e1c5) v(in_e1c6) v(out_e1c6) v(in_e1c7) v(out_e1c7)
tran 5p 5n
let vh = v(VDD)[0]/2
let errors = 0
let fall_worst = 0
let r_e0c0 = -1
let f_e0c0 = -1
meas tran r_e0c0 trig v(in_e0c0) val=$&vh rise=1 targ v(out_e0c0) val=$&vh rise=1
meas tran f_e0c0 trig v(in_e0c0) val=$&vh fall=1 targ v(out_e0c0) val=$&vh fall=1
if r_e0c0 <= 0
  let errors = errors + 1
end
if f_e0c0 <= 0
  let errors = errors + 1
end
if f_e0c0 > fall_worst
  let fall_worst = f_e0c0
end
let r_e0c1 = -1
let f_e0c1 = -1
meas tran r_e0c1 trig v(in_e0c1) val=$&vh rise=1 targ v(out_e0c1) val=$&vh rise=1
meas tran f_e0c1 trig v(in_e0c1) val=$&vh fall=1 targ v(out_e0c1) val=$&vh fall=1
if r_e0c1 <= 0
  let errors = errors + 1
end
if f_e0c1 <= 0
  let errors = errors + 1
end
if f_e0c1 > fall_worst
  let fall_worst = f_e0c1
end
let r_e0c2 = -1
let f_e0c2 = -1
meas tran r_e0c2 trig v(in_e0c2) val=$&vh rise=1 targ v(out_e0c2) val=$&vh rise=1
meas tran f_e0c2 trig v(in_e0c2) val=$&vh fall=1 targ v(out_e0c2) val=$&vh fall=1
if r_e0c2 <= 0
  let errors = errors + 1
end
if f_e0c2 <= 0
  let errors = errors + 1
end
if f_e0c2 > fall_worst
  let fall_worst = f_e0c2
end
let r_e0c3 = -1
let f_e0c3 = -1
meas tran r_e0c3 trig v(in_e0c3) val=$&vh rise=1 targ v(out_e0c3) val=$&vh rise=1
meas tran f_e0c3 trig v(in_e0c3) val=$&vh fall=1 targ v(out_e0c3) val=$&vh fall=1
if r_e0c3 <= 0
  let errors = errors + 1
end
if f_e0c3 <= 0
  let errors = errors + 1
end
if f_e0c3 > fall_worst
  let fall_worst = f_e0c3
end
let r_e0c4 = -1
let f_e0c4 = -1
meas tran r_e0c4 trig v(in_e0c4) val=$&vh rise=1 targ v(out_e0c4) val=$&vh rise=1
meas tran f_e0c4 trig v(in_e0c4) val=$&vh fall=1 targ v(out_e0c4) val=$&vh fall=1
if r_e0c4 <= 0
  let errors = errors + 1
end
if f_e0c4 <= 0
  let errors = errors + 1
end
if f_e0c4 > fall_worst
  let fall_worst = f_e0c4
end
let r_e0c5 = -1
let f_e0c5 = -1
meas tran r_e0c5 trig v(in_e0c5) val=$&vh rise=1 targ v(out_e0c5) val=$&vh rise=1
meas tran f_e0c5 trig v(in_e0c5) val=$&vh fall=1 targ v(out_e0c5) val=$&vh fall=1
if r_e0c5 <= 0
  let errors = errors + 1
end
if f_e0c5 <= 0
  let errors = errors + 1
end
if f_e0c5 > fall_worst
  let fall_worst = f_e0c5
end
let r_e0c6 = -1
let f_e0c6 = -1
meas tran r_e0c6 trig v(in_e0c6) val=$&vh rise=1 targ v(out_e0c6) val=$&vh rise=1
meas tran f_e0c6 trig v(in_e0c6) val=$&vh fall=1 targ v(out_e0c6) val=$&vh fall=1
if r_e0c6 <= 0
  let errors = errors + 1
end
if f_e0c6 <= 0
  let errors = errors + 1
end
if f_e0c6 > fall_worst
  let fall_worst = f_e0c6
end
let r_e0c7 = -1
let f_e0c7 = -1
meas tran r_e0c7 trig v(in_e0c7) val=$&vh rise=1 targ v(out_e0c7) val=$&vh rise=1
meas tran f_e0c7 trig v(in_e0c7) val=$&vh fall=1 targ v(out_e0c7) val=$&vh fall=1
if r_e0c7 <= 0
  let errors = errors + 1
end
if f_e0c7 <= 0
  let errors = errors + 1
end
if f_e0c7 > fall_worst
  let fall_worst = f_e0c7
end
let r_e1c0 = -1
let f_e1c0 = -1
meas tran r_e1c0 trig v(in_e1c0) val=$&vh rise=1 targ v(out_e1c0) val=$&vh rise=1
meas tran f_e1c0 trig v(in_e1c0) val=$&vh fall=1 targ v(out_e1c0) val=$&vh fall=1
if r_e1c0 <= 0
  let errors = errors + 1
end
if f_e1c0 <= 0
  let errors = errors + 1
end
if f_e1c0 > fall_worst
  let fall_worst = f_e1c0
end
let r_e1c1 = -1
let f_e1c1 = -1
meas tran r_e1c1 trig v(in_e1c1) val=$&vh rise=1 targ v(out_e1c1) val=$&vh rise=1
meas tran f_e1c1 trig v(in_e1c1) val=$&vh fall=1 targ v(out_e1c1) val=$&vh fall=1
if r_e1c1 <= 0
  let errors = errors + 1
end
if f_e1c1 <= 0
  let errors = errors + 1
end
if f_e1c1 > fall_worst
  let fall_worst = f_e1c1
end
let r_e1c2 = -1
let f_e1c2 = -1
meas tran r_e1c2 trig v(in_e1c2) val=$&vh rise=1 targ v(out_e1c2) val=$&vh rise=1
meas tran f_e1c2 trig v(in_e1c2) val=$&vh fall=1 targ v(out_e1c2) val=$&vh fall=1
if r_e1c2 <= 0
  let errors = errors + 1
end
if f_e1c2 <= 0
  let errors = errors + 1
end
if f_e1c2 > fall_worst
  let fall_worst = f_e1c2
end
let r_e1c3 = -1
let f_e1c3 = -1
meas tran r_e1c3 trig v(in_e1c3) val=$&vh rise=1 targ v(out_e1c3) val=$&vh rise=1
meas tran f_e1c3 trig v(in_e1c3) val=$&vh fall=1 targ v(out_e1c3) val=$&vh fall=1
if r_e1c3 <= 0
  let errors = errors + 1
end
if f_e1c3 <= 0
  let errors = errors + 1
end
if f_e1c3 > fall_worst
  let fall_worst = f_e1c3
end
let r_e1c4 = -1
let f_e1c4 = -1
meas tran r_e1c4 trig v(in_e1c4) val=$&vh rise=1 targ v(out_e1c4) val=$&vh rise=1
meas tran f_e1c4 trig v(in_e1c4) val=$&vh fall=1 targ v(out_e1c4) val=$&vh fall=1
if r_e1c4 <= 0
  let errors = errors + 1
end
if f_e1c4 <= 0
  let errors = errors + 1
end
if f_e1c4 > fall_worst
  let fall_worst = f_e1c4
end
let r_e1c5 = -1
let f_e1c5 = -1
meas tran r_e1c5 trig v(in_e1c5) val=$&vh rise=1 targ v(out_e1c5) val=$&vh rise=1
meas tran f_e1c5 trig v(in_e1c5) val=$&vh fall=1 targ v(out_e1c5) val=$&vh fall=1
if r_e1c5 <= 0
  let errors = errors + 1
end
if f_e1c5 <= 0
  let errors = errors + 1
end
if f_e1c5 > fall_worst
  let fall_worst = f_e1c5
end
let r_e1c6 = -1
let f_e1c6 = -1
meas tran r_e1c6 trig v(in_e1c6) val=$&vh rise=1 targ v(out_e1c6) val=$&vh rise=1
meas tran f_e1c6 trig v(in_e1c6) val=$&vh fall=1 targ v(out_e1c6) val=$&vh fall=1
if r_e1c6 <= 0
  let errors = errors + 1
end
if f_e1c6 <= 0
  let errors = errors + 1
end
if f_e1c6 > fall_worst
  let fall_worst = f_e1c6
end
let r_e1c7 = -1
let f_e1c7 = -1
meas tran r_e1c7 trig v(in_e1c7) val=$&vh rise=1 targ v(out_e1c7) val=$&vh rise=1
meas tran f_e1c7 trig v(in_e1c7) val=$&vh fall=1 targ v(out_e1c7) val=$&vh fall=1
if r_e1c7 <= 0
  let errors = errors + 1
end
if f_e1c7 <= 0
  let errors = errors + 1
end
if f_e1c7 > fall_worst
  let fall_worst = f_e1c7
end

* delays, step and straight-line fit
let d0 = r_e0c0*1e12
let e0 = r_e1c0*1e12
let d1 = r_e0c1*1e12
let e1 = r_e1c1*1e12
let d2 = r_e0c2*1e12
let e2 = r_e1c2*1e12
let d3 = r_e0c3*1e12
let e3 = r_e1c3*1e12
let d4 = r_e0c4*1e12
let e4 = r_e1c4*1e12
let d5 = r_e0c5*1e12
let e5 = r_e1c5*1e12
let d6 = r_e0c6*1e12
let e6 = r_e1c6*1e12
let d7 = r_e0c7*1e12
let e7 = r_e1c7*1e12
let step = (d7 - d0)/7
let slope = ((-3.5)*d0 + (-2.5)*d1 + (-1.5)*d2 + (-0.5)*d3 + (0.5)*d4 + (1.5)*d5 + (2.5)*d6 + (3.5)*d7)/42
let mid = (d0 + d1 + d2 + d3 + d4 + d5 + d6 + d7)/8
let linearity = 0
let dev = abs(d0 - (mid + (-3.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d1 - (mid + (-2.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d2 - (mid + (-1.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d3 - (mid + (-0.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d4 - (mid + (0.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d5 - (mid + (1.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d6 - (mid + (2.5)*slope))
if dev > linearity
  let linearity = dev
end
let dev = abs(d7 - (mid + (3.5)*slope))
if dev > linearity
  let linearity = dev
end

* guard, the EARLY advance at every code
let guard = d0 - e0
let guard_max = d0 - e0
let g = d1 - e1
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d2 - e2
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d3 - e3
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d4 - e4
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d5 - e5
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d6 - e6
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let g = d7 - e7
if g < guard
  let guard = g
end
if g > guard_max
  let guard_max = g
end
let fixed_over_guard = d0 - guard
let fall = fall_worst*1e12

echo "d0_ps = $&d0"
echo "d1_ps = $&d1"
echo "d2_ps = $&d2"
echo "d3_ps = $&d3"
echo "d4_ps = $&d4"
echo "d5_ps = $&d5"
echo "d6_ps = $&d6"
echo "d7_ps = $&d7"
echo "early_d0_ps = $&e0"
echo "early_d1_ps = $&e1"
echo "early_d2_ps = $&e2"
echo "early_d3_ps = $&e3"
echo "early_d4_ps = $&e4"
echo "early_d5_ps = $&e5"
echo "early_d6_ps = $&e6"
echo "early_d7_ps = $&e7"
echo "step_ps = $&step"
echo "slope_ps = $&slope"
echo "linearity_ps = $&linearity"
echo "guard_ps = $&guard"
echo "guard_max_ps = $&guard_max"
echo "fixed_over_guard_ps = $&fixed_over_guard"
echo "fall_ps = $&fall"
echo "errors = $&errors"
.endc
.end
