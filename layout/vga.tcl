# Variable-gain stages

source [file join [file dirname [info script]] draw.tcl]

namespace eval vga {
    namespace import ::draw::u ::draw::um ::draw::rect ::draw::via_bar ::draw::tap_column ::draw::pin
    variable sizes
    variable defs
    array set defs {}
}

# Stage sizes
# The pair, tail and enable switch are {w nf l}, resistors {w l}, a branch is {switch w, switch nf,
# resistor w, resistor l}
set vga::sizes(vga1) {
    pair {120 20 0.25} tail {40 5 0.5} enable {16 2 0.15} load {2.85 4.2} fixed {2.85 5.39} bank 3.06
    branches {{8 1 1.41 10.67} {8 1 2.85 16.06} {16 2 2.85 11.42} {16 2 2.85 7.06}
              {24 3 2.85 3.92} {48 6 2.85 1.63} {96 12 5.73 1.19}}
}
set vga::sizes(vga2) {
    pair {48 8 0.5} tail {24 3 0.5} enable {8 1 0.15} load {2.85 5.16} fixed {2.85 10.18} bank 3.79
    branches {{4 1 1.41 18.90} {8 1 1.41 13.88} {8 1 1.41 8.97} {16 2 2.85 12.44}
              {16 2 2.85 6.34} {48 6 2.85 2.60} {128 16 5.73 1.14}}
}

# Lane widths in um for the nets that carry the stage current, the rest take the minimum
array set vga::width {vdd 0.8 vss 0.8 sp 0.8 sn 0.8 tp 0.8 tn 0.8}

# Track order in a channel, the rest in the middle
# Over the pair the outputs take the middle, where the drains have metal1, with vss between them and
# each pair source outside its own output. Elsewhere the two inputs keep to opposite sides.
array set vga::rank {sn 0 inn 0 outp 1 outn 3 sp 4 inp 4}

# Space between tracks, in internal units
set vga::gap 60

# Find the bounding box of one layer inside a box of the edit cell
proc vga::probe {layer x1 y1 x2 y2} {
    select clear
    box values $x1 $y1 $x2 $y2
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] <= 1} {
        return {}
    }
    return $found
}

# Generate a kit device once and read where its terminals are
proc vga::device {model args} {
    variable defs
    variable cell
    set key "$model $args"
    if {[info exists defs($key)]} {
        return $defs($key)
    }
    set def [draw::generate $model {*}$args]
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    set info [dict create def $def box [list $x1 $y1 $x2 $y2] pfet [string match pfet* $model]]
    if {[string match res* $model]} {
        set middle [expr {($y1 + $y2) / 2}]
        dict set info middle $middle
        dict set info top [probe metal1 $x1 $middle $x2 $y2]
        dict set info bottom [probe metal1 $x1 $y1 $x2 $middle]
    } else {
        lassign [probe nfet,pfet $x1 $y1 $x2 $y2] gx1 gy1 gx2 gy2
        set middle [expr {($gy1 + $gy2) / 2}]
        lassign [probe metal1 $x1 [expr {$middle - 2}] $x2 [expr {$middle + 2}]] sx1 - sx2 -
        set fingers [dict get $args nf]
        set step [expr {($sx2 - $sx1 - 46) / double($fingers)}]
        set stripes {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend stripes [expr {int(round($sx1 + 23 + $k * $step))}]
        }
        dict set info stripes $stripes
        dict set info span [list $gy1 $gy2]
        dict set info middle $middle
        dict set info top [probe metal1 $x1 [expr {$gy2 + 1}] $x2 $y2]
        dict set info bottom [probe metal1 $x1 $y1 $x2 [expr {$gy1 - 1}]]
    }
    load $cell
    set defs($key) $info
    return $info
}

# Row items
# An item is a dict: device info, the net of each terminal, where its stripes go, and its place.

# w is the total width, the generator takes it per finger
proc vga::mos {model w nf l nets {stripes body} args} {
    set info [device $model w [expr {$w / double($nf)}] l $l nf $nf {*}$args]
    dict set info nets $nets
    dict set info route $stripes
    return $info
}

# nets is {source drain gate}, with sources on the even stripes
# The kit generator calls the even stripes drains, so its viasrc sets the metal1 on the odd ones.
proc vga::nfet {w nf l nets {stripes body} args} {
    return [mos nfet_01v8 $w $nf $l $nets $stripes topc 0 botc 1 {*}$args]
}

# Route the stripes of one net to another channel than the item's other stripes
proc vga::lift {item net side} {
    dict set item routes $net $side
    return $item
}

# Nets of the n-side twin of a device, so that its stripes mirror the p side's
# An odd finger count puts a source at one end and a drain at the other, so the twin swaps them.
proc vga::twin {nets fingers} {
    lassign $nets source drain gate
    if {$fingers % 2} {
        return [list $drain $source $gate]
    }
    return $nets
}

proc vga::resistor {w l nets} {
    set name [string map {. p} [format %.2f $w]]
    set info [device res_high_po_$name w $w l $l]
    dict set info nets $nets
    return $info
}

proc vga::tap {net route} {
    set height [u 1.2]
    set edge [expr {$net eq "vdd" ? 100 : 60}]
    set top [expr {$height / 2 + ($net eq "vdd" ? 100 : 0)}]
    return [dict create tap $net box [list -$edge -$top $edge $top] \
        middle 0 route $route pfet [expr {$net eq "vdd"}]]
}

# Terminals of a placed item as {net x y1 y2 side width}
proc vga::pins {item x y} {
    set found {}
    if {[dict exists $item tap]} {
        set half [u 0.6]
        return [list [list [dict get $item tap] $x [expr {$y - $half}] [expr {$y + $half}] [dict get $item route] 52]]
    }
    if {[dict exists $item pins]} {
        foreach pin [dict get $item pins] {
            lassign $pin net px y1 y2 side size
            lappend found [list $net [expr {$x + $px}] [expr {$y + $y1}] [expr {$y + $y2}] $side $size]
        }
        return $found
    }
    lassign [dict get $item nets] first second third
    if {[dict exists $item stripes]} {
        lassign [dict get $item span] y1 y2
        set k 0
        foreach stripe [dict get $item stripes] {
            set net [expr {$k % 2 ? $second : $first}]
            set side [expr {[dict exists $item routes $net] ? [dict get $item routes $net] : [dict get $item route]}]
            lappend found [list $net [expr {$x + $stripe}] [expr {$y + $y1}] [expr {$y + $y2}] $side 52]
            incr k
        }
        set gate $third
        set heads [list $gate $gate]
        set sides {up down}
    } else {
        set heads [list $first $second]
        set sides [expr {[dict exists $item sides] ? [dict get $item sides] : {up down}}]
    }
    foreach end {top bottom} net $heads side $sides {
        set pad [dict get $item $end]
        if {$pad eq ""} continue
        lassign $pad x1 y1 x2 y2
        set middle [expr {$x + ($x1 + $x2) / 2}]
        set size [expr {[dict exists $item stripes] ? 52 : min($x2 - $x1 - 40, [u 1.0])}]
        lappend found [list $net $middle [expr {$y + $y1}] [expr {$y + $y2}] $side $size]
    }
    return $found
}

# Logic columns
# A column is a pfet over an nfet on the same gate: {gate pfet_w pfet_source pfet_drain nfet_source nfet_drain}

proc vga::nor {out inputs} {
    set columns {}
    set last [expr {[llength $inputs] - 1}]
    foreach gate $inputs k [lsearch -all $inputs *] {
        set source [expr {$k == 0 ? "vdd" : "${out}_p[expr {$k - 1}]"}]
        set drain [expr {$k == $last ? $out : "${out}_p$k"}]
        lappend columns [list $gate 0.84 $source $drain vss $out]
    }
    return $columns
}

proc vga::nand {out inputs {width 0.84}} {
    set columns {}
    set last [expr {[llength $inputs] - 1}]
    foreach gate $inputs k [lsearch -all $inputs *] {
        set drain [expr {$k == 0 ? $out : "${out}_n[expr {$k - 1}]"}]
        set source [expr {$k == $last ? "vss" : "${out}_n$k"}]
        lappend columns [list $gate $width vdd $out $source $drain]
    }
    return $columns
}

proc vga::logic {} {
    set columns {}
    set gates {
        th1b {nor {g2 g1 g0}} th2b {nor {g2 g1}} th3b {} th5b {}
        th6b {nand {g2 g1}} th7b {nand {g2 g1 g0}}
    }
    foreach {out gate} $gates {
        if {$out eq "th3b"} {
            # g2 or (g1 and g0)
            lappend columns {g1 0.84 vdd t3a t3b th3b} {g0 0.84 vdd t3a vss t3b} {g2 0.84 t3a th3b vss th3b}
        } elseif {$out eq "th5b"} {
            # g2 and (g1 or g0)
            lappend columns {g2 0.84 vdd th5b t5b th5b} {g1 0.84 vdd t5a vss t5b} {g0 0.84 t5a th5b vss t5b}
        } else {
            lappend columns {*}[[lindex $gate 0] $out [lindex $gate 1]]
        }
        set buffered [string range $out 0 end-1]
        lappend columns [list $out 0.84 vdd $buffered vss $buffered]
    }
    lappend columns {ts 0.84 vdd tsb vss tsb}
    foreach bit {0 1 2 3 4} {
        lappend columns {*}[nand bn$bit [list t$bit ts] 0.42] {*}[nand bp$bit [list t$bit tsb] 0.42]
    }
    return $columns
}

# Trim bank rows, bottom to top, as {left right} with each finger {drain gate}
# Every row holds one finger of each side. Bits follow the ruler sequence, so each bit is centred on the
# middle row, and the side on the left alternates within a bit, so each bit is also centred across.
proc vga::bank_order {} {
    set order {{{vdd vdd} {vdd vdd}}}
    array set seen {}
    for {set k 1} {$k < 32} {incr k} {
        set zeros 0
        while {!(($k >> $zeros) & 1)} {incr zeros}
        set bit [expr {4 - $zeros}]
        set pair [list [list outn bn$bit] [list outp bp$bit]]
        if {[incr seen($bit)] % 2 == 0} {
            set pair [lreverse $pair]
        }
        lappend order $pair
    }
    lappend order {{vdd vdd} {vdd vdd}}
    return $order
}

# Trim bank as a cell of its own: two columns of stacked fingers whose drains face a channel
# between the wells, where each output has one metal2 spine. Gate lanes run over each column and leave
# at the top beside the vdd straps, the spines leave at the foot.
# The right column sits half a row higher, so that the drain stubs of a row never meet.
proc vga::bank {name length} {
    variable cell
    set parent $cell
    set cell ${name}_bank
    load $cell
    set finger [device pfet_01v8 w 0.42 l $length nf 1 topc 0 botc 1]
    lassign [dict get $finger box] - - edge -
    set stripe [lindex [dict get $finger stripes] 1]
    set pad [expr {$stripe - 33}]
    set order [bank_order]
    set pitch 260
    set lane 100
    set count [llength $order]

    # Measure the columns from the left finger's centre
    set middle [expr {$edge + 200}]
    set right [expr {2 * $middle}]
    set spine [dict create outp [expr {$middle - 120}] outn [expr {$middle + 120}]]
    set first [expr {$stripe - 90}]
    set strap [expr {min($first - 9 * $lane - 110, -$stripe - 149)}]
    set top [expr {$count * $pitch + 90}]
    set foot -180
    set lanes(left) {bn4 bp4 bn3 bp3 bn2 bp2 bn1 bp1 bn0 bp0}
    set lanes(right) [string map {bn bp bp bn} $lanes(left)]

    # Place the fingers and join sources, gates and drains row by row
    set low [dict create]
    foreach pair $order row [lsearch -all $order *] {
        foreach side {left right} slot $pair {
            lassign $slot drain gate
            set flip [expr {$side eq "right"}]
            set y [expr {$row * $pitch + $flip * $pitch / 2}]
            set at [expr {$flip ? $right : 0}]
            draw::subcell [dict get $finger def] {*}[um $at $y]
            set mirror [list apply {{flip right x} {expr {$flip ? $right - $x : $x}}} $flip $right]
            rect metal1 {*}[um [{*}$mirror $strap] [expr {$y + 30}] [{*}$mirror [expr {-$stripe}]] [expr {$y + 78}]]
            if {$drain eq "vdd"} {
                rect metal1 {*}[um [{*}$mirror $strap] [expr {$y - 93}] [{*}$mirror 0] [expr {$y - 47}]]
                rect metal1 {*}[um [{*}$mirror [expr {-$stripe - 23}]] [expr {$y + 70}] [{*}$mirror [expr {$stripe + 23}]] [expr {$y + 118}]]
                continue
            }
            set x [{*}$mirror [expr {$first - [lsearch $lanes($side) $gate] * $lane}]]
            set reach [{*}$mirror [expr {-$pad}]]
            rect metal1 {*}[um [expr {min($x - 26, $reach)}] [expr {$y - 93}] [expr {max($x + 26, $reach)}] [expr {$y - 47}]]
            via_bar 1 {*}[um $x [expr {$y - 70}] 52 52]
            if {![dict exists $low $side,$gate]} {
                dict set low $side,$gate [list $x [expr {$y - 102}]]
            }
            set target [dict get $spine $drain]
            rect metal1 {*}[um [{*}$mirror [expr {$stripe - 23}]] [expr {$y + 25}] $target [expr {$y + 53}]]
            via_bar 1 {*}[um $target [expr {$y + 39}] 52 52]
            set high $y
        }
    }

    # Run the gate lanes up to the top and the spines down to the foot
    set pins {}
    dict for {key start} $low {
        lassign [split $key ,] side gate
        lassign $start x y
        rect metal2 {*}[um [expr {$x - 26}] $y [expr {$x + 26}] $top]
        via_bar 1 {*}[um $x $top 52 52]
        lappend pins [list $gate $x [expr {$top - 32}] [expr {$top + 32}] up 52]
    }
    dict for {net x} $spine {
        rect metal2 {*}[um [expr {$x - 26}] $foot [expr {$x + 26}] [expr {$high + 71}]]
        via_bar 1 {*}[um $x $foot 52 52]
        lappend pins [list $net $x [expr {$foot - 32}] [expr {$foot + 32}] down 52]
    }

    # Strap each column to vdd over a well tap, one well a column
    foreach x [list $strap [expr {$right - $strap}]] far [list $edge [expr {$right - $edge}]] {
        rect nwell {*}[um [expr {$x + ($far > $x ? -90 : 90)}] -140 $far [expr {$top - 40}]]
        tap_column n {*}[um $x -100 [expr {$top - 80}]]
        rect metal1 {*}[um [expr {$x - 50}] -140 [expr {$x + 50}] [expr {$top + 32}]]
        lappend pins [list vdd $x [expr {$top - 32}] [expr {$top + 32}] up 52]
    }

    # Return to the stage with the outline and the pins
    set box [list [expr {$strap - 90}] [expr {$foot - 32}] [expr {$right - $strap + 90}] [expr {$top + 32}]]
    set cell $parent
    load $cell
    return [dict create def ${name}_bank box $box middle [expr {([lindex $box 1] + [lindex $box 3]) / 2}] \
        pfet 0 pins $pins]
}

# Place items from left to right, each centred on the row axis
proc vga::line {items {gap 60}} {
    set placed {}
    set x 200
    foreach item $items {
        if {[string is integer -strict $item]} {
            incr x $item
            continue
        }
        lassign [dict get $item box] x1 - x2 -
        lappend placed [list $item [expr {$x - $x1}] [expr {-[dict get $item middle]}]]
        set x [expr {$x - $x1 + $x2 + $gap}]
    }
    return $placed
}

# Rows of one stage, top to bottom, as {name up-channel down-channel placed-items}
proc vga::rows {name} {
    variable sizes
    dict with sizes($name) {}
    set rows {}
    set space [u 1.5]

    # Place the loads between their dummies beside the trim bank, the output heads level with its foot
    set block [bank $name $bank]
    set dummy [resistor {*}$load {vdd vdd}]
    dict set dummy sides {up up}
    set items [list $dummy $space [resistor {*}$load {vdd outp}] $space \
        [resistor {*}$load {vdd outn}] $space $dummy $space $block]
    set floor [expr {[lindex [dict get $block box] 1] - [dict get $block middle]}]
    set placed {}
    foreach entry [line $items] {
        lassign $entry item x y
        if {![dict exists $item pins]} {
            set y [expr {$floor - [lindex [dict get $item box] 1]}]
        }
        lappend placed [list $item $x $y]
    }
    lappend rows [list bank bank.up bank.down $placed]

    # Place both tails between their enable switches, the n side mirroring the p side, then the input
    # pair in ABBA with dummies under the outputs
    # The tail sources and end dummies go up to the vss lane over the row, because the body has room for
    # only one more track, which the tail drains share with the shield between the outputs.
    lassign $pair w nf l
    set unit [list [expr {$w / 2.0}] [expr {$nf / 2}] $l]
    set a [nfet {*}$unit {sp outn inp} body viasrc 50]
    set b [nfet {*}$unit {sn outp inn} body viasrc 50]
    set dummy [nfet [expr {2.0 * $w / $nf}] 2 $l {vss vss vss}]
    lassign $tail w nf l
    set end [nfet [expr {2.0 * $w / $nf}] 2 $l {vss vss vss} up]
    set tails [list [lift [nfet $w $nf $l {tp vss vbn}] vss up] [lift [nfet $w $nf $l [twin {tn vss vbn} $nf]] vss up]]
    lassign $enable w nf l
    set switches [list [nfet $w $nf $l {sp tp en}] [nfet $w $nf $l [twin {sn tn en} $nf]]]
    set items [list [tap vss up] $end [lindex $switches 0] {*}$tails [lindex $switches 1] $end \
        [tap vss up] $space [tap vss up] $dummy $a $b [tap vss up] $b $a $dummy [tap vss up]]
    lappend rows [list pair pair.up pair.down [line $items]]

    # Place the degeneration branches, each switch beside its resistor
    set items [list [tap vss up] $space [resistor {*}$fixed {sp sn}] $space]
    foreach branch $branches gate {th1 th2 th3 g2 th5 th6 th7} k {1 2 3 4 5 6 7} {
        lassign $branch sw nf rw rl
        lappend items [tap vss up] [nfet $sw $nf 0.15 [list sp sd$k $gate]] $space [resistor $rw $rl [list sd$k sn]] $space
    }
    lappend items [tap vss up]
    lappend rows [list branch branch.up branch.down [line $items]]

    # Place the logic as pfets over nfets, tapped every eight columns
    set top {}
    set bottom {}
    set k 0
    foreach column [logic] {
        if {$k % 8 == 0} {
            lappend top [tap vdd up]
            lappend bottom [tap vss down]
        }
        lassign $column gate pw ps pd ns nd
        lappend top [mos pfet_01v8 $pw 1 0.15 [list $ps $pd $gate] up topc 0 botc 1]
        lappend bottom [mos nfet_01v8 0.42 1 0.15 [list $ns $nd $gate] down topc 1 botc 0]
        incr k
    }
    lappend top [tap vdd up]
    lappend bottom [tap vss down]
    set pitch [u 1.2]
    set ptop {}
    set pbottom {}
    set x 200
    foreach upper $top lower $bottom {
        lappend ptop [list $upper $x [expr {-[dict get $upper middle]}]]
        lappend pbottom [list $lower $x [expr {-[dict get $lower middle]}]]
        incr x $pitch
    }
    lappend rows [list pfets pfets.up gates $ptop] [list nfets gates nfets.down $pbottom]

    # Align the bank and pair rows on the right edge, where the outputs leave
    set ends {}
    foreach row $rows {
        set end 0
        foreach entry [lindex $row 3] {
            lassign $entry item x
            set end [expr {max($end, $x + [lindex [dict get $item box] 2])}]
        }
        lappend ends $end
    }
    set edge [tcl::mathfunc::max {*}$ends]
    foreach row $rows end $ends k [lsearch -all $rows *] {
        if {[lindex $row 0] ni {bank pair}} continue
        set shift [expr {$edge - $end}]
        lset rows $k 3 [lmap entry [lindex $row 3] {
            lassign $entry item x y
            list $item [expr {$x + $shift}] $y
        }]
    }
    return $rows
}

# Pack lanes ({net x1 x2 width}) into tracks, each track taking lanes that do not overlap
proc vga::pack {lanes} {
    set tracks {}
    foreach lane [lsort -integer -index 1 $lanes] {
        lassign $lane net x1 x2 width
        set placed 0
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            lassign [lindex $tracks $k] end size nets
            if {$end + 40 <= $x1} {
                lset tracks $k [list $x2 [expr {max($size, $width)}] [linsert $nets end $lane]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $x2 $width [list $lane]]
        }
    }
    set ranked {}
    foreach track $tracks {
        set orders {}
        foreach lane [lindex $track 2] {
            set net [lindex $lane 0]
            if {[info exists vga::rank($net)]} {
                lappend orders $vga::rank($net)
            }
        }
        lappend ranked [list [expr {[llength $orders] ? [tcl::mathfunc::min {*}$orders] : 2}] $track]
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

# Centre of each lane from a base level up, and the level reached
# Signal tracks keep 0.8 um from their neighbours and 0.5 um from a supply, because lane coupling is
# most of the wiring load on the stage inputs and outputs.
proc vga::levels {tracks base} {
    set level $base
    set previous {}
    set found {}
    foreach track $tracks {
        set nets [lmap lane [lindex $track 2] {lindex $lane 0}]
        if {[lsearch -regexp $nets {^(out|in)[pn]$}] >= 0} {
            set kind signal
        } elseif {[lsearch -regexp $nets {^v(dd|ss)$}] >= 0} {
            set kind supply
        } else {
            set kind other
        }
        if {$previous ne ""} {
            set space [dict create {other signal} 160 {signal signal} 200 {signal supply} 100]
            set key [lsort [list $previous $kind]]
            incr level [expr {[dict exists $space $key] ? [dict get $space $key] : $vga::gap}]
        }
        set size [lindex $track 1]
        foreach lane [lindex $track 2] {
            lappend found [lindex $lane 0] [expr {$level + $size / 2}]
        }
        incr level $size
        set previous $kind
    }
    return [list $found $level]
}

# Height of a channel's tracks with their margins
proc vga::height {tracks channel} {
    if {![dict exists $tracks $channel]} {
        return 0
    }
    return [expr {[lindex [levels [dict get $tracks $channel] 0] 1] + 80 + $vga::gap}]
}

# Draw one stage into a new cell
proc vga::stage {name} {
    variable cell $name
    variable width
    set units [lindex [units] 0]
    set snap [snap]
    units internal
    snap internal
    load $name
    set rows [rows $name]
    set bottom_pins {vbn g0 g1 g2 t0 t1 t2 t3 t4 ts en}
    set edge_pins {inp {pair.down left} inn {pair.down left} outp {bank.down right} outn {bank.down right}}

    # Collect the terminals and the channels that they reach
    set pins {}
    set right 0
    foreach row $rows {
        lassign $row rname up down placed
        foreach entry $placed {
            lassign $entry item x y
            lassign [dict get $item box] - - x2 -
            set right [expr {max($right, $x + $x2)}]
            foreach pin [pins $item $x $y] {
                set side [lindex $pin 4]
                set channel [dict get [list up $up down $down body $rname.body] $side]
                lappend pins [list {*}$pin $rname $channel]
                dict lappend reach [lindex $pin 0] $channel
            }
        }
    }

    # Give a metal3 column to each net that joins channels, a rail or the bottom edge
    set bank_left $right
    foreach entry [lindex [lsearch -index 0 -inline $rows bank] 3] {
        lassign $entry item x
        set bank_left [expr {min($bank_left, $x + [lindex [dict get $item box] 0])}]
    }
    set slots [expr {$right / 200 + 2}]
    set W [expr {max($right + 400, $slots * 200 + 200)}]
    set taken {}
    set column [dict create]
    foreach net [lsort [dict keys $reach]] {
        set channels [lsort -unique [dict get $reach $net]]
        set count [expr {[llength $channels] + ($net in {vdd vss}) + ($net in $bottom_pins)}]
        if {$count < 2} continue
        set sum 0
        set n 0
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {
                incr sum [lindex $pin 1]
                incr n
            }
        }
        set want [expr {int(round(double($sum) / $n / 200))}]

        # Keep the columns that cross the bank row off the bank and its loads
        if {[regexp {^(vdd|b[np][0-4])$} $net]} {
            set want [expr {min($want, $bank_left / 200 - 1)}]
            for {set d 0} {$want - $d >= 1} {incr d} {
                if {($want - $d) ni $taken} {
                    set want [expr {$want - $d}]
                    break
                }
            }
        }
        # Keep the vss column right of the tails, so that the body lane that shields the outputs from
        # each other stays over the pair
        if {$net eq "vss"} {
            set floor [tcl::mathfunc::min {*}[lmap pin $pins {
                expr {[lindex $pin 0] eq "vss" && [lindex $pin 7] eq "pair.body" ? [lindex $pin 1] : $right}
            }]]
            set want [expr {max($want, $floor / 200 + 1)}]
            while {$want in $taken} {
                incr want
            }
        }
        for {set d 0} {1} {incr d} {
            if {$want + $d <= $slots && ($want + $d) >= 1 && ($want + $d) ni $taken} {
                set slot [expr {$want + $d}]
                break
            }
            if {$want - $d >= 1 && $want - $d <= $slots && ($want - $d) ni $taken} {
                set slot [expr {$want - $d}]
                break
            }
        }
        lappend taken $slot
        dict set column $net [expr {$slot * 200}]
    }

    # Pack the lanes of each channel
    set lanes [dict create]
    foreach pin $pins {
        lassign $pin net x - - - - - channel
        dict lappend spans $channel,$net $x
    }
    dict for {key xs} $spans {
        lassign [split $key ,] channel net
        if {[dict exists $column $net]} {
            lappend xs [dict get $column $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 80}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 80}]
        if {[dict exists $edge_pins $net] && [lindex [dict get $edge_pins $net] 0] eq $channel} {
            if {[lindex [dict get $edge_pins $net] 1] eq "left"} {set x1 0} else {set x2 $W}
        }
        set size [expr {[info exists width($net)] ? [u $width($net)] : 64}]
        dict lappend lanes $channel [list $net $x1 $x2 $size]
    }
    set tracks [dict create]
    dict for {channel list} $lanes {
        dict set tracks $channel [pack $list]
    }

    # Measure the rows
    foreach row $rows {
        lassign $row rname up down placed
        set top -1000000
        set low 1000000
        foreach entry $placed {
            lassign $entry item x y
            lassign [dict get $item box] - y1 - y2
            set top [expr {max($top, $y + $y2)}]
            set low [expr {min($low, $y + $y1)}]
        }
        set extent($rname) [list $low $top]
    }
    # Stack rows and channels from the vss rail up to the vdd rail
    set order {}
    foreach row $rows {
        lassign $row rname up down
        if {$up ni $order} {lappend order $up}
        lappend order "row $rname"
        lappend order $down
    }
    set y 240
    set laney [dict create]
    foreach element [lreverse $order] {
        incr y 40
        if {[lindex $element 0] eq "row"} {
            set rname [lindex $element 1]
            lassign $extent($rname) low top
            set centre($rname) [expr {$y - $low}]
            set y [expr {$y - $low + $top}]
            continue
        }
        if {[dict exists $tracks $element]} {
            foreach {net ly} [lindex [levels [dict get $tracks $element] [expr {$y + 40}]] 0] {
                dict set laney $element,$net $ly
            }
        }
        incr y [height $tracks $element]
    }
    set H [expr {$y + 280}]

    # Centre the lanes in the body of a row between its stripes
    foreach row $rows {
        lassign $row rname
        set channel $rname.body
        if {![dict exists $tracks $channel]} continue
        set low -1000000
        set top 1000000
        foreach pin $pins {
            lassign $pin net x y1 y2 side - prow
            if {$side eq "body" && $prow eq $rname} {
                set low [expr {max($low, $y1)}]
                set top [expr {min($top, $y2)}]
            }
        }
        set height [lindex [levels [dict get $tracks $channel] 0] 1]
        set base [expr {$centre($rname) + ($low + $top - $height) / 2}]
        lassign [levels [dict get $tracks $channel] $base] found level
        foreach {net ly} $found {
            dict set laney $channel,$net $ly
        }
        if {$base < $centre($rname) + $low + 20 || $level > $centre($rname) + $top - 20} {
            error "$name: the lanes of row $rname do not fit between its stripes"
        }
    }

    # Place devices and taps, strap the gates and merge the wells
    foreach row $rows {
        lassign $row rname up down placed
        set yc $centre($rname)
        set well {}
        foreach entry $placed {
            lassign $entry item x y
            lassign [dict get $item box] x1 y1 x2 y2
            if {[dict exists $item tap]} {
                draw::tap [expr {[dict get $item tap] eq "vdd" ? "n" : "p"}] {*}[um $x $yc]
            } else {
                draw::subcell [dict get $item def] {*}[um $x [expr {$yc + $y}]]
                foreach end {top bottom} {
                    if {[dict exists $item $end] && [dict get $item $end] ne "" && [dict exists $item stripes]} {
                        lassign [dict get $item $end] px1 py1 px2 py2
                        rect metal1 {*}[um [expr {$x + $px1}] [expr {$yc + $y + $py1}] [expr {$x + $px2}] [expr {$yc + $y + $py2}]]
                    }
                }
            }
            if {[dict get $item pfet]} {
                lappend well [expr {$x + $x1}] [expr {$yc + $y + $y1}] [expr {$x + $x2}] [expr {$yc + $y + $y2}]
            }
        }
        if {$well ne ""} {
            set xs [lmap {a b c d} $well {list $a $c}]
            set ys [lmap {a b c d} $well {list $b $d}]
            rect nwell {*}[um [tcl::mathfunc::min {*}[concat {*}$xs]] [tcl::mathfunc::min {*}[concat {*}$ys]] \
                [tcl::mathfunc::max {*}[concat {*}$xs]] [tcl::mathfunc::max {*}[concat {*}$ys]]]
        }
    }

    # Run a stub from each terminal to its lane
    foreach pin $pins {
        lassign $pin net x y1 y2 side size rname channel
        set ly [dict get $laney $channel,$net]
        set lane [expr {[info exists width($net)] ? [u $width($net)] : 64}]
        set y1 [expr {$y1 + $centre($rname)}]
        set y2 [expr {$y2 + $centre($rname)}]
        set half [expr {$size / 2}]
        if {$side eq "up"} {
            rect metal1 {*}[um [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$ly + $lane / 2}]]
        } elseif {$side eq "down"} {
            rect metal1 {*}[um [expr {$x - $half}] [expr {$ly - $lane / 2}] [expr {$x + $half}] $y2]
        }
        via_bar 1 {*}[um $x $ly $size [expr {$lane - 12}]]
    }

    # Draw the lanes and rails
    dict for {channel list} $lanes {
        foreach lane $list {
            lassign $lane net x1 x2 size
            set ly [dict get $laney $channel,$net]
            rect metal2 {*}[um $x1 [expr {$ly - $size / 2}] $x2 [expr {$ly + $size / 2}]]
        }
    }
    rect metal2 {*}[um 0 0 $W 240]
    rect metal2 {*}[um 0 [expr {$H - 240}] $W $H]

    # Draw the metal3 columns
    dict for {net x} $column {
        set levels {}
        dict for {key ly} $laney {
            lassign [split $key ,] channel lnet
            if {$lnet ne $net} continue
            set size [expr {[info exists width($net)] ? [u $width($net)] : 64}]
            via_bar 2 {*}[um $x $ly 80 [expr {$size - 8}]]
            lappend levels $ly
        }
        if {$net eq "vdd"} {
            via_bar 2 {*}[um $x [expr {$H - 120}] 80 192]
            lappend levels [expr {$H - 120}]
        }
        if {$net eq "vss"} {
            via_bar 2 {*}[um $x 120 80 192]
            lappend levels 120
        }
        if {$net in $bottom_pins} {
            lappend levels 50
        }
        set y1 [expr {max(0, [tcl::mathfunc::min {*}$levels] - 40)}]
        if {$net in $bottom_pins} {set y1 0}
        rect metal3 {*}[um [expr {$x - 50}] $y1 [expr {$x + 50}] [expr {[tcl::mathfunc::max {*}$levels] + 40}]]
    }

    # Label the ports in the order of the schematic
    foreach net {vdd vss inp inn outp outn vbn g0 g1 g2 t0 t1 t2 t3 t4 ts en} {
        if {$net eq "vdd"} {
            set shape [list 0 [expr {$H - 240}] $W $H]
            set layer metal2
        } elseif {$net eq "vss"} {
            set shape [list 0 0 $W 240]
            set layer metal2
        } elseif {[dict exists $edge_pins $net]} {
            lassign [dict get $edge_pins $net] channel edge
            set ly [dict get $laney $channel,$net]
            set size [expr {[info exists width($net)] ? [u $width($net)] : 64}]
            set x [expr {$edge eq "left" ? 0 : $W - 60}]
            set shape [list $x [expr {$ly - $size / 2}] [expr {$x + 60}] [expr {$ly + $size / 2}]]
            set layer metal2
        } else {
            set x [dict get $column $net]
            set shape [list [expr {$x - 50}] 0 [expr {$x + 50}] 100]
            set layer metal3
        }
        pin $net $layer {*}[um {*}$shape] [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }
    select top cell
    puts "vga: $name is [format %.2f [expr {$W / 200.0}]] x [format %.2f [expr {$H / 200.0}]] um"
    units $units
    snap $snap
}

# Both stages
proc vga::draw {} {
    stage vga1
    stage vga2
}
