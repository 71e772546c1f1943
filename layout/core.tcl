# Core layout

source [file join [file dirname [info script]] draw.tcl]

namespace eval core {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace import ::draw::*
}

# Tap: a transmission gate from each stage output to the trace
# The p side sits above the axis and the n side below it, pfets on the left in one well.
proc core::tap_cell {} {
    load tap
    drc off

    # place the devices
    foreach {name y w} {mpp 2.6 2 mip 0 0.84 mpn -2.6 2} {
        device $name pfet_01v8 -1.2 $y w $w l 0.15 nf 1
    }
    foreach {name y} {mnp 2.6 min 0 mnn -2.6} {
        device $name nfet_01v8 1.2 $y w 0.42 l 0.15 nf 1
    }

    # grow the unused gate contacts to the least metal area
    foreach {x y side} {-1.2 3.92 1 -1.2 0.74 1 -1.2 -3.92 -1 1.2 2.115 -1 1.2 0.485 1 1.2 -2.115 1} {
        pad_fill $x $y $side
    }

    # draw the supply straps over their well and substrate taps
    rect nwell -3.4 -4.6 -0.5 4.6
    tap_column n -2.9 -4.3 4.3
    rect m1 -3.15 -4.6 -2.65 4.6
    tap_column p 2.9 -4.3 4.3
    rect m1 2.65 -4.6 3.15 4.6

    # join the inverter to the straps and to both pfet gates
    wire m1 -2.9 0 -1.42 0 0.23
    wire m1 1.42 0 2.9 0 0.23
    wire m1 -0.98 0 0.98 0 0.23
    wire m1 0 -1.28 0 1.28 0.23
    wire m1 -1.2 1.28 0 1.28 0.23
    wire m1 -1.2 -1.28 0 -1.28 0.23

    # run the enable up the right side
    via 1 -1.2 -0.74
    via 1 1.2 -0.6
    wire m2 -1.2 -0.74 2.1 -0.74
    wire m2 2.1 -4.6 2.1 3.085
    foreach side {1 -1} {
        set y [expr {$side * 3.085}]
        wire m1 1.2 $y 2.1 $y 0.23
        via 1 2.1 $y
    }

    # wire both pass gates, mirrored about the axis
    foreach side {1 -1} {
        set row [expr {$side * 2.6}]
        set jog [expr {$side * 3.3}]
        wire m1 -0.98 $row 0.98 $row 0.23
        stack 0 $row 1 3
        via 1 1.42 $row
        via 1 -1.42 $jog
        wire m2 1.42 $row 1.42 $jog
        wire m2 -3.4 $jog 1.42 $jog
    }

    # label the ports
    pin inp m2 -3.4 3.17 -3.0 3.43
    pin inn m2 -3.4 -3.43 -3.0 -3.17
    pin tracep m3 -0.25 2.35 0.25 2.85
    pin tracen m3 -0.25 -2.85 0.25 -2.35
    pin en m2 1.97 -4.6 2.23 -4.2
    pin vdd m1 -3.15 4.2 -2.65 4.6 power
    pin vss m1 2.65 -4.6 3.15 -4.2 ground
}

# Buffer: resistor-loaded pair, loads above, tail and its enable switch below
# The pair is one strip of eight fingers in ABBA order, two fingers a letter (drains outn, outp, outp,
# outn), with a shorted dummy at each end. The tail sits left of centre to make room for the switch.
proc core::buf_cell {} {
    load buf
    drc off

    # centres of the tail and its switch
    set tail -1.05
    set switch 2.94

    # place the devices
    device xpair nfet_01v8 0 0 w 6 l 0.3 nf 8
    device xdummyl nfet_01v8 -3.3 0 w 6 l 0.3 nf 1
    device xdummyr nfet_01v8 3.3 0 w 6 l 0.3 nf 1
    device xtail nfet_01v8 $tail -9 w 8 l 0.5 nf 6
    device xen nfet_01v8 $switch -9 w 8 l 0.15 nf 2
    device xload res_high_po_2p85 0 7.5 l 1.67 nx 4

    # draw the rails and a substrate tap row
    rect m1 -7 11 7 12
    rect m1 -7 -15 7 -14
    tap_row p -6.8 6.8 -14.5

    # tie the loads to vdd and the end dummies to vss
    rect m1 -3.07 10 -0.26 11
    rect m1 0.26 10 3.07 11
    foreach x {-4.995 4.995} {
        rect m1 [expr {$x - 0.25}] -14 [expr {$x + 0.25}] 10.355
        tap_column p $x -13.6 3.6
    }

    # tie the pair dummies to the vss straps beside them
    foreach x {-3.3 3.3} side {-1 1} {
        rect m1 [expr {$x - 0.335}] -3.39 [expr {$x + 0.335}] 3.39
        rect m1 [expr {$x + 0.335 * $side}] -0.25 [expr {4.745 * $side}] 0.25
    }

    # join the gate pads of each letter on both sides of the strip
    foreach y {3.16 -3.39} {
        rect m1 -2.21 $y -1.33 [expr {$y + 0.23}]
        rect m1 -1.03 $y 1.03 [expr {$y + 0.23}]
        rect m1 1.33 $y 2.21 [expr {$y + 0.23}]
    }

    # take the drains to the loads and out to the right edge
    foreach x {-1.77 1.77} {
        via 1 $x 2.3
    }
    wire m2 -1.77 2.3 1.77 2.3
    via 2 -1.665 2.3
    wire m3 -1.665 2.3 -1.665 5.2 0.3
    stack -1.665 5.2 1 3
    wire m2 -1.665 5.2 7 5.2
    foreach x {-0.59 0.59} {
        via 1 $x 1.5
    }
    wire m2 -0.59 1.5 1.665 1.5
    via 2 1.665 1.5
    wire m3 1.665 1.5 1.665 6.1 0.3
    stack 1.665 6.1 1 3
    wire m2 1.665 6.1 7 6.1

    # bring inp to both outer letters from above and inn to the inner one from below
    # The vias sit over source stripes, where they couple to no output.
    foreach x {-2.36 2.36} {
        via 1 $x 3.275 h
        wire m2 $x 3.275 $x 3.85
    }
    wire m2 -7 3.85 2.36 3.85
    via 1 0 -3.275 h
    wire m2 0 -3.275 0 -3.85
    wire m2 -7 -3.85 0 -3.85

    # take the common source down to the switch
    foreach index {0 2 4 6 8} {
        via 1 [stripe 0 0.3 8 $index] -1.5
    }
    wire m2 -2.36 -1.5 $switch -1.5
    via 2 $switch -1.5
    wire m3 $switch -1.5 $switch -8 0.3
    stack $switch -8 1 3

    # join the tail drains to the outer stripes of the switch
    foreach index {1 3 5} {
        via 1 [stripe $tail 0.5 6 $index] -6
    }
    foreach index {0 2} {
        via 1 [stripe $switch 0.15 2 $index] -6
    }
    wire m2 [stripe $tail 0.5 6 1] -6 [stripe $switch 0.15 2 2] -6

    # return the tail sources to the left vss strap on a wide line
    foreach index {0 2 4 6} {
        via 1 [stripe $tail 0.5 6 $index] -12
    }
    wire m2 -4.995 -12 [stripe $tail 0.5 6 6] -12 0.8
    via_bar 1 -4.995 -12 0.26 0.74

    # strap the tail gates
    rect m1 [expr {$tail - 2.205}] -4.84 [expr {$tail + 2.205}] -4.61
    via 1 [expr {$tail - 1.55}] -4.725 h
    wire m2 -7 -4.725 [expr {$tail - 1.55}] -4.725

    # join the switch gates, one contact a side, and take them down to the enable pin
    set top [expr {$switch + 0.24}]
    set low [expr {$switch - 0.24}]
    via 1 $top -4.725 h
    via 1 $low -13.275 h
    wire m2 $top -4.725 4.2 -4.725
    wire m2 4.2 -14 4.2 -4.725
    wire m2 $low -13.275 4.2 -13.275

    # label the ports
    pin inp m2 -7 3.72 -6.6 3.98
    pin inn m2 -7 -3.98 -6.6 -3.72
    pin vbn m2 -7 -4.855 -6.6 -4.595
    pin outp m2 6.6 5.97 7 6.23
    pin outn m2 6.6 5.07 7 5.33
    pin en m2 4.07 -14 4.33 -13.6
    pin vdd m1 -7 11 7 12 power
    pin vss m1 -7 -15 7 -14 ground
}

# Box of a port label of a cell, in the cell's own um
# Selecting the top cell first moves the box into the loaded cell, where findlabel can set it.
proc core::port_box {cell name} {
    load $cell
    units microns
    select top cell
    if {[catch {findlabel $name}]} {
        error "core: $cell has no port $name"
    }
    return [box values]
}

# Place a cell with its own origin at a point of the core, mirrored left to right if asked
proc core::place {cell name x y {mirror 0}} {
    variable origin
    load core
    select top cell
    select clear
    subcell $cell $x $y $name $mirror
    set origin($name) [list $cell $x $y $mirror]
}

# Port box of a placed instance, in core um
proc core::where {name port} {
    variable origin
    lassign $origin($name) cell dx dy mirror
    lassign [port_box $cell $port] x1 y1 x2 y2
    load core
    select top cell
    select clear
    if {$mirror} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc core::centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc core::centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc core::height {box} {
    return [expr {[lindex $box 3] - [lindex $box 1]}]
}

# Carry a net across a gap on a metal3 riser, from a right-edge pin to metal2 stubs at each target
# A target is {x y width}. Returns the riser's x and span.
proc core::riser {x from targets} {
    set y [centre_y $from]
    set ys [list $y]
    wire m2 [lindex $from 0] $y $x $y [height $from]
    via 2 $x $y
    foreach {target y width} $targets {
        wire m2 $x $y $target $y $width
        via 2 $x $y
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    wire m3 $x $low $x $high 0.4
    return [list $x $low $high]
}

# Label a net on the middle of a riser, for probes
proc core::riser_label {name riser} {
    lassign $riser x low high
    mark $name m3 $x [expr {($low + $high) / 2.0}]
}

# Stop when two metal2 stubs that share a stretch of a gap come too close
proc core::apart {y1 y2 space what} {
    if {abs($y1 - $y2) < $space} {
        error "core: $what are [format %.2f [expr {abs($y1 - $y2)}]] um apart, $space um needed"
    }
}

# Core: vga1, tap1, vga2, buf and tap2 from left to right about the axis of the vga1 inputs
# Run a metal2 bus at height bus from column x to both gain stages' pins, and label it
proc core::stage_bus {net x bus} {
    via 2 $x $bus
    foreach name {xvga1 xvga2} {
        set pin [where $name $net]
        rect m3 [lindex $pin 0] [expr {$bus - 0.2}] [lindex $pin 2] [lindex $pin 3]
        via 2 [centre_x $pin] $bus
    }
    set start [lindex [where xvga1 $net] 0]
    wire m2 $start $bus $x $bus 0.4
    pin_mark $net m2 $start [expr {$bus - 0.2}] [expr {$start + 0.4}] [expr {$bus + 0.2}]
}

proc core::core_cell {} {
    vga::draw
    tap_cell
    buf_cell
    load core
    drc off

    # read the cell sizes and the axis
    set tap_half [expr {-[lindex [port_box tap inp] 0]}]
    set buf_half [lindex [port_box buf vss] 2]
    set axis [expr {([centre_y [port_box vga1 inp]] + [centre_y [port_box vga1 inn]]) / 2.0}]
    set lift [expr {$axis - ([centre_y [port_box vga2 inp]] + [centre_y [port_box vga2 inn]]) / 2.0}]
    set lift [expr {round($lift * 200) / 200.0}]
    set pitch 1.2

    # place the cells
    # tap1 is mirrored so that its inputs face the risers on its right.
    place vga1 xvga1 1.5 0
    set edge1 [expr {1.5 + [lindex [port_box vga1 vss] 2]}]
    place tap xtap1 [expr {$edge1 + 0.6 + $tap_half}] $axis 1
    set gap1 [expr {$edge1 + 0.6 + 2 * $tap_half}]
    set left2 [expr {$gap1 + 3 * $pitch}]
    place vga2 xvga2 $left2 $lift
    set edge2 [expr {$left2 + [lindex [port_box vga2 vss] 2]}]
    set centre [expr {$edge2 + 4 * $pitch + 0.4 + $buf_half}]
    place buf xbuf $centre $axis
    set edge3 [expr {$centre + $buf_half}]
    set gap3 [expr {$edge3 + 2 * $pitch + 1.0}]
    place tap xtap2 [expr {$gap3 + $tap_half}] $axis
    set right [expr {$gap3 + 2 * $tap_half + 0.5}]
    set bottom [expr {min(0, $lift)}]

    # carry the stage outputs across the gaps, with a tap on the first and the last
    set bias [centre_y [where xbuf vbn]]
    foreach {side output input step tap} {p outp inp 1 3.3 n outn inn 2 -3.3} {
        set from [where xvga1 $output]
        set to [where xvga2 $input]
        apart [centre_y $from] $axis [expr {$tap_half + 1.5}] "vga1 $output and tap1"
        set riser1($side) [riser [expr {$gap1 + $step * $pitch}] $from [list \
            [lindex $to 0] [centre_y $to] [height $to] $gap1 [expr {$axis + $tap}] 0.26]]
        set from [where xvga2 $output]
        set to [where xbuf $input]
        apart [centre_y $from] $bias 1.0 "vga2 $output and the buf bias line"
        set riser2($side) [riser [expr {$edge2 + ($step + 1) * $pitch - 0.4}] $from [list \
            [lindex $to 0] [centre_y $to] [height $to]]]
        set riser3($side) [riser [expr {$edge3 + $step * $pitch}] [where xbuf $output] [list \
            $gap3 [expr {$axis + $tap}] 0.26]]
    }

    # label the stage outputs for probes, and the core outputs as ports
    foreach side {p n} {
        riser_label v1$side $riser1($side)
        riser_label v2$side $riser2($side)
        lassign $riser3($side) x low high
        pin_mark out$side m3 [expr {$x - 0.2}] [expr {$high - 0.4}] [expr {$x + 0.2}] $high
    }

    # run the bias line under the cells
    set x [expr {$edge2 + $pitch - 0.4}]
    set bus [expr {$bottom - 2}]
    set pin [where xbuf vbn]
    wire m2 $x $bias [lindex $pin 0] $bias [height $pin]
    via 2 $x $bias
    wire m3 $x $bus $x $bias 0.4
    stage_bus vbn $x $bus

    # run the stage enable under the bias line, down from the buf and up to both gain stages
    set bus [expr {$bottom - 3}]
    set pin [where xbuf en]
    set x [centre_x $pin]
    via 2 $x [centre_y $pin]
    wire m3 $x $bus $x [centre_y $pin] 0.4
    stage_bus en $x $bus

    # bring the gain and trim pins down to one row under the gain stages
    set row [expr {$bottom - 4.5}]
    foreach {name stage} {xvga1 1 xvga2 2} {
        foreach {port bit} {g0 g_0 g1 g_1 g2 g_2 t0 c_0 t1 c_1 t2 c_2 t3 c_3 t4 c_4 ts c_5} {
            set pin [where $name $port]
            rect m3 [lindex $pin 0] $row [lindex $pin 2] [lindex $pin 3]
            pin_mark [string map [list _ ${stage}_] $bit] m3 [lindex $pin 0] $row [lindex $pin 2] [expr {$row + 0.5}]
        }
    }

    # bring the tap enables down to the same row
    foreach {name port} {xtap1 tap1_en xtap2 tap2_en} {
        set pin [where $name en]
        set x [centre_x $pin]
        set y [expr {[lindex $pin 1] + 0.25}]
        via 2 $x $y
        wire m3 $x $row $x $y 0.4
        pin_mark $port m3 [expr {$x - 0.2}] $row [expr {$x + 0.2}] [expr {$row + 0.5}]
    }

    # run the trace pair from both taps to the right edge, both lines of one length
    foreach {port sign} {tracep 1 tracen -1} {
        set y [expr {$axis + 2.6 * $sign}]
        foreach name {xtap1 xtap2} {
            via 3 [centre_x [where $name $port]] $y
        }
        set start [expr {[centre_x [where xtap1 $port]] - 0.2}]
        wire m4 $start $y $right $y 0.4
        pin_mark $port m4 [expr {$right - 0.4}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }

    # join every cell to a vss rail along the bottom
    pin_mark vss m2 0 $bottom $right [expr {$bottom + 1.2}] ground
    foreach name {xvga1 xvga2} {
        set pin [where $name vss]
        rect m2 [lindex $pin 0] $bottom [lindex $pin 2] [lindex $pin 3]
    }
    set rail [centre_y [where xbuf vss]]
    for {set x [expr {$centre - $buf_half + 0.4}]} {$x < $centre + $buf_half - 0.3} {set x [expr {$x + 0.6}]} {
        via 1 $x $rail
    }
    rect m2 [expr {$centre - 1.5}] $bottom [expr {$centre + 1.5}] [expr {$rail + 0.3}]
    foreach name {xtap1 xtap2} {
        set pin [where $name vss]
        rect m1 [lindex $pin 0] [expr {$bottom + 0.2}] [lindex $pin 2] [lindex $pin 1]
        via 1 [centre_x $pin] [expr {$bottom + 0.6}]
    }

    # join every cell to a vdd bus along the top
    set top [expr {max([lindex [where xvga1 vdd] 3], [lindex [where xvga2 vdd] 3]) + 1.0}]
    pin_mark vdd m2 0 $top $right [expr {$top + 1.2}] power
    foreach name {xvga1 xvga2} {
        set pin [where $name vdd]
        rect m2 [lindex $pin 0] [lindex $pin 1] [lindex $pin 2] $top
    }
    set rail [centre_y [where xbuf vdd]]
    for {set x [expr {$centre - $buf_half + 0.4}]} {$x < $centre + $buf_half - 0.3} {set x [expr {$x + 0.6}]} {
        via 1 $x $rail
    }
    rect m2 [expr {$centre - 1.5}] [expr {$rail - 0.3}] [expr {$centre + 1.5}] $top
    foreach name {xtap1 xtap2} {
        set pin [where $name vdd]
        rect m1 [lindex $pin 0] [lindex $pin 3] [lindex $pin 2] [expr {$top + 1.0}]
        via 1 [centre_x $pin] [expr {$top + 0.6}]
    }

    # extend the inputs to the left edge
    foreach port {inp inn} {
        set pin [where xvga1 $port]
        pin_mark $port m2 0 [lindex $pin 1] [lindex $pin 2] [lindex $pin 3]
    }
}

# Draw the cells and write the core
source [file join $core::root layout vga.tcl]
core::core_cell
load core
select top cell
set target [file join $core::root build layout core.gds]
file mkdir [file dirname $target]
gds write $target
puts "core: wrote $target"
quit -noprompt
