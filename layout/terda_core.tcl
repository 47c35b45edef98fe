# terda_core layout: transconductor array, cascode-line drivers and line clamps of one path

drc off
load terda_core -silent
box values 0 0 0 0

# widths (um) of xclamp1 to xclamp4, as in the schematic
array set clamp_width {1 1.0 2 1.0 3 1.0 4 1.0}

proc um {value} { return [format %.3f $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell inst x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
    identify $inst
}

proc device {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}

# cascode gate bar (m1) up to m3 at x
proc gate_tap {x} {
    rect metal1 [expr {$x - 0.2}] 8.345 [expr {$x + 0.2}] 8.85
    rect metal2 [expr {$x - 0.2}] 8.45 [expr {$x + 0.2}] 8.85
    rect via1 [expr {$x - 0.1}] 8.55 [expr {$x + 0.1}] 8.75
    rect via2 [expr {$x - 0.1}] 8.55 [expr {$x + 0.1}] 8.75
}

proc tag {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

proc pin {name layer x0 y0 x1 y1} {
    tag $name $layer $x0 $y0 $x1 $y1
    port make
}

# via2 square on an m2 point, m3 line to y1, via3 there
proc drop {x y0 y1 {width 0.3} {cut 1}} {
    set half [expr {$width / 2.0}]
    if {$cut} {
        rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
    }
    if {$y1 < $y0} {
        rect metal3 [expr {$x - $half}] [expr {$y1 - 0.25}] [expr {$x + $half}] [expr {$y0 + 0.16}]
    } else {
        rect metal3 [expr {$x - $half}] [expr {$y0 - 0.16}] [expr {$x + $half}] [expr {$y1 + 0.25}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]
}

# device cells
set lv_cs   [device sg13_lv_nmos w 4 l 0.2 nf 4 guard 0 topc 0 botc 1 conn_gates 1 doports 0]
# no m2 on the cascode gate bar: the kit generator leaves it 0.105 um from the column ends (M2.b)
set hv_cas  [device sg13_hv_nmos w 5 l 0.45 nf 12 guard 0 topc 1 botc 0 conn_gates 1 viagate 0 \
                 doports 0]
# Gate contacts at both ends: with one, the generator's guard ring comes within 0.22 um of the
# gate and fails pSD.i and pSD.j.
set ls_inn  [device sg13_lv_nmos w 1 l 0.13 nf 1 guard 1 topc 1 botc 1 doports 0]
set ls_inp  [device sg13_lv_pmos w 2 l 0.13 nf 1 guard 1 topc 1 botc 1 doports 0]
set ls_pull [device sg13_hv_nmos w 4 l 0.45 nf 1 guard 1 topc 1 botc 1 doports 0]
set ls_load [device sg13_hv_pmos w 1 l 0.45 nf 1 guard 1 topc 1 botc 1 doports 0]
set ls_drp  [device sg13_hv_pmos w 4 l 0.45 nf 2 guard 1 topc 1 botc 1 conn_gates 0 doports 0]
foreach line {1 2 3 4} {
    set ls_clamp($line) [device sg13_hv_nmos w $clamp_width($line) l 0.45 nf 1 guard 1 topc 1 \
                             botc 1 doports 0]
}
# The generator stops a cap_cmim at 30 um a side. The kit's own bound is 5625 um2 of MIM a
# device (MIM.g), so lmax is raised for the 54.8 um of xhold4.
array set hold_size {1 {13.7 13.7} 2 {13.7 27.4} 3 {27.4 27.4} 4 {27.4 54.8}}
foreach line {1 2 3 4} {
    lassign $hold_size($line) hold_w hold_l
    set hold($line) [device cap_cmim w $hold_w l $hold_l lmax 54.8 doports 0]
}
load terda_core

# array geometry
# One row of 34 slots, each one side of a cell (lv common source under its hv cascode). The
# two end slots are dummies.
set pitch 12.0
set slots 34
set y_lv 0.0
set y_hv 5.8
set x_end [expr {($slots - 1) * $pitch}]
set y_cg {9.5 10.3 11.1 11.9 12.7}
set y_gp -3.7
set y_gn -4.9
set outp_bus {13.6 20.6}
set outn_bus {22.6 29.6}
set vss_bus {-8.0 4.6}

# ring order
# Ring k puts one cell in slots 16-k and 17+k, mirrored about the centre, with p and n swapping
# sides from ring to ring, so every group's centroid is the array centre and p and n alternate
# along the whole row. Each of cg2 to cg4 takes as many even rings as odd ones, which keeps the
# centroid of its p side within 0.75 slot of the centre too. cg0 and cg1 take the two inner
# rings, where a single cell's p and n lie closest together.
set ring_group {0 1 4 4 3 3 4 4 2 2 4 3 3 4 4 4}
for {set k 0} {$k < 16} {incr k} {
    set group [lindex $ring_group $k]
    set left [expr {16 - $k}]
    set right [expr {17 + $k}]
    if {$k % 2 == 0} {
        set side($left) p
        set side($right) n
    } else {
        set side($left) n
        set side($right) p
    }
    set slot_line($left) $group
    set slot_line($right) $group
}

# devices
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]
    place $lv_cs cs$slot $x $y_lv
    place $hv_cas cas$slot $x $y_hv
}

# slot wiring
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]

    if {$slot == 0 || $slot == $slots - 1} {
        # dummy: one plate shorts every column and both gate bars to vss
        rect metal3 [expr {$x - 5.15}] -2.3 [expr {$x + 5.15}] 8.9
        for {set column 0} {$column < 5} {incr column} {
            set cx [expr {$x - 1.16 + 0.58 * $column}]
            rect via2 [expr {$cx - 0.1}] -1.6 [expr {$cx + 0.1}] 1.8
        }
        for {set column 0} {$column < 13} {incr column} {
            set cx [expr {$x - 4.98 + 0.83 * $column}]
            rect via2 [expr {$cx - 0.1}] 3.4 [expr {$cx + 0.1}] 8.0
        }
        rect via2 [expr {$x - 1.0}] -2.225 [expr {$x + 1.0}] -2.025
        gate_tap [expr {$x - 4.565}]
        gate_tap [expr {$x + 4.565}]
        rect via3 [expr {$x - 4.8}] -1.6 [expr {$x + 4.8}] 4.2
        continue
    }

    # lv straps: sources to vss, drains up to the cascode
    rect metal3 [expr {$x - 1.3}] -1.7 [expr {$x + 1.3}] -0.1
    rect metal3 [expr {$x - 1.3}] 0.2 [expr {$x + 1.3}] 4.3
    foreach column {-0.58 0.58} {
        set cx [expr {$x + $column}]
        rect via2 [expr {$cx - 0.1}] -1.6 [expr {$cx + 0.1}] -0.2
    }
    foreach column {-1.16 0 1.16} {
        set cx [expr {$x + $column}]
        rect via2 [expr {$cx - 0.1}] 0.3 [expr {$cx + 0.1}] 1.8
    }
    rect via3 [expr {$x - 1.1}] -1.5 [expr {$x + 1.1}] -0.3

    # hv straps: sources from the lv drains, drains to the riser
    # Narrow straps at the two ends of the fingers keep the drain to source coupling low.
    rect metal3 [expr {$x - 5.1}] 3.3 [expr {$x + 5.1}] 4.3
    rect metal3 [expr {$x - 5.1}] 7.05 [expr {$x + 5.1}] 8.05
    for {set column 0} {$column < 13} {incr column} {
        set cx [expr {$x - 4.98 + 0.83 * $column}]
        if {$column % 2 == 1} {
            rect via2 [expr {$cx - 0.1}] 3.4 [expr {$cx + 0.1}] 4.2
        } else {
            rect via2 [expr {$cx - 0.1}] 7.15 [expr {$cx + 0.1}] 7.95
        }
    }

    # common-source gate to gp or gn, both stubs cross both lines
    rect metal2 [expr {$x - 0.2}] [expr {$y_gn - 0.6}] [expr {$x + 0.2}] -2.0
    if {$side($slot) == "p"} { set y_in $y_gp } else { set y_in $y_gn }
    rect via2 [expr {$x - 0.1}] [expr {$y_in - 0.1}] [expr {$x + 0.1}] [expr {$y_in + 0.1}]

    # cascode gate to its line
    set y_line [lindex $y_cg $slot_line($slot)]
    set jx [expr {$x - 4.565}]
    gate_tap $jx
    rect metal3 [expr {$jx - 0.15}] 8.5 [expr {$jx + 0.15}] [expr {$y_line + 0.2}]
    rect via2 [expr {$jx - 0.1}] [expr {$y_line - 0.1}] [expr {$jx + 0.1}] [expr {$y_line + 0.1}]

    # drain riser through both output buses, cut only into its own
    set rx [expr {$x + 2.0}]
    rect metal3 [expr {$rx - 0.5}] 7.05 [expr {$rx + 0.5}] [lindex $outn_bus 1]
    if {$side($slot) == "p"} { set bus $outp_bus } else { set bus $outn_bus }
    rect via3 [expr {$rx - 0.4}] [expr {[lindex $bus 0] + 0.3}] [expr {$rx + 0.4}] \
        [expr {[lindex $bus 1] - 0.3}]
}

# array lines
# Current density from the SG13G2 Process Specification, Rev. 1.2, section 2.15 (11 years at
# 105 C): Metal2 to Metal5 2 mA/um, Via3 0.4 mA a cut. Each output bus carries 12 mA, so it
# needs 6 um of Metal4 and is drawn 7 um wide (14 mA). The vss bus takes the sources of both
# sides, 24 mA, so it needs 12 um and is drawn 12.6 um wide. A slot's riser and source strap
# carry 0.75 mA on at least 1 um of Metal3 and land on more than 10 Via3 cuts.
set x_left [expr {-$pitch / 2.0 + 0.5}]
set x_right [expr {$x_end + $pitch / 2.0 - 0.5}]
rect metal3 $x_left [expr {$y_gp - 0.3}] $x_right [expr {$y_gp + 0.3}]
rect metal3 $x_left [expr {$y_gn - 0.3}] $x_right [expr {$y_gn + 0.3}]
rect metal4 -6.6 [lindex $outp_bus 0] [expr {$x_end + 6.6}] [lindex $outp_bus 1]
rect metal4 -6.6 [lindex $outn_bus 0] [expr {$x_end + 6.6}] [lindex $outn_bus 1]
rect metal4 -6.6 [lindex $vss_bus 0] [expr {$x_end + 6.6}] [lindex $vss_bus 1]

# substrate ring around the array, tied to the vss bus at both ends
set ring_x0 -6.6
set ring_x1 [expr {$x_end + 6.6}]
set ring_y0 -3.1
set ring_y1 9.65
foreach {x0 y0 x1 y1} [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.6}] \
                           $ring_x0 [expr {$ring_y1 - 0.6}] $ring_x1 $ring_y1 \
                           $ring_x0 $ring_y0 [expr {$ring_x0 + 0.6}] $ring_y1 \
                           [expr {$ring_x1 - 0.6}] $ring_y0 $ring_x1 $ring_y1] {
    rect ptap $x0 $y0 $x1 $y1
    rect ptapc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}
foreach rx [list $ring_x0 [expr {$ring_x1 - 0.6}]] {
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$rx + 0.2}] -2.3 [expr {$rx + 0.4}] 4.0
    }
}

# driver row: four blocks of level shifter and clamp left of the array
set ls_pitch 46.0
set ls_x0 -200.0
set ls_y 4.0
set bottom_nets {inb latch latch_b out vss vc vdd_logic}
set top_nets {in inb latch latch_b pdh}
set track_gap 3.6
foreach line {1 2 3 4} {
    set gap [expr {$clamp_width($line) / 2.0 + 1.6}]
    if {$gap > $track_gap} { set track_gap $gap }
}
set index 0
foreach net $bottom_nets {
    set y_bottom($net) [expr {$ls_y - $track_gap - 0.9 * $index}]
    incr index
}
set index 0
foreach net $top_nets {
    set y_top($net) [expr {$ls_y + $track_gap + 0.9 * $index}]
    incr index
}

# name, x in the block, cell, drain and source column x
set ls_devices {
    clamp  1.345 clamp -0.415 0.415
    inn    5.635  inn -0.255 0.255
    inp    9.805  inp -0.255 0.255
    pulla 14.375 pull -0.415 0.415
    pullb 19.065 pull -0.415 0.415
    loada 24.105 load -0.415 0.415
    loadb 29.495 load -0.415 0.415
    drp   35.300 drp  -0.83  0
    drn   40.755 pull -0.415 0.415
}
array set ls_cell [list inn $ls_inn inp $ls_inp pull $ls_pull load $ls_load drp $ls_drp]
# drain, source, gate, ring nets
array set ls_nets {
    clamp {out vss pdh vss}
    inn   {inb vss in vss}
    inp   {inb vdd_logic in vdd_logic}
    pulla {latch_b vss in vss}
    pullb {latch vss inb vss}
    loada {latch_b vc latch vc}
    loadb {latch vc latch_b vc}
    drp   {out vc latch_b vc}
    drn   {out vss latch_b vss}
}
# ring half width, column bottom, top gate pad bottom, gate pad half width
array set ls_shape {
    inn  {0.845 -0.365 0.575 0.1}
    inp  {0.845 -0.865 1.075 0.1}
    pull {1.005 -1.97 2.075 0.115}
    load {1.005 -0.47 0.575 0.115}
    drp  {1.42 -1.97 2.075 0.115}
}

set ls_left_end {}
foreach line {1 2 3 4} {
    set bx [expr {$ls_x0 + $ls_pitch * ($line - 1)}]
    set w $clamp_width($line)
    set ls_shape(clamp) [list 1.005 [expr {0.03 - $w / 2.0}] [expr {$w / 2.0 + 0.075}] 0.115]
    set ls_cell(clamp) $ls_clamp($line)
    array unset reach
    foreach {name offset kind drain_x source_x} $ls_devices {
        set x [expr {$bx + $offset}]
        place $ls_cell($kind) ls${line}_$name $x $ls_y
        lassign $ls_shape($kind) half column_bottom pad_bottom pad_half
        lassign $ls_nets($name) drain_net source_net gate_net ring_net
        set y_via [expr {$ls_y + $column_bottom + 0.16}]

        # drains and sources down, gate up
        set drains [list $drain_x]
        if {$name == "drp"} { lappend drains 0.83 }
        foreach dx $drains {
            drop [expr {$x + $dx}] $y_via $y_bottom($drain_net) 0.2
            lappend reach(b,$drain_net) [expr {$x + $dx}]
        }
        drop [expr {$x + $source_x}] $y_via $y_bottom($source_net) 0.2
        lappend reach(b,$source_net) [expr {$x + $source_x}]
        # gate pads grown to the m2 minimum area; drp has one pair per finger, joined on m3
        if {$name == "drp"} { set pads {-0.415 0.415} } else { set pads {0} }
        set y_pad [expr {$ls_y + $pad_bottom + 0.145}]
        foreach px $pads {
            set gx [expr {$x + $px}]
            rect metal2 [expr {$gx - $pad_half}] [expr {$ls_y + $pad_bottom}] [expr {$gx + $pad_half}] \
                [expr {$ls_y + $pad_bottom + 0.75}]
            rect metal2 [expr {$gx - $pad_half}] [expr {$ls_y - $pad_bottom - 0.75}] \
                [expr {$gx + $pad_half}] [expr {$ls_y - $pad_bottom}]
        }
        if {$name == "drp"} {
            foreach px $pads {
                rect via2 [expr {$x + $px - 0.1}] [expr {$y_pad - 0.1}] [expr {$x + $px + 0.1}] \
                    [expr {$y_pad + 0.1}]
            }
            rect metal3 [expr {$x - 0.565}] [expr {$y_pad - 0.16}] [expr {$x + 0.565}] [expr {$y_pad + 0.16}]
            drop $x $y_pad $y_top($gate_net) 0.3 0
        } else {
            drop $x $y_pad $y_top($gate_net)
        }
        lappend reach(t,$gate_net) $x

        # ring tap on its left side
        set tx [expr {$x - $half - 0.1}]
        rect metal1 [expr {$tx - 0.25}] [expr {$ls_y - 0.25}] [expr {$tx + 0.26}] [expr {$ls_y + 0.25}]
        rect via1 [expr {$tx - 0.1}] [expr {$ls_y - 0.1}] [expr {$tx + 0.1}] [expr {$ls_y + 0.1}]
        rect metal2 [expr {$tx - 0.2}] [expr {$ls_y - 0.2}] [expr {$tx + 0.2}] [expr {$ls_y + 0.2}]
        drop $tx $ls_y $y_bottom($ring_net)
        lappend reach(b,$ring_net) $tx
    }

    # nets on both sides of the row
    foreach {net offset} {inb 12.03 latch 21.41 latch_b 32.19} {
        set x [expr {$bx + $offset}]
        rect metal3 [expr {$x - 0.15}] [expr {$y_bottom($net) - 0.25}] [expr {$x + 0.15}] \
            [expr {$y_top($net) + 0.25}]
        rect via3 [expr {$x - 0.1}] [expr {$y_bottom($net) - 0.1}] [expr {$x + 0.1}] \
            [expr {$y_bottom($net) + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$y_top($net) - 0.1}] [expr {$x + 0.1}] \
            [expr {$y_top($net) + 0.1}]
        lappend reach(b,$net) $x
        lappend reach(t,$net) $x
    }

    # line driver output up to its cascode line
    set ox [expr {$bx + 43.3}]
    set y_line [lindex $y_cg $line]
    rect via3 [expr {$ox - 0.1}] [expr {$y_bottom(out) - 0.1}] [expr {$ox + 0.1}] \
        [expr {$y_bottom(out) + 0.1}]
    rect metal3 [expr {$ox - 0.15}] [expr {$y_bottom(out) - 0.25}] [expr {$ox + 0.15}] \
        [expr {$y_line + 0.2}]
    rect via2 [expr {$ox - 0.1}] [expr {$y_line - 0.1}] [expr {$ox + 0.1}] [expr {$y_line + 0.1}]
    lappend reach(b,out) $ox
    lappend ls_left_end $ox

    # block tracks
    foreach net {inb latch latch_b out} {
        set xs [lsort -real $reach(b,$net)]
        rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y_bottom($net) - 0.25}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y_bottom($net) + 0.25}]
    }
    foreach net {in inb latch latch_b} {
        set xs [lsort -real $reach(t,$net)]
        rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y_top($net) - 0.25}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y_top($net) + 0.25}]
    }
    set xs [lsort -real $reach(t,in)]
    pin g$line metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y_top(in) - 0.25}] \
        [expr {[lindex $xs 0] + 0.3}] [expr {$y_top(in) + 0.25}]
}

# shared tracks of the driver row; vss runs on into the array's bus, cg0 takes vc
set row_x0 [expr {$ls_x0 - 1.0}]
set cg0_x -11.0
rect metal4 $row_x0 [expr {$y_bottom(vss) - 0.3}] -6.0 [expr {$y_bottom(vss) + 0.3}]
rect metal4 $row_x0 [expr {$y_bottom(vc) - 0.3}] [expr {$cg0_x + 0.3}] [expr {$y_bottom(vc) + 0.3}]
rect metal4 $row_x0 [expr {$y_bottom(vdd_logic) - 0.3}] -16.0 [expr {$y_bottom(vdd_logic) + 0.3}]
rect metal4 $row_x0 [expr {$y_top(pdh) - 0.25}] -16.0 [expr {$y_top(pdh) + 0.25}]
set y_cg0 [lindex $y_cg 0]
rect via3 [expr {$cg0_x - 0.1}] [expr {$y_bottom(vc) - 0.1}] [expr {$cg0_x + 0.1}] [expr {$y_bottom(vc) + 0.1}]
rect metal3 [expr {$cg0_x - 0.15}] [expr {$y_bottom(vc) - 0.25}] [expr {$cg0_x + 0.15}] [expr {$y_cg0 + 0.2}]
rect via2 [expr {$cg0_x - 0.1}] [expr {$y_cg0 - 0.1}] [expr {$cg0_x + 0.1}] [expr {$y_cg0 + 0.1}]

# cascode lines, from each one's driver to the array's far end
foreach y $y_cg x0 [concat $cg0_x $ls_left_end] {
    rect metal2 [expr {$x0 - 0.3}] [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
}

# hold capacitors over the driver row
# The plates on Metal5 and TopMetal1 lie above every wire of the row, and the cell keeps its
# size. They stay off the array to keep a vss plate away from the Metal4 output buses. Each
# bottom plate reaches the row's vss track through a Metal5 tab on its left, and each top plate
# rises to a via stack above the row, where a Metal4 jog meets its line driver's output riser.
# line, MIM left edge, orientation (xhold4 is turned to lie along the row)
set hold_place {1 -163.55 0 2 -117.55 0 3 -94.0 0 4 -63.0 90}
set hold_bottom [expr {[lindex $vss_bus 0] + 0.6}]
set y_stack 23.0
set y_vss $y_bottom(vss)
foreach {line left orientation} $hold_place {
    lassign $hold_size($line) size_x size_y
    if {$orientation == 90} { lassign [list $size_y $size_x] size_x size_y }
    set right [expr {$left + $size_x}]
    set top [expr {$hold_bottom + $size_y}]
    place $hold($line) hold$line [expr {($left + $right) / 2.0}] [expr {($hold_bottom + $top) / 2.0}] \
        $orientation

    # bottom plate to vss
    set tab [expr {$left - 0.6}]
    rect metal5 [expr {$tab - 1.0}] [expr {$y_vss - 0.3}] $tab [expr {$y_vss + 0.3}]
    rect via4 [expr {$tab - 0.6}] [expr {$y_vss - 0.1}] [expr {$tab - 0.4}] [expr {$y_vss + 0.1}]

    # top plate up to the stack, stack down to the riser
    set ox [lindex $ls_left_end [expr {$line - 1}]]
    set sx [expr {min(max($ox, $left + 1.5), $right - 1.5)}]
    rect metal6 [expr {$sx - 0.82}] [expr {$top - 1.0}] [expr {$sx + 0.82}] [expr {$y_stack + 0.82}]
    rect metal5 [expr {$sx - 0.5}] [expr {$y_stack - 0.5}] [expr {$sx + 0.5}] [expr {$y_stack + 0.5}]
    rect via5 [expr {$sx - 0.31}] [expr {$y_stack - 0.31}] [expr {$sx + 0.31}] [expr {$y_stack + 0.31}]
    rect via4 [expr {$sx - 0.1}] [expr {$y_stack - 0.1}] [expr {$sx + 0.1}] [expr {$y_stack + 0.1}]
    rect metal4 [expr {min($ox, $sx) - 0.3}] [expr {$y_stack - 0.3}] [expr {max($ox, $sx) + 0.3}] \
        [expr {$y_stack + 0.3}]
    rect via3 [expr {$ox - 0.1}] [expr {$y_stack - 0.1}] [expr {$ox + 0.1}] [expr {$y_stack + 0.1}]
    set y_line [lindex $y_cg $line]
    rect metal3 [expr {$ox - 0.15}] $y_line [expr {$ox + 0.15}] [expr {$y_stack + 0.25}]
}

# ports
pin outp metal4 0 [lindex $outp_bus 0] 4 [lindex $outp_bus 1]
pin outn metal4 0 [lindex $outn_bus 0] 4 [lindex $outn_bus 1]
pin vss metal4 0 [lindex $vss_bus 0] 4 [expr {[lindex $vss_bus 0] + 4}]
pin gp metal3 0 [expr {$y_gp - 0.3}] 4 [expr {$y_gp + 0.3}]
pin gn metal3 0 [expr {$y_gn - 0.3}] 4 [expr {$y_gn + 0.3}]
pin vc metal4 $row_x0 [expr {$y_bottom(vc) - 0.3}] [expr {$row_x0 + 1}] [expr {$y_bottom(vc) + 0.3}]
pin vdd_logic metal4 $row_x0 [expr {$y_bottom(vdd_logic) - 0.3}] [expr {$row_x0 + 1}] \
    [expr {$y_bottom(vdd_logic) + 0.3}]
pin pdh metal4 $row_x0 [expr {$y_top(pdh) - 0.25}] [expr {$row_x0 + 1}] [expr {$y_top(pdh) + 0.25}]

# inner nets that the benches probe
foreach line {1 2 3 4} {
    set y [lindex $y_cg $line]
    tag cg$line metal2 [expr {$x_right - 2}] [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
}
# ring 15 is a cg4 cell, n in slot 1 and p in slot 32
tag xgm.xcell15.midn metal3 [expr {1 * $pitch - 1.0}] 2.2 [expr {1 * $pitch + 1.0}] 2.8
tag xgm.xcell15.midp metal3 [expr {32 * $pitch - 1.0}] 2.2 [expr {32 * $pitch + 1.0}] 2.8

select top cell
save terda_core
gds write terda_core.gds
quit -noprompt
