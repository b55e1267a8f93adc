# Match-line slice and replica slice, drawn in plain layers.
# Run with: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/slices.tcl
# Every coordinate is in um.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# cell pitch, row pitch and the half-cell offset of the NBIT side
set cell_w 6.56
set cell_h 4.92
set half 3.28
set cells 16

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

# via of 0.2 um drawn (one cut) with 0.4 um pads on the metals between
proc via_stack {x y from to} {
    set vias {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] \
                [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# One MOS device with vertical gates, active from (x, y), finger width w.
# Returns the x of each source/drain contact column (left edge, 0.16 wide)
# and of each gate (left edge). A device narrower than a contact gets a
# dogbone: 0.23 of narrow active past the gate, then a 0.30 contact pad.
proc mos {type x y w l fingers} {
    switch $type {
        n   {set diff ndiff;   set cont ndc}
        p   {set diff pdiff;   set cont pdc}
        hvn {set diff hvndiff; set cont hvndc}
    }
    if {$w >= 0.3} {
        set end 0.34
        set inner 0.38
    } else {
        set end 0.53
        set inner 0.76
    }
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $inner}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    set contacts {}
    set gates {}
    set position $x
    for {set region 0} {$region <= $fingers} {incr region} {
        set span [expr {($region == 0 || $region == $fingers) ? $end : $inner}]
        # contact column sits 0.11 (0.30 with a dogbone) from the next gate
        if {$region == 0} {
            set column [expr {$position + 0.07}]
        } elseif {$w >= 0.3} {
            set column [expr {$position + 0.11}]
        } else {
            set column [expr {$position + 0.30}]
        }
        if {$w >= 0.3} {
            rect $cont $column [expr {$y + 0.07}] [expr {$column + 0.16}] [expr {$y + $w - 0.07}]
        } else {
            set middle [expr {$y + $w / 2.0}]
            rect $diff [expr {$column - 0.07}] [expr {$middle - 0.15}] \
                [expr {$column + 0.23}] [expr {$middle + 0.15}]
            rect $cont $column [expr {$middle - 0.08}] [expr {$column + 0.16}] [expr {$middle + 0.08}]
        }
        lappend contacts $column
        set position [expr {$position + $span}]
        if {$region < $fingers} {
            lappend gates $position
            set position [expr {$position + $l}]
        }
    }
    return [list $contacts $gates]
}

# gate poly from y1 to y2 over each gate of a device
proc gates {gates l y1 y2} {
    foreach gate $gates {
        rect poly $gate $y1 [expr {$gate + $l}] $y2
    }
}

# poly contact with its Metal1 pad, cut at (x, y) lower left
proc poly_contact {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.05}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# Metal1 strap 0.26 wide over a contact column
proc strap {column y1 y2} {
    rect m1 [expr {$column - 0.05}] $y1 [expr {$column + 0.21}] $y2
}

# ----------------------------------------------------------------------
# tcam_cell: two identical halves, BIT and Sb1 at x 0, NBIT and Sb0 at x 3.28

load tcam_cell

proc cell_half {ox} {
    # write device, thick oxide: BIT, WL, Sb
    mos hvn [expr {$ox + 0.45}] 0.55 0.3 0.45 1
    rect poly [expr {$ox + 0.79}] 0.01 [expr {$ox + 1.24}] 1.03
    rect pc [expr {$ox + 0.935}] 0.08 [expr {$ox + 1.095}] 0.24

    # compare device: ML, Sb, BIT
    mos n [expr {$ox + 0.45}] 2.80 0.4 0.13 1
    rect poly [expr {$ox + 0.79}] 2.60 [expr {$ox + 0.92}] 3.38
    rect poly [expr {$ox + 0.705}] 2.30 [expr {$ox + 1.005}] 2.60
    rect pc [expr {$ox + 0.775}] 2.37 [expr {$ox + 0.935}] 2.53

    # search line: both device terminals and the vertical Metal2 line
    rect m1 [expr {$ox + 0.45}] 0.54 [expr {$ox + 0.75}] 0.86
    rect m1 [expr {$ox + 0.45}] 2.84 [expr {$ox + 0.75}] 3.16
    rect via1 [expr {$ox + 0.50}] 0.60 [expr {$ox + 0.70}] 0.80
    rect via1 [expr {$ox + 0.50}] 2.90 [expr {$ox + 0.70}] 3.10
    rect m2 [expr {$ox + 0.45}] 0 [expr {$ox + 0.75}] $::cell_h

    # storage node: write source, compare gate, stack up to the MIM top plate
    rect m1 [expr {$ox + 1.30}] 0.57 [expr {$ox + 1.79}] 1.42
    rect m1 [expr {$ox + 1.30}] 1.42 [expr {$ox + 1.56}] 2.58
    rect m1 [expr {$ox + 0.705}] 2.32 [expr {$ox + 1.56}] 2.58
    via_stack [expr {$ox + 1.64}] 1.31 1 5
    rect m6 [expr {$ox + 0.82}] 0.68 [expr {$ox + 2.46}] 3.96
    rect via5 [expr {$ox + 1.33}] 1.00 [expr {$ox + 1.95}] 1.62
    rect mimcap [expr {$ox + 0.995}] 2.67 [expr {$ox + 2.285}] 3.96
    rect mimcc [expr {$ox + 1.07}] 2.745 [expr {$ox + 2.21}] 3.885

    # match line drain up to the rail
    strap [expr {$ox + 1.03}] 2.87 4.30

    # substrate tie, and VSS up to the bottom plates
    rect psd [expr {$ox - 0.15}] 3.40 [expr {$ox + 0.15}] 4.20
    rect psc [expr {$ox - 0.08}] 3.72 [expr {$ox + 0.08}] 3.88
    rect m1 [expr {$ox - 0.15}] 3.59 [expr {$ox + 0.15}] 4.01
    via_stack $ox 3.80 1 5
}

cell_half 0
cell_half $half

# wordline and match line rails, bottom plates (VSS) along the row
rect m1 0 0.03 $cell_w 0.29
rect m1 0 4.30 $cell_w 4.56
rect m5 0 2.07 $cell_w 4.56

# ----------------------------------------------------------------------
# match_sense: NMOS below, PMOS in the well above, one column per stage
# (A: precharge and read pull-down, B: cut-off gate, C to E: inverters)

load match_sense

set gap 1.2
set xa 1.2
set xb [expr {$xa + 2.34 + $gap}]
set xc [expr {$xb + 1.32 + $gap}]
set xd [expr {$xc + 2.06 + $gap}]
set xe [expr {$xd + 0.81 + $gap}]
set xt [expr {$xe + 2.34 + 0.6}]
set sense_w [expr {$xt + 1.2}]
set nwell_x1 [expr {$xa - 0.5}]

# rails and well
rect m1 0.35 0.05 $sense_w 0.33
rect m1 0.70 4.49 $sense_w 4.77
rect nwell $nwell_x1 2.40 [expr {$xt + 0.6}] 4.80

# match line in from the cells: Metal1 stub up to a Metal3 track
rect m1 0 4.30 0.45 4.56
via_stack 0.15 4.43 1 3
rect m3 0 4.28 [expr {$xb + 1.32}] 4.58

# A: read pull-down MRD (4 x 1.5u) and precharge MPML
lassign [mos n $xa 0.45 1.5 0.13 4] contacts gate_list
gates $gate_list 0.13 0.27 2.02
rect poly [expr {$xa - 0.47}] 2.02 [expr {$xa + 2.00}] 2.32
poly_contact [expr {$xa - 0.40}] 2.09
foreach i {0 2 4} {strap [lindex $contacts $i] 0.05 1.88}
foreach i {1 3} {
    set column [lindex $contacts $i]
    strap $column 0.52 1.88
    rect via1 [expr {$column - 0.02}] 1.00 [expr {$column + 0.18}] 1.20
    rect m2 [expr {$column - 0.07}] 0.95 [expr {$column + 0.23}] 4.58
    rect via2 [expr {$column - 0.02}] 4.33 [expr {$column + 0.18}] 4.53
}
set rsel_pad [list [expr {$xa - 0.55}] 2.04 [expr {$xa - 0.19}] 2.30]

lassign [mos p $xa 2.87 0.6 0.13 1] contacts gate_list
gates $gate_list 0.13 2.50 3.65
rect poly [expr {$xa - 0.47}] 2.50 [expr {$xa + 0.47}] 2.80
poly_contact [expr {$xa - 0.40}] 2.57
strap [lindex $contacts 0] 2.94 4.77
set column [lindex $contacts 1]
strap $column 2.90 3.44
rect via1 [expr {$column - 0.02}] 3.07 [expr {$column + 0.18}] 3.27
set mlpre_pad [list [expr {$xa - 0.55}] 2.52 [expr {$xa - 0.19}] 2.78]

# B: cut-off transmission gate MCN and MCP (2 x 1u each), SN in the middle
foreach {type y0 y1 y2 bar1 bar2 barx pcx pcy} [list \
        n 0.95 0.77 2.02 2.02 2.32 -0.47 -0.40 2.09 \
        p 2.87 2.50 4.05 2.50 2.80 -1.12 -1.05 2.57] {
    lassign [mos $type $xb $y0 1.0 0.13 2] contacts gate_list
    gates $gate_list 0.13 $y1 $y2
    rect poly [expr {$xb + $barx}] $bar1 [expr {$xb + 0.98}] $bar2
    poly_contact [expr {$xb + $pcx}] $pcy
    foreach i {0 2} {
        set column [lindex $contacts $i]
        strap $column [expr {$y0 + 0.07}] [expr {$y0 + 0.93}]
        rect via1 [expr {$column - 0.02}] [expr {$y0 + 0.40}] [expr {$column + 0.18}] [expr {$y0 + 0.60}]
    }
}
foreach i {0 2} {
    set column [lindex $contacts $i]
    rect m2 [expr {$column - 0.07}] 1.30 [expr {$column + 0.23}] 4.58
    rect via2 [expr {$column - 0.02}] 4.33 [expr {$column + 0.18}] 4.53
}
# SN stays on Metal1: a Metal2 run between the two match-line verticals
# coupled 1.6 fF from ML into the isolated sense node
set column [lindex $contacts 1]
strap $column 1.02 3.80
set sn_x1 [expr {$column - 0.05}]
set cut_pad [list [expr {$xb - 0.55}] 2.04 [expr {$xb - 0.19}] 2.30]
set cutn_pad [list [expr {$xb - 1.20}] 2.52 [expr {$xb - 0.84}] 2.78]

# C: first sense inverter, long weak MN1 (dogbone) and MP1 (2 x 1.5u)
lassign [mos n $xc 1.65 0.15 1.0 1] contacts gate_list
gates $gate_list 1.0 1.47 2.02
strap [lindex $contacts 0] 0.05 1.875
set column [lindex $contacts 1]
rect m1 [expr {$column - 0.07}] 1.55 [expr {$column + 0.23}] 1.875
rect via1 [expr {$column - 0.02}] 1.625 [expr {$column + 0.18}] 1.825
rect m2 [expr {$column - 0.07}] 1.575 [expr {$column + 0.23}] 2.51
set detect_x [expr {$column + 0.08}]
lassign [mos p $xc 2.87 1.5 0.13 2] contacts gate_list
gates $gate_list 0.13 2.80 4.55
foreach i {0 2} {strap [lindex $contacts $i] 2.94 4.77}
set column [lindex $contacts 1]
strap $column 2.94 4.20
rect via1 [expr {$column - 0.02}] 3.50 [expr {$column + 0.18}] 3.70
rect m2 [expr {$column - 0.07}] 2.31 [expr {$column + 0.23}] 3.75
rect m2 [expr {$column - 0.07}] 2.26 [expr {$detect_x + 0.15}] 2.56
rect poly [expr {$xc - 0.47}] 2.02 [expr {$xc + 1.53}] 2.80
poly_contact [expr {$xc - 0.40}] 2.33
# SN from the cut-off gate
rect m1 $sn_x1 2.26 [expr {$xc - 0.19}] 2.56
# DETECT on to the second inverter
rect via1 [expr {$detect_x - 0.10}] 2.31 [expr {$detect_x + 0.10}] 2.51
rect m1 [expr {$detect_x - 0.15}] 2.26 [expr {$xd - 0.19}] 2.56

# D: second inverter MN2 (1u) and MP2 (0.3u)
lassign [mos n $xd 0.95 1.0 0.13 1] contacts gate_list
gates $gate_list 0.13 0.77 2.02
strap [lindex $contacts 0] 0.05 1.88
set column [lindex $contacts 1]
strap $column 1.02 1.88
rect via1 [expr {$column - 0.02}] 1.30 [expr {$column + 0.18}] 1.50
lassign [mos p $xd 2.87 0.3 0.13 1] contacts gate_list
gates $gate_list 0.13 2.80 3.35
strap [lindex $contacts 0] 2.90 4.77
set column [lindex $contacts 1]
strap $column 2.87 3.22
rect via1 [expr {$column - 0.02}] 2.95 [expr {$column + 0.18}] 3.15
rect m2 [expr {$column - 0.07}] 1.25 [expr {$column + 0.23}] 3.20
rect via1 [expr {$column - 0.02}] 2.31 [expr {$column + 0.18}] 2.51
rect m1 [expr {$column - 0.07}] 2.26 [expr {$xe - 0.19}] 2.56
rect poly [expr {$xd - 0.47}] 2.02 [expr {$xd + 0.47}] 2.80
poly_contact [expr {$xd - 0.40}] 2.33

# E: output inverter MN3 (0.4u) and MP3 (4 x 1u), MISS
lassign [mos n $xe 1.55 0.4 0.13 1] contacts gate_list
gates $gate_list 0.13 1.37 2.02
strap [lindex $contacts 0] 0.05 1.88
set column [lindex $contacts 1]
rect m1 [expr {$column - 0.05}] 1.55 [expr {$column + 0.21}] 1.90
rect via1 [expr {$column - 0.02}] 1.65 [expr {$column + 0.18}] 1.85
set miss_x [expr {$column - 0.07}]
lassign [mos p $xe 2.87 1.0 0.13 4] contacts gate_list
gates $gate_list 0.13 2.80 4.05
foreach i {0 2 4} {strap [lindex $contacts $i] 2.94 4.77}
foreach i {1 3} {
    set column [lindex $contacts $i]
    strap $column 2.94 3.80
    rect via1 [expr {$column - 0.02}] 3.20 [expr {$column + 0.18}] 3.40
    rect m2 [expr {$column - 0.07}] 3.15 [expr {$column + 0.23}] 4.20
}
rect m2 $miss_x 1.60 [expr {$miss_x + 0.30}] 4.20
rect m2 $miss_x 3.95 [expr {[lindex $contacts 3] + 0.23}] 4.20
set miss_pad [list $miss_x 3.95 [expr {$miss_x + 0.30}] 4.20]
rect poly [expr {$xe - 0.47}] 2.02 [expr {$xe + 2.00}] 2.80
poly_contact [expr {$xe - 0.40}] 2.33

# substrate and well ties, VSS up to the bottom-plate Metal5
rect psd $xt 0.45 [expr {$xt + 0.3}] 1.95
rect psc [expr {$xt + 0.07}] 0.52 [expr {$xt + 0.23}] 1.88
strap [expr {$xt + 0.07}] 0.05 1.88
rect nsd $xt 2.87 [expr {$xt + 0.3}] 4.37
rect nsc [expr {$xt + 0.07}] 2.94 [expr {$xt + 0.23}] 4.30
strap [expr {$xt + 0.07}] 2.94 4.77
via_stack [expr {$xt + 0.8}] 0.19 1 5
rect m5 0 0 $sense_w 4.56

# ----------------------------------------------------------------------
# the two slices: 16 cells from x 0, the sense after cell 15

set sense_x [expr {$cells * $cell_w}]
set sense_a [expr {$sense_x + $xa}]
set sense_b [expr {$sense_x + $xb}]

proc place_row {top} {
    load $top
    for {set i 0} {$i < $::cells} {incr i} {
        box 0 0 0 0
        getcell tcam_cell child 0 0 parent [expr {$i * $::cell_w}]um 0
    }
    box 0 0 0 0
    getcell match_sense child 0 0 parent ${::sense_x}um 0
    # dummy end: the plates reach the first VSS stack
    rect m5 -0.6 2.07 0 4.56
}

proc sense_pad {name pad {layer m1}} {
    lassign $pad x1 y1 x2 y2
    pin $name $layer [expr {$::sense_x + $x1}] $y1 [expr {$::sense_x + $x2}] $y2
}

proc bit_pin {name i side} {
    set x [expr {$i * $::cell_w + $side * $::half}]
    pin $name m2 [expr {$x + 0.45}] 1.80 [expr {$x + 0.75}] 2.00
}

# supply pins, the match-line label and the GDS of one slice
proc finish_row {name} {
    pin VDD m1 [expr {$::sense_x + 2.0}] 4.49 [expr {$::sense_x + 2.4}] 4.77
    pin VSS m1 [expr {$::sense_x + 2.0}] 0.05 [expr {$::sense_x + 2.4}] 0.33
    box 10um 4.30um 10.4um 4.56um
    label ML c m1
    gds write $::out_dir/$name.gds
}

# match_row
place_row match_row
for {set i 0} {$i < $cells} {incr i} {bit_pin BIT$i $i 0}
for {set i 0} {$i < $cells} {incr i} {bit_pin NBIT$i $i 1}
pin WL m1 0.4 0.03 0.8 0.29
sense_pad MLPRE_N $mlpre_pad
sense_pad RSEL $rsel_pad
sense_pad CUT $cut_pad
sense_pad CUT_N $cutn_pad
sense_pad MISS $miss_pad m2
finish_row match_row

# replica_row: NBIT of every cell to its VSS stack, read pull-down off,
# cut-off held on
place_row replica_row
for {set i 0} {$i < $cells} {incr i} {
    set x [expr {$i * $cell_w + $half}]
    rect m2 [expr {$x + 0.10}] 3.70 [expr {$x + 0.60}] 3.90
}
# RSEL and CUT_N to the VSS rail, CUT to the VDD rail
foreach {pad target} [list $rsel_pad 0.19 $cutn_pad 0.19 $cut_pad 4.63] {
    lassign $pad x1 y1 x2 y2
    set x [expr {$sense_x + $x1 + 0.08}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect via1 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.05}] [expr {min($y, $target) - 0.15}] [expr {$x + 0.25}] [expr {max($y, $target) + 0.15}]
    rect via1 $x [expr {$target - 0.1}] [expr {$x + 0.2}] [expr {$target + 0.1}]
}
bit_pin RSL 0 0
for {set i 1} {$i < $cells} {incr i} {bit_pin DL$i $i 0}
pin RWL m1 0.4 0.03 0.8 0.29
sense_pad MLPRE_N $mlpre_pad
sense_pad FIRE $miss_pad m2
finish_row replica_row

quit -noprompt
