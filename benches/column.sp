* column driver: searches with keys 0, 1, X, writes of 1, 0, X against bridging rows, a held line under load,
* short latch windows and the column case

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
VSTORED stored_src 0 {vdd-0.1}

* clock edges at 5, 10, ... 45 ns: search key 0, key 1, X, write 1, 0, X, key 0 against the held-line load,
* then key 1 on the column-case load and X, each after a short latch window
* LE falls 0.12 ns after each edge and rises when the precharge starts; D and M change 0.3 ns after the edge
* and reach the pins through 1 kOhm with 0.1 ns edges. Before the searches at 40 and 45 ns, D or M changes
* while LE is low and LE then opens for only 0.82 ns, as in the macro at ss_cold.
VLE le_src 0 PWL(0 {vdd}
+ 5.12n {vdd} 5.18n 0 6.25n 0 6.31n {vdd}
+ 10.12n {vdd} 10.18n 0 11.25n 0 11.31n {vdd}
+ 15.12n {vdd} 15.18n 0 16.25n 0 16.31n {vdd}
+ 20.12n {vdd} 20.18n 0 22.0n 0 22.06n {vdd}
+ 25.12n {vdd} 25.18n 0 27.0n 0 27.06n {vdd}
+ 30.12n {vdd} 30.18n 0 32.0n 0 32.06n {vdd}
+ 35.12n {vdd} 35.18n 0 39.3n 0 39.36n {vdd}
+ 40.12n {vdd} 40.18n 0 44.3n 0 44.36n {vdd}
+ 45.12n {vdd} 45.18n 0 46.25n 0 46.31n {vdd})
VD d_src 0 PWL(0 0 5.3n 0 5.4n {vdd} 10.3n {vdd} 10.4n 0 15.3n 0 15.4n {vdd} 20.3n {vdd} 20.4n 0
+ 37.0n 0 37.1n {vdd} 42.0n {vdd} 42.1n 0)
VM m_src 0 PWL(0 0 10.3n 0 10.4n {vdd} 15.3n {vdd} 15.4n 0 25.3n 0 25.4n {vdd} 30.3n {vdd} 30.4n 0
+ 42.0n 0 42.1n {vdd})
VPRE pre_src 0 PWL(0 0
+ 5.05n 0 5.11n {vdd} 6.2n {vdd} 6.26n 0
+ 10.05n 0 10.11n {vdd} 11.2n {vdd} 11.26n 0
+ 15.05n 0 15.11n {vdd} 16.2n {vdd} 16.26n 0
+ 20.05n 0 20.11n {vdd} 22.0n {vdd} 22.06n 0
+ 25.05n 0 25.11n {vdd} 27.0n {vdd} 27.06n 0
+ 30.05n 0 30.11n {vdd} 32.0n {vdd} 32.06n 0
+ 35.05n 0 35.11n {vdd} 36.2n {vdd} 36.26n 0
+ 40.05n 0 40.11n {vdd} 41.2n {vdd} 41.26n 0
+ 45.05n 0 45.11n {vdd} 46.2n {vdd} 46.26n 0)
VSE se_src 0 PWL(0 0
+ 5.1n 0 5.16n {vdd} 6.1n {vdd} 6.16n 0
+ 10.1n 0 10.16n {vdd} 11.1n {vdd} 11.16n 0
+ 15.1n 0 15.16n {vdd} 16.1n {vdd} 16.16n 0
+ 35.1n 0 35.16n {vdd} 36.1n {vdd} 36.16n 0
+ 40.1n 0 40.16n {vdd} 41.1n {vdd} 41.16n 0
+ 45.1n 0 45.16n {vdd} 46.1n {vdd} 46.16n 0)
VWE we_src 0 PWL(0 0
+ 20.1n 0 20.16n {vdd} 21.65n {vdd} 21.71n 0
+ 25.1n 0 25.16n {vdd} 26.65n {vdd} 26.71n 0
+ 30.1n 0 30.16n {vdd} 31.65n {vdd} 31.71n 0)
VBRIDGE bridge_src 0 PWL(0 0 20.1n 0 20.16n {vdd} 26.65n {vdd} 26.71n 0)
VBRIDGEX bridgex_src 0 PWL(0 0 30.1n 0 30.16n {vdd} 31.65n {vdd} 31.71n 0)
VLOAD load_src 0 PWL(0 0 35.25n 0 35.31n {vdd} 36.1n {vdd} 36.16n 0)
VROWGATE row_src 0 PWL(0 0 40.1n 0 40.16n {vdd} 41.1n {vdd} 41.16n 0)

XBLE le_src enable VDDB 0 source_buffer
RD d_src D 1k
RM m_src M 1k
XBPRE pre_src PRE_N VDDB 0 source_buffer
XBSE se_src se_drive VDDB 0 source_buffer
XBWE we_src WE VDDB 0 source_buffer
XBBR bridge_src bridge VDDB 0 source_buffer
XBBX bridgex_src bridgex VDDB 0 source_buffer
XBST load_src stored stored_src 0 source_buffer
XBRG row_src row_gate VDDB 0 source_buffer

* SE reaches the column through a probe, for its gate charge
VSEPROBE se_drive SE 0

* column under test: 16 cells storing X, the wire and the sense amplifier input (estimates)
X1 D M enable PRE_N SE WE BIT NBIT VDD 0 column_driver
XC0 BIT NBIT 0 VDD 0 tcam_cell
XC1 BIT NBIT 0 VDD 0 tcam_cell
XC2 BIT NBIT 0 VDD 0 tcam_cell
XC3 BIT NBIT 0 VDD 0 tcam_cell
XC4 BIT NBIT 0 VDD 0 tcam_cell
XC5 BIT NBIT 0 VDD 0 tcam_cell
XC6 BIT NBIT 0 VDD 0 tcam_cell
XC7 BIT NBIT 0 VDD 0 tcam_cell
XC8 BIT NBIT 0 VDD 0 tcam_cell
XC9 BIT NBIT 0 VDD 0 tcam_cell
XC10 BIT NBIT 0 VDD 0 tcam_cell
XC11 BIT NBIT 0 VDD 0 tcam_cell
XC12 BIT NBIT 0 VDD 0 tcam_cell
XC13 BIT NBIT 0 VDD 0 tcam_cell
XC14 BIT NBIT 0 VDD 0 tcam_cell
XC15 BIT NBIT 0 VDD 0 tcam_cell
Cwire_bit BIT 0 12f
Cwire_nbit NBIT 0 12f
Csense_bit BIT 0 2f
Csense_nbit NBIT 0 2f
.ic v(xc0.sb1)=0 v(xc0.sb0)=0 v(xc1.sb1)=0 v(xc1.sb0)=0 v(xc2.sb1)=0 v(xc2.sb0)=0 v(xc3.sb1)=0 v(xc3.sb0)=0 v(xc4.sb1)=0 v(xc4.sb0)=0 v(xc5.sb1)=0 v(xc5.sb0)=0 v(xc6.sb1)=0 v(xc6.sb0)=0 v(xc7.sb1)=0 v(xc7.sb0)=0 v(xc8.sb1)=0 v(xc8.sb0)=0 v(xc9.sb1)=0 v(xc9.sb0)=0 v(xc10.sb1)=0 v(xc10.sb0)=0 v(xc11.sb1)=0 v(xc11.sb0)=0 v(xc12.sb1)=0 v(xc12.sb0)=0 v(xc13.sb1)=0 v(xc13.sb0)=0 v(xc14.sb1)=0 v(xc14.sb0)=0 v(xc15.sb1)=0 v(xc15.sb0)=0

* neighbour column always written 1, its high line feeds the bridges of the X write
X2 VDDN 0 enable PRE_N 0 WE BITN NBITN VDDN 0 column_driver
XCBITN BITN 0 cap_cmim w=4.03u l=4.03u m=1
XCNBITN NBITN 0 cap_cmim w=4.03u l=4.03u m=1

* bridging rows, stand-in NMOS sized for about 1 mA at fs_hot with the full supply across
VPROBE BIT bit_probe 0
XMB1 bit_probe bridge NBIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMB2 BITN bridgex BIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMB3 BITN bridgex NBIT 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1

* spread-fill load on the held NBIT of the last search: seven mismatching rows, each a matching
* cell's compare device (gate at the stored high of a held line) into a match line near 0.2 V.
* The load starts 0.15 ns after SE, when the eight-trit match lines have fallen.
VSINK sink 0 0.2
XMS0 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS1 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS2 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS3 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS4 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS5 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS6 NBIT stored sink 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* column case: 15 mismatching rows discharging into the pulled NBIT, each a compare device with its gate
* at VDD (the highest stored level) and its drain at a precharged match line, from SE rising in the search at 40 ns
VROWS rows 0 {vdd}
XMR0 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR1 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR2 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR3 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR4 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR5 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR6 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR7 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR8 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR9 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR10 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR11 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR12 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR13 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMR14 rows row_gate NBIT 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* capacitance probe: a second column, idle, with its own cells and wire, BITC swept by its probe source
X3 0 0 VDD VDD 0 0 BITC NBITC VDD 0 column_driver
XP0 BITC NBITC 0 VDD 0 tcam_cell
XP1 BITC NBITC 0 VDD 0 tcam_cell
XP2 BITC NBITC 0 VDD 0 tcam_cell
XP3 BITC NBITC 0 VDD 0 tcam_cell
XP4 BITC NBITC 0 VDD 0 tcam_cell
XP5 BITC NBITC 0 VDD 0 tcam_cell
XP6 BITC NBITC 0 VDD 0 tcam_cell
XP7 BITC NBITC 0 VDD 0 tcam_cell
XP8 BITC NBITC 0 VDD 0 tcam_cell
XP9 BITC NBITC 0 VDD 0 tcam_cell
XP10 BITC NBITC 0 VDD 0 tcam_cell
XP11 BITC NBITC 0 VDD 0 tcam_cell
XP12 BITC NBITC 0 VDD 0 tcam_cell
XP13 BITC NBITC 0 VDD 0 tcam_cell
XP14 BITC NBITC 0 VDD 0 tcam_cell
XP15 BITC NBITC 0 VDD 0 tcam_cell
Cwire_bitc BITC 0 12f
Cwire_nbitc NBITC 0 12f
Csense_bitc BITC 0 2f
Csense_nbitc NBITC 0 2f
.ic v(xp0.sb1)=0 v(xp0.sb0)=0 v(xp1.sb1)=0 v(xp1.sb0)=0 v(xp2.sb1)=0 v(xp2.sb0)=0 v(xp3.sb1)=0 v(xp3.sb0)=0 v(xp4.sb1)=0 v(xp4.sb0)=0 v(xp5.sb1)=0 v(xp5.sb0)=0 v(xp6.sb1)=0 v(xp6.sb0)=0 v(xp7.sb1)=0 v(xp7.sb0)=0 v(xp8.sb1)=0 v(xp8.sb0)=0 v(xp9.sb1)=0 v(xp9.sb0)=0 v(xp10.sb1)=0 v(xp10.sb0)=0 v(xp11.sb1)=0 v(xp11.sb0)=0 v(xp12.sb1)=0 v(xp12.sb0)=0 v(xp13.sb1)=0 v(xp13.sb0)=0 v(xp14.sb1)=0 v(xp14.sb0)=0 v(xp15.sb1)=0 v(xp15.sb0)=0
VCAP BITC 0 PWL(0 {vdd} 2n {vdd} 3n 0 4n 0 5n {vdd})
VCAPN NBITC 0 {vdd}

.control
set num_threads=1
save v(VDD) v(SE) v(enable) v(BIT) v(NBIT) v(x1.data) v(x1.masking) v(x1.keep_bit_n) v(x1.keep_nbit_n)
save i(VDD) i(VPROBE) i(VSEPROBE) i(VSINK) i(VCAP) i(VROWS)
tran 10p 48n
let supply = v(VDD)[0]
let vh = supply/2
let errors = 0

* search fall, SE at the pin to the pulled line at VDD/2
let fall_key0 = -1
let fall_key1 = -1
meas tran fall_key0 trig v(SE) val=$&vh rise=1 targ v(BIT) val=$&vh fall=1
meas tran fall_key1 trig v(SE) val=$&vh rise=2 targ v(NBIT) val=$&vh fall=1
if fall_key0 lt 0 or fall_key1 lt 0 or fall_key0 gt 0.5n or fall_key1 gt 0.5n
  let errors = errors + 1
end
let search_fall_ps = 1e12 * fall_key0
if fall_key1 gt fall_key0
  let search_fall_ps = 1e12 * fall_key1
end

* pulled line's level at the end of the search
let low_key0 = 1
let low_key1 = 1
meas tran low_key0 find v(BIT) at=6.05n
meas tran low_key1 find v(NBIT) at=11.05n
let search_low_mv = 1000 * low_key0
if low_key1 gt low_key0
  let search_low_mv = 1000 * low_key1
end

* unloaded held lines stay at their precharge level
let floor = 0.9 * supply
let low_nbit0 = 0
let low_bit1 = 0
let low_bitx = 0
let low_nbitx = 0
meas tran low_nbit0 min v(NBIT) from=5.1n to=6.1n
meas tran low_bit1 min v(BIT) from=10.1n to=11.1n
meas tran low_bitx min v(BIT) from=15.1n to=16.1n
meas tran low_nbitx min v(NBIT) from=15.1n to=16.1n
if low_nbit0 lt floor or low_bit1 lt floor or low_bitx lt floor or low_nbitx lt floor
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
let high_sag = supply - w1_bit
if supply - w0_nbit gt high_sag
  let high_sag = supply - w0_nbit
end
let low_rise = vecmax(w1_nbit) 
if w0_bit gt low_rise
  let low_rise = w0_bit
end
if wx_bit gt low_rise
  let low_rise = wx_bit
end
if wx_nbit gt low_rise
  let low_rise = wx_nbit
end
let write_high_sag_mv = 1000 * high_sag
let write_low_mv = 1000 * low_rise
if high_sag gt 0.15 or low_rise gt 0.2
  let errors = errors + 1
end

* last entry of a driven line into a band of 0.1 V about its final level, from WE at VDD/2;
* a line that never leaves its band has settled when WE rises
let s1_bit = 20.13n
let s1_nbit = 20.13n
let s0_bit = 25.13n
let s0_nbit = 25.13n
let sx_bit = 30.13n
let sx_nbit = 30.13n
let band_w1_bit = w1_bit - 0.1
let band_w1_nbit = w1_nbit + 0.1
let band_w0_bit = w0_bit + 0.1
let band_w0_nbit = w0_nbit - 0.1
let band_wx_bit = wx_bit + 0.1
let band_wx_nbit = wx_nbit + 0.1
meas tran e1_bit min v(BIT) from=20.13n to=21.35n
meas tran e1_nbit max v(NBIT) from=20.13n to=21.35n
meas tran e0_bit max v(BIT) from=25.13n to=26.35n
meas tran e0_nbit min v(NBIT) from=25.13n to=26.35n
meas tran ex_bit max v(BIT) from=30.13n to=31.35n
meas tran ex_nbit max v(NBIT) from=30.13n to=31.35n
if e1_bit lt band_w1_bit
  meas tran s1_bit when v(BIT)=$&band_w1_bit cross=LAST from=20.13n to=21.35n
end
if e1_nbit gt band_w1_nbit
  meas tran s1_nbit when v(NBIT)=$&band_w1_nbit cross=LAST from=20.13n to=21.35n
end
if e0_bit gt band_w0_bit
  meas tran s0_bit when v(BIT)=$&band_w0_bit cross=LAST from=25.13n to=26.35n
end
if e0_nbit lt band_w0_nbit
  meas tran s0_nbit when v(NBIT)=$&band_w0_nbit cross=LAST from=25.13n to=26.35n
end
if ex_bit gt band_wx_bit
  meas tran sx_bit when v(BIT)=$&band_wx_bit cross=LAST from=30.13n to=31.35n
end
if ex_nbit gt band_wx_nbit
  meas tran sx_nbit when v(NBIT)=$&band_wx_nbit cross=LAST from=30.13n to=31.35n
end
let settle = vector(6)
let settle[0] = s1_bit - 20.13n
let settle[1] = s1_nbit - 20.13n
let settle[2] = s0_bit - 25.13n
let settle[3] = s0_nbit - 25.13n
let settle[4] = sx_bit - 30.13n
let settle[5] = sx_nbit - 30.13n
let write_settle_ps = 1e12 * vecmax(settle)
if vecmax(settle) gt 0.3n
  let errors = errors + 1
end

* bridge current during the write of a 1
let bridge_a = 0
meas tran bridge_a avg i(VPROBE) from=20.85n to=21.35n
let bridge_ma = 1000 * bridge_a

* held line under the spread-fill load, 1 ns after SE
let held_1ns = 0
let held_min = 0
let sink_a = 0
meas tran held_1ns find v(NBIT) at=36.13n
meas tran held_min min v(NBIT) from=35.1n to=36.13n
meas tran sink_a avg i(VSINK) from=35.6n to=36.1n
let keeper_sag_mv = 1000 * (supply - held_min)
let held_v = held_1ns
let sink_ua = 1e6 * sink_a

* supply charge of one search: key 0 pulls BIT, X pulls nothing, so X is the logic alone
let charge_key0 = 0
let charge_x = 0
let charge_se = 0
meas tran charge_key0 integ i(VDD) from=5n to=10n
meas tran charge_x integ i(VDD) from=15n to=20n
meas tran charge_se integ i(VSEPROBE) from=15n to=15.6n
let energy_key0_fj = -1e15 * charge_key0 * supply
let energy_x_fj = -1e15 * charge_x * supply
let se_energy_fj = 1e15 * charge_se * supply
let se_load_ff = 1e15 * charge_se / supply

* line capacitance with 16 cells, wire, sense input and driver: charge of a full swing down and up
let q_down = 0
let q_up = 0
meas tran q_down integ i(VCAP) from=1.9n to=3.5n
meas tran q_up integ i(VCAP) from=3.9n to=5.5n
let line_cap_ff = 1e15 * (abs(q_down) + abs(q_up)) / (2 * supply)
if line_cap_ff gt 50
  let errors = errors + 1
end

* keeper gates back at 90% of the supply after SE falls at VDD/2: key 0 (NBIT kept), key 1 (BIT kept), X (both)
let top = 0.9 * supply
let se_off0 = 0
let se_off1 = 0
let se_offx = 0
let keep_off0 = 1
let keep_off1 = 1
let keep_offx_bit = 1
let keep_offx_nbit = 1
meas tran se_off0 when v(SE)=$&vh fall=1
meas tran se_off1 when v(SE)=$&vh fall=2
meas tran se_offx when v(SE)=$&vh fall=3
meas tran keep_off0 when v(x1.keep_nbit_n)=$&top rise=1 from=6.0n
meas tran keep_off1 when v(x1.keep_bit_n)=$&top rise=1 from=11.0n
meas tran keep_offx_bit when v(x1.keep_bit_n)=$&top rise=1 from=16.0n
meas tran keep_offx_nbit when v(x1.keep_nbit_n)=$&top rise=1 from=16.0n
let keeper = vector(4)
let keeper[0] = keep_off0 - se_off0
let keeper[1] = keep_off1 - se_off1
let keeper[2] = keep_offx_bit - se_offx
let keeper[3] = keep_offx_nbit - se_offx
let keeper_off_ps = 1e12 * vecmax(keeper)
if vecmax(keeper) gt 0.1n or vecmin(keeper) lt 0
  let errors = errors + 1
end

* short latch windows: D rose at 37 ns and M at 42 ns while LE was low, D fell at 42 ns; LE then opened
* for 0.82 ns. Settle time from LE at VDD/2 to the latch node within 10% of the supply of its new level.
let bottom = 0.1 * supply
let open_key = 0
let open_mask = 0
let settle_key1 = 1
let settle_key0 = 1
let settle_mask = 1
meas tran open_key when v(enable)=$&vh rise=1 from=39n
meas tran open_mask when v(enable)=$&vh rise=1 from=44n
meas tran settle_key1 when v(x1.data)=$&top rise=1 from=39n
meas tran settle_key0 when v(x1.data)=$&bottom fall=1 from=44n
meas tran settle_mask when v(x1.masking)=$&top rise=1 from=44n
let latch = vector(3)
let latch[0] = settle_key1 - open_key
let latch[1] = settle_key0 - open_mask
let latch[2] = settle_mask - open_mask
let latch_settle_ps = 1e12 * vecmax(latch)
if vecmax(latch) gt 0.5n or vecmin(latch) lt 0
  let errors = errors + 1
end

* the search after each short window: key 1 pulls NBIT and holds BIT, X holds both
let fall_short = -1
let short_bit1 = 0
let short_bitx = 0
let short_nbitx = 0
meas tran fall_short trig v(SE) val=$&vh td=40n rise=1 targ v(NBIT) val=$&vh td=40n fall=1
meas tran short_bit1 min v(BIT) from=40.1n to=41.1n
meas tran short_bitx min v(BIT) from=45.1n to=46.1n
meas tran short_nbitx min v(NBIT) from=45.1n to=46.1n
let short_fall_ps = 1e12 * fall_short
if fall_short lt 0 or fall_short gt 0.5n
  let errors = errors + 1
end
if short_bit1 lt floor or short_bitx lt floor or short_nbitx lt floor
  let errors = errors + 1
end

* column case: the pulled NBIT under 15 rows' current, highest level from 0.6 ns after SE to SE falling;
* judged as level over current, 70 mV at 0.97 mA, because the rows' current changes with the corner
let case_v = 1
let case_a = 0
meas tran case_v max v(NBIT) from=40.7n to=41.1n
meas tran case_a avg i(VROWS) from=40.5n to=41.1n
let column_case_mv = 1000 * case_v
let column_case_ma = -1000 * case_a
let column_case_ohm = case_v / (-case_a)
if column_case_ohm gt 75
  let errors = errors + 1
end

echo "column.search_fall_ps = $&search_fall_ps"
echo "column.search_low_mv = $&search_low_mv"
echo "column.write_high_sag_mv = $&write_high_sag_mv"
echo "column.write_low_mv = $&write_low_mv"
echo "column.write_settle_ps = $&write_settle_ps"
echo "column.bridge_ma = $&bridge_ma"
echo "column.keeper_held_v = $&held_v"
echo "column.keeper_sag_mv = $&keeper_sag_mv"
echo "column.keeper_load_ua = $&sink_ua"
echo "column.search_energy_fj = $&energy_key0_fj"
echo "column.search_x_energy_fj = $&energy_x_fj"
echo "column.se_energy_fj = $&se_energy_fj"
echo "column.se_load_ff = $&se_load_ff"
echo "column.line_cap_ff = $&line_cap_ff"
echo "column.keeper_off_ps = $&keeper_off_ps"
echo "column.latch_settle_ps = $&latch_settle_ps"
echo "column.short_window_fall_ps = $&short_fall_ps"
echo "column.column_case_mv = $&column_case_mv"
echo "column.column_case_ma = $&column_case_ma"
echo "column.column_case_ohm = $&column_case_ohm"
echo "column.errors = $&errors"
.endc
.end
