# ==============================================================================
# osc_core.tcl : Magic layout of the PASWO oscillator core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
set unit_cap     3.52   ;# bank unit cap_cmim side, one LSB with its switch
set fixed_cap    20.78  ;# fixed tank cap_cmim side, centres the band
set tail_cap     20.0   ;# tail cap_cmim side, shunts tail noise
set switch_w     2.0    ;# bank switch finger width, on-resistance against Q
set switch_nf    2
set switch_l     0.13
set pull_w       0.15   ;# bank bias pull devices, weak DC hold only
set pulldown_l   0.5
set pullup_l     2.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc paint_stack {layers x1 y1 x2 y2} {
    foreach layer $layers {paint_box $layer $x1 $y1 $x2 $y2}
}

# Places a generated device with the lower left of its bounding box at x y.
# Magic needs the box set before each gencell call in batch mode.
proc place_device {type name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

proc add_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Places a cell in the slot whose lower left is x y, flipped left to right
# and/or upside down within the slot.
proc place_cell {cell name x y {flip_x 0} {flip_y 0}} {
    global unit_w unit_h
    set orient [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
    set x [expr {$x + $flip_x * $unit_w}]
    set y [expr {$y + $flip_y * $unit_h}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 $orient
    identify $name
}

# ------------------------------------------------------------------------------
# Bank unit
# ------------------------------------------------------------------------------
# Two cap_cmim (CA over node A, CB over node B) above a strip that holds the
# switch and the unit's own share of its bit's bias devices: a pull-down and a
# pull-up on each of A and B. Every bit's bias instance has m equal to its unit
# count, so one set per unit merges back to the schematic in LVS.
# Nodes leave on Metal4 at fixed x through the strip edge at y = 0:
# SW at 2.55 and 8.09, A at 3.75, B at 6.89.
set unit_w 10.64
set unit_h 11.42
set cap_y  6.4

# Paints a rectangle and its mirror about the unit's vertical centre line.
proc paint_mirrored {layer x1 y1 x2 y2} {
    global unit_w
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {$unit_w - $x2}] $y1 [expr {$unit_w - $x1}] $y2
}

proc draw_rails {} {
    global unit_w
    paint_box nwell  0   0    $unit_w 2.4
    paint_box metal1 0   0.2  $unit_w 0.6
    paint_box nsc    0.5 0.25 [expr {$unit_w - 0.5}] 0.55
    paint_box metal1 0   2.8  $unit_w 3.2
    paint_box ptapc  0.5 2.85 [expr {$unit_w - 0.5}] 3.15
}

proc draw_caps {} {
    global unit_w unit_cap cap_y
    place_device cap_cmim ca 0.3 $cap_y w $unit_cap l $unit_cap
    place_device cap_cmim cb [expr {$unit_w / 2 + 0.3}] $cap_y w $unit_cap l $unit_cap
}

proc draw_unit {} {
    global unit_w switch_w switch_nf switch_l pull_w pulldown_l pullup_l
    load bank_unit
    draw_rails
    draw_caps

    # pull-ups, sources to VDD
    place_device sg13_lv_pmos mua 0.32 1.0 w $pull_w l $pullup_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    place_device sg13_lv_pmos mub [expr {$unit_w - 3.68}] 1.0 w $pull_w l $pullup_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    paint_mirrored metal1 0.65 0.6 0.91 1.54

    # pull-downs, sources to VSS
    place_device sg13_lv_nmos mda 1.38 3.5 w $pull_w l $pulldown_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    place_device sg13_lv_nmos mdb [expr {$unit_w - 2.62}] 3.5 w $pull_w l $pulldown_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    paint_mirrored metal1 1.4 3.2 1.66 3.835

    # pull drains to the A and B columns
    paint_mirrored metal1 3.09 1.38 3.9 1.54
    paint_mirrored via1   3.6  1.31 3.9 1.61
    paint_mirrored metal1 2.34 3.675 3.9 3.835
    paint_mirrored via1   3.6  3.6  3.9 3.9
    paint_mirrored metal2 3.6  1.31 3.9 7.0

    # switch, gate contacts at the bottom
    place_device sg13_lv_nmos msw [expr {$unit_w / 2 - 0.66}] 3.5 w $switch_w l $switch_l nf $switch_nf topc 0 botc 1 viasrc 0 viadrn 0 viagate 0

    # SW: gates of all five devices
    paint_mirrored metal1 1.85 1.685 2.15 2.0
    paint_mirrored via1   1.85 1.7   2.15 2.0
    paint_mirrored metal1 1.85 3.98  2.15 4.28
    paint_mirrored via1   1.85 3.98  2.15 4.28
    paint_mirrored metal2 1.85 1.7   2.15 4.28
    paint_mirrored via2   1.85 3.5   2.15 3.8
    paint_box metal1 4.24 3.57 6.4 3.73
    paint_mirrored via1   4.24 3.5 4.54 3.8
    paint_mirrored via2   4.24 3.5 4.54 3.8
    paint_mirrored metal2 4.24 3.3 4.54 3.8
    paint_mirrored metal3 1.85 3.5 4.54 3.8
    paint_mirrored via3   2.4  3.5 2.7  3.8
    paint_mirrored metal4 2.4  0   2.7  3.8

    # switch outer fingers to A
    paint_box via1   4.68 4.0  4.94 5.7
    paint_box via1   5.70 4.0  5.96 5.7
    paint_box metal2 3.6  5.45 5.96 5.8

    # switch middle finger to B
    paint_box via1   5.19 4.1  5.45 5.1
    paint_box via2   5.19 4.1  5.45 5.1
    paint_box metal3 5.19 4.1  7.04 4.5
    paint_box metal3 6.74 4.1  7.04 7.0

    # A and B up to the plates and down to the channel
    paint_mirrored via2   3.45 6.4 4.05 7.0
    paint_mirrored via3   3.45 6.4 4.05 7.0
    paint_mirrored via4   3.45 6.4 4.05 7.0
    paint_mirrored metal4 3.6  0   3.9  6.7

}

# Dummy unit: the same plates, shorted and tied to VSS, over the same rails.
proc draw_dummy {} {
    global unit_w
    load bank_dummy
    draw_rails
    draw_caps
    paint_mirrored metal5 0.3  4.8  5.02 6.4
    paint_mirrored metal6 1.1  4.68 4.22 7.3
    paint_mirrored via5   2.35 5.1  2.97 5.72
    paint_mirrored via4   3.4  4.9  4.0  5.5
    paint_mirrored via3   3.4  4.9  4.0  5.5
    paint_mirrored via2   3.4  4.9  4.0  5.5
    paint_mirrored via1   3.4  4.9  4.0  5.5
    paint_mirrored metal1 3.4  3.2  4.0  5.5

}

# Spare slot: plates shorted to their own tank line, so LOP and LON keep
# equal loads where the array holds one slot more than it has units.
proc draw_spare {} {
    load bank_spare
    draw_rails
    draw_caps
    paint_mirrored metal5 0.3  4.8  5.02 6.4
    paint_mirrored metal6 1.1  4.68 4.22 7.3
    paint_mirrored via5   2.35 5.1  2.97 5.72
}

# ------------------------------------------------------------------------------
# Bank array
# ------------------------------------------------------------------------------
# Rows of 16 units, one bit per row except the two centre rows, which share
# bits 0 to 4. Every bit is symmetric about the array centre. Rows below the
# centre are upside down, so each row's strip faces its own track channel.
# Each channel holds the SW, A and B tracks on Metal3 of the bits of its row.
# S marks the spare slot, the image of the bit 0 unit.
set bank_rows {
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {4 3 4 2 4 3 4 S 1 4 3 4 2 4 3 4}
    {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
}
set bank_cols    16
set track_pitch  0.6
set centre_bits  {1 2 3 4 0}

# Metal4 leaves of a unit, x within its slot
array set leaf_x {SW 2.4 A 3.6 B 6.74}

proc channel_height {tracks} {
    global track_pitch
    return [expr {$tracks * $track_pitch + 0.3}]
}

proc draw_track {y x1 x2} {
    paint_box metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Drops one Metal4 leaf from a unit edge at y_edge onto its track at y_track.
proc draw_leaf {x y_edge y_track} {
    set y1 [expr {min($y_edge, $y_track - 0.15)}]
    set y2 [expr {max($y_edge, $y_track + 0.15)}]
    paint_box metal4 $x $y1 [expr {$x + 0.3}] $y2
    paint_box via3   $x [expr {$y_track - 0.15}] [expr {$x + 0.3}] [expr {$y_track + 0.15}]
}

proc draw_bank {} {
    global bank_rows bank_cols unit_w unit_h centre_bits leaf_x track_pitch
    global bank_top bank_right row_y track_y
    array unset track_y
    set rows [llength $bank_rows]
    set half [expr {$rows / 2}]

    # band heights from the bottom: dummy row, rows and channels, dummy row
    set y 0.0
    set row_y(bottom) $y
    set y [expr {$y + $unit_h}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $half} {
            # centre channel, shared by the two centre rows
            set row_y($row) [expr {$y + [channel_height [expr {3 * [llength $centre_bits]}]]}]
        } else {
            set row_y($row) $y
        }
        set y [expr {$row_y($row) + $unit_h}]
        if {$row < $half - 1} {
            set y [expr {$y + [channel_height 3]}]
        } elseif {$row >= $half && $row < $rows - 1} {
            set y [expr {$y + [channel_height 3]}]
        }
    }
    set row_y(top) $y
    set bank_top [expr {$y + $unit_h}]
    set bank_right [expr {($bank_cols + 2) * $unit_w}]

    # units, spare and dummy ring
    for {set row -1} {$row <= $rows} {incr row} {
        if {$row == -1} {
            set y $row_y(bottom); set flip_y 1
        } elseif {$row == $rows} {
            set y $row_y(top); set flip_y 0
        } else {
            set y $row_y($row); set flip_y [expr {$row < $half}]
        }
        for {set col -1} {$col <= $bank_cols} {incr col} {
            set x [expr {($col + 1) * $unit_w}]
            set name r[expr {$row + 1}]c[expr {$col + 1}]
            if {$row < 0 || $row >= $rows || $col < 0 || $col >= $bank_cols} {
                place_cell bank_dummy $name $x $y 0 $flip_y
            } elseif {[lindex $bank_rows $row $col] eq "S"} {
                place_cell bank_spare $name $x $y 0 $flip_y
            } else {
                place_cell bank_unit $name $x $y [expr {$col % 2}] $flip_y
            }
        }
    }

    # tracks and leaves
    for {set row 0} {$row < $rows} {incr row} {
        set flip_y [expr {$row < $half}]
        # strip edge of the row, and the side its channel lies on
        if {$flip_y} {
            set edge [expr {$row_y($row) + $unit_h}]
            set side 1
        } else {
            set edge $row_y($row)
            set side -1
        }
        if {$row == $half - 1 || $row == $half} {
            set order $centre_bits
            set base [expr {$row == $half ? $row_y($row) : $edge}]
            set base [expr {$row == $half ? $base - [channel_height 15] : $base}]
            set step 1
        } else {
            set order [list [lindex $bank_rows $row 0]]
            set base $edge
            set step $side
        }
        set index 0
        foreach bit $order {
            foreach net {SW A B} {
                if {$step == 1} {
                    set tracky($bit,$net) [expr {$base + 0.45 + $index * $track_pitch}]
                } else {
                    set tracky($bit,$net) [expr {$base - 0.45 - $index * $track_pitch}]
                }
                incr index
            }
        }
        # centre tracks are counted once, with the upper row
        if {$row != $half - 1} {
            foreach bit $order {
                foreach net {SW A B} {
                    lappend track_y(${net}$bit) $tracky($bit,$net)
                }
            }
        }
        for {set col 0} {$col < $bank_cols} {incr col} {
            set bit [lindex $bank_rows $row $col]
            if {$bit eq "S"} continue
            set x [expr {($col + 1) * $unit_w}]
            foreach net {SW A B} {
                draw_leaf [expr {$x + $leaf_x($net)}] $edge $tracky($bit,$net)
            }
        }
    }
}

# Tracks, bit trunks and CODE ports on the right, supply trunks on the left.
# Bits 5 and 6 run in several channels and meet on Metal2 trunks; bits 0 to 4
# share the centre channel.
proc draw_bank_wiring {} {
    global track_y bank_right bank_top unit_w unit_h row_y bank_rows
    set track_x1 [expr {$unit_w + 2.0}]
    set trunk_x  [expr {$bank_right + 1.0}]
    set port_x   [expr {$bank_right + 6.5}]

    foreach net {A6 B6 A5 B5 SW6 SW5} {
        set ys [lsort -real $track_y($net)]
        paint_box metal2 $trunk_x [expr {[lindex $ys 0] - 0.15}] [expr {$trunk_x + 0.3}] [expr {[lindex $ys end] + 0.15}]
        foreach y $ys {
            draw_track $y $track_x1 [expr {$trunk_x + 0.3}]
            paint_box via2 $trunk_x [expr {$y - 0.15}] [expr {$trunk_x + 0.3}] [expr {$y + 0.15}]
        }
        set trunk($net) $trunk_x
        set trunk_x [expr {$trunk_x + 0.8}]
    }
    foreach bit {5 6} {
        set y [lindex $track_y(SW$bit) 0]
        draw_track $y $trunk(SW$bit) $port_x
        add_port CODE$bit metal3 [expr {$port_x - 0.3}] [expr {$y - 0.15}] $port_x [expr {$y + 0.15}]
    }
    foreach bit {0 1 2 3 4} {
        set y [lindex $track_y(SW$bit) 0]
        draw_track $y $track_x1 $port_x
        add_port CODE$bit metal3 [expr {$port_x - 0.3}] [expr {$y - 0.15}] $port_x [expr {$y + 0.15}]
        foreach net "A$bit B$bit" {
            draw_track [lindex $track_y($net) 0] $track_x1 [expr {$bank_right - 1.0}]
        }
    }

    # supply rails of every row to Metal2 trunks at the left edge
    set rails {}
    set rows [llength $bank_rows]
    set keys bottom
    for {set row 0} {$row < $rows} {incr row} {lappend keys $row}
    foreach key [concat $keys top] {
        set y $row_y($key)
        set flipped [expr {$key eq "bottom" || ($key ne "top" && $key < $rows / 2)}]
        if {$flipped} {
            lappend rails [list VDD [expr {$y + $unit_h - 0.6}] [expr {$y + $unit_h - 0.2}]]
            lappend rails [list VSS [expr {$y + $unit_h - 3.2}] [expr {$y + $unit_h - 2.8}]]
        } else {
            lappend rails [list VDD [expr {$y + 0.2}] [expr {$y + 0.6}]]
            lappend rails [list VSS [expr {$y + 2.8}] [expr {$y + 3.2}]]
        }
    }
    array set supply_x {VDD -3.2 VSS -1.8}
    foreach rail $rails {
        lassign $rail net y1 y2
        paint_box metal1 $supply_x($net) $y1 0 $y2
        paint_box via1 $supply_x($net) $y1 [expr {$supply_x($net) + 1.0}] $y2
    }
    foreach net {VDD VSS} {
        paint_box metal2 $supply_x($net) 0 [expr {$supply_x($net) + 1.0}] $bank_top
    }
}

# Tank lines: a Metal6 (TopMetal1) stripe over each plate column, LOP over
# the left plates and LON over the right plates of every slot, gathered by a
# Metal7 (TopMetal2) bar at the top row for LOP and at the bottom row for LON.
# The two combs are images of each other under a half turn about the centre.
proc draw_tank_lines {bar_x1} {
    global bank_cols bank_rows unit_w unit_h row_y tank_bar
    set rows [llength $bank_rows]
    set bottom [expr {$row_y(0) + $unit_h - 10.32}]
    set top    [expr {$row_y([expr {$rows - 1}]) + 10.32}]
    set bar_x2 [expr {($bank_cols + 1) * $unit_w - 0.5}]
    set tank_bar(LOP) [list [expr {$top - 3.12}] $top]
    set tank_bar(LON) [list $bottom [expr {$bottom + 3.12}]]
    for {set col 0} {$col < $bank_cols} {incr col} {
        set x [expr {($col + 1) * $unit_w}]
        foreach net {LOP LON} offset {1.1 6.42} {
            set x1 [expr {$x + $offset}]
            set x2 [expr {$x1 + 3.12}]
            paint_box metal6 $x1 $bottom $x2 $top
            lassign $tank_bar($net) y1 y2
            paint_box via6 $x1 $y1 $x2 $y2
        }
    }
    foreach net {LOP LON} {
        lassign $tank_bar($net) y1 y2
        paint_box metal7 $bar_x1 $y1 $bar_x2 $y2
    }
}
