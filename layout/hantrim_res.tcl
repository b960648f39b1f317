# ---------------------------------------------------------------------------
# hantrim_res.tcl  Core and divider resistor array, one row
# ---------------------------------------------------------------------------
# Matching: every resistor is built of strings of the same res_high_po unit,
# and all units share one row inside one guard ring (one substrate tie). The
# two core branches are interleaved ABBA by slot, so each tap sees the same
# neighbours and the same body capacitance. A branch's links alternate
# between the inner and outer levels, so both branches get equal wiring.
# TAPP and TAPN leave by mirrored metal2 routes of equal length.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------ plan
# Row order: two dummies, the divider (rtop then rbot, running leftward from
# VBG), two dummies, the interleaved core, two dummies. A core slot holds
# one unit, or two side by side where it is a stage of the two parallel Rb
# strings.
set divider_units 212
set rtop_units    7
set ra_units      29
set rb_stages     67
set r3_units      6
set branch_a      [expr {$ra_units + $rb_stages}]
set branch_b      [expr {$ra_units + $rb_stages + $r3_units}]
set core_slots    [expr {4 * (($branch_b + 1) / 2)}]

set divider_start 2
set divider_end   [expr {$divider_start + $divider_units - 1}]
set core_start    [expr {$divider_end + 3}]

# ------------------------------------------------------------ core slots
# Branch A is Ra1 and Rb1 (VBG, TAPP, X), branch B is Ra2, Rb2 and R3 (VBG,
# TAPN, Y, Z). In each group of four slots A takes the ends and B the
# middle. Slots past the end of a branch hold dummies.
proc slot {branch unit} {
    set group [expr {($unit - 1) / 2}]
    if {$branch eq "A"} {
        return [expr {4 * $group + (($unit % 2) ? 0 : 3)}]
    }
    return [expr {4 * $group + (($unit % 2) ? 1 : 2)}]
}

proc slot_owner {index} {
    global branch_a branch_b
    set group [expr {$index / 4}]
    switch [expr {$index % 4}] {
        0 {set owner [list A [expr {2 * $group + 1}]]}
        1 {set owner [list B [expr {2 * $group + 1}]]}
        2 {set owner [list B [expr {2 * $group + 2}]]}
        3 {set owner [list A [expr {2 * $group + 2}]]}
    }
    lassign $owner branch unit
    set count [expr {$branch eq "A" ? $branch_a : $branch_b}]
    return [expr {$unit > $count ? [list D $unit] : $owner}]
}

proc slot_width {index} {
    global ra_units rb_stages
    lassign [slot_owner $index] branch unit
    if {$branch ne "D" && $unit > $ra_units && $unit <= $ra_units + $rb_stages} {
        return 2
    }
    return 1
}

set position $core_start
for {set index 0} {$index < $core_slots} {incr index} {
    set slot_start($index) $position
    incr position [slot_width $index]
}
set units [expr {$position + 2}]

proc slot_units {index} {
    global slot_start
    set first $slot_start($index)
    if {[slot_width $index] == 1} {
        return [list $first]
    }
    return [list $first [expr {$first + 1}]]
}

# ------------------------------------------------------------ units
# The generator spaces units 3.33 um apart. Terminal pads on metal1 span
# 0.625 to 2.67 um and 27.62 to 29.665 um, and the guard ring runs along
# y = 0 and y = 30.29 um.
load hantrim_res
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 R0 w 2.85 l 25 nx $units

set pitch    3.33
set first_x  1.99
set pad_low  {0.625 2.67}
set pad_high {27.62 29.665}
set ring_low  0.0
set ring_high 30.29
set level_top    {{31.0 31.6} {31.9 32.5} {32.8 33.4} {33.7 34.3}}
set level_bottom {{-1.6 -1.0} {-2.5 -1.9} {-3.4 -2.8} {-4.3 -3.7}}
set pin_top    {34.0 35.0}
set pin_bottom {-5.0 -4.0}

proc unit_x {position} {
    global pitch first_x
    return [expr {$first_x + $position * $pitch}]
}

# ------------------------------------------------------------ wiring helpers
# A link joins unit terminals on one side at one level.
proc link {side level positions} {
    global pad_low pad_high level_top level_bottom
    if {$side eq "top"} {
        lassign [lindex $level_top $level] low high
        set pad_edge [lindex $pad_high 1]
        foreach position $positions {
            set x [unit_x $position]
            rect metal1 [expr {$x - 0.5}] [expr {$pad_edge - 0.2}] [expr {$x + 0.5}] $high
        }
    } else {
        lassign [lindex $level_bottom $level] low high
        set pad_edge [lindex $pad_low 0]
        foreach position $positions {
            set x [unit_x $position]
            rect metal1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$pad_edge + 0.2}]
        }
    }
    set positions [lsort -integer $positions]
    rect metal1 [expr {[unit_x [lindex $positions 0]] - 0.5}] $low [expr {[unit_x [lindex $positions end]] + 0.5}] $high
}

# A terminal tied down to the guard ring, which is VSSA
proc tie {side position} {
    global pad_low pad_high ring_low ring_high
    set x [unit_x $position]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.5}] [expr {[lindex $pad_high 1] - 0.2}] [expr {$x + 0.5}] [expr {$ring_high + 0.2}]
        rect viali [expr {$x - 0.3}] [expr {$ring_high - 0.17}] [expr {$x + 0.3}] [expr {$ring_high + 0.17}]
    } else {
        rect metal1 [expr {$x - 0.5}] [expr {$ring_low - 0.2}] [expr {$x + 0.5}] [expr {[lindex $pad_low 0] + 0.2}]
        rect viali [expr {$x - 0.3}] [expr {$ring_low - 0.17}] [expr {$x + 0.3}] [expr {$ring_low + 0.17}]
    }
}

# A metal2 exit from a metal1 level or pad at x, out to a pin row
proc exit_route {x via_band from_y to_y} {
    lassign $via_band low high
    set middle [expr {($low + $high) / 2.0}]
    rect via1 [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$x + 0.15}] [expr {$middle + 0.15}]
    rect metal2 [expr {$x - 0.3}] [expr {min($from_y, $to_y)}] [expr {$x + 0.3}] [expr {max($from_y, $to_y)}]
}

# ------------------------------------------------------------ dummies
set dummies [list 0 1 [expr {$divider_end + 1}] [expr {$divider_end + 2}] \
    [expr {$units - 2}] [expr {$units - 1}]]
for {set index 0} {$index < $core_slots} {incr index} {
    if {[lindex [slot_owner $index] 0] eq "D"} {
        lappend dummies {*}[slot_units $index]
    }
}
foreach position $dummies {
    tie top $position
    tie bottom $position
}

# ------------------------------------------------------------ core strings
# Link k is on top for odd k, and the link that spans two slots takes the
# outer levels. Between two Rb stages the strings cross over in nested
# pairs (left to right on the outer level, right to left on the inner), so
# each string keeps to itself and both get the same wiring. A link where a
# single unit meets a stage joins all its terminals into one node.
foreach {branch count} [list A $branch_a B $branch_b] {
    for {set unit 1} {$unit < $count} {incr unit} {
        set from [slot $branch $unit]
        set to   [slot $branch [expr {$unit + 1}]]
        set side [expr {($unit % 2) ? "top" : "bottom"}]
        set far  [expr {abs($to - $from) > 1}]
        set left  [slot_units [expr {min($from, $to)}]]
        set right [slot_units [expr {max($from, $to)}]]
        if {[llength $left] == 2 && [llength $right] == 2} {
            link $side [expr {2 * $far + 1}] [list [lindex $left 0] [lindex $right 1]]
            link $side [expr {2 * $far}] [list [lindex $left 1] [lindex $right 0]]
        } else {
            link $side $far [concat $left $right]
        }
    }
}

# ------------------------------------------------------------ divider string
for {set unit 1} {$unit < $divider_units} {incr unit} {
    set from [expr {$divider_end - $unit + 1}]
    set side [expr {($unit % 2) ? "top" : "bottom"}]
    link $side 0 [list [expr {$from - 1}] $from]
}
tie bottom $divider_start

# VBG joins the first unit of each string on the bottom inner level
link bottom 0 [list $divider_end [expr {$core_start + 1}]]
link bottom 0 [list $core_start [expr {$core_start + 1}]]

# ------------------------------------------------------------ exits
set top_from    [lindex $level_top 0 0]
set top_to      [lindex $pin_top 1]
set bottom_from [lindex $level_bottom 0 1]
set bottom_to   [lindex $pin_bottom 0]

# TAPP (the A link after Ra, outer) and TAPN (the B link after Ra, inner)
# rise on either side of the same axis, and each crosses the other's link
# once.
set tap_slots [list [slot B $ra_units] [slot B [expr {$ra_units + 1}]]]
set axis [expr {([unit_x [lindex [slot_units [lindex $tap_slots 0]] 0]] + [unit_x [lindex [slot_units [lindex $tap_slots 1]] 0]]) / 2.0}]
set tapp_x [expr {$axis + 0.8}]
set tapn_x [expr {$axis - 0.8}]
exit_route $tapp_x [lindex $level_top 1] $top_from $top_to
exit_route $tapn_x [lindex $level_top 0] $top_from $top_to

set vref_x [expr {([unit_x [expr {$divider_end - $rtop_units + 1}]] + [unit_x [expr {$divider_end - $rtop_units}]]) / 2.0}]
exit_route $vref_x [lindex $level_top 0] $top_from $top_to

set vbg_x [unit_x [expr {$core_start - 1}]]
exit_route $vbg_x [lindex $level_bottom 0] $bottom_from $bottom_to

# X (both Rb1 strings), Y (both Rb2 strings and R3) and Z leave from the
# inner level by routes of one length. The last link of a branch sits on top
# when the branch has an even count, so with an odd number of Rb stages the
# three free ends face down and leave through the bottom pin row.
if {$branch_a % 2} {
    set end_side top
    set end_band [lindex $level_top 0]
    set end_from $top_from
    set end_to   $top_to
} else {
    set end_side bottom
    set end_band [lindex $level_bottom 0]
    set end_from $bottom_from
    set end_to   $bottom_to
}

set x_units [slot_units [slot A $branch_a]]
link $end_side 0 $x_units
set x_x [expr {([unit_x [lindex $x_units 0]] + [unit_x [lindex $x_units 1]]) / 2.0}]
exit_route $x_x $end_band $end_from $end_to

# Y's link spans a group boundary when the last Rb stage is odd, and then
# runs on the outer level.
set y_unit [expr {$ra_units + $rb_stages + 1}]
set y_far [expr {abs([slot B $y_unit] - [slot B [expr {$y_unit - 1}]]) > 1}]
set y_levels [expr {$end_side eq "top" ? $level_top : $level_bottom}]
set y_units [slot_units [slot B $y_unit]]
set y_x [expr {[unit_x [lindex $y_units 0]] - $pitch / 2.0}]
exit_route $y_x [lindex $y_levels $y_far] $end_from $end_to

set z_units [slot_units [slot B $branch_b]]
link $end_side 0 $z_units
set z_x [unit_x [lindex $z_units 0]]
exit_route $z_x $end_band $end_from $end_to

# ------------------------------------------------------------ ports
lassign $pin_top low high
foreach {name x} [list TAPP $tapp_x TAPN $tapn_x VREF $vref_x] {
    pin $name metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}
lassign [expr {$end_side eq "top" ? $pin_top : $pin_bottom}] low high
foreach {name x} [list X $x_x Y $y_x Z $z_x] {
    pin $name metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}
lassign $pin_bottom low high
pin VBG metal2 [expr {$vbg_x - 0.3}] $low [expr {$vbg_x + 0.3}] $high
set vssa_x [unit_x 0]
pin VSSA metal1 [expr {$vssa_x - 0.5}] [expr {[lindex $pad_high 1] - 0.2}] [expr {$vssa_x + 0.5}] [expr {$ring_high + 0.2}]

# ------------------------------------------------------------ output
select top cell
file mkdir build/layout
gds write build/layout/hantrim_res.gds
quit -noprompt
