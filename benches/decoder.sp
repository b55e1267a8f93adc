* row decoder: every address selects exactly its own row

.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VDDB VDDB 0 {vdd}

* clock edges at 5, 10, ... 80 ns; LE falls 0.12 ns after each edge and stays low for 3.8 ns, the longest
* hold; address k+1 is applied 0.3 ns after edge k and captured in the short LE window before edge k+1
VLE le_src 0 PULSE({vdd} 0 5.12n 60p 60p 3.7n 5n)
VA0 a0_src 0 PWL(0 0 5.30n 0 5.36n {vdd} 10.30n {vdd} 10.36n 0 15.30n 0 15.36n {vdd} 20.30n {vdd} 20.36n 0 25.30n 0 25.36n {vdd} 30.30n {vdd} 30.36n 0 35.30n 0 35.36n {vdd} 40.30n {vdd} 40.36n 0 45.30n 0 45.36n {vdd} 50.30n {vdd} 50.36n 0 55.30n 0 55.36n {vdd} 60.30n {vdd} 60.36n 0 65.30n 0 65.36n {vdd} 70.30n {vdd} 70.36n 0 75.30n 0 75.36n {vdd})
VA1 a1_src 0 PWL(0 0 10.30n 0 10.36n {vdd} 20.30n {vdd} 20.36n 0 30.30n 0 30.36n {vdd} 40.30n {vdd} 40.36n 0 50.30n 0 50.36n {vdd} 60.30n {vdd} 60.36n 0 70.30n 0 70.36n {vdd})
VA2 a2_src 0 PWL(0 0 20.30n 0 20.36n {vdd} 40.30n {vdd} 40.36n 0 60.30n 0 60.36n {vdd})
VA3 a3_src 0 PWL(0 0 40.30n 0 40.36n {vdd})

XBLE le_src LE VDDB 0 source_buffer
XBA0 a0_src A0 VDDB 0 source_buffer
XBA1 a1_src A1 VDDB 0 source_buffer
XBA2 a2_src A2 VDDB 0 source_buffer
XBA3 a3_src A3 VDDB 0 source_buffer

X1 A3 A2 A1 A0 LE SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VDD 0 row_decoder

* each select drives its own wordline driver, idle
XW0 SEL0 0 0 WL0 RSEL0 MLPRE_N0 0 VDD VWL 0 wordline_driver
XW1 SEL1 0 0 WL1 RSEL1 MLPRE_N1 0 VDD VWL 0 wordline_driver
XW2 SEL2 0 0 WL2 RSEL2 MLPRE_N2 0 VDD VWL 0 wordline_driver
XW3 SEL3 0 0 WL3 RSEL3 MLPRE_N3 0 VDD VWL 0 wordline_driver
XW4 SEL4 0 0 WL4 RSEL4 MLPRE_N4 0 VDD VWL 0 wordline_driver
XW5 SEL5 0 0 WL5 RSEL5 MLPRE_N5 0 VDD VWL 0 wordline_driver
XW6 SEL6 0 0 WL6 RSEL6 MLPRE_N6 0 VDD VWL 0 wordline_driver
XW7 SEL7 0 0 WL7 RSEL7 MLPRE_N7 0 VDD VWL 0 wordline_driver
XW8 SEL8 0 0 WL8 RSEL8 MLPRE_N8 0 VDD VWL 0 wordline_driver
XW9 SEL9 0 0 WL9 RSEL9 MLPRE_N9 0 VDD VWL 0 wordline_driver
XW10 SEL10 0 0 WL10 RSEL10 MLPRE_N10 0 VDD VWL 0 wordline_driver
XW11 SEL11 0 0 WL11 RSEL11 MLPRE_N11 0 VDD VWL 0 wordline_driver
XW12 SEL12 0 0 WL12 RSEL12 MLPRE_N12 0 VDD VWL 0 wordline_driver
XW13 SEL13 0 0 WL13 RSEL13 MLPRE_N13 0 VDD VWL 0 wordline_driver
XW14 SEL14 0 0 WL14 RSEL14 MLPRE_N14 0 VDD VWL 0 wordline_driver
XW15 SEL15 0 0 WL15 RSEL15 MLPRE_N15 0 VDD VWL 0 wordline_driver

.control
set num_threads=1
save v(VDD) v(LE) v(A0) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15)
tran 20p 85n
let supply = v(VDD)[0]
let vh = supply/2
let errors = 0

* two samples per cycle while LE holds address k, 1 ns and 3.7 ns after the edge, with the next
* address already on the pins
let sample = 0
while sample < 32
  let k = floor(sample / 2)
  let ts = 6n + 5n * k
  if sample % 2 eq 1
    let ts = 8.7n + 5n * k
  end
  meas tran s0 find v(SEL0) at=$&ts
  meas tran s1 find v(SEL1) at=$&ts
  meas tran s2 find v(SEL2) at=$&ts
  meas tran s3 find v(SEL3) at=$&ts
  meas tran s4 find v(SEL4) at=$&ts
  meas tran s5 find v(SEL5) at=$&ts
  meas tran s6 find v(SEL6) at=$&ts
  meas tran s7 find v(SEL7) at=$&ts
  meas tran s8 find v(SEL8) at=$&ts
  meas tran s9 find v(SEL9) at=$&ts
  meas tran s10 find v(SEL10) at=$&ts
  meas tran s11 find v(SEL11) at=$&ts
  meas tran s12 find v(SEL12) at=$&ts
  meas tran s13 find v(SEL13) at=$&ts
  meas tran s14 find v(SEL14) at=$&ts
  meas tran s15 find v(SEL15) at=$&ts
  let sel = vector(16)
  let sel[0] = s0
  let sel[1] = s1
  let sel[2] = s2
  let sel[3] = s3
  let sel[4] = s4
  let sel[5] = s5
  let sel[6] = s6
  let sel[7] = s7
  let sel[8] = s8
  let sel[9] = s9
  let sel[10] = s10
  let sel[11] = s11
  let sel[12] = s12
  let sel[13] = s13
  let sel[14] = s14
  let sel[15] = s15
  let row = 0
  while row < 16
    let want = row eq k
    let got = sel[row] gt vh
    if (got ne want) or ((sel[row] gt 0.1 * supply) and (sel[row] lt 0.9 * supply))
      let errors = errors + 1
    end
    let row = row + 1
  end
  let sample = sample + 1
end

* address to select delay, address 5 rising while LE is high; the select must settle before the
* edge that uses it
let select_delay = -1
meas tran select_delay trig v(LE) val=$&vh rise=5 targ v(SEL5) val=$&vh rise=1
let delay_ps = 1e12 * select_delay
if select_delay < 0 or select_delay gt 1n
  let errors = errors + 1
end

echo "decoder.delay_ps = $&delay_ps"
echo "decoder.errors = $&errors"
.endc
.end
