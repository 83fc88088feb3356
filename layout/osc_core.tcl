# ==============================================================================
# osc_core.tcl : Magic layout of the PASWO oscillator core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# unit_cap_l holds the bank unit plate length of bits 0 to 6, the same list as
# PLATE_LENGTHS in tools/gen_osc_bank.py. The lengths even out the carries of
# the drawn bank, so they are retuned from each new extraction.
set unit_cap_w   3.52   ;# bank unit cap_cmim width, fixed by the unit strip
set unit_cap_l   {4.105 4.14 4.13 4.075 4.07 4.13 4.11}
set fixed_cap    13.7   ;# fixed tank cap_cmim side, centres the band
set tail_cap     20.0   ;# tail cap_cmim side, shunts tail noise
set switch_w     2.0    ;# bank switch finger width, on-resistance against Q
set switch_nf    2
set switch_l     0.13
set pull_w       0.15   ;# bank bias pull devices, weak DC hold only
set pulldown_l   0.5
set pullup_l     0.5    ;# source on VR, recharges an off node within the code settle
set rail_w       4.0    ;# VR diodes, 0.6 MOhm at VR when slow and cold
set rail_l       0.5
set decap_w      18.0   ;# VR decoupling, six devices of about 1.6 pF
set decap_l      7.5
set decap_count  6
set pair_w       160.0  ;# each pair device, loop gain above 2 at code 127 slow
set pair_nf      80     ;# 2 um fingers
set pair_l       0.13
set pair_rows    4      ;# rows per pair device, interleaved with the other's
set tail_w       275.0  ;# tail mirror output, 55 fingers of the reference
set tail_nf      55
set tail_l       0.26   ;# same L as the reference for the ratio
set ref_w        5.0    ;# reference diode, 100 uA at 20 uA/um
set ref_nf       1
set ref_l        0.26
set footer_w     220.0  ;# tail switch in the tail source, 55 fingers of the replica
set footer_nf    55
set footer_l     0.13
set replica_w    4.0    ;# always-on copy of one switch finger, keeps the ratio
set enable_l     0.13   ;# inverters, all minimum L
set inverter_p_w 1.0    ;# enable inverter, keeps the EN pin light
set inverter_n_w 0.5
set driver_p_w   8.0    ;# switch driver, 0.6 pF of switch gate in under 1 ns
set driver_n_w   4.0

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

# Vias up a source or drain strip centred at x. The metals cover y1 to y2 and
# the cuts stop 0.06 um short of both ends, because Magic aligns cuts to a
# grid and can otherwise leave an end under the endcap enclosure.
proc paint_strip_vias {vias x y1 y2} {
    set metals [dict create via1 {metal1 metal2} via2 {metal2 metal3}]
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            paint_box $metal [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
    foreach via $vias {
        paint_box $via [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    }
}

# Places a generated device with the lower left of its bounding box at x y.
# Magic needs the box set before each gencell call in batch mode.
proc place_device {type name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

# Tap contacts: the diffusion is drawn 0.1 um past the contact row at its
# ends, because Magic aligns the cuts to a grid and can leave an end short.
proc paint_tap {contact x1 y1 x2 y2} {
    set diffusion [dict get {ptapc ptap nsc nsd} $contact]
    paint_box $diffusion [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
    paint_box $contact $x1 $y1 $x2 $y2
}

proc add_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Places a cell in the slot whose lower left is x y, flipped left to right
# and/or upside down within the slot.
proc place_cell {cell name x y height {flip_x 0} {flip_y 0}} {
    global unit_w
    set orient [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
    set x [expr {$x + $flip_x * $unit_w}]
    set y [expr {$y + $flip_y * $height}]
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
# SW at 2.55 and 8.09, A at 3.75, B at 6.89. The strip is drawn for a unit
# cap 3.52 um wide, while the plate length of its bit sets the unit's height.
# The pull-up sources meet on a Metal2 rail VR along the strip, below the A
# and B columns, while the pull-up N-well stays on the VDD rail and its taps.
set unit_w 10.64
set cap_y  6.4

proc plate_length {bit} {
    global unit_cap_l
    return [lindex $unit_cap_l $bit]
}

proc slot_height {bit} {
    global cap_y
    return [expr {$cap_y + [plate_length $bit] + 1.5}]
}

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
    paint_tap nsc    0.5 0.25 [expr {$unit_w - 0.5}] 0.55
    paint_box metal2 0   0.76 $unit_w 1.06
    paint_box metal1 0   2.8  $unit_w 3.2
    paint_tap ptapc  0.5 2.85 [expr {$unit_w - 0.5}] 3.15
}

# The generator grows its plate by half the length each way from the centre,
# and Magic snaps each half to the 5 nm grid, so a length of an odd number of
# 5 nm steps would come out 5 nm long. Such a plate is generated 5 nm short
# instead, and its far edge and the bottom plate around it are painted on.
proc draw_caps {length} {
    global unit_w unit_cap_w cap_y
    if {abs($length * 200 - round($length * 200)) > 1e-6} {
        error "plate length $length um is off the 5 nm grid"
    }
    set drawn [expr {floor($length * 100 + 1e-6) / 100.0}]
    foreach name {ca cb} x [list 0.3 [expr {$unit_w / 2 + 0.3}]] {
        place_device cap_cmim $name $x $cap_y w $unit_cap_w l $drawn
        if {$length - $drawn > 1e-6} {
            set plate_top [expr {$cap_y + 0.6 + $drawn}]
            paint_box mimcap [expr {$x + 0.6}] $plate_top [expr {$x + 0.6 + $unit_cap_w}] [expr {$plate_top + 0.005}]
            paint_box metal5 $x [expr {$plate_top + 0.6}] [expr {$x + 1.2 + $unit_cap_w}] [expr {$plate_top + 0.605}]
        }
    }
}

proc draw_unit {cell length} {
    global unit_w switch_w switch_nf switch_l pull_w pulldown_l pullup_l
    load $cell
    draw_rails
    draw_caps $length

    # pull-ups, drains under the A and B columns, sources down to VR
    place_device sg13_lv_pmos mua 1.82 1.0 w $pull_w l $pullup_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    place_device sg13_lv_pmos mub [expr {$unit_w - 3.68}] 1.0 w $pull_w l $pullup_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    paint_mirrored metal1 2.15 1.08 2.41 1.54
    paint_mirrored via1   2.13 0.78 2.43 1.08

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

    # SW: gates of all five devices. The Metal1 to the pull-up gate runs
    # 0.18 um above the top of the pull-up source strip, which lies under it.
    paint_mirrored metal1 1.85 1.72  2.98 2.0
    paint_mirrored via1   1.85 1.72  2.15 2.02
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

    # switch outer fingers to A, with vias at the far ends only so that A and B
    # Metal2 never run side by side
    paint_box via1   4.68 5.0  4.94 5.7
    paint_box via1   5.70 5.0  5.96 5.7
    paint_box metal2 3.6  5.45 5.96 5.8

    # switch middle finger to B
    paint_box via1   5.19 4.1  5.45 4.8
    paint_box via2   5.19 4.1  5.45 4.8
    paint_box metal3 5.19 4.1  7.04 4.5
    paint_box metal3 6.74 4.1  7.04 7.0

    # A and B up to the plates and down to the channel
    paint_mirrored via2   3.45 6.4 4.05 7.0
    paint_mirrored via3   3.45 6.4 4.05 7.0
    paint_mirrored via4   3.45 6.4 4.05 7.0
    paint_mirrored metal4 3.6  0   3.9  6.7
}

# Dummy unit: the plates of its neighbour's bit, shorted and tied to VSS, over
# the same rails.
proc draw_dummy {cell length} {
    global unit_w
    load $cell
    draw_rails
    draw_caps $length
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
# equal loads where the array holds one slot more than it has units. Its
# plates are those of bit 0, whose image it is.
proc draw_spare {} {
    load bank_spare
    draw_rails
    draw_caps [plate_length 0]
    paint_mirrored metal5 0.3  4.8  5.02 6.4
    paint_mirrored metal6 1.1  4.68 4.22 7.3
    paint_mirrored via5   2.35 5.1  2.97 5.72
}

# ------------------------------------------------------------------------------
# Bank array
# ------------------------------------------------------------------------------
# Rows of 16 units, one bit per row except the two centre rows, which hold
# bits 0 to 4. Every bit is symmetric about the array centre. Rows below the
# centre are upside down, so each row's strip faces its own track channel.
# Each channel holds the A, SW and B tracks on Metal3 of the bits of its row.
# S marks the spare slot, the image of the bit 0 unit.
#
# Node A or B of an off unit loads the tank through its cap, so every unit
# must carry the same share of track. Each track spans exactly the columns of
# its bit, which is one unit width per unit in every row, so bits 0 to 3 sit
# next to each other about the centre instead of across the centre rows. Every
# A and B leaf is as long as the mean leaf of the centre channel. Tracks sit
# at 1 um pitch rather than the minimum, because the coupling of A and B to SW
# and to each other adds to an off unit's capacitance and shrinks the span.
set bank_rows {
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {4 4 4 4 3 3 2 S 1 2 3 3 4 4 4 4}
    {4 4 4 4 3 3 2 1 0 2 3 3 4 4 4 4}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
}
set bank_cols     16
set track_pitch   1.0
set group_pitch   3.0
set centre_groups {4 2 1 0 3}
set centre_height [expr {0.9 + ([llength $centre_groups] - 1) * $group_pitch + 2 * $track_pitch}]
set leaf_depth    [expr {$centre_height / 2}]
set row_height    [expr {$leaf_depth + 0.3}]

# Metal4 leaves of a unit, x within its slot; SW leaves both sides for balance
array set leaf_x {A 3.6 B 6.74 SW 2.4 SWR 7.94}

# VR trunk on Metal2 between the VSS trunk and the array
set vr_trunk_x {-0.55 -0.25}

# Bit whose plates the slot at row, col holds, with row and col clamped into
# the array, so that a dummy takes the plates of the unit next to it
proc slot_bit {row col} {
    global bank_rows bank_cols
    set row [expr {max(0, min($row, [llength $bank_rows] - 1))}]
    set col [expr {max(0, min($col, $bank_cols - 1))}]
    set bit [lindex $bank_rows $row $col]
    return [expr {$bit eq "S" ? 0 : $bit}]
}

proc ring_bits {} {
    global bank_rows bank_cols
    set rows [llength $bank_rows]
    set bits {}
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $bank_cols} {incr col} {
            if {$row < 0 || $row >= $rows || $col < 0 || $col >= $bank_cols} {
                lappend bits [slot_bit $row $col]
            }
        }
    }
    return [lsort -unique $bits]
}

proc row_key {row} {
    global bank_rows
    if {$row < 0} {return bottom}
    if {$row >= [llength $bank_rows]} {return top}
    return $row
}

proc draw_track {y x1 x2} {
    paint_box metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Drops one Metal4 leaf from a unit edge at y_edge onto its track at y_track,
# carried on to y_end past the track where that lies further out.
proc draw_leaf {x y_edge y_track {y_end ""}} {
    if {$y_end eq ""} {set y_end $y_track}
    set y1 [expr {min($y_edge, $y_track - 0.15, $y_end)}]
    set y2 [expr {max($y_edge, $y_track + 0.15, $y_end)}]
    paint_box metal4 $x $y1 [expr {$x + 0.3}] $y2
    paint_box via3   $x [expr {$y_track - 0.15}] [expr {$x + 0.3}] [expr {$y_track + 0.15}]
}

proc draw_bank {} {
    global bank_rows bank_cols unit_w centre_groups leaf_x track_pitch group_pitch
    global centre_height leaf_depth row_height bank_top bank_right row_y row_h track_y bit_cols
    array unset track_y
    array unset bit_cols
    set rows [llength $bank_rows]
    set half [expr {$rows / 2}]

    # slot height of every row, the tallest of its slots
    for {set row -1} {$row <= $rows} {incr row} {
        set height 0.0
        for {set col -1} {$col <= $bank_cols} {incr col} {
            set height [expr {max($height, [slot_height [slot_bit $row $col]])}]
        }
        set row_h([row_key $row]) $height
    }

    # columns of every bit
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $bank_cols} {incr col} {
            lappend bit_cols([lindex $bank_rows $row $col]) $col
        }
    }

    # band heights from the bottom: dummy row, rows and channels, dummy row
    set y $row_h(bottom)
    set row_y(bottom) 0.0
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $half} {
            set y [expr {$y + $centre_height}]
        } elseif {$row > 0 && $row != $half} {
            set y [expr {$y + $row_height}]
        }
        set row_y($row) $y
        set y [expr {$y + $row_h($row)}]
    }
    set row_y(top) $y
    set bank_top [expr {$y + $row_h(top)}]
    set bank_right [expr {($bank_cols + 2) * $unit_w}]

    # units, spare and dummy ring, each row's strips level however tall
    # its slots are
    for {set row -1} {$row <= $rows} {incr row} {
        set key [row_key $row]
        set y $row_y($key)
        set flip_y [expr {$key eq "bottom" || ($key ne "top" && $row < $half)}]
        for {set col -1} {$col <= $bank_cols} {incr col} {
            set x [expr {($col + 1) * $unit_w}]
            set name r[expr {$row + 1}]c[expr {$col + 1}]
            set bit [slot_bit $row $col]
            if {$row < 0 || $row >= $rows || $col < 0 || $col >= $bank_cols} {
                place_cell bank_dummy$bit $name $x $y $row_h($key) 0 $flip_y
            } elseif {[lindex $bank_rows $row $col] eq "S"} {
                place_cell bank_spare $name $x $y $row_h($key) 0 $flip_y
            } else {
                # odd columns mirrored, so A is on the outer switch fingers
                # in half of the units and on the middle one in the rest
                place_cell bank_unit$bit $name $x $y $row_h($key) [expr {$col % 2}] $flip_y
            }
        }
    }

    # track heights: A, SW, B outward from the strip in the lower half and
    # B, SW, A in the upper half, so that A and B leaves balance
    for {set row 0} {$row < $rows} {incr row} {
        set flip_y [expr {$row < $half}]
        set edge($row) [expr {$flip_y ? $row_y($row) + $row_h($row) : $row_y($row)}]
        set side($row) [expr {$flip_y ? 1 : -1}]
        if {$row == $half - 1 || $row == $half} continue
        set bit [lindex $bank_rows $row 0]
        set nets [expr {$flip_y ? {A SW B} : {B SW A}}]
        set index 0
        foreach net $nets {
            set y [expr {$edge($row) + $side($row) * (0.45 + $index * $track_pitch)}]
            set tracky($row,$net) $y
            lappend track_y(${net}$bit) $y
            incr index
        }
    }
    set base $edge([expr {$half - 1}])
    set group 0
    foreach bit $centre_groups {
        set index 0
        foreach net {A SW B} {
            set y [expr {$base + 0.45 + $group * $group_pitch + $index * $track_pitch}]
            set tracky(centre,$bit,$net) $y
            set track_y(${net}$bit) $y
            incr index
        }
        incr group
    }

    # leaves
    for {set row 0} {$row < $rows} {incr row} {
        set centre [expr {$row == $half - 1 || $row == $half}]
        for {set col 0} {$col < $bank_cols} {incr col} {
            set bit [lindex $bank_rows $row $col]
            if {$bit eq "S"} continue
            set x [expr {($col + 1) * $unit_w}]
            foreach leaf {A B SW SWR} {
                set net [expr {$leaf eq "SWR" ? "SW" : $leaf}]
                set y [expr {$centre ? $tracky(centre,$bit,$net) : $tracky($row,$net)}]
                set y_end ""
                if {!$centre && $net ne "SW"} {
                    set y_end [expr {$edge($row) + $side($row) * $leaf_depth}]
                }
                draw_leaf [expr {$x + $leaf_x($leaf)}] $edge($row) $y $y_end
            }
        }
    }
}

# Tracks, bit trunks and CODE ports on the right, supply trunks on the left.
# Bits 5 and 6 run in several channels and meet on Metal2 trunks.
proc draw_bank_wiring {} {
    global track_y bank_right bank_top unit_w row_y row_h bank_rows bit_cols vr_trunk_x
    set trunk_x [expr {$bank_right + 1.0}]
    set port_x  [expr {$bank_right + 6.5}]

    # A and B tracks over the columns of their bit
    foreach bit {0 1 2 3 4} {
        set cols [lsort -integer $bit_cols($bit)]
        set x1 [expr {([lindex $cols 0] + 1) * $unit_w + 0.3}]
        set x2 [expr {([lindex $cols end] + 2) * $unit_w - 0.3}]
        foreach net {A B} {
            draw_track $track_y(${net}$bit) $x1 $x2
        }
        draw_track $track_y(SW$bit) $x1 $port_x
        set y $track_y(SW$bit)
        add_port CODE$bit metal3 [expr {$port_x - 0.3}] [expr {$y - 0.15}] $port_x [expr {$y + 0.15}]
    }

    set x1 [expr {$unit_w + 0.3}]
    foreach net {A6 B6 A5 B5 SW6 SW5} {
        set ys [lsort -real $track_y($net)]
        paint_box metal2 $trunk_x [expr {[lindex $ys 0] - 0.15}] [expr {$trunk_x + 0.3}] [expr {[lindex $ys end] + 0.15}]
        foreach y $ys {
            draw_track $y $x1 [expr {$trunk_x + 0.3}]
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

    # supply rails of every row to Metal2 trunks at the left edge
    set rails {}
    set rows [llength $bank_rows]
    set keys bottom
    for {set row 0} {$row < $rows} {incr row} {lappend keys $row}
    foreach key [concat $keys top] {
        set y $row_y($key)
        set h $row_h($key)
        set flipped [expr {$key eq "bottom" || ($key ne "top" && $key < $rows / 2)}]
        if {$flipped} {
            lappend rails [list VDD [expr {$y + $h - 0.6}] [expr {$y + $h - 0.2}]]
            lappend rails [list VR  [expr {$y + $h - 1.06}] [expr {$y + $h - 0.76}]]
            lappend rails [list VSS [expr {$y + $h - 3.2}] [expr {$y + $h - 2.8}]]
        } else {
            lappend rails [list VDD [expr {$y + 0.2}] [expr {$y + 0.6}]]
            lappend rails [list VR  [expr {$y + 0.76}] [expr {$y + 1.06}]]
            lappend rails [list VSS [expr {$y + 2.8}] [expr {$y + 3.2}]]
        }
    }
    array set supply_x {VDD -3.2 VSS -1.8}
    lassign $vr_trunk_x vr_x1 vr_x2
    set vr_ys {}
    foreach rail $rails {
        lassign $rail net y1 y2
        if {$net eq "VR"} {
            paint_box metal2 $vr_x1 $y1 0 $y2
            lappend vr_ys $y1 $y2
            continue
        }
        paint_box metal1 $supply_x($net) $y1 0 $y2
        paint_box via1 $supply_x($net) $y1 [expr {$supply_x($net) + 1.0}] $y2
    }
    foreach net {VDD VSS} {
        paint_box metal2 $supply_x($net) 0 [expr {$supply_x($net) + 1.0}] $bank_top
    }
    set vr_ys [lsort -real $vr_ys]
    paint_box metal2 $vr_x1 [lindex $vr_ys 0] $vr_x2 [lindex $vr_ys end]
}

# Tank lines: a Metal6 (TopMetal1) stripe over each plate column, LOP over
# the left plates and LON over the right plates of every slot, gathered by a
# Metal7 (TopMetal2) bar at the top row for LOP and at the bottom row for LON.
# The two combs are images of each other under a half turn about the centre.
# Between the plates a stripe narrows to the 1.64 um minimum, because LOP and
# LON stripes side by side add straight to the tank capacitance.
proc draw_tank_lines {bar_x1} {
    global bank_cols bank_rows unit_w row_y row_h tank_bar
    set last [expr {[llength $bank_rows] - 1}]

    # 0.4 um past the far plate edges of the outer rows
    set bottom [expr {$row_y(0) + 1.1}]
    set top    [expr {$row_y($last) + $row_h($last) - 1.1}]
    set bar_x2 [expr {($bank_cols + 1) * $unit_w - 0.5}]
    set tank_bar(LOP) [list [expr {$top - 3.12}] $top]
    set tank_bar(LON) [list $bottom [expr {$bottom + 3.12}]]
    for {set col 0} {$col < $bank_cols} {incr col} {
        set x [expr {($col + 1) * $unit_w}]
        foreach net {LOP LON} offset {1.1 6.42} {
            set x1 [expr {$x + $offset}]
            set x2 [expr {$x1 + 3.12}]
            paint_box metal6 [expr {$x1 + 0.74}] $bottom [expr {$x2 - 0.74}] $top
            lassign $tank_bar($net) y1 y2
            paint_box via6 $x1 $y1 $x2 $y2
        }
    }
    foreach net {LOP LON} {
        lassign $tank_bar($net) y1 y2
        paint_box metal7 $bar_x1 $y1 $bar_x2 $y2
    }
}

# ------------------------------------------------------------------------------
# Unit-node rail
# ------------------------------------------------------------------------------
# A column left of the bank's supply trunks. Six decoupling NMOS from VR to
# VSS stand one above the other with tap rows between them, their sources and
# drains on Metal2 columns at both sides and their gates on a Metal2 column in
# the middle. Above them sit the three diodes, each in its own N-well tied to
# its source: MP2 from MID to VSS, MP1 from VR to MID and MP0 from VDD to VR.
# MP2 and MP1 take their gate contacts at the bottom, so the MID and VR strips
# run straight up through the gaps between the wells. VDD, VSS and VR leave
# on Metal3 pads, given in rail_pad as x, y of the pad's lower left.
set decap_pitch [expr {$decap_w + 1.9}]

proc draw_rail {} {
    global rail_w rail_l decap_w decap_l decap_count decap_pitch rail_box rail_pad
    load bank_rail
    set width [expr {$decap_l + 0.68}]
    set mid [expr {$width / 2}]

    # decoupling devices, gate bars on top
    for {set k 0} {$k < $decap_count} {incr k} {
        set y [expr {1.0 + $k * $decap_pitch}]
        place_device sg13_lv_nmos mc$k 0 $y w $decap_w l $decap_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        foreach x [list 0.15 [expr {$width - 0.15}]] {
            paint_strip_vias via1 $x [expr {$y + 0.35}] [expr {$y + $decap_w}]
        }
        set bar [expr {$y + $decap_w + 0.4}]
        paint_box via1 [expr {$mid - 0.15}] [expr {$bar - 0.15}] [expr {$mid + 0.15}] [expr {$bar + 0.15}]
    }

    # tap rows below, between and above them, on the side columns
    for {set k 0} {$k <= $decap_count} {incr k} {
        set y [expr {$k * $decap_pitch}]
        paint_box metal1 0 $y $width [expr {$y + 0.4}]
        paint_tap ptapc 0.5 [expr {$y + 0.05}] [expr {$width - 0.5}] [expr {$y + 0.35}]
        foreach x [list 0 [expr {$width - 0.3}]] {
            paint_box via1 $x $y [expr {$x + 0.3}] [expr {$y + 0.4}]
        }
    }
    set stack_top [expr {$decap_count * $decap_pitch + 0.4}]
    foreach x [list 0 [expr {$width - 0.3}]] {
        paint_box metal2 $x 0 [expr {$x + 0.3}] $stack_top
    }

    # diodes and their wells, 1.9 um apart
    set px 1.2
    set py(2) [expr {$stack_top + 1.2}]
    set py(1) [expr {$py(2) + 6.8}]
    set py(0) [expr {$py(1) + 6.8}]
    foreach index {2 1 0} contacts {{0 1} {0 1} {1 0}} {
        lassign $contacts topc botc
        set y $py($index)
        place_device sg13_lv_pmos mp$index $px $y w $rail_w l $rail_l nf 1 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0
        paint_box nwell [expr {$px - 1.1}] [expr {$y - 0.1}] [expr {$px + 2.6}] [expr {$y + 4.8}]
    }

    # N-well taps: MP2 and MP0 on their left strips, MP1 on its right strip
    foreach index {2 1 0} x1 [list [expr {$px - 0.75}] [expr {$px + 2.0}] [expr {$px - 0.75}]] {
        set y $py($index)
        paint_box nsd [expr {$x1}] [expr {$y + 0.4}] [expr {$x1 + 0.3}] [expr {$y + 4.2}]
        paint_box nsc [expr {$x1}] [expr {$y + 0.5}] [expr {$x1 + 0.3}] [expr {$y + 4.1}]
        if {$index == 1} {
            paint_box metal1 [expr {$px + 1.21}] [expr {$y + 2.0}] [expr {$x1 + 0.3}] [expr {$y + 2.4}]
        } else {
            paint_box metal1 $x1 [expr {$y + 2.0}] [expr {$px + 0.59}] [expr {$y + 2.4}]
        }
    }

    # MP2: gate and right strip down to the top tap row (VSS)
    paint_box metal1 [expr {$px + 1.13}] [expr {$py(2) + 0.07}] [expr {$px + 1.47}] [expr {$py(2) + 0.44}]
    paint_box metal1 [expr {$px + 1.21}] [expr {$stack_top - 0.2}] [expr {$px + 1.47}] [expr {$py(2) + 0.44}]

    # MID: MP2 left strip up to MP1 gate and left strip
    paint_box metal1 [expr {$px + 0.33}] [expr {$py(2) + 4.0}] [expr {$px + 0.59}] [expr {$py(1) + 0.44}]
    paint_box metal1 [expr {$px + 0.33}] [expr {$py(1) + 0.07}] [expr {$px + 0.67}] [expr {$py(1) + 0.44}]
    box values [expr {$px + 0.33}]um [expr {$py(2) + 5.0}]um [expr {$px + 0.59}]um [expr {$py(2) + 5.3}]um
    label MID c metal1

    # VR: MP1 right strip up to MP0 right strip and gate, and across the gap
    # to the gate column of the decoupling devices
    paint_box metal1 [expr {$px + 1.21}] [expr {$py(1) + 4.0}] [expr {$px + 1.47}] [expr {$py(0) + 0.7}]
    paint_box metal1 [expr {$px + 1.13}] [expr {$py(0) + 4.24}] [expr {$px + 1.47}] [expr {$py(0) + 4.61}]
    set gap [expr {($py(1) + $py(0) + 4.7) / 2}]
    paint_box via1 [expr {$px + 1.19}] [expr {$gap - 0.15}] [expr {$px + 1.49}] [expr {$gap + 0.15}]
    paint_box metal2 [expr {$px + 1.19}] [expr {$gap - 0.15}] [expr {$mid + 0.15}] [expr {$gap + 0.15}]
    paint_box metal2 [expr {$mid - 0.15}] [expr {1.0 + $decap_w + 0.25}] [expr {$mid + 0.15}] [expr {$gap + 0.15}]
    box values [expr {$mid - 0.15}]um [expr {$gap - 0.15}]um [expr {$mid + 0.15}]um [expr {$gap + 0.15}]um
    label VR c metal2

    # Metal3 pads: VDD above MP0's tap, VSS on the right column, VR on the
    # gate column
    set vdd_x [expr {$px - 0.75}]
    set vdd_y [expr {$py(0) + 5.2}]
    paint_box metal1 $vdd_x [expr {$py(0) + 4.0}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.5}]
    paint_stack {via1 via2} $vdd_x $vdd_y [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.5}]
    set vss_y [expr {$stack_top / 2 - 2.0}]
    set vr_y  [expr {$stack_top / 2}]
    paint_box via2 [expr {$width - 0.3}] $vss_y $width [expr {$vss_y + 0.4}]
    paint_box via2 [expr {$mid - 0.15}] $vr_y [expr {$mid + 0.15}] [expr {$vr_y + 0.4}]
    set rail_pad [dict create VDD [list $vdd_x $vdd_y] VSS [list [expr {$width - 0.3}] $vss_y] \
        VR [list [expr {$mid - 0.15}] $vr_y]]
    set rail_box [list $width [expr {$vdd_y + 0.5}]]
}

# ------------------------------------------------------------------------------
# Generator geometry
# ------------------------------------------------------------------------------
# A MOS from the kit's generator with its gates contacted along the top, as
# offsets from the device centre: finger pitch, half width and half height of
# the box it is placed by, source and drain strips, and the gate bar.
proc finger_pitch {l} {return [expr {$l + 0.38}]}
proc mos_half_w {nf l} {return [expr {$nf / 2.0 * [finger_pitch $l] + 0.15}]}
proc mos_half_h {w} {return [expr {$w / 2.0 + 0.275}]}
proc strip_x {k nf l} {return [expr {($k - $nf / 2.0) * [finger_pitch $l]}]}
proc strip_y {w} {return [list [expr {-$w / 2.0 - 0.025}] [expr {$w / 2.0 - 0.165}]]}
proc gate_y {w} {return [list [expr {$w / 2.0 + 0.045}] [expr {$w / 2.0 + 0.205}]]}

# Places a MOS centred at x y with its gates joined along the top. The PMOS
# box holds its NWell, 0.31 um wider at the sides and 0.13 um at the bottom.
proc place_mos {type name x y w l nf} {
    set well [expr {$type eq "sg13_lv_pmos" ? 1 : 0}]
    set x1 [expr {$x - [mos_half_w $nf $l] - 0.31 * $well}]
    set y1 [expr {$y - [mos_half_h $w] - 0.13 * $well}]
    place_device $type $name $x1 $y1 \
        w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
}

# Joins every strip of a MOS and its gate under one Metal1 sheet, so the
# device is a shorted dummy once the sheet reaches VSS.
proc dummy_cover {x y w l nf} {
    set hw [mos_half_w $nf $l]
    set hh [mos_half_h $w]
    lassign [strip_y $w] s1 s2
    paint_box metal1 [expr {$x - $hw + 0.02}] [expr {$y + $s1}] [expr {$x + $hw - 0.02}] [expr {$y + $hh - 0.07}]
}

# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------
# Rows of M1 and M2 alternate, so the pair is its own image under a half turn
# with M1 and M2 exchanged. Sources meet on Metal2 and rise to Metal4 TAIL
# spines; drains meet on Metal3. M1 drains and M2 gates reach the LOP spine on
# the left, M2 drains and M1 gates the LON spine on the right. Both spines
# stack up to Metal7. A dummy row and a tap row close each end.
proc draw_pair {} {
    global pair_w pair_nf pair_l pair_rows pair_spine tail_spines pair_box pair_tap
    load pair
    set rows [expr {2 * $pair_rows}]
    set nf [expr {$pair_nf / $pair_rows}]
    set w [expr {$pair_w / $pair_nf}]
    set l $pair_l
    set hw [mos_half_w $nf $l]
    set hh [mos_half_h $w]
    set pitch [expr {2 * $hh + 0.65}]
    lassign [strip_y $w] s1 s2
    lassign [gate_y $w] g1 g2
    set mid [expr {($s1 + $s2) / 2}]
    set x0 [strip_x 0 $nf $l]
    set xn [strip_x $nf $nf $l]
    set spine_in [expr {$hw + 1.0}]
    set spine_out [expr {$spine_in + 2.0}]
    set tail_spines [list [expr {-$hw / 2}] 0.0 [expr {$hw / 2}]]

    for {set row -1} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch}]
        place_mos sg13_lv_nmos pair$row 0 $y $w $l $nf
        if {$row < 0 || $row == $rows} {
            dummy_cover 0 $y $w $l $nf
            continue
        }

        # sources to TAIL
        set y1 [expr {$y + $s1 + 0.05}]
        set y2 [expr {$y + $mid - 0.1}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [strip_x $k $nf $l]
            paint_strip_vias via1 $x $y1 $y2
        }
        paint_box metal2 [expr {$x0 - 0.13}] $y1 [expr {$xn + 0.13}] $y2
        foreach x $tail_spines {
            paint_stack {via2 via3} [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        }

        # drains
        set y3 [expr {$y + $mid + 0.15}]
        set y4 [expr {$y + $s2 - 0.05}]
        for {set k 1} {$k < $nf} {incr k 2} {
            set x [strip_x $k $nf $l]
            paint_strip_vias {via1 via2} $x $y3 $y4
        }

        # M1 rows (even) drain to the left, M2 rows to the right
        set side [expr {$row % 2 == 0 ? -1 : 1}]
        if {$side < 0} {
            paint_box metal3 [expr {-$spine_in - 0.5}] $y3 [expr {[strip_x [expr {$nf - 1}] $nf $l] + 0.13}] $y4
        } else {
            paint_box metal3 [expr {[strip_x 1 $nf $l] - 0.13}] $y3 [expr {$spine_in + 0.5}] $y4
        }

        # gates to the other spine
        set gx [expr {-$side * ($spine_in + 1.0)}]
        set gy1 [expr {$y + $g1 - 0.1}]
        set gy2 [expr {$y + $g2 + 0.1}]
        if {$side < 0} {
            paint_box metal1 $xn [expr {$y + $g1}] [expr {$hw + 0.3}] [expr {$y + $g2}]
            paint_box metal1 [expr {$hw + 0.3}] $gy1 [expr {$gx + 0.5}] $gy2
            paint_stack {via1 via2} [expr {$gx - 0.5}] $gy1 [expr {$gx + 0.5}] $gy2
        } else {
            paint_box metal1 [expr {-$hw - 0.3}] [expr {$y + $g1}] $x0 [expr {$y + $g2}]
            paint_box metal1 [expr {$gx - 0.5}] $gy1 [expr {-$hw - 0.3}] $gy2
            paint_stack {via1 via2} [expr {$gx - 0.5}] $gy1 [expr {$gx + 0.5}] $gy2
        }
    }

    # LOP and LON spines, Metal3 up to Metal7
    set bottom [expr {-$hh}]
    set top [expr {($rows - 1) * $pitch + $hh}]
    foreach side {-1 1} {
        set x1 [expr {$side < 0 ? -$spine_out : $spine_in}]
        set x2 [expr {$x1 + 2.0}]
        paint_box metal3 $x1 $bottom $x2 $top
        paint_stack {via3 via4 via6} $x1 [expr {$bottom + 0.3}] $x2 [expr {$top - 0.3}]
        paint_box via5 [expr {$x1 + 0.35}] [expr {$bottom + 0.65}] [expr {$x2 - 0.35}] [expr {$top - 0.65}]
    }
    set pair_spine [list $spine_in $spine_out $bottom $top]

    # taps beyond the dummy rows, joined to the dummies' sheets. The sheet
    # starts at the strip bottoms below a row but at the gate bar above it,
    # so each tie runs 0.1 um into the sheet from its own side. A tie drawn
    # to the device box alone left the lower row floating.
    foreach row [list -1 $rows] dir {-1 1} {
        set y [expr {$row * $pitch + $dir * ($hh + 0.6)}]
        set pair_tap([expr {$dir < 0 ? "low" : "high"}]) $y
        paint_tap ptapc [expr {-$hw}] [expr {$y - 0.15}] $hw [expr {$y + 0.15}]
        paint_box metal1 [expr {-$hw}] [expr {$y - 0.2}] $hw [expr {$y + 0.2}]
        set sheet [expr {$dir < 0 ? $row * $pitch + $s1 + 0.1 : $row * $pitch + $hh - 0.17}]
        paint_box metal1 [expr {-$hw + 0.02}] [expr {min($y, $sheet)}] [expr {$hw - 0.02}] [expr {max($y, $sheet)}]
    }

    # TAIL spines down past the lower tap, joined on Metal4
    set tail_y [expr {-$pitch - $hh - 2.0}]
    foreach x $tail_spines {
        paint_box metal4 [expr {$x - 0.3}] $tail_y [expr {$x + 0.3}] [expr {$top - $hh}]
    }
    paint_box metal4 [expr {-$hw}] [expr {$tail_y - 0.6}] $hw $tail_y
    set pair_box [list [expr {-$spine_out}] [expr {$tail_y - 0.6}] $spine_out [expr {$rows * $pitch + $hh + 1.0}]]
}

# ------------------------------------------------------------------------------
# Tail mirror, tail switch, enable inverters and tail cap
# ------------------------------------------------------------------------------
# The mirror row holds MTAIL in two halves about the reference diode MREF, and
# the switch row below it holds MSW in two halves about the replica MREP, which
# sits under MREF. Both rows end in a dummy at each side. Mirror drains meet on
# Metal3 bars that rise to a Metal4 TAIL bar above the rows, and every mirror
# gate is on IREF. Each half's mirror sources and switch drains share a Metal2
# sheet (SOURCE), and the switch sources share a Metal2 sheet over the VSS
# rail, which leaves the block on a strap 6 um wide for the 5.5 mA tail
# current. The enable inverter and the switch driver sit in a row at the
# bottom, under Metal3 buses for ENL, ENB and EN. The tail cap sits to the
# left, its top plate to TAIL, its bottom to VSS.
proc draw_tail {} {
    global tail_w tail_nf tail_l ref_w ref_nf ref_l tail_anchor
    global footer_w footer_nf footer_l replica_w
    global enable_l inverter_p_w inverter_n_w driver_p_w driver_n_w
    load tail
    set w [expr {$tail_w / $tail_nf}]
    set l $tail_l
    set na [expr {$tail_nf / 2}]
    set nb [expr {$tail_nf - $na}]
    set hh [mos_half_h $w]
    lassign [strip_y $w] s1 s2
    lassign [gate_y $w] g1 g2
    set mid [expr {($s1 + $s2) / 2}]
    set gap 0.6

    # mirror row: dummy, half A, reference, half B, dummy
    set parts [list [list dummy 1 $w $l] [list a $na $w $l] [list ref $ref_nf [expr {$ref_w / $ref_nf}] $ref_l] \
                    [list b $nb $w $l] [list dummy 1 $w $l]]
    set width [expr {-$gap}]
    foreach part $parts {
        lassign $part name nf pw pl
        set width [expr {$width + 2 * [mos_half_w $nf $pl] + $gap}]
    }
    set x [expr {-$width / 2}]
    set index 0
    foreach part $parts {
        lassign $part name nf pw pl
        set hw [mos_half_w $nf $pl]
        set centre($index) [expr {$x + $hw}]
        place_mos sg13_lv_nmos tail$index $centre($index) 0 $pw $pl $nf
        set x [expr {$x + 2 * $hw + $gap}]
        incr index
    }
    set left [expr {-$width / 2}]
    set right [expr {$width / 2}]
    set spine [list [expr {$left - 0.8}] [expr {$left - 0.4}]]

    # tap strip under the row, out to the VSS spine at the left end
    set tap_y [expr {-$hh - 0.3}]
    paint_tap ptapc $left [expr {$tap_y - 0.15}] $right [expr {$tap_y + 0.15}]
    paint_box metal1 [lindex $spine 0] [expr {$tap_y - 0.2}] $right [expr {$tap_y + 0.2}]

    # sources: each half to its SOURCE bar, the reference to REPLICA, and the
    # dummies down to the tap strip
    set y1 [expr {$s1 + 0.05}]
    set y2 [expr {$mid - 0.1}]
    foreach index {0 1 2 3 4} {
        lassign [lindex $parts $index] name nf pw pl
        if {$name eq "dummy"} {
            dummy_cover $centre($index) 0 $pw $pl $nf
            paint_box metal1 [expr {$centre($index) - 0.3}] $tap_y [expr {$centre($index) + 0.3}] [expr {$s1 + 0.1}]
            continue
        }
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xk [expr {$centre($index) + [strip_x $k $nf $pl]}]
            paint_strip_vias via1 $xk $y1 $y2
        }
        set last [expr {$nf % 2 ? $nf - 1 : $nf}]
        paint_box metal2 [expr {$centre($index) + [strip_x 0 $nf $pl] - 0.13}] $y1 \
            [expr {$centre($index) + [strip_x $last $nf $pl] + 0.13}] $y2
    }

    # drains: TAIL bars for the halves, an IREF bar for the reference
    set y3 [expr {$mid + 0.15}]
    set y4 [expr {$s2 - 0.05}]
    foreach index {1 2 3} {
        lassign [lindex $parts $index] name nf pw pl
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xk [expr {$centre($index) + [strip_x $k $nf $pl]}]
            paint_strip_vias {via1 via2} $xk $y3 $y4
        }
        set last [expr {$nf % 2 ? $nf : $nf - 1}]
        paint_box metal3 [expr {$centre($index) + [strip_x 1 $nf $pl] - 0.13}] $y3 \
            [expr {$centre($index) + [strip_x $last $nf $pl] + 0.13}] $y4
    }

    # reference: drain to gate on Metal1, and IREF down on Metal4 to its bus
    lassign [lindex $parts 2] name nf pw pl
    lassign [strip_y $pw] r1 r2
    lassign [gate_y $pw] rg1 rg2
    set xr [expr {$centre(2) + [strip_x 1 $nf $pl]}]
    set xs [expr {$centre(2) + [strip_x 0 $nf $pl]}]
    paint_box metal1 [expr {$xr - 0.13}] [expr {$r2 - 0.1}] [expr {$xr + 0.13}] $rg2
    paint_box via3 [expr {$xr - 0.15}] $y3 [expr {$xr + 0.15}] [expr {$y3 + 0.3}]
    set bus_y(IREF) [expr {$tap_y - 0.6}]
    paint_box metal4 [expr {$xr - 0.15}] $bus_y(IREF) [expr {$xr + 0.15}] [expr {$y3 + 0.3}]

    # gate bars thickened and joined on a Metal2 bar, all on IREF
    foreach index {1 2 3} {
        lassign [lindex $parts $index] name nf pw pl
        lassign [gate_y $pw] pg1 pg2
        set x1 [expr {$centre($index) + [strip_x 0 $nf $pl]}]
        set x2 [expr {$centre($index) + [strip_x $nf $nf $pl]}]
        paint_box metal1 $x1 $pg1 $x2 [expr {$pg2 + 0.2}]
        for {set k 0} {$k < $nf} {incr k 4} {
            set xk [expr {$centre($index) + [strip_x $k $nf $pl] + [finger_pitch $pl] / 2}]
            paint_box via1 [expr {$xk - 0.15}] [expr {$pg1 + 0.03}] [expr {$xk + 0.15}] [expr {$pg2 + 0.17}]
        }
    }
    paint_box metal2 [expr {$centre(1) + [strip_x 0 $na $l]}] [expr {$g1 + 0.03}] \
        [expr {$centre(3) + [strip_x $nb $nb $l]}] [expr {$g2 + 0.17}]

    # TAIL: drain bars up to a Metal4 bar above the row
    set tail_y1 [expr {$g2 + 0.8}]
    set tail_y2 [expr {$tail_y1 + 1.0}]
    foreach index {1 3} {
        lassign [lindex $parts $index] name nf pw pl
        for {set k 1} {$k <= $nf} {incr k 4} {
            set xk [expr {$centre($index) + [strip_x $k $nf $pl]}]
            paint_box via3 [expr {$xk - 0.13}] $y3 [expr {$xk + 0.13}] [expr {$y3 + 0.5}]
            paint_box metal4 [expr {$xk - 0.13}] $y3 [expr {$xk + 0.13}] $tail_y2
        }
    }
    paint_box metal4 $left $tail_y1 $right $tail_y2

    # switch row: dummy, half A, replica, half B, dummy, with the replica
    # centred under the reference. Its top clears the IREF bus by the replica
    # gate's via stack.
    set sw [expr {$footer_w / $footer_nf}]
    set sl $footer_l
    set sa [expr {$footer_nf / 2}]
    set sb [expr {$footer_nf - $sa}]
    set switch_parts [list [list dummy 1 $sw $sl] [list a $sa $sw $sl] [list replica 1 $replica_w $sl] \
                           [list b $sb $sw $sl] [list dummy 1 $sw $sl]]
    set ys [expr {$bus_y(IREF) - 0.4 - $sw / 2 - 0.85}]
    set sc(2) $centre(2)
    foreach index {1 0} {
        set inner [lindex $switch_parts [expr {$index + 1}]]
        set outer [lindex $switch_parts $index]
        set sc($index) [expr {$sc([expr {$index + 1}]) - [mos_half_w [lindex $inner 1] $sl] - $gap \
                              - [mos_half_w [lindex $outer 1] $sl]}]
    }
    foreach index {3 4} {
        set inner [lindex $switch_parts [expr {$index - 1}]]
        set outer [lindex $switch_parts $index]
        set sc($index) [expr {$sc([expr {$index - 1}]) + [mos_half_w [lindex $inner 1] $sl] + $gap \
                              + [mos_half_w [lindex $outer 1] $sl]}]
    }
    foreach index {0 1 2 3 4} {
        lassign [lindex $switch_parts $index] name nf pw pl
        place_mos sg13_lv_nmos switch$index $sc($index) $ys $pw $pl $nf
    }
    set row_left [expr {$sc(0) - [mos_half_w 1 $sl]}]
    set row_right [expr {$sc(4) + [mos_half_w 1 $sl]}]
    set sh [mos_half_h $sw]
    lassign [strip_y $sw] t1 t2
    lassign [gate_y $sw] e1 e2
    set smid [expr {$ys + ($t1 + $t2) / 2}]
    set t1 [expr {$ys + $t1}]
    set t2 [expr {$ys + $t2}]
    set e1 [expr {$ys + $e1}]
    set e2 [expr {$ys + $e2}]

    # VSS rail under the switch row, with taps
    set rail_y [expr {$ys - $sh - 0.9}]
    paint_tap ptapc $row_left [expr {$rail_y - 0.3}] $row_right $rail_y
    paint_box metal1 [lindex $spine 0] [expr {$rail_y - 0.4}] $row_right [expr {$rail_y + 0.4}]
    paint_box via1 [expr {$row_left + 0.3}] [expr {$rail_y + 0.05}] [expr {$row_right - 0.3}] [expr {$rail_y + 0.35}]

    # switch sources and the replica source on a Metal2 sheet down over the
    # rail, dummies on Metal1 down to it
    set v1 [expr {$t1 + 0.05}]
    set v2 [expr {$smid - 0.1}]
    foreach index {0 1 2 3 4} {
        lassign [lindex $switch_parts $index] name nf pw pl
        if {$name eq "dummy"} {
            dummy_cover $sc($index) $ys $pw $pl $nf
            paint_box metal1 [expr {$sc($index) - 0.3}] $rail_y [expr {$sc($index) + 0.3}] [expr {$t1 + 0.1}]
            continue
        }
        for {set k 0} {$k <= $nf} {incr k 2} {
            paint_strip_vias via1 [expr {$sc($index) + [strip_x $k $nf $pl]}] $v1 $v2
        }
    }
    set sheet_x1 [expr {$sc(1) + [strip_x 0 $sa $sl] - 0.13}]
    set sheet_x2 [expr {$sc(3) + [strip_x $sb $sb $sl] + 0.13}]
    paint_box metal2 $sheet_x1 [expr {$rail_y - 0.4}] $sheet_x2 $v2

    # switch drains to a Metal3 bar over the whole row; the replica drain
    # leaves on Metal2 for REPLICA
    set v3 [expr {$smid + 0.15}]
    set v4 [expr {$t2 - 0.05}]
    foreach index {1 3} {
        lassign [lindex $switch_parts $index] name nf pw pl
        for {set k 1} {$k <= $nf} {incr k 2} {
            paint_strip_vias {via1 via2} [expr {$sc($index) + [strip_x $k $nf $pl]}] $v3 $v4
        }
    }
    set last [expr {$sb % 2 ? $sb : $sb - 1}]
    paint_box metal3 [expr {$sc(1) + [strip_x 1 $sa $sl] - 0.13}] $v3 \
        [expr {$sc(3) + [strip_x $last $sb $sl] + 0.13}] $v4
    set xd [expr {$sc(2) + [strip_x 1 1 $sl]}]
    paint_strip_vias via1 $xd $v3 $v4

    # REPLICA: reference source down, across and into the replica drain
    set jog_y $bus_y(IREF)
    paint_box metal2 [expr {$xs - 0.13}] [expr {$jog_y - 0.15}] [expr {$xs + 0.13}] $y2
    paint_box metal2 [expr {$xs - 0.13}] [expr {$jog_y - 0.15}] [expr {$xd + 0.13}] [expr {$jog_y + 0.15}]
    paint_box metal2 [expr {$xd - 0.13}] $v3 [expr {$xd + 0.13}] [expr {$jog_y + 0.15}]

    # SOURCE: one Metal2 sheet per half from the switch drains up into the
    # mirror sources, clear of the ENL vias at the row ends
    set ga [expr {$sc(1) + [strip_x 0 $sa $sl] + [finger_pitch $sl] / 2}]
    set gb [expr {$sc(3) + [strip_x [expr {$sb - 1}] $sb $sl] + [finger_pitch $sl] / 2}]
    set last [expr {$sa % 2 ? $sa : $sa - 1}]
    set a1 [expr {$sc(1) + [strip_x 1 $sa $sl] - 0.13}]
    set a2 [expr {$sc(1) + [strip_x $last $sa $sl] + 0.13}]
    set last [expr {$sb % 2 ? $sb : $sb - 1}]
    set b1 [expr {$sc(3) + [strip_x 1 $sb $sl] - 0.13}]
    set b2 [expr {$sc(3) + [strip_x $last $sb $sl] + 0.13}]
    paint_box metal2 $a1 $v3 $a2 $v4
    paint_box metal2 [expr {$ga + 0.45}] [expr {$v4 - 0.3}] $a2 $y2
    paint_box metal2 $b1 $v3 $b2 $v4
    paint_box metal2 $b1 [expr {$v4 - 0.3}] [expr {$gb - 0.45}] $y2
    set label_x [expr {($a1 + $a2) / 2}]
    box values ${label_x}um ${jog_y}um ${label_x}um ${jog_y}um
    box grow c 0.05um
    label SOURCE c metal2

    # switch gates: A and B to ENL at the outer ends on Metal2 over the
    # dummies, the replica to VDD on a via stack up to Metal4
    foreach index {1 2 3} {
        lassign [lindex $switch_parts $index] name nf pw pl
        paint_box metal1 [expr {$sc($index) + [strip_x 0 $nf $pl]}] $e1 \
            [expr {$sc($index) + [strip_x $nf $nf $pl]}] [expr {$e2 + 0.2}]
    }
    set enl_x(a) [expr {$row_left - 0.5}]
    set enl_x(b) [expr {$row_right + 0.5}]
    foreach side {a b} gx [list $ga $gb] {
        paint_box via1 [expr {$gx - 0.15}] [expr {$e1 + 0.03}] [expr {$gx + 0.15}] [expr {$e2 + 0.17}]
        paint_box metal2 [expr {min($gx, $enl_x($side)) - 0.15}] [expr {$e1 + 0.03}] \
            [expr {max($gx, $enl_x($side)) + 0.15}] [expr {$e2 + 0.17}]
    }
    set vx [expr {$sc(2) - 0.4}]
    set stack_y1 [expr {$e2 + 0.3}]
    set stack_y2 [expr {$e2 + 0.65}]
    paint_box metal1 [expr {$vx - 0.15}] $e1 [expr {$sc(2) + [strip_x 0 1 $sl]}] [expr {$e2 + 0.2}]
    paint_box metal1 [expr {$vx - 0.15}] $e1 [expr {$vx + 0.15}] $stack_y2
    paint_stack {metal2 metal3} [expr {$vx - 0.2}] [expr {$stack_y1 - 0.1}] [expr {$vx + 0.2}] $stack_y2
    paint_stack {via1 via2 via3} [expr {$vx - 0.15}] $stack_y1 [expr {$vx + 0.15}] $stack_y2

    # buses under the VSS rail, ENL down from both row ends
    set buses {ENL ENB EN}
    set index 0
    foreach net $buses {
        set bus_y($net) [expr {$rail_y - 0.85 - $index * 0.6}]
        incr index
    }
    set bus_left [expr {$left - 3.0}]
    paint_box metal3 $bus_left [expr {$bus_y(IREF) - 0.15}] [expr {$xr + 0.15}] [expr {$bus_y(IREF) + 0.15}]
    paint_box via3 [expr {$xr - 0.15}] [expr {$bus_y(IREF) - 0.15}] [expr {$xr + 0.15}] [expr {$bus_y(IREF) + 0.15}]
    paint_box metal3 $bus_left [expr {$bus_y(ENL) - 0.15}] [expr {$enl_x(b) + 0.15}] [expr {$bus_y(ENL) + 0.15}]
    foreach side {a b} {
        set x $enl_x($side)
        paint_box metal2 [expr {$x - 0.15}] [expr {$bus_y(ENL) - 0.15}] [expr {$x + 0.15}] [expr {$e2 + 0.17}]
        paint_box via2 [expr {$x - 0.15}] [expr {$bus_y(ENL) - 0.15}] [expr {$x + 0.15}] [expr {$bus_y(ENL) + 0.15}]
    }

    # inverters: name type w l, strip 0, strip 1, gate (up nets on buses)
    set inverters [subst {
        {min sg13_lv_nmos $inverter_n_w $enable_l VSS ENB EN}
        {mdn sg13_lv_nmos $driver_n_w   $enable_l VSS ENL ENB}
        {mip sg13_lv_pmos $inverter_p_w $enable_l VDD ENB EN}
        {mdp sg13_lv_pmos $driver_p_w   $enable_l VDD ENL ENB}
    }]
    set inverter_hh 0.0
    foreach device $inverters {
        set inverter_hh [expr {max($inverter_hh, [mos_half_h [lindex $device 2]])}]
    }
    set yi [expr {$bus_y(EN) - 0.6 - $inverter_hh}]
    set low_y [expr {$yi - $inverter_hh - 0.8}]
    set x [expr {$left + 1.5}]
    foreach device $inverters {
        lassign $device name type iw il net0 net1 gnet
        if {$type eq "sg13_lv_pmos" && ![info exists well_x]} {
            set x [expr {$x + 1.5}]
            set well_x [expr {$x - 1.6}]
        }
        place_mos $type $name $x $yi $iw $il 1
        lassign [strip_y $iw] d1 d2
        lassign [gate_y $iw] f1 f2
        foreach k {0 1} net [list $net0 $net1] {
            set xk [expr {$x + [strip_x $k 1 $il]}]
            if {$net eq "VSS" || $net eq "VDD"} {
                paint_box metal1 [expr {$xk - 0.13}] $low_y [expr {$xk + 0.13}] [expr {$yi + $d1 + 0.1}]
            } else {
                set vy [expr {$yi + $d2 - 0.35}]
                paint_box via1 [expr {$xk - 0.13}] $vy [expr {$xk + 0.13}] [expr {$vy + 0.3}]
                paint_box metal2 [expr {$xk - 0.13}] $vy [expr {$xk + 0.13}] [expr {$bus_y($net) + 0.15}]
                paint_box via2 [expr {$xk - 0.13}] [expr {$bus_y($net) - 0.15}] [expr {$xk + 0.13}] [expr {$bus_y($net) + 0.15}]
            }
        }
        set gx [expr {$x - 0.8}]
        paint_box metal1 [expr {$gx - 0.15}] [expr {$yi + $f1}] [expr {$x + [strip_x 0 1 $il]}] [expr {$yi + $f2}]
        paint_box via1 [expr {$gx - 0.15}] [expr {$yi + $f1 - 0.07}] [expr {$gx + 0.15}] [expr {$yi + $f2 + 0.07}]
        paint_box metal2 [expr {$gx - 0.15}] [expr {$yi + $f1 - 0.07}] [expr {$gx + 0.15}] [expr {$bus_y($gnet) + 0.15}]
        paint_box via2 [expr {$gx - 0.15}] [expr {$bus_y($gnet) - 0.15}] [expr {$gx + 0.15}] [expr {$bus_y($gnet) + 0.15}]
        set x [expr {$x + 2.6}]
    }
    set well_x2 [expr {$x - 1.0}]
    foreach net {ENB EN} {
        paint_box metal3 $bus_left [expr {$bus_y($net) - 0.15}] $well_x2 [expr {$bus_y($net) + 0.15}]
    }

    # inverter rails: VSS with taps under the NMOS, VDD with taps in the PMOS
    # well, carried on Metal1 to the replica's VDD stack
    paint_box metal1 [lindex $spine 0] [expr {$low_y - 0.4}] [expr {$well_x - 0.5}] $low_y
    paint_tap ptapc [expr {$left - 0.2}] [expr {$low_y - 0.35}] [expr {$well_x - 0.7}] [expr {$low_y - 0.05}]
    paint_box nwell $well_x [expr {$low_y - 0.9}] $well_x2 [expr {$bus_y(EN) - 0.2}]
    paint_box metal1 [expr {$well_x + 0.2}] [expr {$low_y - 0.4}] [expr {$vx + 0.15}] $low_y
    paint_tap nsc [expr {$well_x + 0.4}] [expr {$low_y - 0.35}] [expr {$well_x2 - 0.4}] [expr {$low_y - 0.05}]
    paint_box metal4 [expr {$vx - 0.15}] [expr {$low_y - 0.4}] [expr {$vx + 0.15}] $stack_y2
    paint_stack {metal2 metal3} [expr {$vx - 0.2}] [expr {$low_y - 0.45}] [expr {$vx + 0.2}] $low_y
    paint_stack {via1 via2 via3} [expr {$vx - 0.15}] [expr {$low_y - 0.35}] [expr {$vx + 0.15}] [expr {$low_y - 0.05}]

    # VSS spine down the left end, joining the tap strip and both rails
    paint_box metal1 [lindex $spine 0] [expr {$low_y - 0.4}] [lindex $spine 1] [expr {$tap_y + 0.2}]

    # VSS strap 6 um wide from the switch sheet down past the inverters
    set strap_x1 [expr {$sc(2) + 2.0}]
    set strap_x2 [expr {$strap_x1 + 6.0}]
    set bottom [expr {$low_y - 0.9}]
    paint_box metal2 $strap_x1 $bottom $strap_x2 [expr {$rail_y - 0.4}]

    set tail_anchor [dict create left $bus_left right $right top $tail_y2 tail [list $tail_y1 $tail_y2] \
        vss [list [expr {$low_y - 0.4}] $low_y] vdd_x [list [expr {$well_x + 0.2}] [expr {$well_x2 - 0.2}]] \
        vss_x [list [lindex $spine 0] [expr {$well_x - 0.5}]] strap [list $strap_x1 $strap_x2] \
        iref $bus_y(IREF) en $bus_y(EN) bottom $bottom tap $tap_y]
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
foreach bit {0 1 2 3 4 5 6} {draw_unit bank_unit$bit [plate_length $bit]}
foreach bit [ring_bits] {draw_dummy bank_dummy$bit [plate_length $bit]}
draw_spare
draw_rail
draw_pair
draw_tail
load osc_core

# bank, with its supply trunks at x = -3.2 (VDD) and -1.8 (VSS)
draw_bank
draw_bank_wiring
set centre_y [expr {$bank_top / 2}]

# unit-node rail left of the supply trunks, level with the bank centre, its
# pads on Metal3 to the VDD, VSS and VR trunks
lassign $rail_box rail_width rail_height
set rail_x [expr {-3.6 - $rail_width}]
set rail_y [expr {$centre_y - $rail_height / 2}]
box values ${rail_x}um ${rail_y}um ${rail_x}um ${rail_y}um
getcell bank_rail child 0 0 0
array set trunk_x [list VDD {-3.2 -2.2} VSS {-1.8 -0.8} VR $vr_trunk_x]
foreach net {VDD VSS VR} {
    lassign [dict get $rail_pad $net] pad_x pad_y
    lassign $trunk_x($net) x1 x2
    set y1 [expr {$rail_y + $pad_y}]
    set y2 [expr {$y1 + 0.4}]
    paint_box metal3 [expr {$rail_x + $pad_x}] $y1 $x2 $y2
    paint_box via2 $x1 $y1 $x2 $y2
}

# Right to left: LOP return strap, LON return strap over the fixed caps'
# bottom-plate contacts, fixed caps above and below the pair, pair, tail.
set lop_return [list -8.26 -6.2]
set contact_x1 [expr {[lindex $lop_return 0] - 2.0 - 2.06}]
set fixed_x    [expr {$contact_x1 - $fixed_cap - 2.04}]
set lon_return [list $contact_x1 [expr {$contact_x1 + 2.06}]]
lassign $pair_box pair_x1 pair_y1 pair_x2 pair_y2
set pair_x     [expr {$contact_x1 - 2.0 - $pair_y2}]
set strap_x    [list [expr {max($fixed_x + 1.0, $pair_x + [lindex $pair_spine 2])}] \
                     [expr {min($fixed_x + $fixed_cap, $pair_x + [lindex $pair_spine 3])}]]
draw_tank_lines [lindex $strap_x 0]

# pair, turned so that its LOP spine faces up and TAIL faces left
box values ${pair_x}um ${centre_y}um ${pair_x}um ${centre_y}um
getcell pair child 0 0 90

# fixed caps: xcfp above with its top plate on LOP, xcfn below on LON. Both
# bottom-plate contacts reach under both return straps, so they load LOP and
# LON alike.
set fixed_side [expr {$fixed_cap + 1.2}]
set fixed_y(p) [expr {$centre_y + [lindex $pair_spine 1] + 1.2}]
set fixed_y(n) [expr {$centre_y - [lindex $pair_spine 1] - 1.2 - $fixed_side}]
foreach name {p n} {
    place_device cap_cmim xcf$name $fixed_x $fixed_y($name) w $fixed_cap l $fixed_cap upcontact 1
    set y1 [expr {$fixed_y($name) + 0.28}]
    set y2 [expr {$fixed_y($name) + $fixed_cap + 0.92}]
    paint_box metal6 $contact_x1 $y1 [lindex $lop_return 1] $y2
    set contact_y($name) [list $y1 $y2]
}

# main straps on Metal7 from the bars to the pair spines, through the plates
lassign $strap_x sx1 sx2
lassign $tank_bar(LOP) lop_y1 lop_y2
lassign $tank_bar(LON) lon_y1 lon_y2
set spine_in [lindex $pair_spine 0]
paint_box metal7 $sx1 [expr {$centre_y + $spine_in}] $sx2 $lop_y2
paint_box metal7 $sx1 $lon_y1 $sx2 [expr {$centre_y - $spine_in}]
foreach name {p n} {
    set y1 [expr {$fixed_y($name) + 1.0}]
    set y2 [expr {$fixed_y($name) + $fixed_cap}]
    paint_box via6 [expr {$sx1 + 0.2}] $y1 [expr {$sx2 - 0.2}] $y2
}

# return straps: xcfp's bottom plate to the LON bar, xcfn's to the LOP bar,
# both of the same length
lassign $lon_return rx1 rx2
paint_box metal7 $rx1 $lon_y1 $rx2 [lindex $contact_y(p) 1]
paint_box via6 $rx1 [expr {[lindex $contact_y(p) 0] + 0.3}] $rx2 [expr {[lindex $contact_y(p) 1] - 0.3}]
lassign $lop_return rx1 rx2
lassign $contact_y(n) y1 y2
paint_box metal7 $rx1 $y1 $rx2 $lop_y2
paint_box via6 $rx1 [expr {$y1 + 0.3}] $rx2 [expr {$y2 - 0.3}]

add_port LOP metal7 $sx1 [expr {$lop_y2 - 1.0}] $sx2 $lop_y2
add_port LON metal7 $sx1 $lon_y1 $sx2 [expr {$lon_y1 + 1.0}]
add_port VDD metal2 -3.2 0 -2.2 1.0
add_port VSS metal2 -1.8 0 -0.8 1.0

# tail block, its TAIL bar level with the pair's TAIL bar
set tail_bar [dict get $tail_anchor tail]
set tail_x [expr {$pair_x + $pair_y1 + 0.6 - [dict get $tail_anchor right]}]
set tail_y [expr {$centre_y - ([lindex $tail_bar 0] + [lindex $tail_bar 1]) / 2}]
box values ${tail_x}um ${tail_y}um ${tail_x}um ${tail_y}um
getcell tail child 0 0 0
set tail_bar_y1 [expr {$tail_y + [lindex $tail_bar 0]}]
set tail_bar_y2 [expr {$tail_y + [lindex $tail_bar 1]}]
paint_box metal4 [expr {$tail_x + [dict get $tail_anchor right] - 1.0}] $tail_bar_y1 \
    [expr {$pair_x + $pair_y1 + 0.6}] $tail_bar_y2

# tail cap left of the tail block: TM1 tab over a Metal5 island on TAIL,
# bottom plate down to the tail block's VSS rail
set tail_left [expr {$tail_x + [dict get $tail_anchor left]}]
set tail_side [expr {$tail_cap + 1.2}]
set ctail_x [expr {$tail_left - 5.0 - $tail_side}]
set ctail_y [expr {$centre_y - $tail_side / 2}]
place_device cap_cmim xctail $ctail_x $ctail_y w $tail_cap l $tail_cap
set island_x1 [expr {$ctail_x + $tail_side + 0.6}]
set island_x2 [expr {$island_x1 + 2.4}]
paint_box metal6 [expr {$ctail_x + 0.8}] [expr {$centre_y - 1.5}] $island_x2 [expr {$centre_y + 1.5}]
paint_box metal5 $island_x1 [expr {$centre_y - 1.2}] $island_x2 [expr {$centre_y + 1.2}]
paint_box via5 [expr {$island_x1 + 0.45}] [expr {$centre_y - 1.0}] [expr {$island_x2 - 0.45}] [expr {$centre_y + 1.0}]
paint_box via4 [expr {$island_x1 + 0.2}] $tail_bar_y1 [expr {$island_x2 - 0.2}] $tail_bar_y2
paint_box metal4 [expr {$island_x1 + 0.2}] $tail_bar_y1 [expr {$tail_x + [dict get $tail_anchor right] - 1.0}] $tail_bar_y2

lassign [dict get $tail_anchor vss] rail_y1 rail_y2
set rail_y1 [expr {$tail_y + $rail_y1}]
set rail_y2 [expr {$tail_y + $rail_y2}]
set plate_x [expr {$ctail_x + 1.0}]
paint_stack {via1 via2 via3 via4} $plate_x [expr {$ctail_y + 0.3}] [expr {$plate_x + 1.0}] [expr {$ctail_y + 1.3}]
paint_box metal1 $plate_x $rail_y1 [expr {$plate_x + 1.0}] [expr {$ctail_y + 1.3}]
paint_box metal1 $plate_x $rail_y1 [expr {$tail_x + [lindex [dict get $tail_anchor vss_x] 0] + 0.5}] $rail_y2

# supplies of the tail block on Metal3 to the bank trunks, run below the LON
# strap: the switch current on a strap 6 um wide into the VSS trunk beside its
# port, and VDD on a line above it
set strap_y1 1.0
set strap_y2 [expr {$strap_y1 + 6.0}]
lassign [dict get $tail_anchor strap] strap_x1 strap_x2
set strap_x1 [expr {$tail_x + $strap_x1}]
set strap_x2 [expr {$tail_x + $strap_x2}]
paint_box metal2 $strap_x1 $strap_y1 $strap_x2 [expr {$tail_y + [dict get $tail_anchor bottom]}]
paint_box via2 [expr {$strap_x1 + 0.2}] [expr {$strap_y1 + 0.2}] [expr {$strap_x2 - 0.2}] [expr {$strap_y2 - 0.2}]
paint_box metal3 $strap_x1 $strap_y1 -0.8 $strap_y2
paint_box via2 -1.8 [expr {$strap_y1 + 0.2}] -0.8 [expr {$strap_y2 - 0.2}]

set vdd_line [expr {$strap_y2 + 1.2}]
set vdd_x [expr {$tail_x + [lindex [dict get $tail_anchor vdd_x] 0] + 0.2}]
paint_box metal2 $vdd_x [expr {$vdd_line - 0.2}] [expr {$vdd_x + 0.5}] $rail_y2
paint_box via1 $vdd_x $rail_y1 [expr {$vdd_x + 0.5}] $rail_y2
paint_box via2 $vdd_x [expr {$vdd_line - 0.2}] [expr {$vdd_x + 0.5}] [expr {$vdd_line + 0.2}]
paint_box metal3 $vdd_x [expr {$vdd_line - 0.2}] -2.2 [expr {$vdd_line + 0.2}]
paint_box via2 -3.2 [expr {$vdd_line - 0.2}] -2.2 [expr {$vdd_line + 0.2}]

# pair taps: the two tap rows joined on Metal5 across the pair, between two
# TAIL spines, and the left one on Metal1 to the tail block's tap strip
set tap_low [expr {$pair_x + $pair_tap(low)}]
set tap_high [expr {$pair_x + $pair_tap(high)}]
set tap_bar [expr {$centre_y + ([lindex $tail_spines 2] - 0.3) / 2}]
foreach x [list $tap_low $tap_high] {
    paint_stack {via1 via2 via3 via4} [expr {$x - 0.2}] [expr {$tap_bar - 0.5}] [expr {$x + 0.2}] [expr {$tap_bar + 0.5}]
}
paint_box metal5 [expr {$tap_low - 0.2}] [expr {$tap_bar - 0.5}] [expr {$tap_high + 0.2}] [expr {$tap_bar + 0.5}]
set tap_y [expr {$tail_y + [dict get $tail_anchor tap]}]
paint_box metal1 [expr {$tap_low - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_low + 0.2}] [expr {$centre_y}]
paint_box metal1 [expr {$tail_x + [dict get $tail_anchor right] - 0.5}] [expr {$tap_y - 0.2}] [expr {$tap_low + 0.2}] [expr {$tap_y + 0.2}]

# IREF and EN on their buses at the block's left end
set bus_x [expr {$tail_x + [dict get $tail_anchor left]}]
foreach net {IREF EN} {
    set y [expr {$tail_y + [dict get $tail_anchor [string tolower $net]]}]
    add_port $net metal3 $bus_x [expr {$y - 0.15}] [expr {$bus_x + 0.3}] [expr {$y + 0.15}]
}

gds write osc_core
quit -noprompt
