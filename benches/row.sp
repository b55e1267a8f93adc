row bench: one match_row and the replica_row on stand-in line drivers

.include ../spice/match_row.sp
.include ../spice/replica_row.sp
* leaf cells, for the configurations of the drawn slices, which do not list them
.include ../build/xschem/tcam_cell.spice
.include ../build/xschem/match_sense.spice
.include ../build/xschem/trim_delay.spice

VDD VDD 0 {vdd}
VWL VWL 0 {vwl}
VSS VSS 0 0

Xrow BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15
+ NBIT0 NBIT1 NBIT2 NBIT3 NBIT4 NBIT5 NBIT6 NBIT7 NBIT8 NBIT9 NBIT10 NBIT11 NBIT12 NBIT13 NBIT14 NBIT15
+ WL MLPRE_N RSEL CUT CUT_N MISS VDD VSS match_row
Xreplica RSL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWL MLPRE_N FIRE VDD VSS replica_row

* Both slices are drawn, so their extraction holds the match-line wire. A run on
* the schematic slices (signoff sim --schematic) sets these to the extracted 22 fF.
.param mlwire_row=0 mlwire_replica=0
Cmlwire_row Xrow.ML VSS {mlwire_row}
Cmlwire_replica Xreplica.ML VSS {mlwire_replica}

* next stages: the MISS gates of one match_latch and 5 fF of wire on MISS,
* the trim delay at code 100 on FIRE, reset by LE, with the DONE input of timing_control on its output
XlnMISS VSS MISS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XlpMISS VDD MISS VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
Cmiss MISS VSS 5f
Xtrim FIRE LE VDD VSS VSS VSS DONE VDD VSS trim_delay
XlnDONE VSS DONE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XlpDONE VDD DONE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Cdone DONE VSS 3f

* a lone sense stage for the DC trip point, biased as in evaluate
Xtrip tml MLPRE_T VSS VDD VSS tmiss VDD VSS match_sense
Vtml tml 0 0
Vtpre MLPRE_T 0 {vdd}

* A lone sense stage whose match line ramps to 30 mV below the trip point, is held
* there for 1 ns, is cut off and is then precharged. The level follows the trip point
* of the DC sweep through Vtarget, which the control block sets before the transient.
Xnear nml pre_near VSS cut_near cutn_near nmiss VDD VSS match_sense
Cnear nml VSS 40f
XlnNEAR VSS nmiss VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XlpNEAR VDD nmiss VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
Cnmiss nmiss VSS 5f
Xhold nml hold nlevel VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vtarget target 0 0.6
Vramp ramp 0 pwl(0 0 1.2n 0 2.2n 1)
Blevel nlevel 0 V = v(VDD) + (v(target) - v(VDD))*v(ramp)
Vhold hold 0 pwl(0 0 1.0n 0 1.1n {vwl} 3.3n {vwl} 3.4n 0)
Vpre_near pre_near 0 pwl(0 0 1.0n 0 1.05n {vdd} 4.5n {vdd} 4.55n 0)
Vcut_near cut_near 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0 4.4n 0 4.45n {vdd})
Vcutn_near cutn_near 0 pwl(0 0 3.2n 0 3.25n {vdd} 4.4n {vdd} 4.45n 0)

* wordline loads, estimate: wire to the wordline driver
Cwl WL VSS 5f
Crwl RWL VSS 5f

* column stand-ins: precharge, pull-down, 15 other rows plus wire as 25 fF
* Columns share gate nets by what they store: a = column 0 (1), b = 1 to 7 (1),
* c = 8 to 11 (0), d = 12 to 15 (X).
XpBIT0 BIT0 pba VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT0 BIT0 dba VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT0 BIT0 VSS 25f
XpNBIT0 NBIT0 pna VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT0 NBIT0 dna VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT0 NBIT0 VSS 25f
XpBIT1 BIT1 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT1 BIT1 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT1 BIT1 VSS 25f
XpNBIT1 NBIT1 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT1 NBIT1 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT1 NBIT1 VSS 25f
XpBIT2 BIT2 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT2 BIT2 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT2 BIT2 VSS 25f
XpNBIT2 NBIT2 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT2 NBIT2 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT2 NBIT2 VSS 25f
XpBIT3 BIT3 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT3 BIT3 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT3 BIT3 VSS 25f
XpNBIT3 NBIT3 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT3 NBIT3 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT3 NBIT3 VSS 25f
XpBIT4 BIT4 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT4 BIT4 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT4 BIT4 VSS 25f
XpNBIT4 NBIT4 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT4 NBIT4 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT4 NBIT4 VSS 25f
XpBIT5 BIT5 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT5 BIT5 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT5 BIT5 VSS 25f
XpNBIT5 NBIT5 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT5 NBIT5 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT5 NBIT5 VSS 25f
XpBIT6 BIT6 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT6 BIT6 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT6 BIT6 VSS 25f
XpNBIT6 NBIT6 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT6 NBIT6 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT6 NBIT6 VSS 25f
XpBIT7 BIT7 pbb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT7 BIT7 dbb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT7 BIT7 VSS 25f
XpNBIT7 NBIT7 pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT7 NBIT7 dnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT7 NBIT7 VSS 25f
XpBIT8 BIT8 pbc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT8 BIT8 dbc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT8 BIT8 VSS 25f
XpNBIT8 NBIT8 pnc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT8 NBIT8 dnc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT8 NBIT8 VSS 25f
XpBIT9 BIT9 pbc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT9 BIT9 dbc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT9 BIT9 VSS 25f
XpNBIT9 NBIT9 pnc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT9 NBIT9 dnc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT9 NBIT9 VSS 25f
XpBIT10 BIT10 pbc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT10 BIT10 dbc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT10 BIT10 VSS 25f
XpNBIT10 NBIT10 pnc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT10 NBIT10 dnc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT10 NBIT10 VSS 25f
XpBIT11 BIT11 pbc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT11 BIT11 dbc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT11 BIT11 VSS 25f
XpNBIT11 NBIT11 pnc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT11 NBIT11 dnc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT11 NBIT11 VSS 25f
XpBIT12 BIT12 pbd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT12 BIT12 dbd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT12 BIT12 VSS 25f
XpNBIT12 NBIT12 pnd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT12 NBIT12 dnd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT12 NBIT12 VSS 25f
XpBIT13 BIT13 pbd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT13 BIT13 dbd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT13 BIT13 VSS 25f
XpNBIT13 NBIT13 pnd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT13 NBIT13 dnd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT13 NBIT13 VSS 25f
XpBIT14 BIT14 pbd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT14 BIT14 dbd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT14 BIT14 VSS 25f
XpNBIT14 NBIT14 pnd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT14 NBIT14 dnd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT14 NBIT14 VSS 25f
XpBIT15 BIT15 pbd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdBIT15 BIT15 dbd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CBIT15 BIT15 VSS 25f
XpNBIT15 NBIT15 pnd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdNBIT15 NBIT15 dnd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CNBIT15 NBIT15 VSS 25f

* replica lines, RSL on the same stand-in as a real line
XpRSL RSL prsl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XdRSL RSL drsl VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CRSL RSL VSS 25f
XpDL1 DL1 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL1 DL1 VSS 25f
XpDL2 DL2 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL2 DL2 VSS 25f
XpDL3 DL3 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL3 DL3 VSS 25f
XpDL4 DL4 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL4 DL4 VSS 25f
XpDL5 DL5 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL5 DL5 VSS 25f
XpDL6 DL6 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL6 DL6 VSS 25f
XpDL7 DL7 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL7 DL7 VSS 25f
XpDL8 DL8 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL8 DL8 VSS 25f
XpDL9 DL9 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL9 DL9 VSS 25f
XpDL10 DL10 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL10 DL10 VSS 25f
XpDL11 DL11 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL11 DL11 VSS 25f
XpDL12 DL12 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL12 DL12 VSS 25f
XpDL13 DL13 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL13 DL13 VSS 25f
XpDL14 DL14 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL14 DL14 VSS 25f
XpDL15 DL15 pdl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
CDL15 DL15 VSS 25f

* control through 1 kOhm each, wordlines from their rail through 1 kOhm
Rpba pba_src pba 1k
Rdba dba_src dba 1k
Rpna pna_src pna 1k
Rdna dna_src dna 1k
Rpbb pbb_src pbb 1k
Rdbb dbb_src dbb 1k
Rpnb pnb_src pnb 1k
Rdnb dnb_src dnb 1k
Rpbc pbc_src pbc 1k
Rdbc dbc_src dbc 1k
Rpnc pnc_src pnc 1k
Rdnc dnc_src dnc 1k
Rpbd pbd_src pbd 1k
Rdbd dbd_src dbd 1k
Rpnd pnd_src pnd 1k
Rdnd dnd_src dnd 1k
Rpdl pdl_src pdl 1k
Rprsl prsl_src prsl 1k
Rdrsl drsl_src drsl 1k
Rpre pre_src MLPRE_N 1k
Rle le_src LE 1k
Rrsel rsel_src RSEL 1k
Rcut cut_src CUT 1k
Rcutn cutn_src CUT_N 1k
Rwl wl_src WL 1k
Rrwl rwl_src RWL 1k

* write twice, full match, mismatch in column 0, read, full match with the cut-off opened
* The second write leaves ML high, so the row keeps the lowest stored 1 it can have.
* Every cycle rewrites the replica at 3.0 to 3.6 ns.
Vpba pba_src 0 pwl(
+ 0 0 10.1n 0 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0
+ 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0 20.2n {vdd} 21.7n {vdd}
+ 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd} 27.6n 0)
Vdba dba_src 0 pwl(
+ 0 0 15.15n 0 15.25n {vdd} 17.45n {vdd} 17.55n 0)
Vpna pna_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdna dna_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0 10.15n 0 10.25n {vdd} 12.45n {vdd}
+ 12.55n 0 25.15n 0 25.25n {vdd} 27.45n {vdd} 27.55n 0)
Vpbb pbb_src 0 pwl(
+ 0 0 10.1n 0 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0
+ 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0 20.2n {vdd} 21.7n {vdd}
+ 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd} 27.6n 0)
Vdbb dbb_src 0 pwl(
+ 0 0)
Vpnb pnb_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdnb dnb_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0 10.15n 0 10.25n {vdd} 12.45n {vdd}
+ 12.55n 0 15.15n 0 15.25n {vdd} 17.45n {vdd} 17.55n 0 25.15n 0
+ 25.25n {vdd} 27.45n {vdd} 27.55n 0)
Vpbc pbc_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdbc dbc_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0 10.15n 0 10.25n {vdd} 12.45n {vdd}
+ 12.55n 0 15.15n 0 15.25n {vdd} 17.45n {vdd} 17.55n 0 25.15n 0
+ 25.25n {vdd} 27.45n {vdd} 27.55n 0)
Vpnc pnc_src 0 pwl(
+ 0 0 10.1n 0 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0
+ 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0 20.2n {vdd} 21.7n {vdd}
+ 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd} 27.6n 0)
Vdnc dnc_src 0 pwl(
+ 0 0)
Vpbd pbd_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdbd dbd_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0 10.15n 0 10.25n {vdd} 12.45n {vdd}
+ 12.55n 0 15.15n 0 15.25n {vdd} 17.45n {vdd} 17.55n 0 25.15n 0
+ 25.25n {vdd} 27.45n {vdd} 27.55n 0)
Vpnd pnd_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdnd dnd_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.55n {vdd} 1.65n 0 5.1n 0
+ 5.2n {vdd} 6.55n {vdd} 6.65n 0)
Vpre pre_src 0 pwl(
+ 0 0 0.1n 0 0.2n {vdd} 1.65n {vdd} 1.75n 0 5.1n 0
+ 5.2n {vdd} 6.65n {vdd} 6.75n 0 10.1n 0 10.2n {vdd} 12.5n {vdd}
+ 12.6n 0 15.1n 0 15.2n {vdd} 17.5n {vdd} 17.6n 0 20.1n 0
+ 20.2n {vdd} 21.7n {vdd} 21.8n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vle le_src 0 pwl(
+ 0 {vdd} 0.1n {vdd} 0.2n 0 1.65n 0 1.75n {vdd} 5.1n {vdd}
+ 5.2n 0 6.65n 0 6.75n {vdd} 10.1n {vdd} 10.2n 0 12.5n 0
+ 12.6n {vdd} 15.1n {vdd} 15.2n 0 17.5n 0 17.6n {vdd} 20.1n {vdd}
+ 20.2n 0 21.7n 0 21.8n {vdd} 25.1n {vdd} 25.2n 0 27.5n 0
+ 27.6n {vdd})
Vpdl pdl_src 0 pwl(
+ 0 0 10.1n 0 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0
+ 15.2n {vdd} 17.5n {vdd} 17.6n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vprsl prsl_src 0 pwl(
+ 0 0 10.1n 0 10.2n {vdd} 12.5n {vdd} 12.6n 0 15.1n 0
+ 15.2n {vdd} 17.5n {vdd} 17.6n 0 25.1n 0 25.2n {vdd} 27.5n {vdd}
+ 27.6n 0)
Vdrsl drsl_src 0 pwl(
+ 0 0 10.15n 0 10.25n {vdd} 12.45n {vdd} 12.55n 0 15.15n 0
+ 15.25n {vdd} 17.45n {vdd} 17.55n 0 25.15n 0 25.25n {vdd} 27.45n {vdd}
+ 27.55n 0)
Vwordline wl_src 0 pwl(
+ 0 0 0.35n 0 0.45n {vwl} 1.35n {vwl} 1.45n 0 5.35n 0
+ 5.45n {vwl} 6.35n {vwl} 6.45n 0)
Vreplica_wordline rwl_src 0 pwl(
+ 0 0 3n 0 3.1n {vwl} 3.6n {vwl} 3.7n 0 8n 0
+ 8.1n {vwl} 8.6n {vwl} 8.7n 0 13n 0 13.1n {vwl} 13.6n {vwl}
+ 13.7n 0 18n 0 18.1n {vwl} 18.6n {vwl} 18.7n 0 23n 0
+ 23.1n {vwl} 23.6n {vwl} 23.7n 0 28n 0 28.1n {vwl} 28.6n {vwl}
+ 28.7n 0)
Vrsel rsel_src 0 pwl(
+ 0 0 20.35n 0 20.45n {vdd} 21.6n {vdd} 21.7n 0 26.2n 0
+ 26.3n {vdd} 27n {vdd} 27.1n 0)
Vcut cut_src 0 pwl(
+ 0 {vdd} 25.8n {vdd} 25.9n 0 27.6n 0 27.7n {vdd})
Vcutn cutn_src 0 pwl(
+ 0 0 25.8n 0 25.9n {vdd} 27.6n {vdd} 27.7n 0)

* KLU finds the operating point of the floating storage nodes singular without a shunt
.option rshunt=1e12

.control
set num_threads=1

* DC trip point of the sense stage
* ML is swept past the highest VDD of the corners
dc Vtml 0 1.4 2m
let vmid = 0.5*v(VDD)[0]
meas dc trip when v(tmiss)=$&vmid cross=1
set trip_v = $&trip
let near_target = trip - 0.03
alter vtarget dc = $&near_target
destroy all

save v(nmiss) v(xnear.sn) v(pre_near) v(VDD) v(MISS) v(FIRE) v(DONE) v(xrow.ml) v(xrow.xsense.sn) v(xreplica.ml) v(xreplica.xsense.sn) v(dba) v(drsl) v(RSEL) v(CUT)
+ v(xrow.xcell0.sb1) v(xreplica.xcell0.sb1) v(BIT0) v(NBIT0) v(BIT8) v(NBIT8) v(BIT12) v(NBIT12)
tran 20p 30n

let vmid = 0.5*v(VDD)[0]
let vtrip = 0.75*v(VDD)[0]

* full match
meas tran ml_key find v(xrow.ml) at=10.2n
meas tran ml_low min v(xrow.ml) from=10.2n to=11.7n
meas tran miss_full max v(MISS) from=10.15n to=12.4n
let match_droop_v = ml_key - ml_low

* single-trit mismatch and the replica, crossings at the DC trip point
meas tran t_key when v(dba)=$&vmid rise=1 td=15n
meas tran t_ml when v(xrow.ml)=$trip_v fall=1 td=15n
meas tran t_sn when v(xrow.xsense.sn)=$trip_v fall=1 td=15n
meas tran t_miss when v(MISS)=$&vmid rise=1 td=15n
meas tran t_rkey when v(drsl)=$&vmid rise=1 td=15n
meas tran t_rml when v(xreplica.ml)=$trip_v fall=1 td=15n
meas tran t_rsn when v(xreplica.xsense.sn)=$trip_v fall=1 td=15n
meas tran t_fire when v(FIRE)=$&vmid rise=1 td=15n
meas tran t_done when v(DONE)=$&vmid rise=1 td=15n
meas tran miss_reset when v(MISS)=$&vmid fall=1 td=17.5n
meas tran t_pre when v(dba)=$&vmid fall=1 td=17n
let ml_fall_ps = (t_ml - t_key)*1e12
let sense_ps = (t_miss - t_ml)*1e12
let node_sense_ps = (t_miss - t_sn)*1e12
let mismatch_ps = (t_miss - t_key)*1e12
let fire_sense_ps = (t_fire - t_rml)*1e12
let fire_node_sense_ps = (t_fire - t_rsn)*1e12
let fire_ps = (t_fire - t_rkey)*1e12
let fire_lead_ps = mismatch_ps - fire_ps
let done_ps = (t_done - t_fire)*1e12
let miss_reset_ps = (miss_reset - t_pre)*1e12

* read, lines at the sense time
meas tran bit0_read find v(BIT0) at=21.3n
meas tran nbit0_read find v(NBIT0) at=21.3n
meas tran bit8_read find v(BIT8) at=21.3n
meas tran nbit8_read find v(NBIT8) at=21.3n
meas tran bit12_read find v(BIT12) at=21.3n
meas tran nbit12_read find v(NBIT12) at=21.3n
let read_errors = (bit0_read gt vtrip) + (nbit0_read lt vtrip) + (bit8_read lt vtrip)
let read_errors = read_errors + (nbit8_read gt vtrip) + (bit12_read lt vtrip) + (nbit12_read lt vtrip)

* cut-off open, ML pulled low by RSEL, SN must hold
meas tran cut_ml_low min v(xrow.ml) from=26.4n to=27n
meas tran cut_sn_low min v(xrow.xsense.sn) from=25.9n to=27.4n
meas tran cut_miss max v(MISS) from=25.9n to=27.4n

* sense node cut off 30 mV below the trip point, then precharged
* A MISS that never rises before the precharge leaves near_miss_seen at 0, near_ps at
* the time from the crossing to the precharge, and near_reset_ps at 0.
meas tran t_near_sn when v(xnear.sn)=$trip_v fall=1
meas tran near_sn find v(xnear.sn) at=3.2n
meas tran near_miss_max max v(nmiss) from=2n to=4.5n
let near_miss_seen = near_miss_max gt vmid
let t_near_miss = 4.5n
if near_miss_seen
  meas tran t_near_miss when v(nmiss)=$&vmid rise=1 to=4.5n
end
let near_ps = (t_near_miss - t_near_sn)*1e12
meas tran t_near_pre when v(pre_near)=$&vmid fall=1 td=4n
meas tran near_miss_end find v(nmiss) at=6n
let near_reset_ps = 0
if near_miss_seen and (near_miss_end lt vmid)
  meas tran t_near_reset when v(nmiss)=$&vmid fall=1 td=4n
  let near_reset_ps = (t_near_reset - t_near_pre)*1e12
end
meas tran near_reset_sn find v(xnear.sn) at=5.5n

* stored highs
meas tran sb1_row find v(xrow.xcell0.sb1) at=9.9n
meas tran sb1_replica find v(xreplica.xcell0.sb1) at=14.9n

echo "trip_v = $trip_v"
echo "match_droop_v = $&match_droop_v"
echo "match_ml_v = $&ml_low"
echo "match_miss_v = $&miss_full"
echo "ml_fall_ps = $&ml_fall_ps"
echo "sense_ps = $&sense_ps"
echo "node_sense_ps = $&node_sense_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "fire_sense_ps = $&fire_sense_ps"
echo "fire_node_sense_ps = $&fire_node_sense_ps"
echo "fire_ps = $&fire_ps"
echo "fire_lead_ps = $&fire_lead_ps"
echo "done_ps = $&done_ps"
echo "miss_reset_ps = $&miss_reset_ps"
echo "read_errors = $&read_errors"
echo "cut_ml_v = $&cut_ml_low"
echo "cut_sn_v = $&cut_sn_low"
echo "cut_miss_v = $&cut_miss"
echo "near_sn_v = $&near_sn"
echo "near_miss_seen = $&near_miss_seen"
echo "near_ps = $&near_ps"
echo "near_reset_ps = $&near_reset_ps"
echo "near_reset_sn_v = $&near_reset_sn"
echo "sb1_row_v = $&sb1_row"
echo "sb1_replica_v = $&sb1_replica"
.endc
.end
