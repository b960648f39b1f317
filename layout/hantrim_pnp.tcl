# ---------------------------------------------------------------------------
# hantrim_pnp.tcl  Core pnp array, 10x10 with padding and dummy rims
# ---------------------------------------------------------------------------
# Matching: Q1 is four units in the centre and the 32 Q2 units ring it in a
# 6x6 block, so both share one centroid. The next rim holds 28 padding units
# on E1 and the outer rim four more at its corners among 32 dummies, so
# every active unit has neighbours on all four sides. E1 and E2 leave by
# mirrored metal2 trunks of equal length.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------ units
# The kit's cell is 6.7 um square with its collector tap 0.13 um inside the
# edge. A pitch of 6.44 um lays neighbouring collector taps edge to edge,
# so they merge (a 0.26 um gap would break the 0.27 um tap spacing), and it
# leaves the base wells exactly the 1.27 um nwell spacing apart.
load hantrim_pnp
set pitch 6.44
set size  10
set plan {
    {P D D D D D D D D P}
    {D P P P P P P P P D}
    {D P 2 2 2 2 2 2 P D}
    {D P 2 2 2 2 2 2 P D}
    {D P 2 2 1 1 2 2 P D}
    {D P 2 2 1 1 2 2 P D}
    {D P 2 2 2 2 2 2 P D}
    {D P 2 2 2 2 2 2 P D}
    {D P P P P P P P P D}
    {P D D D D D D D D P}
}
set width [expr {($size - 1) * $pitch + 6.7}]

for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set unit [lindex $plan $row $column]
        box [expr {$column * $pitch}]um [expr {$row * $pitch}]um [expr {$column * $pitch}]um [expr {$row * $pitch}]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q${unit}_${row}_${column}
    }
}

# ------------------------------------------------------------ unit straps
# Base to collector for Q1, Q2 and dummies, emitter to base for padding and
# dummies. Every unit gets its straps at the same place on its top side.
set track_e1 {2.05 2.65}
set track_e2 {4.05 4.65}

for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set unit [lindex $plan $row $column]
        set x [expr {$column * $pitch + 3.35}]
        set y [expr {$row * $pitch}]
        if {$unit ne "P"} {
            rect locali [expr {$x - 0.4}] [expr {$y + 5.7}] [expr {$x + 0.4}] [expr {$y + 6.15}]
        }
        if {$unit ne "1" && $unit ne "2"} {
            rect locali [expr {$x - 0.4}] [expr {$y + 5.0}] [expr {$x + 0.4}] [expr {$y + 5.45}]
        }
        switch $unit {
            1 - P { set track $track_e1 }
            2     { set track $track_e2 }
            D     { continue }
        }
        lassign $track low high
        rect via1 [expr {$x - 1.2}] [expr {$y + $low + 0.1}] [expr {$x + 1.2}] [expr {$y + $high - 0.1}]
    }
}

# ------------------------------------------------------------ emitter tracks
set trunk_gap   1.5
set trunk_width 0.8
set bottom     -3.0
set top        [expr {$width + 0.5}]
set e1_trunk   [list [expr {-$trunk_gap - $trunk_width}] [expr {-$trunk_gap}]]
set e2_trunk   [list [expr {$width + $trunk_gap}] [expr {$width + $trunk_gap + $trunk_width}]]

# Each row's E1 track runs from the E1 trunk to its last E1 unit, and its
# E2 track from its first Q2 unit to the E2 trunk.
for {set row 0} {$row < $size} {incr row} {
    set units [lindex $plan $row]
    set y [expr {$row * $pitch}]
    set last_e1 -1
    set first_e2 -1
    for {set column 0} {$column < $size} {incr column} {
        set unit [lindex $units $column]
        if {$unit eq "1" || $unit eq "P"} { set last_e1 $column }
        if {$unit eq "2" && $first_e2 < 0} { set first_e2 $column }
    }
    if {$last_e1 >= 0} {
        lassign $track_e1 low high
        rect metal2 [lindex $e1_trunk 0] [expr {$y + $low}] [expr {$last_e1 * $pitch + 3.35 + 1.3}] [expr {$y + $high}]
    }
    if {$first_e2 >= 0} {
        lassign $track_e2 low high
        rect metal2 [expr {$first_e2 * $pitch + 3.35 - 1.3}] [expr {$y + $low}] [lindex $e2_trunk 1] [expr {$y + $high}]
    }
}

lassign $e1_trunk e1_left e1_right
lassign $e2_trunk e2_left e2_right
rect metal2 $e1_left $bottom $e1_right $top
rect metal2 $e2_left $bottom $e2_right $top

# ------------------------------------------------------------ substrate tap
set middle [expr {$width / 2.0}]
rect locali [expr {$middle - 0.5}] -1.6 [expr {$middle + 0.5}] 0.4
rect viali  [expr {$middle - 0.3}] -1.4 [expr {$middle + 0.3}] -0.8
rect metal1 [expr {$middle - 0.5}] -1.6 [expr {$middle + 0.5}] -0.6

# ------------------------------------------------------------ ports
pin E1   metal2 $e1_left $bottom $e1_right [expr {$bottom + 0.8}]
pin E2   metal2 $e2_left $bottom $e2_right [expr {$bottom + 0.8}]
pin VSSA metal1 [expr {$middle - 0.5}] -1.6 [expr {$middle + 0.5}] -0.6

# ------------------------------------------------------------ output
select top cell
file mkdir build/layout
gds write build/layout/hantrim_pnp.gds
quit -noprompt
