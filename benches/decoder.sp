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

* clock rises at 5, 10, ... 80 ns, address k is applied at the falling edge before edge k+1
VCLK clk_src 0 PULSE({vdd} 0 2.5n 60p 60p 2.44n 5n)
VA0 a0_src 0 PWL(0 0 7.5n 0 7.56n {vdd} 12.5n {vdd} 12.56n 0 17.5n 0 17.56n {vdd} 22.5n {vdd} 22.56n 0 27.5n 0 27.56n {vdd} 32.5n {vdd} 32.56n 0 37.5n 0 37.56n {vdd} 42.5n {vdd} 42.56n 0 47.5n 0 47.56n {vdd} 52.5n {vdd} 52.56n 0 57.5n 0 57.56n {vdd} 62.5n {vdd} 62.56n 0 67.5n 0 67.56n {vdd} 72.5n {vdd} 72.56n 0 77.5n 0 77.56n {vdd})
VA1 a1_src 0 PWL(0 0 12.5n 0 12.56n {vdd} 22.5n {vdd} 22.56n 0 32.5n 0 32.56n {vdd} 42.5n {vdd} 42.56n 0 52.5n 0 52.56n {vdd} 62.5n {vdd} 62.56n 0 72.5n 0 72.56n {vdd})
VA2 a2_src 0 PWL(0 0 22.5n 0 22.56n {vdd} 42.5n {vdd} 42.56n 0 62.5n 0 62.56n {vdd})
VA3 a3_src 0 PWL(0 0 42.5n 0 42.56n {vdd})

XBCLK clk_src CLK VDDB 0 source_buffer
XBA0 a0_src A0 VDDB 0 source_buffer
XBA1 a1_src A1 VDDB 0 source_buffer
XBA2 a2_src A2 VDDB 0 source_buffer
XBA3 a3_src A3 VDDB 0 source_buffer

X1 A3 A2 A1 A0 CLK SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VDD 0 row_decoder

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
save v(VDD) v(CLK) v(A0) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15)
tran 20p 82n
let supply = v(VDD)[0]
let vh = supply/2
let errors = 0

* one sample per cycle, 1 ns after the edge that captured address k
let k = 0
while k < 16
  let ts = 6n + 5n * k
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
  let k = k + 1
end

* address to select delay, address 5 rising; the latch is transparent while CLK is low,
* so the select must settle inside the low half, before the edge that uses it
let select_delay = -1
meas tran select_delay trig v(A0) val=$&vh rise=3 targ v(SEL5) val=$&vh rise=1
let delay_ps = 1e12 * select_delay
if select_delay < 0 or select_delay gt 2n
  let errors = errors + 1
end

echo "decoder.delay_ps = $&delay_ps"
echo "decoder.errors = $&errors"
.endc
.end
