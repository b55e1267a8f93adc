* column driver: search keys 0, 1, X and writes of 1, 0, X against bridging rows

* stimulus buffer, gives every control a real driver and edge
.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* supplies, the column under test alone on VDD
VDD VDD 0 {vdd}
VDDN VDDN 0 {vdd}
VDDB VDDB 0 {vdd}

* clock rises at 5, 10, ... 30 ns; data changes at the falling edges
VCLK clk_src 0 PULSE({vdd} 0 2.5n 60p 60p 2.44n 5n)
VD d_src 0 PWL(0 0 7.5n 0 7.56n {vdd} 12.5n {vdd} 12.56n 0 17.5n 0 17.56n {vdd} 22.5n {vdd} 22.56n 0)
VM m_src 0 PWL(0 0 12.5n 0 12.56n {vdd} 17.5n {vdd} 17.56n 0 27.5n 0 27.56n {vdd})

* cycles: search key 0, key 1, X, then write 1, 0, X
VPRE pre_src 0 PULSE(0 {vdd} 5.1n 60p 60p 1.44n 5n)
VSE se_src 0 PWL(0 0
+ 5.13n 0 5.19n {vdd} 6.5n {vdd} 6.56n 0
+ 10.13n 0 10.19n {vdd} 11.5n {vdd} 11.56n 0
+ 15.13n 0 15.19n {vdd} 16.5n {vdd} 16.56n 0)
VWE we_src 0 PWL(0 0
+ 20.1n 0 20.16n {vdd} 21.65n {vdd} 21.71n 0
+ 25.1n 0 25.16n {vdd} 26.65n {vdd} 26.71n 0
+ 30.1n 0 30.16n {vdd} 31.65n {vdd} 31.71n 0)
VBRIDGE bridge_src 0 PWL(0 0 20.1n 0 20.16n {vdd} 26.65n {vdd} 26.71n 0)
VBRIDGEX bridgex_src 0 PWL(0 0 30.1n 0 30.16n {vdd} 31.65n {vdd} 31.71n 0)

XBCLK clk_src CLK VDDB 0 source_buffer
XBD d_src D VDDB 0 source_buffer
XBM m_src M VDDB 0 source_buffer
XBPRE pre_src PRE_N VDDB 0 source_buffer
XBSE se_src SE VDDB 0 source_buffer
XBWE we_src WE VDDB 0 source_buffer
XBBR bridge_src bridge VDDB 0 source_buffer
XBBX bridgex_src bridgex VDDB 0 source_buffer

* column under test with its line loads (16 cells and the wire, 25 fF each)
X1 D M CLK PRE_N SE WE BIT NBIT VDD 0 column_driver
XCBIT BIT 0 cap_cmim w=4.03u l=4.03u m=1
XCNBIT NBIT 0 cap_cmim w=4.03u l=4.03u m=1

* neighbour column always written 1, its high line feeds the bridges of the X write
X2 VDDN 0 CLK PRE_N 0 WE BITN NBITN VDDN 0 column_driver
XCBITN BITN 0 cap_cmim w=4.03u l=4.03u m=1
XCNBITN NBITN 0 cap_cmim w=4.03u l=4.03u m=1

* bridging rows, stand-in NMOS sized for about 1 mA at fs_hot with the full supply across
VPROBE BIT bit_probe 0
XMB1 bit_probe bridge NBIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMB2 BITN bridgex BIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMB3 BITN bridgex NBIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(VDD) v(CLK) v(BIT) v(NBIT) i(VDD) i(VPROBE)
tran 20p 35n
let supply = v(VDD)[0]
let vh = supply/2
let errors = 0

* search fall from the clock edge
let fall_key0 = -1
let fall_key1 = -1
meas tran fall_key0 trig v(CLK) val=$&vh rise=1 targ v(BIT) val=$&vh fall=1
meas tran fall_key1 trig v(CLK) val=$&vh rise=2 targ v(NBIT) val=$&vh fall=1
if fall_key0 lt 0 or fall_key1 lt 0 or fall_key0 gt 1n or fall_key1 gt 1n
  let errors = errors + 1
end
let search_fall_ps = 1e12 * fall_key0
if fall_key1 gt fall_key0
  let search_fall_ps = 1e12 * fall_key1
end

* lines that must stay at their precharge level
let floor = 0.9 * supply
let low_nbit0 = 0
let low_bit1 = 0
let low_bitx = 0
let low_nbitx = 0
meas tran low_nbit0 min v(NBIT) from=5.2n to=6.5n
meas tran low_bit1 min v(BIT) from=10.2n to=11.5n
meas tran low_bitx min v(BIT) from=15.2n to=16.5n
meas tran low_nbitx min v(NBIT) from=15.2n to=16.5n
if low_nbit0 lt floor or low_bit1 lt floor
  let errors = errors + 1
end
if low_bitx lt floor or low_nbitx lt floor
  let errors = errors + 1
end

* write levels over the last 0.5 ns of the wordline pulse, which sets the stored level
let w1_bit = 0
let w1_nbit = 1
let w0_bit = 1
let w0_nbit = 0
let wx_bit = 1
let wx_nbit = 1
meas tran w1_bit min v(BIT) from=20.85n to=21.35n
meas tran w1_nbit max v(NBIT) from=20.85n to=21.35n
meas tran w0_bit max v(BIT) from=25.85n to=26.35n
meas tran w0_nbit min v(NBIT) from=25.85n to=26.35n
meas tran wx_bit max v(BIT) from=30.85n to=31.35n
meas tran wx_nbit max v(NBIT) from=30.85n to=31.35n
let sag = vector(6)
let sag[0] = supply - w1_bit
let sag[1] = w1_nbit
let sag[2] = w0_bit
let sag[3] = supply - w0_nbit
let sag[4] = wx_bit
let sag[5] = wx_nbit
let write_sag_mv = 1000 * vecmax(sag)

* last entry of a driven line into its 50 mV band, from the clock edge
let band_high = supply - 0.05
let band_low = 0.05
let settle = vector(6)
let settle[0] = 1
let settle[1] = 1
let settle[2] = 1
let settle[3] = 1
let settle[4] = 1
let settle[5] = 1
meas tran s1_bit when v(BIT)=$&band_high cross=LAST from=20n to=21.35n
meas tran s1_nbit when v(NBIT)=$&band_low cross=LAST from=20n to=21.35n
meas tran s0_bit when v(BIT)=$&band_low cross=LAST from=25n to=26.35n
meas tran s0_nbit when v(NBIT)=$&band_high cross=LAST from=25n to=26.35n
meas tran sx_bit when v(BIT)=$&band_low cross=LAST from=30n to=31.35n
meas tran sx_nbit when v(NBIT)=$&band_low cross=LAST from=30n to=31.35n
let settle[0] = s1_bit - 20.03n
let settle[1] = s1_nbit - 20.03n
let settle[2] = s0_bit - 25.03n
let settle[3] = s0_nbit - 25.03n
let settle[4] = sx_bit - 30.03n
let settle[5] = sx_nbit - 30.03n
let write_settle_ps = 1e12 * vecmax(settle)

* bridge current and supply energy of one search
let bridge_a = 0
let search_charge = 1
meas tran bridge_a avg i(VPROBE) from=20.35n to=21.35n
meas tran search_charge integ i(VDD) from=5n to=10n
let bridge_ma = 1000 * bridge_a
let search_energy_fj = -1e15 * search_charge * supply

echo "column.search_fall_ps = $&search_fall_ps"
echo "column.write_sag_mv = $&write_sag_mv"
echo "column.write_settle_ps = $&write_settle_ps"
echo "column.bridge_ma = $&bridge_ma"
echo "column.search_energy_fj = $&search_energy_fj"
echo "column.errors = $&errors"
.endc
.end
