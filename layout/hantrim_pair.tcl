# ---------------------------------------------------------------------------
# hantrim_pair.tcl  Op-amp input pair, common-centroid layout
# ---------------------------------------------------------------------------
# Matching: the A units (INN, D1) and B units (INP, D2) sit in the order
# ABBA BAAB, so both sides share one centroid. Every unit has the same
# source-left, drain-right orientation, and an off dummy closes each end.
# Gates leave upward and drains downward, so no signal crosses a channel.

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
# The generated cell is 11.43 um wide between its guard-ring centres, so a
# pitch of 11.43 um merges neighbouring rings into one substrate tie. With
# no lower gate contact the cell is 11.26 um tall, and its gate contact
# lies 5.005 to 5.235 um above the centre.
load hantrim_pair
set pitch 11.43
set order {D A B B A B A A B D}
set half_x 5.715
set half_y 5.63

set index 0
foreach unit $order {
    box [expr {$index * $pitch}]um 0um [expr {$index * $pitch}]um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt M${unit}${index} \
        w 10 l 10 nf 1 botc 0
    incr index
}

# ------------------------------------------------------------ buses
set left  [expr {$half_x - 5.4}]
set right [expr {($index - 1) * $pitch + $half_x + 5.4}]
set bus_inn  {7.0 7.8}
set bus_inp  {8.6 9.4}
set bus_tail {-7.8 -7.0}
set bus_d1   {-9.4 -8.6}
set bus_d2   {-11.0 -10.2}

foreach bus [list $bus_inn $bus_inp $bus_tail $bus_d1 $bus_d2] {
    lassign $bus low high
    rect metal2 $left [expr {$half_y + $low}] $right [expr {$half_y + $high}]
}

# ------------------------------------------------------------ wiring
# Source and drain stripes are 0.23 um wide at +/-5.03 um from the centre;
# they are widened outward to take a via.
proc stripe {x_inner x_outer bus} {
    global half_y
    lassign $bus low high
    set x1 [expr {min($x_inner, $x_outer)}]
    set x2 [expr {max($x_inner, $x_outer)}]
    rect metal1 $x1 [expr {$half_y + $low}] $x2 [expr {$half_y - 5.1}]
    rect via1 $x1 [expr {$half_y + $low + 0.25}] $x2 [expr {$half_y + $high - 0.25}]
}

proc gate {x bus} {
    global half_y
    lassign $bus low high
    rect metal1 [expr {$x - 0.5}] [expr {$half_y + 5.02}] [expr {$x + 0.5}] [expr {$half_y + $high}]
    rect via1 [expr {$x - 0.15}] [expr {$half_y + $low + 0.25}] [expr {$x + 0.15}] [expr {$half_y + $high - 0.25}]
}

set index 0
foreach unit $order {
    set x [expr {$index * $pitch + $half_x}]
    set source_x [expr {$x - 5.03}]
    set drain_x  [expr {$x + 5.03}]
    stripe $source_x [expr {$source_x - 0.4}] $bus_tail
    switch $unit {
        A { stripe $drain_x [expr {$drain_x + 0.4}] $bus_d1; gate $x $bus_inn }
        B { stripe $drain_x [expr {$drain_x + 0.4}] $bus_d2; gate $x $bus_inp }
        D {
            # dummy gate tied down to its own guard ring
            stripe $drain_x [expr {$drain_x + 0.4}] $bus_tail
            rect metal1 [expr {$x - 0.5}] [expr {$half_y + 5.02}] [expr {$x + 0.5}] [expr {$half_y + 6.2}]
            rect viali [expr {$x - 0.2}] [expr {$half_y + 5.46}] [expr {$x + 0.2}] [expr {$half_y + 5.8}]
        }
    }
    incr index
}

# ------------------------------------------------------------ ports
foreach {name bus} [list INN $bus_inn INP $bus_inp TAIL $bus_tail D1 $bus_d1 D2 $bus_d2] {
    lassign $bus low high
    pin $name metal2 $left [expr {$half_y + $low}] [expr {$left + 1.0}] [expr {$half_y + $high}]
}
pin VSSA metal1 [expr {$half_x - 0.5}] [expr {$half_y + 5.02}] [expr {$half_x + 0.5}] [expr {$half_y + 6.2}]

# ------------------------------------------------------------ output
select top cell
file mkdir build/layout
gds write build/layout/hantrim_pair.gds
quit -noprompt
