# interpolator: resistor string with its end capacitors, pre-buffers and receiver copy

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires, extended by half their width at both ends
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with 0.085 um of both metals on every side, as the KLayout deck asks
proc via1 {x y} {
    foreach layer {metal1 metal2} {
        via $layer $x $y 0.32
    }
    via via1 $x $y 0.26
}

# metal2 to metal4, with a metal3 pad large enough for met3.6
proc stack {x y} {
    via metal3 $x $y 0.5
    via via2 $x $y 0.4
    via via3 $x $y 0.4
}

# lower left corner of the generated cell at x, y
proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# string resistors, as analog/interpolator.spice gives them
set lengths {0.585 0.785 0.645 1.075 1.23 1.59 5.235 4.675}
set units {5 5 4 4 3 2 1 2}

# pre-buffer stages from the input, and the receiver copy: fingers, finger widths p and n
set stages {{1 4 2} {2 5 2} {5 5 2}}
set receiver {1 6 3}

# levels
set vdd_ring 1.0
set vss_ring 20.25
set link 12.0
set pitch 1.89
set body_bottom [expr {$vss_ring + 3.38}]
set bottom_band [list [expr {$body_bottom - 1.9}] [expr {$body_bottom - 0.7}]]
set top_band [list [expr {$body_bottom + 1.3}] [expr {$body_bottom + 2.5}]]
set ring_low [expr {$body_bottom - 2.98}]
# The ring's top side clears the longest strip's implant by poly.9, which grows by twice the length
set longest [tcl::mathfunc::max {*}$lengths]
set ring_high [expr {$body_bottom + 3.915 + 2 * max(0.0, $longest - 1.433)}]
set top [expr {$ring_high + 0.94}]

# string slots
# Every resistor owns a slot of five strips, the unused places are dummies, so the taps fall on a
# regular pitch. The two ends mirror each other about the middle of the string.
set x0 1.825
proc strip {s} {
    global x0 pitch
    expr {$x0 + $s * $pitch}
}
proc boundary {k} {
    expr {[strip [expr {5 * $k}]] + 0.945}
}
set middle [expr {([boundary 0] + [boundary 8]) / 2.0}]
proc mirror {x} {
    global middle
    expr {2 * $middle - $x}
}
set row_right [expr {[strip 41] + 1.525}]

# inverter
# The P guard ring's bottom side sits in the vdd rail and N guard ring's top side in the vss rail.
# The gate comb is on the input side, source and drain bars on metal2 run to the output side.
# Devices are generated flowing left and flipped to flow right, and fingers are counted from the
# input side, so an inverter flowing right is the mirror image of one flowing left. Neighbours share
# a guard ring side, and only the one whose output faces it puts contacts there.
proc step {l nf} {
    expr {$l + ($nf == 1 ? 0.29 : 0.33)}
}
proc half_width {l nf} {
    expr {$nf * [step $l $nf] / 2.0 + 0.57}
}
proc inverter {name center dir l nf wp wn shared} {
    global vdd_ring vss_ring
    set step [step $l $nf]
    set half [expr {$nf * $step / 2.0}]
    set ring [half_width $l $nf]
    set input [expr {$center - $dir * $ring}]
    set output [expr {$center + $dir * $ring}]
    set yp [expr {$vdd_ring + $wp / 2.0 + 0.83}]
    set yn [expr {$vss_ring - $wn / 2.0 - 0.785}]
    # the generator aligns the guard ring's center line to the box
    set left [expr {$center - $ring}]
    set guard [expr {$shared ? {grc 0} : {}}]
    place pfet_01v8 ${name}p $left $vdd_ring w $wp l $l nf $nf {*}$guard
    place nfet_01v8 ${name}n $left [expr {$yn - $wn / 2.0 - 0.785}] w $wn l $l nf $nf {*}$guard
    if {$dir > 0} {
        foreach device {p n} {
            select cell $name$device
            sideways
        }
        select clear
    }

    # gates
    set reach [expr {$center + $dir * ($half - $step / 2.0 + 0.145)}]
    foreach y [list [expr {$yp - $wp / 2.0 - 0.32}] [expr {$yp + $wp / 2.0 + 0.32}] \
                   [expr {$yn - $wn / 2.0 - 0.275}] [expr {$yn + $wn / 2.0 + 0.275}]] {
        hwire metal1 $input $reach $y 0.23
    }
    rect metal1 [expr {$input - 0.15}] [expr {$vdd_ring + 0.395}] \
        [expr {$input + 0.15}] [expr {$vss_ring - 0.395}]

    # sources and drains
    set first [expr {$center - $dir * $half}]
    foreach {y width source} [list $yp $wp -1 $yn $wn 1] {
        foreach {parity side} [list 0 $source 1 [expr {-$source}]] {
            set ybar [expr {$y + $side * $width / 4.0}]
            set far $output
            for {set i $parity} {$i <= $nf} {incr i 2} {
                set x [expr {$first + $dir * $i * $step}]
                via1 $x $ybar
                if {abs($x - $output) > abs($far - $output)} {set far $x}
            }
            hwire metal2 $far $output $ybar 0.32
        }
    }
    vwire metal2 $output [expr {$yp + $wp / 4.0}] [expr {$yn - $wn / 4.0}] 0.3
    vwire metal2 $output 0.6 [expr {$yp - $wp / 4.0}] 0.3
    vwire metal2 $output [expr {$yn + $wn / 4.0}] [expr {$vss_ring + 0.2}] 0.3
    via1 $output 0.6
    via1 $output [expr {$vss_ring + 0.2}]

    # well and substrate ties
    set inner [expr {$ring - 0.45}]
    foreach y [list $vdd_ring $vss_ring] {
        rect mcon [expr {$center - $inner}] [expr {$y - 0.085}] [expr {$center + $inner}] [expr {$y + 0.085}]
    }
    return [list $input $output]
}

# pre-buffer from its output back to its input, stage 1 last
proc prebuffer {name output dir} {
    global stages link
    set x $output
    for {set k [llength $stages]} {$k > 0} {incr k -1} {
        lassign [lindex $stages [expr {$k - 1}]] nf wp wn
        set center [expr {$x - $dir * [half_width 0.15 $nf]}]
        set x [lindex [inverter $name$k $center $dir 0.15 $nf $wp $wn [expr {$k > 1}]] 0]
        if {$k > 1} {
            via1 $x $link
        }
    }
    return $x
}

# end capacitors
# C1 is flipped so that its bottom plate contact faces the left edge, C2 is drawn as generated
# with its contact at the right edge. Other metal3 keeps 1.4 um from either capm (capm.11).
set cap_side 13.99
set cap_half [expr {$cap_side / 2.0}]
set cap_top [expr {$vss_ring - 0.6}]
set plate_top [expr {$cap_top - 0.4}]
set c1_center [expr {0.3 + $cap_half + 0.93}]
set c2_center [mirror $c1_center]
foreach name {c1 c2} center [list $c1_center $c2_center] {
    place cap_mim_m3_1 $name [expr {$center - $cap_half - 0.93}] [expr {$cap_top - $cap_side - 0.4}] \
        w $cap_side l $cap_side
}
select cell c1
sideways
select clear
set c1_plate [expr {$c1_center + $cap_half + 0.53}]
set c1_capm [expr {$c1_center + $cap_half + 0.73}]

# pre-buffers flowing outwards into their capacitors
# The receiver copy sits between the lag pre-buffer and C2, and the lead side keeps the same gap.
set gap [expr {2 * [half_width 0.25 [lindex $receiver 0]]}]
set lead_output [expr {$c1_capm + 1.6 + $gap}]
set lag_output [mirror $lead_output]
set lead_input [prebuffer lead $lead_output -1]
set lag_input [prebuffer lag $lag_output 1]
foreach x [list $lead_output $lag_output] plate [list [expr {$c1_plate - 0.5}] [mirror [expr {$c1_plate - 0.5}]]] {
    stack $x $link
    hwire metal4 $plate $x $link 0.6
}

# receiver copy
# The lead side carries the copy's input wire without the copy, so that the two ends differ only by
# the copy's gates and their comb, which stand for tap 0's receiver in the fine mux.
lassign $receiver nf wp wn
set copy_output [lindex [inverter dummy [expr {$lag_output + $gap / 2.0}] 1 0.25 $nf $wp $wn 1] 1]
rect metal1 [expr {$lead_output - 0.15}] [expr {$vdd_ring + 0.395}] \
    [expr {$lead_output + 0.15}] [expr {$vss_ring - 0.395}]
foreach x [list $lead_output $lag_output] {
    via1 $x $link
}

# inputs
foreach x [list $lead_input $lag_input] {
    via1 $x $link
    vwire metal2 $x 0.15 $link 0.3
}

# n-well over all P devices
set well_right [expr {$copy_output + 0.265}]
rect nwell [mirror $well_right] [expr {$vdd_ring - 0.265}] $well_right [expr {$vdd_ring + 7.925}]

# resistor string
# Strips are aligned at the bottom of their bodies.
set strips {}
place res_high_po_1p41 rdummy0 [expr {[strip 0] - 0.705}] [expr {$body_bottom - 2.16}] \
    w 1.41 l [lindex $lengths 0] nx 1 guard 0 vias 0
lappend strips [list [lindex $lengths 0] 0]
foreach l $lengths u $units slot {1 2 3 4 5 6 7 8} {
    place res_high_po_1p41 r$slot [expr {[strip [expr {5 * $slot - 4}]] - 0.705}] [expr {$body_bottom - 2.16}] \
        w 1.41 l $l nx 5 guard 0 vias 0
    set start [expr {(5 - $u) / 2}]
    for {set j 0} {$j < 5} {incr j} {
        lappend strips [list $l [expr {$j >= $start && $j < $start + $u}]]
    }
}
place res_high_po_1p41 rdummy1 [expr {[strip 41] - 0.705}] [expr {$body_bottom - 2.16}] \
    w 1.41 l [lindex $lengths 7] nx 1 guard 0 vias 0
lappend strips [list [lindex $lengths 7] 0]

# substrate ring around the string
set ring [list 0.3 $ring_low $row_right [expr {$ring_low + 0.34}] \
              0.3 $ring_high $row_right [expr {$ring_high + 0.34}] \
              0.3 $ring_low 0.64 [expr {$ring_high + 0.34}] \
              [expr {$row_right - 0.34}] $ring_low $row_right [expr {$ring_high + 0.34}]]
foreach {x1 y1 x2 y2} $ring {
    set long [expr {$x2 - $x1 > $y2 - $y1}]
    rect psubdiff [expr {$x1 - 0.12 * $long}] [expr {$y1 - 0.12 * !$long}] \
        [expr {$x2 + 0.12 * $long}] [expr {$y2 + 0.12 * !$long}]
}
foreach {x1 y1 x2 y2} $ring {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# Band of a strip's top head, which starts 0.16 um under the strip's length and runs 2.16 um. A
# strip too long for the common band gets a band on its own head.
proc head_band {l} {
    global top_band body_bottom
    if {$l <= 1.95} {return $top_band}
    return [list [expr {$body_bottom + $l - 0.06}] [expr {$body_bottom + $l + 1.14}]]
}

# strip ends
# Live strips get contacts to the tap bars; dummies are tied to the ring on local interconnect.
set s 0
foreach entry $strips {
    lassign $entry l live
    set x [strip $s]
    set body [expr {$l - 0.16}]
    if {$live} {
        foreach band [list $bottom_band [head_band $l]] {
            rect mcon [expr {$x - 0.5}] [expr {[lindex $band 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $band 1] - 0.1}]
        }
    } else {
        rect locali [expr {$x - 0.5}] [expr {$ring_low + 0.24}] [expr {$x + 0.5}] [expr {$body_bottom - 2.0}]
        rect locali [expr {$x - 0.5}] [expr {$body_bottom + $body + 2.0}] [expr {$x + 0.5}] [expr {$ring_high + 0.1}]
    }
    incr s
}

# tap bars
# Bar k joins the strips of R(k) and R(k+1): even bars below the row, odd bars above it. Every bar
# spans both slots whole, over the dummies' heads too, so each tap carries the same bar.
# An odd bar whose two strips differ in length has each half on its own strip's head and a joint
# at the tap.
for {set k 0} {$k <= 8} {incr k} {
    set x [boundary $k]
    set left [expr {$k > 0 ? $x - 5 * $pitch + 0.24 : $x - 0.3}]
    set right [expr {$k < 8 ? $x + 5 * $pitch - 0.24 : $x + 0.3}]
    if {$k % 2 == 0} {
        rect metal1 $left [lindex $bottom_band 0] $right [lindex $bottom_band 1]
        continue
    }
    set low [head_band [lindex $lengths [expr {$k - 1}]]]
    set high [head_band [lindex $lengths $k]]
    rect metal1 $left [lindex $low 0] $x [lindex $low 1]
    rect metal1 $x [lindex $high 0] $right [lindex $high 1]
    rect metal1 [expr {$x - 0.15}] [expr {min([lindex $low 0], [lindex $high 0])}] \
        [expr {$x + 0.15}] [expr {max([lindex $low 1], [lindex $high 1])}]
}

# tap wires
# Every tap runs on metal2 from the bottom band to the top edge, so each carries the same wire
# whether its bar is above or below the row. The far end carries tap 0's wire too.
set bottom_tap [expr {$body_bottom - 1.3}]
for {set k 0} {$k <= 8} {incr k} {
    set x [boundary $k]
    vwire metal2 $x [expr {$bottom_tap - 0.1}] [expr {$top - 0.2}] 0.4
    set band [head_band [lindex $lengths [expr {max($k - 1, 0)}]]]
    via1 $x [expr {$k % 2 ? ([lindex $band 0] + [lindex $band 1]) / 2.0 : $bottom_tap}]
}

# string ends down to the capacitors' top plates
foreach k {0 8} {
    set x [boundary $k]
    stack $x $bottom_tap
    vwire metal4 $x [expr {$plate_top - 0.5}] $bottom_tap 0.6
}

# rails
rect metal1 0 0 [mirror 0] 1.2
rect metal1 0 [expr {$vss_ring - 0.2}] [mirror 0] [expr {$vss_ring + 0.85}]

# capacitor bottom plates to vss
foreach center [list [expr {$c1_center + 4}] [mirror [expr {$c1_center + 4}]]] {
    rect metal3 [expr {$center - 1.5}] [expr {$cap_top - 0.2}] [expr {$center + 1.5}] [expr {$vss_ring + 0.3}]
    rect via2 [expr {$center - 1.4}] [expr {$vss_ring - 0.15}] [expr {$center + 1.4}] [expr {$vss_ring + 0.25}]
    rect via1 [expr {$center - 1.4}] [expr {$vss_ring - 0.15}] [expr {$center + 1.4}] [expr {$vss_ring + 0.25}]
}

# ports
set ports {}
foreach name {lead lag} x [list $lead_input $lag_input] {
    lappend ports $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
for {set k 0} {$k < 8} {incr k} {
    set x [boundary $k]
    lappend ports tap$k metal2 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}
lappend ports vdd metal1 0 0 2 1.2
lappend ports vss metal1 0 [expr {$vss_ring - 0.2}] 2 [expr {$vss_ring + 0.85}]
foreach {name layer x1 y1 x2 y2} $ports {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# drawn in the unnamed cell, so an old interpolator.mag is never read back
cellname rename (UNNAMED) interpolator
writeall force
gds write interpolator.gds
quit -noprompt
