# interpolator: resistor string with its end capacitors, pre-buffers and receiver copies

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
set lengths {0.64 0.62 0.51 0.91 0.95 1.045 1.37 1.915}
set units {5 5 4 4 3 2 1 2}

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

# inverter
# Neighbours that share a guard ring side pass glc 0, so only one of them puts contacts there. The
# P guard ring's bottom side sits in the vdd rail and N guard ring's top side in the vss rail. The
# gate comb is on the input side, source and drain bars on metal2 run to the output side.
proc inverter {name center dir l nf wp wn args} {
    global vdd_ring vss_ring link
    set step [expr {$l + ($nf == 1 ? 0.29 : 0.33)}]
    set half [expr {$nf * $step / 2.0}]
    set ring [expr {$half + 0.57}]
    set input [expr {$center - $dir * $ring}]
    set output [expr {$center + $dir * $ring}]
    set yp [expr {$vdd_ring + $wp / 2.0 + 0.83}]
    set yn [expr {$vss_ring - $wn / 2.0 - 0.785}]
    # the generator aligns the guard ring's center line to the box
    set left [expr {$center - $ring}]
    place pfet_01v8 ${name}p $left $vdd_ring w $wp l $l nf $nf {*}$args
    place nfet_01v8 ${name}n $left [expr {$yn - $wn / 2.0 - 0.785}] w $wn l $l nf $nf {*}$args

    # gates
    set reach [expr {$center + $dir * ($half - $step / 2.0 + 0.145)}]
    foreach y [list [expr {$yp - $wp / 2.0 - 0.32}] [expr {$yp + $wp / 2.0 + 0.32}] \
                   [expr {$yn - $wn / 2.0 - 0.275}] [expr {$yn + $wn / 2.0 + 0.275}]] {
        hwire metal1 $input $reach $y 0.23
    }
    rect metal1 [expr {$input - 0.15}] [expr {$vdd_ring + 0.395}] \
        [expr {$input + 0.15}] [expr {$vss_ring - 0.395}]

    # sources and drains
    set first [expr {$center - $half}]
    foreach {y width source} [list $yp $wp -1 $yn $wn 1] {
        foreach {parity side} [list 0 $source 1 [expr {-$source}]] {
            set ybar [expr {$y + $side * $width / 4.0}]
            set far $output
            for {set i $parity} {$i <= $nf} {incr i 2} {
                set x [expr {$first + $i * $step}]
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

# end capacitors
# C1 is flipped so that its bottom plate contact faces the cell's edge. Other metal3 keeps 1.4 um
# from either capm (capm.11).
set c1_side 19.21
set c2_side 18.61
set c1_half [expr {$c1_side / 2.0}]
set c2_half [expr {$c2_side / 2.0}]
set c1_top [expr {$vss_ring - 0.6}]
place cap_mim_m3_1 c1 0.3 [expr {$c1_top - 2 * ($c1_half + 0.2)}] w $c1_side l $c1_side
select cell c1
sideways
select clear
set c1_center [expr {0.3 + $c1_half + 0.93}]
set c1_plate [list [expr {$c1_center - $c1_half + 0.93}] [expr {$c1_center + $c1_half + 0.53}] [expr {$c1_top - $c1_side}] [expr {$c1_top - 0.4}]]
set c1_capm_right [expr {$c1_center + $c1_half + 0.73}]

# lead pre-buffer, flowing left into C1
set x [expr {$c1_capm_right + 1.6}]
set lead3 [inverter lead3 [expr {$x + 2.73}] -1 0.15 9 5 2]
set lead2 [inverter lead2 [expr {[lindex $lead3 0] + 1.29}] -1 0.15 3 5 2 glc 0]
set lead1 [inverter lead1 [expr {[lindex $lead2 0] + 0.79}] -1 0.15 1 4 2 glc 0]
foreach stage [list $lead2 $lead1] {
    via1 [lindex $stage 1] $link
}
set lead_output [lindex $lead3 1]
stack $lead_output $link
hwire metal4 [expr {[lindex $c1_plate 1] - 0.5}] $lead_output $link 0.6

# lag pre-buffer, flowing right into the receiver copies and C2
set lag1 [inverter lag1 [expr {[lindex $lead1 0] + 0.9 + 0.79}] 1 0.15 1 4 2]
set lag2 [inverter lag2 [expr {[lindex $lag1 1] + 1.29}] 1 0.15 3 5 2 glc 0]
set lag3 [inverter lag3 [expr {[lindex $lag2 1] + 2.73}] 1 0.15 9 5 2 glc 0]
foreach stage [list $lag1 $lag2 $lag3] {
    via1 [lindex $stage 1] $link
}
set lag_output [lindex $lag3 1]
via via2 $lag_output $link 0.4

# inputs
foreach stage [list $lead1 $lag1] {
    set x [lindex $stage 0]
    via1 $x $link
    vwire metal2 $x 0.15 $link 0.3
}

# receiver copies
# Pairs share their input side, so the end net is one comb for two copies.
set x $lag_output
for {set copy 0} {$copy < 8} {incr copy} {
    if {$copy % 2 == 0} {
        set stage [inverter dummy$copy [expr {$x + 0.84}] 1 0.25 1 6 3 glc 0]
        set x [expr {[lindex $stage 1] + 0.9}]
    } else {
        set stage [inverter dummy$copy [expr {$x + 0.84}] -1 0.25 1 6 3]
        set x [lindex $stage 0]
        via1 $x $link
        via via2 $x $link 0.4
    }
}
hwire metal3 $lag_output $x $link 0.4
via via3 $x $link 0.4
set nwell_right [expr {$x + 0.265}]

set c2_capm_left [expr {$x + 0.2 + 1.4}]
set c2_center [expr {$c2_capm_left + $c2_half + 0.73}]
set c2_top $c1_top
place cap_mim_m3_1 c2 [expr {$c2_center - $c2_half - 0.93}] [expr {$c2_top - 2 * ($c2_half + 0.2)}] w $c2_side l $c2_side
set c2_plate [list [expr {$c2_center - $c2_half - 0.53}] [expr {$c2_center + $c2_half - 0.93}] [expr {$c2_top - $c2_side}] [expr {$c2_top - 0.4}]]
hwire metal4 $x [expr {[lindex $c2_plate 0] + 0.5}] $link 0.6

# n-well over all P devices
rect nwell [expr {[lindex $lead3 1] - 0.265}] [expr {$vdd_ring - 0.265}] $nwell_right [expr {$vdd_ring + 7.925}]

# resistor string
# Every resistor owns a slot of five strips, the unused places are dummies, so the taps fall on a
# regular pitch. Strips are aligned at the bottom of their bodies.
set x0 1.825
proc strip {s} {
    global x0 pitch
    expr {$x0 + $s * $pitch}
}
proc boundary {k} {
    expr {[strip [expr {5 * $k}]] + 0.945}
}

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
set row_right [expr {[strip 41] + 1.525}]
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

# strip ends
# Live strips get contacts to the tap bars; dummies are tied to the ring on local interconnect.
set s 0
foreach entry $strips {
    lassign $entry l live
    set x [strip $s]
    set body [expr {$l - 0.16}]
    if {$live} {
        foreach band [list $bottom_band $top_band] {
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
for {set k 0} {$k <= 8} {incr k} {
    set band [expr {$k % 2 ? $top_band : $bottom_band}]
    set x [boundary $k]
    set left [expr {$k > 0 ? $x - 5 * $pitch + 0.24 : $x - 0.3}]
    set right [expr {$k < 8 ? $x + 5 * $pitch - 0.24 : $x + 0.3}]
    rect metal1 $left [lindex $band 0] $right [lindex $band 1]
}

# tap wires
# Every tap runs on metal2 from the bottom band to the top edge, so each carries the same wire
# whether its bar is above or below the row.
set bottom_tap [expr {$body_bottom - 1.3}]
for {set k 0} {$k < 8} {incr k} {
    set x [boundary $k]
    vwire metal2 $x [expr {$bottom_tap - 0.1}] [expr {$top - 0.2}] 0.4
    via1 $x [expr {$k % 2 ? $body_bottom + 1.9 : $bottom_tap}]
}

# string ends down to the capacitors' top plates
foreach k {0 8} plate [list $c1_plate $c2_plate] {
    set x [boundary $k]
    if {$k == 8} {
        via1 $x $bottom_tap
        vwire metal2 $x $bottom_tap $bottom_tap 0.4
    }
    stack $x $bottom_tap
    vwire metal4 $x [expr {[lindex $plate 3] - 0.5}] $bottom_tap 0.6
}

# rails
set right [expr {max($row_right, $c2_center + $c2_half + 0.93) + 0.3}]
rect metal1 0 0 $right 1.2
rect metal1 0 [expr {$vss_ring - 0.2}] $right [expr {$vss_ring + 0.85}]

# capacitor bottom plates to vss
foreach center [list [expr {$c1_center + 4}] [expr {$c2_center - 2}]] plate_top [list $c1_top $c2_top] {
    rect metal3 [expr {$center - 1.5}] [expr {$plate_top - 0.2}] [expr {$center + 1.5}] [expr {$vss_ring + 0.3}]
    rect via2 [expr {$center - 1.4}] [expr {$vss_ring - 0.15}] [expr {$center + 1.4}] [expr {$vss_ring + 0.25}]
    rect via1 [expr {$center - 1.4}] [expr {$vss_ring - 0.15}] [expr {$center + 1.4}] [expr {$vss_ring + 0.25}]
}

# ports
set ports {}
lappend ports lead metal2 [expr {[lindex $lead1 0] - 0.15}] 0 [expr {[lindex $lead1 0] + 0.15}] 0.5
lappend ports lag metal2 [expr {[lindex $lag1 0] - 0.15}] 0 [expr {[lindex $lag1 0] + 0.15}] 0.5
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
