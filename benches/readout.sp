* read path: sense reference and 16 sense amplifiers, one over the four line states

.subckt source_buffer in out VDD VSS
XMp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* reads at t0 = 5, 10, 15, 20, 25 ns: stored 1, X, both discharged, 0, X
* REN t0+0.35 to t0+1.7, SAE t0+1.3 to t0+2.0
VREN ren_src 0 PULSE(0 {vdd} 5.35n 60p 60p 1.29n 5n)
VSAE sae_src 0 PULSE(0 {vdd} 6.3n 60p 60p 0.64n 5n)
XBREN ren_src REN VDDB 0 source_buffer
XBSAE sae_src SAE VDDB 0 source_buffer

* a discharged line falls to 0.5 V from t0+0.35 and is precharged again from t0+1.8
.param low = 0.5
VBIT bit_src 0 PWL(0 {vdd}
+ 5.35n {vdd} 5.95n {low} 6.8n {low} 6.9n {vdd}
+ 15.35n {vdd} 15.95n {low} 16.8n {low} 16.9n {vdd})
VNBIT nbit_src 0 PWL(0 {vdd}
+ 15.35n {vdd} 15.95n {low} 16.8n {low} 16.9n {vdd}
+ 20.35n {vdd} 20.95n {low} 21.8n {low} 21.9n {vdd})
* lines reached through the cell path resistance, 25 fF each
XRBIT bit_src BIT 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
XRNBIT nbit_src NBIT 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
XCBIT BIT 0 cap_cmim w=4.03u l=4.03u m=1
XCNBIT NBIT 0 cap_cmim w=4.03u l=4.03u m=1

XREF REN VREF VDD 0 sense_reference
X1 BIT NBIT VREF SAE Q QM VDD 0 sense_amp

* the other 15 sense amplifiers on VREF, their lines undischarged, so their
* kickback on SAE reaches VREF as in the macro; and the VREF wire estimate
XO1 VDD VDD VREF SAE QO1 QMO1 VDD 0 sense_amp
XO2 VDD VDD VREF SAE QO2 QMO2 VDD 0 sense_amp
XO3 VDD VDD VREF SAE QO3 QMO3 VDD 0 sense_amp
XO4 VDD VDD VREF SAE QO4 QMO4 VDD 0 sense_amp
XO5 VDD VDD VREF SAE QO5 QMO5 VDD 0 sense_amp
XO6 VDD VDD VREF SAE QO6 QMO6 VDD 0 sense_amp
XO7 VDD VDD VREF SAE QO7 QMO7 VDD 0 sense_amp
XO8 VDD VDD VREF SAE QO8 QMO8 VDD 0 sense_amp
XO9 VDD VDD VREF SAE QO9 QMO9 VDD 0 sense_amp
XO10 VDD VDD VREF SAE QO10 QMO10 VDD 0 sense_amp
XO11 VDD VDD VREF SAE QO11 QMO11 VDD 0 sense_amp
XO12 VDD VDD VREF SAE QO12 QMO12 VDD 0 sense_amp
XO13 VDD VDD VREF SAE QO13 QMO13 VDD 0 sense_amp
XO14 VDD VDD VREF SAE QO14 QMO14 VDD 0 sense_amp
XO15 VDD VDD VREF SAE QO15 QMO15 VDD 0 sense_amp
CREFWIRE VREF 0 20f
* Q and QM each drive an output buffer
XMQP VDD Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQN 0 Q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQMP VDD QM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQMN 0 QM 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(VDD) v(SAE) v(VREF) v(Q) v(QM)
tran 20p 32n
let supply = v(VDD)[0]
let vh = supply/2
let hi = 0.9 * supply
let lo = 0.1 * supply
let errors = 0

let want_q = vector(5)
let want_qm = vector(5)
let want_q[0] = 1
let want_q[1] = 0
let want_q[2] = 1
let want_q[3] = 0
let want_q[4] = 0
let want_qm[0] = 0
let want_qm[1] = 1
let want_qm[2] = 0
let want_qm[3] = 0
let want_qm[4] = 1

* each result is checked after SAE and again just before the next SAE, where it must still hold
let k = 0
while k < 5
  let t_read = 7.5n + 5n * k
  let t_hold = 11.2n + 5n * k
  meas tran q_read find v(Q) at=$&t_read
  meas tran qm_read find v(QM) at=$&t_read
  meas tran q_hold find v(Q) at=$&t_hold
  meas tran qm_hold find v(QM) at=$&t_hold
  if (q_read gt vh) ne want_q[k] or (qm_read gt vh) ne want_qm[k]
    let errors = errors + 1
  end
  if (q_hold gt vh) ne want_q[k] or (qm_hold gt vh) ne want_qm[k]
    let errors = errors + 1
  end
  if (q_read gt lo and q_read lt hi) or (qm_read gt lo and qm_read lt hi)
    let errors = errors + 1
  end
  let k = k + 1
end

* reference level at the first SAE, and SAE to QM of the first X read; the output
* latches power up either way, so only edges after the first read count
let vref_v = 0
meas tran vref_v find v(VREF) at=6.3n
let sense_delay = -1
meas tran sense_delay trig v(SAE) val=$&vh rise=2 targ v(QM) val=$&vh rise=1 td=10n
let sense_delay_ps = 1e12 * sense_delay
if sense_delay lt 0
  let errors = errors + 1
end

echo "readout.vref_v = $&vref_v"
echo "readout.sense_delay_ps = $&sense_delay_ps"
echo "readout.errors = $&errors"
.endc
.end
