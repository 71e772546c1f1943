# Drawing primitives

# Coordinates are in um and land on the 5 nm grid, whatever Magic's own units are set to.
namespace eval draw {
    namespace export u um rect wire via via_bar stack generate subcell device pitch stripe pad_fill \
        tap tap_column tap_row pin pin_mark mark
}

# Internal units (5 nm) from um
proc draw::u {value} {
    return [expr {int(round($value * 200))}]
}

# um from internal units, one value or many
proc draw::um {args} {
    return [lmap value $args {expr {$value / 200.0}}]
}

# Set the box to a rectangle in um
proc draw::frame {x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %di [u $value]}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    frame $x1 $y1 $x2 $y2
    paint $layer
}

# Wire of a width between two points on one axis
proc draw::wire {layer x1 y1 x2 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Via centred on a point, with the least pads
# The lower pad is stretched along the wire (v or h) for the directional enclosure rules.
proc draw::via {kind x y {along v}} {
    set cut [dict get {1 0.13 2 0.14 3 0.16} $kind]
    set lower [dict get {1 m1 2 m2 3 m3} $kind]
    set upper [dict get {1 m2 2 m3 3 m4} $kind]
    set long [dict get {1 0.16 2 0.185 3 0.2} $kind]
    set wide [dict get {1 0.13 2 0.14 3 0.2} $kind]
    if {$along eq "v"} {
        rect $lower [expr {$x - $wide}] [expr {$y - $long}] [expr {$x + $wide}] [expr {$y + $long}]
    } else {
        rect $lower [expr {$x - $long}] [expr {$y - $wide}] [expr {$x + $long}] [expr {$y + $wide}]
    }
    set pad [expr {$kind == 1 ? 0.16 : 0.2}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Via of many cuts across a lane, the cut area given
# A via1 takes pads of its own width on both metals. A via2 lands on the metal2 lane and takes a
# wider metal3 pad.
proc draw::via_bar {kind x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    if {$kind == 1} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x - $w}] [expr {$y - $h - 0.03}] [expr {$x + $w}] [expr {$y + $h + 0.03}]
        }
    } else {
        rect metal3 [expr {$x - $w - 0.05}] [expr {$y - $h - 0.045}] [expr {$x + $w + 0.05}] [expr {$y + $h + 0.045}]
    }
    rect via$kind [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Stack vias from one metal up to another
proc draw::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Generate a kit device as a cell of its own and return the cell's name
# The generator takes w per finger.
proc draw::generate {model args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model draw_device {*}$args guard 0
    set definition [instance list celldef draw_device]
    select cell draw_device
    delete
    return $definition
}

# Place a cell with its origin at a point, mirrored left to right if asked
proc draw::subcell {definition x y {name ""} {mirror 0}} {
    frame $x $y $x $y
    getcell $definition {*}[expr {$mirror ? "h" : ""}] child 0 0 parent [format %di [u $x]] [format %di [u $y]]
    if {$name ne ""} {
        identify $name
    }
    select clear
}

# Place a kit device with its centre at a point
proc draw::device {name model x y args} {
    subcell [generate $model {*}$args] $x $y $name
}

# Finger pitch of the kit's MOS generator
# Short gates take their poly contacts on alternate sides, which widens the pitch.
proc draw::pitch {l fingers} {
    if {$fingers > 1 && $l < 0.26} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

# Centre of a source or drain stripe of a device centred at x
proc draw::stripe {x l fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * [pitch $l $fingers]}]
}

# Grow an unused poly contact pad away from its device to the least metal area
proc draw::pad_fill {x y side} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115 * $side}] [expr {$x + 0.145}] [expr {$y + 0.185 * $side}]
}

# Short tap at a point with its metal1 pad, n+ in a well of its own or p+ in the substrate
proc draw::tap {kind x y {height 1.2}} {
    set h [expr {$height / 2.0}]
    set implant [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    rect $implant [expr {$x - 0.145}] [expr {$y - $h - 0.12}] [expr {$x + 0.145}] [expr {$y + $h + 0.12}]
    rect $contact [expr {$x - 0.085}] [expr {$y - $h + 0.06}] [expr {$x + 0.085}] [expr {$y + $h - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y - $h - 0.02}] [expr {$x + 0.085}] [expr {$y + $h + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $h + 0.06}] [expr {$x + 0.085}] [expr {$y + $h - 0.06}]
    rect m1 [expr {$x - 0.115}] [expr {$y - $h}] [expr {$x + 0.115}] [expr {$y + $h}]
    if {$kind eq "n"} {
        rect nwell [expr {$x - 0.5}] [expr {$y - $h - 0.5}] [expr {$x + 0.5}] [expr {$y + $h + 0.5}]
    }
}

# Tap column under a supply strap
# The local interconnect is one strip, because a square a contact fails li.5.
proc draw::tap_column {kind x y1 y2} {
    set implant [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    rect $implant [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect li [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.6}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Tap row under a supply rail
proc draw::tap_row {kind x1 x2 y} {
    set implant [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    rect $implant $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect li $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Port labelled over the whole of a shape
proc draw::pin {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port use $use
}

# Net label on a 0.1 um box at a point
# port make refuses a label whose box touches a neighbouring label, and a small box never does.
proc draw::mark {name layer x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    frame [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# Port on a shape, labelled at its centre
proc draw::pin_mark {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    mark $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    port make
    port use $use
}
