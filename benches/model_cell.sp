model cell run: match-line capacitance, storage capacitance, compare current and leakage

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

* match-line capacitance: a replica row written with X, its lines held high,
* precharged to 2 ns and then pulled by a known current
VLINES LINES 0 PWL(0 0 1.6n 0 1.7n {vdd})
Xrow LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES LINES RWL MLPRE_N FIRE VDD VSS replica_row
Cmlwire_row Xrow.ML VSS 10f
VRWL rwl_src 0 PWL(0 0 0.3n 0 0.4n {vwl} 1.3n {vwl} 1.4n 0)
RRWL rwl_src RWL 1k
VPRE MLPRE_N 0 PWL(0 0 1.9n 0 2n {vdd})
IPULL Xrow.ML VSS PWL(0 0 2n 0 2.05n {ipull})

* storage capacitance: the charge a bit-line step draws with the wordline high,
* less the charge of the same step on a cell whose wordline stays low
VBIT bit_src 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n {vline} 7n {vline} 7.1n {vline+0.05})
RBIT bit_src BIT 10
VREFBIT refbit_src 0 PWL(0 0 1n 0 1.1n {vdd})
RREFBIT refbit_src REFBIT 10
VWLC wlc_src 0 PWL(0 0 0.4n 0 0.5n {vwl} 2.4n {vwl} 2.5n 0)
RWLC wlc_src WLC 1k
Xcell BIT VSS WLC MLC VSS tcam_cell
Xref REFBIT VSS VSS MLREF VSS tcam_cell
VMLREF MLREF 0 {vdd}

* compare current: the stored 1 against key 0 on a line held at the replica line's
* low level, its match line held and then swept slowly down, the line raised by
* 50 mV for the slope, then the hold with the line low
VMLC MLC 0 PWL(0 {vdd} 4.5n {vdd} 6.5n {0.4*vdd} 6.6n {vdd})

.control
set num_threads=1
save v(xrow.ml) v(xcell.sb1) v(BIT) v(MLC) i(VBIT) i(VREFBIT) i(VMLC)
tran 20p 60n 0 0.2n uic
set wr_singlescale
set wr_vecnames
wrdata cell.txt v(xrow.ml) v(xcell.sb1) v(BIT) v(MLC) i(VBIT) i(VREFBIT) i(VMLC)
echo "model cell run done"
.endc
.end
