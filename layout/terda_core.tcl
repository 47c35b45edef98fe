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

# cascode gate bar (m1) up to m3 at x, in the row at y
proc gate_tap {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y + 8.345}] [expr {$x + 0.2}] [expr {$y + 8.85}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + 8.45}] [expr {$x + 0.2}] [expr {$y + 8.85}]
    rect via1 [expr {$x - 0.1}] [expr {$y + 8.55}] [expr {$x + 0.1}] [expr {$y + 8.75}]
    rect via2 [expr {$x - 0.1}] [expr {$y + 8.55}] [expr {$x + 0.1}] [expr {$y + 8.75}]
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
set ls_keep [device sg13_hv_nmos w 1 l 0.45 nf 1 guard 1 topc 1 botc 1 doports 0]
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

# bus sizing
# Currents of one path at ff_hot and code 4 at the P1dB drive, in mA: the return current in the
# die's vss bond wire, all of which leaves through the core's vss, and the larger drain. They
# are the p1db bench's vss_avg_p1db_ma, vss_rms_p1db_ma, drain_avg_p1db_ma and drain_rms_p1db_ma
# (signoff sim of signoff/terda.toml on commit 04b7da2, extracted core, macro behind the
# exposed-pad package, P1dB 16.01 dBm). At the rated output power (8.2 dBm, vdg_rated_pout_dbm) the same sweep reads far
# less, so the P1dB record sets every width.
set vss_avg_ma 41.96
set vss_rms_ma 43.01
set out_avg_ma 20.79
set out_rms_ma 26.02

# Maximum current densities from the SG13G2 Process Specification, Rev. 1.2, section 2.15
# (11 years at 105 C). They are DC figures for electromigration, and the kit gives none for rms
# current, so we hold the rms current to the same figures as well.
set metal_ma_per_um 2.0
set topmetal1_ma_per_um 15.0
set via_ma 0.4
set topvia1_ma 1.4

set vss_ma [expr {max($vss_avg_ma, $vss_rms_ma)}]
set out_ma [expr {max($out_avg_ma, $out_rms_ma)}]

# Each check writes its line to magic.log and stops the script when a drawn width or via array
# is under what its current needs.
proc check_width {what current_ma density drawn_um} {
    set need [expr {$current_ma / $density}]
    puts [format "sizing: %s: %.2f mA needs %.2f um, %.2f um drawn" $what $current_ma $need $drawn_um]
    if {$drawn_um < $need} {
        error "$what: $drawn_um um drawn, $need um needed for $current_ma mA"
    }
}

# Cuts that Magic puts in a via area (the kit's cifout squares-grid rules): Via1 to Via4 are
# 0.19 um at 0.22 um spacing, or at 0.29 um in areas of at least 1.43 um a side; TopVia1 is
# 0.42 um at 0.42 um spacing with a 0.1 um border.
proc via_cuts {kind width height} {
    if {$kind == "topvia1"} {
        set per_x [expr {int(floor(($width - 0.2 + 0.42) / 0.84))}]
        set per_y [expr {int(floor(($height - 0.2 + 0.42) / 0.84))}]
    } else {
        set space [expr {($width >= 1.43 && $height >= 1.43) ? 0.29 : 0.22}]
        set per_x [expr {int(floor(($width - 0.01 + $space) / (0.19 + $space)))}]
        set per_y [expr {int(floor(($height - 0.01 + $space) / (0.19 + $space)))}]
    }
    return [expr {$per_x * $per_y}]
}

proc check_cuts {what current_ma cut_ma cuts} {
    puts [format "sizing: %s: %.2f mA needs %d cuts, %d drawn" $what $current_ma \
              [expr {int(ceil($current_ma / $cut_ma))}] $cuts]
    if {$cuts * $cut_ma < $current_ma} {
        error "$what: $cuts cuts carry [expr {$cuts * $cut_ma}] mA, $current_ma mA needed"
    }
}

# array geometry
# Six rows of ten slots; each slot is one side of a cell (lv common source under its hv
# cascode). The outer ring of slots is dummies. Rows repeat without mirroring, each with its
# own input lines, cascode lines and buses.
set pitch 12.0
set row_pitch 21.0
set columns 10
set rows 6
set y_lv 0.0
set y_hv 5.8
set x_end [expr {($columns - 1) * $pitch}]
set y_cg {9.5 11.1 11.9 12.7 13.5}
# A vss line between cg0 and cg1 keeps vc off cg1. Beside it, cg1 took 67 fF from vc against
# 5 to 8 fF for the other lines, and a rising vc lifted it past 0.1 V at ss_bcs_cold.
set y_shield 10.3
set y_gp -3.7
set y_gn -4.9
set vss_bus {-5.6 2.4}
# The output bus lies above the cascodes, over the cascode lines. Over the cascodes it added
# 47 fF to each output, most of it to vss. It is drawn twice, on Metal4 and a narrower Metal5
# tied at every slot, because one Metal4 bus wide enough for its current added 31 fF to each
# output and two of equal width 17 fF.
set out_bus {9.4 13.2}
set out_bus_metal5 {9.8 12.8}

# slot order, bottom row first
# A cell's p and n sides sit at points mirrored through the array centre, so every group's
# centroid is the centre in both directions. The rows alternate between p and n sides, so each
# row has one output bus and outp never runs beside outn. Every group of two or more cells has
# as many p sides in the first row as in the third, centred in x, so the p sides of every group
# share one centroid, half a row below the centre.
set array_order {
    {4p 4p 3p 2p 1p 3p 4p 4p}
    {4n 4n 3n 2n 0n 3n 4n 4n}
    {4p 4p 3p 0p 2p 3p 4p 4p}
    {4n 4n 3n 1n 2n 3n 4n 4n}
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set key $row,$column
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            set slot_line($key) dummy
            continue
        }
        set entry [lindex $array_order [expr {$row - 1}] [expr {$column - 1}]]
        set slot_line($key) [string index $entry 0]
        set side($key) [string index $entry 1]
        set row_side($row) [string index $entry 1]
    }
}

# devices
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $row_pitch}]
        place $lv_cs cs${row}_$column $x [expr {$y + $y_lv}]
        place $hv_cas cas${row}_$column $x [expr {$y + $y_hv}]
    }
}

# side channels
# Left of the array the cascode lines come down on Metal3 spines from the drivers, right of it
# gp and gn run down to the gate-side edge on Metal2. Beyond them the Metal4 buses of every row
# end in TopMetal1 straps, one per net on each side, with vss between outn and outp.
set x_ring0 -6.6
set x_ring1 [expr {$x_end + 6.6}]
set x_left -5.5
set x_right [expr {$x_end + 5.5}]
set spine_pitch 0.8
set spine_width 0.4
# vc innermost, then its vss shield, then cg1 to cg4
foreach position {0 2 3 4 5} {
    lappend x_spine [expr {$x_ring0 - 1.4 - $spine_pitch * $position}]
}
set x_shield [expr {$x_ring0 - 1.4 - $spine_pitch}]
set x_gp [expr {$x_ring1 + 1.6}]
set x_gn [expr {$x_ring1 + 3.2}]
set gate_spine_width 1.0

# Each side's strap is sized for the whole current of its net, because the level above may
# meet the core on one side only.
set strap_width(vss) 6.0
set strap_width(outp) 4.0
set strap_width(outn) 4.0
set strap_gap 2.0
set x_outer [expr {[lindex $x_spine end] - 1.2}]
foreach net {outn vss outp} {
    set strap(left,$net) [list [expr {$x_outer - $strap_width($net)}] $x_outer]
    set x_outer [expr {$x_outer - $strap_width($net) - $strap_gap}]
}
set x_left_edge [expr {$x_outer + $strap_gap}]
set x_outer [expr {$x_gn + 2.0}]
foreach net {outn vss outp} {
    set strap(right,$net) [list $x_outer [expr {$x_outer + $strap_width($net)}]]
    set x_outer [expr {$x_outer + $strap_width($net) + $strap_gap}]
}
set x_right_edge [expr {$x_outer - $strap_gap}]

# sizing checks
# The level above may meet the core on one side only, so every row bus is checked as fed from
# its far end, where it carries the whole current of its row. A row holds half the slots of
# one side, and its vss bus returns what its output bus brings: 26.02 mA rms a side over two
# rows is 13.01 mA a row, which needs 6.51 um of metal at 2 mA/um for either bus, and 33 Via4
# and 10 TopVia1 cuts into the strap on that side. The vss bus has it on Metal4 alone. The
# output bus has it as 3.8 um of Metal4 and 3.0 um of Metal5, which have the same sheet
# resistance, so each carries its share at 1.91 mA/um. The strap carries its whole net, 26.02 mA
# for an output (1.73 um of TopMetal1) and the 43.0 mA of the die's vss (2.87 um).
set active_rows [expr {$rows - 2}]
set rows_per_side [expr {$active_rows / 2}]
set slots_per_side [expr {($columns - 2) * $active_rows / 2}]
set row_ma [expr {$out_ma / $rows_per_side}]
set bus_height(vss) [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0]}]
set bus_height(out) [expr {[lindex $out_bus 1] - [lindex $out_bus 0]}]
set bus_metal(vss) [list Metal4 $bus_height(vss)]
set bus_metal(out) [list "Metal4 and Metal5" [expr {$bus_height(out) + [lindex $out_bus_metal5 1] \
                                                     - [lindex $out_bus_metal5 0]}]]
foreach {net current bus} [list vss $vss_ma vss outp $out_ma out outn $out_ma out] {
    check_width "$net strap, TopMetal1" $current $topmetal1_ma_per_um $strap_width($net)
    lassign $bus_metal($bus) layers drawn
    check_width "$net row bus, $layers" $row_ma $metal_ma_per_um $drawn
    set stack_height [expr {$bus_height($bus) - 0.4}]
    check_cuts "$net row to strap, Via4" $row_ma $via_ma \
        [via_cuts via4 [expr {$strap_width($net) - 0.4}] $stack_height]
    check_cuts "$net row to strap, TopVia1" $row_ma $topvia1_ma \
        [via_cuts topvia1 [expr {$strap_width($net) - 0.9}] $stack_height]
}

# A slot's source strap returns the same current as its drain riser brings.
set slot_ma [expr {$out_ma / $slots_per_side}]
set riser_height [expr {$bus_height(out) - 0.6}]
check_width "slot source strap, Metal3" $slot_ma $metal_ma_per_um 2.6
check_cuts "slot source strap, Via3" $slot_ma $via_ma [via_cuts via3 2.2 1.9]
check_cuts "slot source strap, Via2" $slot_ma $via_ma [expr {3 * [via_cuts via2 0.2 2.1]}]
check_cuts "slot lv drain, Via2" $slot_ma $via_ma [expr {2 * [via_cuts via2 0.2 1.3]}]
check_width "slot drain riser, Metal3" $slot_ma $metal_ma_per_um 1.0
check_cuts "slot drain riser, Via3" $slot_ma $via_ma [via_cuts via3 0.8 $riser_height]
check_cuts "slot drain strap, Via2" $slot_ma $via_ma [expr {7 * [via_cuts via2 0.2 0.8]}]

# slot wiring
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set key $row,$column
        set x [expr {$column * $pitch}]
        set y [expr {$row * $row_pitch}]

        if {$slot_line($key) == "dummy"} {
            # one plate shorts every column and both gate bars to vss
            rect metal3 [expr {$x - 5.15}] [expr {$y - 2.3}] [expr {$x + 5.15}] [expr {$y + 8.9}]
            for {set finger 0} {$finger < 5} {incr finger} {
                set cx [expr {$x - 1.16 + 0.58 * $finger}]
                rect via2 [expr {$cx - 0.1}] [expr {$y - 1.6}] [expr {$cx + 0.1}] [expr {$y + 1.8}]
            }
            for {set finger 0} {$finger < 13} {incr finger} {
                set cx [expr {$x - 4.98 + 0.83 * $finger}]
                rect via2 [expr {$cx - 0.1}] [expr {$y + 3.4}] [expr {$cx + 0.1}] [expr {$y + 8.0}]
            }
            rect via2 [expr {$x - 1.0}] [expr {$y - 2.225}] [expr {$x + 1.0}] [expr {$y - 2.025}]
            gate_tap [expr {$x - 4.565}] $y
            gate_tap [expr {$x + 4.565}] $y
            rect via3 [expr {$x - 4.8}] [expr {$y - 1.6}] [expr {$x + 4.8}] [expr {$y + 2.0}]
            continue
        }

        # lv straps: sources to vss, drains up to the cascode
        # The sources take three columns and most of the finger length, because their contacts
        # and vias degenerate the stage. On two columns with three Via2 each they came to 3.7 Ohm
        # a side in the view with wire resistance.
        rect metal3 [expr {$x - 1.3}] [expr {$y - 1.7}] [expr {$x + 1.3}] [expr {$y + 0.6}]
        rect metal3 [expr {$x - 1.3}] [expr {$y + 0.9}] [expr {$x + 1.3}] [expr {$y + 4.3}]
        foreach finger {-1.16 0 1.16} {
            set cx [expr {$x + $finger}]
            rect via2 [expr {$cx - 0.1}] [expr {$y - 1.6}] [expr {$cx + 0.1}] [expr {$y + 0.5}]
        }
        foreach finger {-0.58 0.58} {
            set cx [expr {$x + $finger}]
            rect via2 [expr {$cx - 0.1}] [expr {$y + 0.95}] [expr {$cx + 0.1}] [expr {$y + 2.25}]
        }
        rect via3 [expr {$x - 1.1}] [expr {$y - 1.5}] [expr {$x + 1.1}] [expr {$y + 0.4}]

        # hv straps: sources from the lv drains, drains to the riser
        # Narrow straps at the two ends of the fingers keep the drain to source coupling low.
        rect metal3 [expr {$x - 5.1}] [expr {$y + 3.3}] [expr {$x + 5.1}] [expr {$y + 4.3}]
        rect metal3 [expr {$x - 5.1}] [expr {$y + 7.05}] [expr {$x + 5.1}] [expr {$y + 8.05}]
        for {set finger 0} {$finger < 13} {incr finger} {
            set cx [expr {$x - 4.98 + 0.83 * $finger}]
            if {$finger % 2 == 1} {
                rect via2 [expr {$cx - 0.1}] [expr {$y + 3.4}] [expr {$cx + 0.1}] [expr {$y + 4.2}]
            } else {
                rect via2 [expr {$cx - 0.1}] [expr {$y + 7.15}] [expr {$cx + 0.1}] [expr {$y + 7.95}]
            }
        }

        # common-source gate to gp or gn, both stubs cross both lines
        rect metal2 [expr {$x - 0.2}] [expr {$y + $y_gn - 0.6}] [expr {$x + 0.2}] [expr {$y - 2.0}]
        if {$side($key) == "p"} { set y_in [expr {$y + $y_gp}] } else { set y_in [expr {$y + $y_gn}] }
        rect via2 [expr {$x - 0.1}] [expr {$y_in - 0.1}] [expr {$x + 0.1}] [expr {$y_in + 0.1}]

        # cascode gate to its line
        set y_line [expr {$y + [lindex $y_cg $slot_line($key)]}]
        set jx [expr {$x - 4.565}]
        gate_tap $jx $y
        rect metal3 [expr {$jx - 0.15}] [expr {$y + 8.5}] [expr {$jx + 0.15}] [expr {$y_line + 0.2}]
        rect via2 [expr {$jx - 0.1}] [expr {$y_line - 0.1}] [expr {$jx + 0.1}] [expr {$y_line + 0.1}]

        # drain riser into the row's output bus
        set rx [expr {$x + 2.0}]
        rect metal3 [expr {$rx - 0.5}] [expr {$y + 7.05}] [expr {$rx + 0.5}] \
            [expr {$y + [lindex $out_bus 1]}]
        rect via3 [expr {$rx - 0.4}] [expr {$y + [lindex $out_bus 0] + 0.3}] [expr {$rx + 0.4}] \
            [expr {$y + [lindex $out_bus 1] - 0.3}]
    }
}

# row lines and buses
# Every row's vss and output bus end in both side straps. The bottom dummy row's vss ends on
# the right only, because the cascode spines pass on its left.
proc strap_stack {x0 y0 x1 y1} {
    rect metal5 $x0 $y0 $x1 $y1
    rect via4 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via5 [expr {$x0 + 0.45}] [expr {$y0 + 0.2}] [expr {$x1 - 0.45}] [expr {$y1 - 0.2}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    set x0 [expr {$row == 0 ? $x_ring0 : [lindex $strap(left,vss) 0]}]
    set x1 [lindex $strap(right,vss) 1]
    rect metal4 $x0 [expr {$y + [lindex $vss_bus 0]}] $x1 [expr {$y + [lindex $vss_bus 1]}]
    foreach edge {left right} {
        if {$row == 0 && $edge == "left"} { continue }
        lassign $strap($edge,vss) sx0 sx1
        strap_stack $sx0 [expr {$y + [lindex $vss_bus 0]}] $sx1 [expr {$y + [lindex $vss_bus 1]}]
    }
    if {$row == 0 || $row == $rows - 1} { continue }

    set net out$row_side($row)
    set y0 [expr {$y + [lindex $out_bus 0]}]
    set y1 [expr {$y + [lindex $out_bus 1]}]
    rect metal4 [lindex $strap(left,$net) 0] $y0 [lindex $strap(right,$net) 1] $y1
    set m0 [expr {$y + [lindex $out_bus_metal5 0]}]
    set m1 [expr {$y + [lindex $out_bus_metal5 1]}]
    rect metal5 [lindex $strap(left,$net) 0] $m0 [lindex $strap(right,$net) 1] $m1
    for {set column 0} {$column < $columns} {incr column} {
        set vx [expr {$column * $pitch - 2.0}]
        rect via4 [expr {$vx - 0.8}] [expr {$m0 + 0.2}] [expr {$vx + 0.8}] [expr {$m1 - 0.2}]
    }
    foreach edge {left right} {
        lassign $strap($edge,$net) sx0 sx1
        strap_stack $sx0 $y0 $sx1 $y1
    }

    # gp and gn out to their spines
    rect metal3 $x_left [expr {$y + $y_gp - 0.3}] [expr {$x_gp + 0.5}] [expr {$y + $y_gp + 0.3}]
    rect metal3 $x_left [expr {$y + $y_gn - 0.3}] [expr {$x_gn + 0.5}] [expr {$y + $y_gn + 0.3}]
    foreach xs [list $x_gp $x_gn] ys [list $y_gp $y_gn] {
        rect via2 [expr {$xs - 0.3}] [expr {$y + $ys - 0.2}] [expr {$xs + 0.3}] [expr {$y + $ys + 0.2}]
    }

    # cascode lines and the shield from their spines
    # vc runs only in the rows of cg0 and only as far as its slot. Along the whole array beside
    # the shield it put about 70 fF more on vc, which slowed the wake-up. The shield keeps its
    # length, because cg1 needs the capacitance against a fast RF ramp.
    set vc_end ""
    for {set column [expr {$columns - 1}]} {$column >= 0} {incr column -1} {
        if {$slot_line($row,$column) == "0"} {
            set vc_end [expr {$column * $pitch - 4.565 + 0.5}]
            break
        }
    }
    foreach line {0 shield 1 2 3 4} {
        if {$line == "shield"} {
            set offset $y_shield
            set xs $x_shield
        } else {
            set offset [lindex $y_cg $line]
            set xs [lindex $x_spine $line]
        }
        set x_end_line $x_right
        if {$line == 0} {
            if {$vc_end == ""} { continue }
            set x_end_line $vc_end
        }
        set yl [expr {$y + $offset}]
        rect metal2 [expr {$xs - 0.3}] [expr {$yl - 0.2}] $x_end_line [expr {$yl + 0.2}]
        rect via2 [expr {$xs - 0.1}] [expr {$yl - 0.1}] [expr {$xs + 0.1}] [expr {$yl + 0.1}]
    }
}

# substrate ring around every row, tied to its vss bus at both ends
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    set ring_y0 [expr {$y - 3.1}]
    set ring_y1 [expr {$y + 9.65}]
    foreach {x0 y0 x1 y1} [list $x_ring0 $ring_y0 $x_ring1 [expr {$ring_y0 + 0.6}] \
                               $x_ring0 [expr {$ring_y1 - 0.6}] $x_ring1 $ring_y1 \
                               $x_ring0 $ring_y0 [expr {$x_ring0 + 0.6}] $ring_y1 \
                               [expr {$x_ring1 - 0.6}] $ring_y0 $x_ring1 $ring_y1] {
        rect ptap $x0 $y0 $x1 $y1
        rect ptapc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }
    # the tie's Metal2 and Metal3 run past its cuts for the endcap enclosures (M2.c1, M3.c1)
    foreach rx [list $x_ring0 [expr {$x_ring1 - 0.6}]] {
        rect metal2 [expr {$rx + 0.15}] [expr {$y - 2.6}] [expr {$rx + 0.45}] [expr {$y + 2.3}]
        rect metal3 [expr {$rx + 0.15}] [expr {$y - 2.6}] [expr {$rx + 0.45}] [expr {$y + 2.3}]
        foreach cut {via1 via2 via3} {
            rect $cut [expr {$rx + 0.2}] [expr {$y - 2.3}] [expr {$rx + 0.4}] [expr {$y + 2.0}]
        }
    }
}

# spines
set y_bottom_edge -9.0
set y_strap_top [expr {($rows - 1) * $row_pitch + [lindex $vss_bus 1]}]
foreach xs [list $x_gp $x_gn] ys [list $y_gp $y_gn] {
    set half [expr {$gate_spine_width / 2.0}]
    rect metal2 [expr {$xs - $half}] $y_bottom_edge [expr {$xs + $half}] \
        [expr {($rows - 2) * $row_pitch + $ys + 0.3}]
}

# driver row: four blocks of level shifter, clamp and hold-down above the array
# The row starts right of the cascode spines, so they pass it on the left, and sits high enough
# that the hold capacitors' TopMetal1 plates clear the top of the side straps.
set ls_pitch 51.0
set ls_x0 [expr {[lindex $x_spine 0] + 2.0}]
set ls_dy [expr {($rows - 1) * $row_pitch + 19.0}]
set ls_y [expr {$ls_dy + 4.0}]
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
    keep  45.445 keep -0.415 0.415
}
array set ls_cell [list inn $ls_inn inp $ls_inp pull $ls_pull load $ls_load drp $ls_drp \
                       keep $ls_keep]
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
    keep  {out vss inb vss}
}
# ring half width, column bottom, top gate pad bottom, gate pad half width
array set ls_shape {
    inn  {0.845 -0.365 0.575 0.1}
    inp  {0.845 -0.865 1.075 0.1}
    pull {1.005 -1.97 2.075 0.115}
    load {1.005 -0.47 0.575 0.115}
    drp  {1.42 -1.97 2.075 0.115}
    keep {1.005 -0.47 0.575 0.115}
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
    set ox [expr {$bx + 48.0}]
    set y_line [expr {$ls_dy + [lindex $y_cg $line]}]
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

# shared tracks of the driver row
# They run from the left edge, where vc, vdd_logic and pdh have their pins. vss lands on the
# left vss strap, vc drops into the cg0 spine.
set row_x0 [expr {$x_left_edge - 1.0}]
set row_x1 [expr {$ls_x0 + 4 * $ls_pitch}]
set y_vss $y_bottom(vss)
lassign $strap(left,vss) sx0 sx1
rect metal4 $row_x0 [expr {$y_vss - 0.3}] $row_x1 [expr {$y_vss + 0.3}]
rect metal4 $sx0 [expr {$y_vss - 0.3}] $sx1 [expr {$y_vss + 5.7}]
strap_stack $sx0 [expr {$y_vss - 0.3}] $sx1 [expr {$y_vss + 5.7}]
set cg0_x [lindex $x_spine 0]
rect metal4 $row_x0 [expr {$y_bottom(vc) - 0.3}] $row_x1 [expr {$y_bottom(vc) + 0.3}]
rect via3 [expr {$cg0_x - 0.1}] [expr {$y_bottom(vc) - 0.1}] [expr {$cg0_x + 0.1}] [expr {$y_bottom(vc) + 0.1}]
rect metal4 $row_x0 [expr {$y_bottom(vdd_logic) - 0.3}] $row_x1 [expr {$y_bottom(vdd_logic) + 0.3}]
rect metal4 $row_x0 [expr {$y_top(pdh) - 0.25}] $row_x1 [expr {$y_top(pdh) + 0.25}]

# cascode lines from the drivers to their spines, spines down to the first row
set half [expr {$spine_width / 2.0}]
foreach line {0 1 2 3 4} xs $x_spine {
    if {$line == 0} {
        set y_end [expr {$y_bottom(vc) + 0.25}]
    } else {
        set y_line [expr {$ls_dy + [lindex $y_cg $line]}]
        set ox [lindex $ls_left_end [expr {$line - 1}]]
        rect metal2 [expr {$xs - 0.3}] [expr {$y_line - 0.2}] [expr {$ox + 0.3}] [expr {$y_line + 0.2}]
        rect via2 [expr {$xs - 0.1}] [expr {$y_line - 0.1}] [expr {$xs + 0.1}] [expr {$y_line + 0.1}]
        set y_end [expr {$y_line + 0.2}]
    }
    rect metal3 [expr {$xs - $half}] [expr {$row_pitch + [lindex $y_cg $line] - 0.2}] \
        [expr {$xs + $half}] $y_end
}

# shield spine beside the vc spine, up to the driver row's vss track
rect metal3 [expr {$x_shield - $half}] [expr {$row_pitch + $y_shield - 0.2}] \
    [expr {$x_shield + $half}] [expr {$y_bottom(vss) + 0.25}]
rect via3 [expr {$x_shield - 0.1}] [expr {$y_bottom(vss) - 0.1}] [expr {$x_shield + 0.1}] \
    [expr {$y_bottom(vss) + 0.1}]

# TopMetal1 straps on both sides, the left vss one up to the driver row
foreach edge {left right} {
    foreach net {vss outp outn} {
        lassign $strap($edge,$net) sx0 sx1
        set top $y_strap_top
        if {$edge == "left" && $net == "vss"} { set top [expr {$y_vss + 5.7}] }
        rect metal6 $sx0 [expr {[lindex $vss_bus 0]}] $sx1 $top
    }
}

# hold capacitors over the driver row
# The plates on Metal5 and TopMetal1 lie above every wire of the row. They stay off the array
# to keep a vss plate away from the Metal4 output buses. Each bottom plate reaches the row's
# vss track through a Metal5 tab on its left, and each top plate rises to a via stack above the
# row, where a Metal4 jog meets its line driver's output riser.
# line, MIM left edge from the row's start, orientation (xhold4 is turned to lie along the row)
set hold_place {1 36.45 0 2 87.0 0 3 125.0 0 4 156.0 90}
set hold_bottom [expr {$ls_dy - 7.4}]
set y_stack [expr {$ls_dy + 23.0}]
set y_vss $y_bottom(vss)
foreach {line offset orientation} $hold_place {
    set left [expr {$ls_x0 + $offset}]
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
    set y_line [expr {$ls_dy + [lindex $y_cg $line]}]
    rect metal3 [expr {$ox - 0.15}] $y_line [expr {$ox + 0.15}] [expr {$y_stack + 0.25}]
}

# ports
# outp, outn and vss on the whole of both side straps, gp and gn at the gate-side edge below
# the array, the driver row's inputs at the left edge
foreach edge {left right} {
    foreach net {outp outn vss} {
        lassign $strap($edge,$net) sx0 sx1
        pin $net metal6 $sx0 [lindex $vss_bus 0] $sx1 $y_strap_top
    }
}
foreach net {gp gn} xs [list $x_gp $x_gn] {
    set half [expr {$gate_spine_width / 2.0}]
    pin $net metal2 [expr {$xs - $half}] $y_bottom_edge [expr {$xs + $half}] [expr {$y_bottom_edge + 1.0}]
}
pin vc metal4 $row_x0 [expr {$y_bottom(vc) - 0.3}] [expr {$row_x0 + 1}] [expr {$y_bottom(vc) + 0.3}]
pin vdd_logic metal4 $row_x0 [expr {$y_bottom(vdd_logic) - 0.3}] [expr {$row_x0 + 1}] \
    [expr {$y_bottom(vdd_logic) + 0.3}]
pin pdh metal4 $row_x0 [expr {$y_top(pdh) - 0.25}] [expr {$row_x0 + 1}] [expr {$y_top(pdh) + 0.25}]

# inner nets that the benches probe
foreach line {1 2 3 4} xs [lrange $x_spine 1 end] {
    set y [expr {$row_pitch + [lindex $y_cg $line]}]
    tag cg$line metal3 [expr {$xs - 0.2}] $y [expr {$xs + 0.2}] [expr {$y + 1.0}]
}
# cell 15 is a cg4 cell, n side in the first slot of the second row, p side in the last of the third
set y [expr {2 * $row_pitch}]
tag xgm.xcell15.midn metal3 [expr {$pitch - 1.0}] [expr {$y + 2.2}] [expr {$pitch + 1.0}] [expr {$y + 2.8}]
set y [expr {3 * $row_pitch}]
set x [expr {($columns - 2) * $pitch}]
tag xgm.xcell15.midp metal3 [expr {$x - 1.0}] [expr {$y + 2.2}] [expr {$x + 1.0}] [expr {$y + 2.8}]

select top cell
save terda_core
gds write terda_core.gds
quit -noprompt
