# Fine mux: eight tap slices in a row, the output driver at the right end

# Start from an empty cell, not the last run's
file delete -force finemux.mag
load finemux

set column 1.05
set pitch [expr {6 * $column}]
set first 1.7
set driver [expr {$first + 8 * $pitch}]
set width [expr {$driver + 0.8}]

# rows and tracks
set ntop 3.8
set pbottom 5.2
set low 4.2
set high 4.8
set nstack 3.1
set bus 6.1
set height 12.1

proc place {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generator cell for each size, placed by its gate: an nfet hangs below y, a pfet stands on it
array set cells {}
proc device {type w l x y} {
    global cells
    set key $type/$w/$l
    if {![info exists cells($key)]} {
        if {$type eq "n"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 probe w $w l $l nf 1 guard 0 {*}$contacts
        select cell probe
        set name [instance list celldef]
        delete
        load $name
        box -100um -100um 100um 100um
        select area ${type}mos
        # select bbox answers in internal units of 5 nm
        lassign [select bbox] left bottom right top
        select clear
        load finemux
        set edge [expr {$type eq "n" ? $top : $bottom}]
        set cells($key) [list $name [expr {($left + $right) / 400.0}] [expr {$edge / 200.0}]]
    }
    lassign $cells($key) name centre edge
    getcell $name child ${centre}um ${edge}um parent ${x}um ${y}um
}

# Strip centre of a source or drain, from the gate centre
proc strip {l} { expr {$l / 2.0 + 0.145} }

proc via1 {x y} { square via1 $x $y 0.26 }

# Metal1 to metal3 on a device strip
proc stack {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    square metal2 $x $y 0.4
    square via2 $x $y 0.28
    square metal3 $x $y 0.4
}

# Source strips to their rails
proc rails {x l nw pw} {
    global ntop pbottom
    set source [expr {$x - [strip $l]}]
    rect metal1 [expr {$source - 0.115}] 0.2 [expr {$source + 0.115}] [expr {$ntop - $nw + 0.1}]
    rect metal1 [expr {$source - 0.115}] [expr {$pbottom + $pw - 0.1}] [expr {$source + 0.115}] 11.7
}

proc bar {x} {
    global ntop pbottom
    rect metal1 [expr {$x - 0.145}] [expr {$ntop + 0.16}] [expr {$x + 0.145}] [expr {$pbottom - 0.16}]
}

# Drain strips joined on metal2 across the gap
proc drains {x l} {
    global ntop pbottom
    set drain [expr {$x + [strip $l]}]
    foreach y [list [expr {$ntop - 0.25}] [expr {$pbottom + 0.25}]] {
        rect metal1 [expr {$drain - 0.13}] [expr {$y - 0.16}] [expr {$drain + 0.13}] [expr {$y + 0.16}]
        via1 $drain $y
    }
    rect metal2 [expr {$drain - 0.13}] [expr {$ntop - 0.41}] [expr {$drain + 0.13}] [expr {$pbottom + 0.41}]
}

# Inverter column: shared gate bar, sources to the rails
proc inverter {x nw pw l} {
    global ntop pbottom
    device n $nw $l $x $ntop
    device p $pw $l $x $pbottom
    bar $x
    rails $x $l $nw $pw
    drains $x $l
}

# Gate input on the gap's lower track, from the left
proc landing {x} {
    global low
    rect metal1 [expr {$x - 0.45}] [expr {$low - 0.16}] $x [expr {$low + 0.16}]
    via1 [expr {$x - 0.3}] $low
}

# Drain of one column to the gate of the next
proc jog {from to l} {
    global low
    rect metal2 [expr {$from + [strip $l] - 0.13}] [expr {$low - 0.13}] [expr {$to - 0.14}] [expr {$low + 0.13}]
}

# Slices
for {set slice 0} {$slice < 8} {incr slice} {
    set x [expr {$first + $slice * $pitch}]
    set receive $x
    set sharpen [expr {$x + $column}]
    set taper [expr {$x + 2 * $column}]
    set data [expr {$x + 3 * $column}]
    set enable [expr {$x + 4 * $column}]
    set invert [expr {$x + 5 * $column}]

    # receiver and sharpeners
    inverter $receive 3 6 0.25
    inverter $sharpen 1.5 3 0.15
    inverter $taper 2 4 0.15
    foreach gate [list $receive $sharpen $taper $data] {
        landing $gate
    }
    jog $receive $sharpen 0.25
    jog $sharpen $taper 0.15
    jog $taper $data 0.15

    # tri-state, series nodes bridged on metal1
    foreach position [list $data $enable] {
        device n 2 0.15 $position $ntop
        device p 6 0.15 $position $pbottom
    }
    bar $data
    rails $data 0.15 2 6
    rect metal1 [expr {$data + 0.105}] [expr {$ntop - 2}] [expr {$enable - 0.105}] $ntop
    rect metal1 [expr {$data + 0.105}] $pbottom [expr {$enable - 0.105}] [expr {$pbottom + 6}]

    # bus strap
    set out [expr {$enable + 0.22}]
    stack $out $nstack
    stack $out $bus
    rect metal3 [expr {$out - 0.2}] [expr {$nstack - 0.2}] [expr {$out + 0.2}] [expr {$bus + 0.2}]

    # enable inverter, fsel on the lower track, fselbar on the upper
    inverter $invert 0.5 1 0.15
    rect metal1 [expr {$enable - 0.145}] [expr {$low - 0.16}] [expr {$invert + 0.145}] [expr {$low + 0.16}]
    rect metal1 [expr {$enable - 0.145}] [expr {$high - 0.16}] [expr {$enable + 0.46}] [expr {$high + 0.16}]
    via1 [expr {$enable + 0.3}] $high
    rect metal2 [expr {$enable + 0.14}] [expr {$high - 0.13}] [expr {$invert + 0.35}] [expr {$high + 0.13}]

    # inputs from the bottom edge
    set tap [expr {$receive - 0.3}]
    set fsel [expr {$invert - 0.35}]
    via1 $fsel $low
    foreach {name input} [list tap$slice $tap fsel$slice $fsel] {
        rect metal2 [expr {$input - 0.13}] 0 [expr {$input + 0.13}] [expr {$low + 0.16}]
        set pins($name) [list [expr {$input - 0.13}] 0 [expr {$input + 0.13}] 0.3]
    }
}

# Slice 0 would have no neighbour on its left, so the enable inverter's wiring is copied
# there without its devices and tied to vss. Its tap then sees the same wires as every other tap.
set copy [expr {$first - $column}]
set channel [expr {$copy - 0.35}]
set drain [expr {$copy + [strip 0.15]}]
bar $copy
rails $copy 0.15 0.5 1
drains $copy 0.15
rect metal1 [expr {$drain - 0.115}] 0.2 [expr {$drain + 0.115}] $ntop
rect metal1 [expr {$drain - 0.115}] $pbottom [expr {$drain + 0.115}] [expr {$pbottom + 1}]
rect metal2 0 [expr {$high - 0.13}] [expr {$drain + 0.13}] [expr {$high + 0.13}]
rect metal1 [expr {$copy - 0.6}] [expr {$low - 0.16}] [expr {$copy + 0.145}] [expr {$low + 0.16}]
rect metal2 [expr {$channel - 0.13}] 0 [expr {$channel + 0.13}] [expr {$low + 0.16}]
via1 $channel $low
via1 $channel 0.24

# Bus
set left [expr {$first + 4 * $column + 0.02}]
set right [expr {$first + 7 * $pitch + 4 * $column + 0.42}]
rect metal3 $left [expr {$bus - 0.2}] $right [expr {$bus + 0.2}]

# Output driver
inverter $driver 2 4 0.15
landing $driver
set input [expr {$driver - 0.3}]
square metal2 $input $low 0.4
square via2 $input $low 0.28
rect metal3 [expr {$input - 0.2}] [expr {$low - 0.2}] [expr {$input + 0.2}] [expr {$bus + 0.2}]
square via3 $input $bus 0.32
set drain [expr {$driver + [strip 0.15]}]
rect metal2 [expr {$drain - 0.13}] [expr {$low - 0.13}] $width [expr {$low + 0.13}]
set pins(out) [list [expr {$width - 0.3}] [expr {$low - 0.13}] $width [expr {$low + 0.13}]]

# The driver takes the bus from its middle on metal4 laid over it, so the slices' distances to
# the driver pair off (0 with 7, 3 with 4) and the longest is 3.5 pitches instead of 7.
set middle [expr {$first + 3.5 * $pitch + 4 * $column + 0.22}]
square via3 $middle $bus 0.32
rect metal4 [expr {$middle - 0.2}] [expr {$bus - 0.2}] [expr {$input + 0.2}] [expr {$bus + 0.2}]

# Rails and well ties
rect metal1 0 0 $width 0.48
rect psubdiff 0.2 0.125 [expr {$width - 0.2}] 0.41
rect locali 0.2 0.07 [expr {$width - 0.2}] 0.41
rect psubdiffcont 0.32 0.155 [expr {$width - 0.32}] 0.325
rect viali 0.37 0.155 [expr {$width - 0.37}] 0.325
set pins(vss) [list 0 0 $width 0.48]

rect nwell 0 4.5 $width $height
rect metal1 0 11.48 $width 11.96
rect nsubdiff 0.2 11.55 [expr {$width - 0.2}] 11.89
rect locali 0.2 11.55 [expr {$width - 0.2}] 11.89
rect nsubdiffcont 0.32 11.635 [expr {$width - 0.32}] 11.805
rect viali 0.37 11.635 [expr {$width - 0.37}] 11.805
set pins(vdd) [list 0 11.48 $width 11.96]

# Ports in the schematic's order
set order {}
foreach group {tap fsel} {
    for {set slice 0} {$slice < 8} {incr slice} { lappend order $group$slice }
}
lappend order out vdd vss
set index 1
foreach name $order {
    lassign $pins($name) x1 y1 x2 y2
    place $x1 $y1 $x2 $y2
    set layer [expr {$name in {vdd vss} ? "metal1" : "metal2"}]
    label $name c $layer
    port make $index
    incr index
}

writeall force
gds write finemux.gds
quit -noprompt
