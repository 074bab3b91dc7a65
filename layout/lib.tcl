namespace eval wurx {
    variable devices [dict create]
    variable tracks {}
    variable taps {}
    variable spines [dict create]

    # routing rules in um
    variable stub 0.23
    variable pitch 0.6
    variable track 0.4
    variable first 0.45
    variable railgap 0.75
    variable tapwidth 0.5
}

# geometry

proc wurx::grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc wurx::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wurx::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wurx::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc wurx::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias

proc wurx::via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc wurx::via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

# taps and rings

# a strip of substrate or well tap from diffusion up to met1.  The contact
# rows stop endgap short of each end, so that strips can overlap at ring
# corners without merging their contact arrays.
proc wurx::tap {type x1 y1 x2 y2 {endgap 0.2}} {
    if {$type eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x1 $y1 $x2 $y2
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    if {$horizontal} {
        set mid [expr {($y1 + $y2) / 2.0}]
        set a [expr {$x1 + $endgap}]
        set b [expr {$x2 - $endgap}]
        rect li [expr {$a - 0.08}] [expr {$mid - 0.085}] [expr {$b + 0.08}] [expr {$mid + 0.085}]
        rect m1 [expr {$a - 0.06}] [expr {$mid - 0.17}] [expr {$b + 0.06}] [expr {$mid + 0.17}]
        rect $cont $a [expr {$mid - 0.085}] $b [expr {$mid + 0.085}]
        rect mcon $a [expr {$mid - 0.085}] $b [expr {$mid + 0.085}]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        set a [expr {$y1 + $endgap}]
        set b [expr {$y2 - $endgap}]
        rect li [expr {$mid - 0.085}] [expr {$a - 0.08}] [expr {$mid + 0.085}] [expr {$b + 0.08}]
        rect m1 [expr {$mid - 0.17}] [expr {$a - 0.06}] [expr {$mid + 0.17}] [expr {$b + 0.06}]
        rect $cont [expr {$mid - 0.085}] $a [expr {$mid + 0.085}] $b
        rect mcon [expr {$mid - 0.085}] $a [expr {$mid + 0.085}] $b
    }
}

# four strips, side contacts clear of the corners
proc wurx::ring {type x1 y1 x2 y2} {
    variable tapwidth
    set t $tapwidth
    tap $type $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $type $x1 [expr {$y2 - $t}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$t + 0.25}]
    tap $type [expr {$x2 - $t}] $y1 $x2 $y2 [expr {$t + 0.25}]
}

# a tap strip centred on y that joins the spine of net
proc wurx::rail {type net x1 x2 y} {
    variable taps
    variable tapwidth
    set half [expr {$tapwidth / 2.0}]
    tap $type $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend taps [list $net $y]
}

# a closed p+ ring around a deep n-well, its lower and upper sides on the
# spine of net
proc wurx::guard {net x1 y1 x2 y2} {
    variable taps
    variable tapwidth
    set half [expr {$tapwidth / 2.0}]
    ring p $x1 $y1 $x2 $y2
    lappend taps [list $net [expr {$y1 + $half}]] [list $net [expr {$y2 - $half}]]
}

# ports

proc wurx::pin {net layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make $index
}

# kit devices

proc wurx::readmag {path} {
    set scale 0.01
    set layer ""
    set shapes {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend shapes $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc wurx::union {boxes} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach shape $boxes {
        lassign $shape a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc wurx::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $ax2 >= $bx1 && $ay1 <= $by2 && $ay2 >= $by1}]
}

# one unit device from the kit's generator, saved and read back for its
# outline and the met1 over each terminal.  The generator puts the drain on
# the west side and the single gate contact on the north side.
proc wurx::device {kind type w l} {
    variable devices
    dict for {other info} $devices {
        if {[dict get $info size] eq [list $type $w $l]} {
            dict set devices $kind $info
            return [dict get $info cell]
        }
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8_lvt \
        w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1]
    load $cell -silent
    save $cell
    set shapes [readmag $cell.mag]

    set all {}
    set core {}
    set metal {}
    set cuts {}
    foreach {layer shape} $shapes {
        if {$layer eq "checkpaint"} continue
        lappend all $shape
        if {$layer ne "nwell"} {lappend core $shape}
        if {$layer eq "metal1" || $layer eq "viali"} {lappend metal $shape}
        if {$layer eq "viali"} {lappend cuts $shape}
    }
    if {[llength $cuts] != 3} {
        error "$cell: expected three terminals, found [llength $cuts]"
    }

    set terminals {}
    foreach cut $cuts {
        set parts {}
        foreach shape $metal {
            if {[touches $shape $cut]} {lappend parts $shape}
        }
        lappend terminals [union $parts]
    }
    set terminals [lsort -real -index 1 $terminals]
    set gate [lindex $terminals 2]
    set sides [lsort -real -index 0 [lrange $terminals 0 1]]

    dict set devices $kind [dict create cell $cell size [list $type $w $l] \
        bbox [union $all] core [union $core] \
        pins [dict create d [lindex $sides 0] s [lindex $sides 1] g $gate]]
    return $cell
}

# orient 90 turns a cell clockwise, 180 half round
proc wurx::turn {orient shape} {
    lassign $shape x1 y1 x2 y2
    if {$orient == 0} {
        return $shape
    }
    if {$orient == 180} {
        return [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]
    }
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

proc wurx::shift {shape dx dy} {
    lassign $shape x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# place by the lower left corner of the core.  getcell puts the corner of a
# cell's fixed frame, where it has one, on the box, so a turned capacitor is
# aimed by its frame and then checked by its outline.
proc wurx::place {kind orient x y} {
    variable devices
    set info [dict get $devices $kind]
    set bbox [turn $orient [dict get $info bbox]]
    set core [turn $orient [dict get $info core]]
    set dx [expr {$x - [lindex $core 0]}]
    set dy [expr {$y - [lindex $core 1]}]
    set bbox [shift $bbox $dx $dy]
    set frame $bbox
    if {[dict exists $info frame]} {
        set frame [shift [turn $orient [dict get $info frame]] $dx $dy]
    }

    set left [grid [lindex $bbox 0]]
    set bottom [grid [lindex $bbox 1]]
    box values [grid [lindex $frame 0]] [grid [lindex $frame 1]] \
        [grid [lindex $frame 0]] [grid [lindex $frame 1]]
    set instance [getcell [dict get $info cell] $orient]
    select cell $instance
    set placed [box values]
    if {[lindex $placed 0] != $left || [lindex $placed 1] != $bottom} {
        error "$instance landed at $placed, not at $left $bottom"
    }
    select clear

    set pins [dict create]
    dict for {name shape} [dict get $info pins] {
        dict set pins $name [shift [turn $orient $shape] $dx $dy]
    }
    return [dict create core [shift $core $dx $dy] bbox $bbox pins $pins]
}

# rows and channels

# which way each terminal leaves a row.  An upright device sends drain and
# source down and its gate up.  A turned device has the drain on top, the
# source below and the gate contact along its east side.
proc wurx::sides {orient} {
    if {$orient == 0} {
        return {d down s down g up}
    }
    return {d up s down g up}
}

proc wurx::nets {entries side {skip {}}} {
    set found {}
    foreach entry $entries {
        lassign $entry kind orient drain gate source
        if {$kind eq "space"} continue
        set nets [dict create d $drain g $gate s $source]
        dict for {name way} [sides $orient] {
            set net [dict get $nets $name]
            if {$way eq $side && $net ne $skip && $net ni $found} {lappend found $net}
        }
    }
    return $found
}

# depth of a channel with count tracks, and of its rail when there is one
proc wurx::depth {count rail} {
    variable first
    variable pitch
    variable railgap
    variable tapwidth
    if {$count > 0} {
        set size [expr {$first + ($count - 1) * $pitch + 0.35}]
    } else {
        set size 0.1
    }
    if {$rail ne ""} {
        set size [expr {$size + $railgap + $tapwidth / 2.0}]
    }
    return $size
}

# stubs from each terminal to its track (or to the rail), with a via1 at the
# track.  The tracks themselves are painted by route, once the spines are known.
proc wurx::channel {pins side edge railnet} {
    variable stub
    variable first
    variable pitch
    variable railgap
    variable tracks
    set dir [expr {$side eq "up" ? 1 : -1}]

    set order {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ne $railnet && $net ni $order} {lappend order $net}
    }
    set level [dict create]
    set index 0
    foreach net $order {
        dict set level $net [expr {$edge + $dir * ($first + $index * $pitch)}]
        incr index
    }
    set outer [expr {$edge + $dir * ([depth [llength $order] ""])}]
    set raily [expr {$outer + $dir * $railgap}]

    set span [dict create]
    foreach pin $pins {
        lassign $pin net shape
        lassign $shape x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$net eq $railnet} {
            vwire m1 $x $y $raily $stub
            continue
        }
        set target [dict get $level $net]
        vwire m1 $x $y $target $stub
        via1 $x $target
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net range} $span {
        lappend tracks [list $net [dict get $level $net] {*}$range]
    }
    return $raily
}

# one row of devices with a channel on each side.  An entry is either
# {kind orient drain gate source} or {space width} between groups.  below and
# above name a tap rail beyond the channel as {type net}, or are empty.  y is
# the lower edge of the band.
proc wurx::band {x y gap margin entries below above} {
    variable tapwidth
    set downnet [lindex $below 1]
    set upnet [lindex $above 1]
    set down [llength [nets $entries down $downnet]]
    set bottom [expr {$y + [depth $down $downnet]}]

    set cursor $x
    set top $bottom
    set pins {}
    set outline {}
    foreach entry $entries {
        lassign $entry kind orient drain gate source
        if {$kind eq "space"} {
            set cursor [expr {$cursor + $orient}]
            continue
        }
        set placed [place $kind $orient $cursor $bottom]
        lassign [dict get $placed core] x1 y1 x2 y2
        set cursor [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
        lappend outline [dict get $placed bbox]
        set nets [dict create d $drain g $gate s $source]
        dict for {name way} [sides $orient] {
            lappend pins $way [list [dict get $nets $name] [dict get $placed pins $name]]
        }
    }
    set right [expr {$cursor - $gap}]

    set uppins {}
    set downpins {}
    foreach {way pin} $pins {
        if {$way eq "up"} {lappend uppins $pin} else {lappend downpins $pin}
    }
    set lowrail [channel $downpins down $bottom $downnet]
    set highrail [channel $uppins up $top $upnet]

    set half [expr {$tapwidth / 2.0}]
    set result [dict create left $x right $right bottom $y outline [union $outline] pins $pins]
    set upper [expr {$top + [depth [llength [nets $entries up $upnet]] $upnet]}]
    if {$downnet ne ""} {
        rail [lindex $below 0] $downnet [expr {$x - $margin}] [expr {$right + $margin}] $lowrail
    }
    if {$upnet ne ""} {
        rail [lindex $above 0] $upnet [expr {$x - $margin}] [expr {$right + $margin}] $highrail
        set upper [expr {$highrail + $half}]
    }
    dict set result top $upper
    return $result
}

# met3 spines in order of mean x, joined to tracks and rails
proc wurx::route {x1 x2} {
    variable tracks
    variable taps
    variable spines
    variable track

    set where [dict create]
    foreach item $tracks {
        lassign $item net y low high
        dict lappend where $net [expr {($low + $high) / 2.0}]
    }
    foreach item $taps {
        set net [lindex $item 0]
        if {![dict exists $where $net]} {dict set where $net [expr {($x1 + $x2) / 2.0}]}
    }
    set order {}
    dict for {net values} $where {
        set total 0.0
        foreach value $values {set total [expr {$total + $value}]}
        lappend order [list $net [expr {$total / [llength $values]}]]
    }
    set order [lsort -real -index 1 $order]
    set count [llength $order]
    set step [expr {$count > 1 ? ($x2 - $x1) / ($count - 1) : 0}]
    if {$count > 1 && $step < 0.8} {
        error "no room for $count spines between $x1 and $x2"
    }

    set index 0
    foreach item $order {
        set net [lindex $item 0]
        set x [expr {[grid [expr {$x1 + $index * $step}]] / 200.0}]
        dict set spines $net [dict create x $x low 1e9 high -1e9]
        incr index
    }

    foreach item $tracks {
        lassign $item net y low high
        set x [dict get $spines $net x]
        hwire m2 [expr {min($low, $x) - 0.2}] [expr {max($high, $x) + 0.2}] $y $track
        via2 $x $y
        reach $net $y
    }
    foreach item $taps {
        lassign $item net y
        set x [dict get $spines $net x]
        via1 $x $y
        via2 $x $y
        reach $net $y
    }
    dict for {net spine} $spines {
        set low [dict get $spine low]
        set high [dict get $spine high]
        if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
        vwire m3 [dict get $spine x] [expr {$low - 0.2}] [expr {$high + 0.2}] $track
        dict set spines $net high $high
    }
    return $spines
}

proc wurx::reach {net y} {
    variable spines
    dict set spines $net low [expr {min([dict get $spines $net low], $y)}]
    dict set spines $net high [expr {max([dict get $spines $net high], $y)}]
}

proc wurx::via3 {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# passive devices

proc wurx::terminals {shapes cuts} {
    set found {}
    foreach cut $cuts {
        set parts {}
        foreach {layer shape} $shapes {
            if {$layer in {metal1 viali} && [touches $shape $cut]} {lappend parts $shape}
        }
        lappend found [union $parts]
    }
    return $found
}

# one resistor segment from the kit's generator, with no guard ring.  Its ends
# are a (south) and b (north), which face west and east once turned by 90.
proc wurx::resistor {kind type l} {
    variable devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
        l $l m 1 nx 1 guard 0 full_metal 1]
    load $cell -silent
    save $cell
    set shapes [readmag $cell.mag]

    set all {}
    set cuts {}
    foreach {layer shape} $shapes {
        if {$layer eq "checkpaint"} continue
        lappend all $shape
        if {$layer eq "viali"} {lappend cuts $shape}
    }
    if {[llength $cuts] != 2} {
        error "$cell: expected two terminals, found [llength $cuts]"
    }
    set ends [lsort -real -index 1 [terminals $shapes $cuts]]
    dict set devices $kind [dict create cell $cell size [list $type $l] \
        bbox [union $all] core [union $all] \
        pins [dict create a [lindex $ends 0] b [lindex $ends 1]]]
    return $cell
}

# the FIXED_BBOX of a saved cell in um, or an empty list
proc wurx::frame {path} {
    set scale 0.01
    set frame {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set frame [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return $frame
}

# a MIM capacitor from the kit's generator: top is the met4 plate, bottom the
# met3 plate, strip the met4 over the bottom plate's via3 column on the east
# side, and capm the capacitor layer itself
proc wurx::capacitor {kind type w l} {
    variable devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
        w $w l $l nx 1 ny 1]
    load $cell -silent
    save $cell
    set shapes [readmag $cell.mag]

    set all {}
    set layers [dict create]
    foreach {layer shape} $shapes {
        if {$layer eq "checkpaint"} continue
        lappend all $shape
        dict lappend layers $layer $shape
    }
    set top {}
    set strip {}
    foreach shape [dict get $layers metal4] {
        if {[touches $shape [union [dict get $layers mimcapcontact]]]} {
            lappend top $shape
        } else {
            lappend strip $shape
        }
    }
    set info [dict create cell $cell size [list $type $w $l] \
        bbox [union $all] core [union $all] \
        pins [dict create top [union $top] bottom [union [dict get $layers metal3]] \
            strip [union $strip] capm [union [dict get $layers mimcap]]]]
    set frame [frame $cell.mag]
    if {[llength $frame] == 4} {dict set info frame $frame}
    dict set devices $kind $info
    return $cell
}

# resistor ladders

# nets that end a ladder of rows, each found on one row only
proc wurx::loose {rows} {
    set count [dict create]
    foreach row $rows {
        foreach net $row {dict incr count $net}
    }
    set found {}
    dict for {net times} $count {
        if {$times == 1} {lappend found $net}
    }
    return $found
}

# a column of segments of kind turned on their sides, bottom row first, on
# pitch.  A row is {west east}, the nets at its two ends.  Ends with the same
# net on neighbouring rows are joined in met1, and every other end comes back
# as {net side shape row}.
proc wurx::ladder {kind x y pitch rows} {
    set ends [dict create]
    set joined {}
    set index 0
    foreach row $rows {
        set placed [place $kind 90 $x [expr {$y + $index * $pitch}]]
        set here [dict create west [list [lindex $row 0] [dict get $placed pins a]] \
            east [list [lindex $row 1] [dict get $placed pins b]]]
        dict for {side end} $here {
            lassign $end net shape
            if {$net in $joined} {
                error "ladder: $net ends on a third row, $index"
            }
            if {![dict exists $ends $net]} {
                dict set ends $net [list $side $shape $index]
                continue
            }
            lassign [dict get $ends $net] other below last
            if {$other ne $side || $last != $index - 1} {
                error "ladder: $net ends on rows $last and $index, not side by side"
            }
            lassign $below x1 y1 x2 y2
            lassign $shape u1 v1 u2 v2
            rect m1 [expr {max($x1, $u1)}] $y1 [expr {min($x2, $u2)}] $v2
            dict unset ends $net
            lappend joined $net
        }
        incr index
    }
    set result {}
    dict for {net end} $ends {
        lappend result [list $net {*}$end]
    }
    return $result
}

# the channel under a ladder.  Each end drops in met2 from a via1 on its
# segment to a track of its own, and an end on railnet drops in met1 straight
# to the rail, which only the bottom row can do.  Ends nearer the middle take
# the upper tracks, so that no drop crosses another net's track.  Returns the
# rail's y.
proc wurx::drops {ends edge middle railnet} {
    variable stub
    variable first
    variable pitch
    variable railgap
    variable track
    variable tracks

    set routed {}
    set slots [dict create west 0 east 0]
    foreach end [lsort -integer -index 3 $ends] {
        lassign $end net side shape row
        lassign $shape x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$net eq $railnet} {
            if {$row != 0} {error "ladder: $net drops to the rail from row $row"}
            set rail [list [expr {($x1 + $x2) / 2.0}] $y]
            continue
        }
        set slot [dict get $slots $side]
        if {$slot > 1} {error "ladder: more than two drops on the $side side"}
        dict incr slots $side
        if {$side eq "west"} {
            set x [expr {$x1 + 0.45 + $slot * 0.8}]
        } else {
            set x [expr {$x2 - 0.45 - $slot * 0.8}]
        }
        lappend routed [list $net $x $y [expr {abs($x - $middle)}]]
    }

    set level 0
    foreach item [lsort -real -index 3 $routed] {
        lassign $item net x y
        set target [expr {$edge - $first - $level * $pitch}]
        via1 $x $y
        vwire m2 $x $target $y $track
        lappend tracks [list $net $target $x $x]
        incr level
    }
    set raily [expr {$edge - [depth $level ""] - $railgap}]
    if {[info exists rail]} {
        lassign $rail x y
        vwire m1 $x $raily $y $stub
    }
    return $raily
}

# size report, then the cell saved and written as GDS

proc wurx::finish {cell root} {
    select top cell
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    puts [format "%s: %.3f x %.3f um, %.1f um2" $cell $width $height [expr {$width * $height}]]
    select clear
    save $cell
    gds write [file join $root build gds $cell.gds]
}

# scripts

# a cell's own folder under build/mag, emptied of old cells, with every unit
# device of the script's kinds generated there.  load would otherwise read the
# last saved cell instead of starting an empty one.
proc wurx::start {cell} {
    global kinds
    set root [pwd]
    set sized [resolve $cell $kinds $root]
    set work [file join $root build mag $cell]
    file mkdir $work [file join $root build gds]
    cd $work
    foreach old [glob -nocomplain *.mag] {file delete $old}
    units internal
    snap internal
    generate $sized
    return $root
}

# the band entries of a floor line, from the script's groups and lines.  A
# script without lines has one group to a line, named as the group.
proc wurx::entries {line} {
    global groups lines group_gap
    set names [list $line]
    if {[info exists lines]} {set names [dict get $lines $line]}
    set list {}
    foreach name $names {
        if {[llength $list] > 0} {lappend list [list space $group_gap]}
        set group [dict get $groups $name]
        set roles [dict get $group roles]
        foreach letter [split [dict get $group pattern] ""] {
            lassign [dict get $roles $letter] kind drain gate source
            lappend list [list $kind [dict get $group orient] $drain $gate $source]
        }
    }
    return $list
}

proc wurx::span {line} {
    global gap
    variable devices
    set width [expr {-$gap}]
    foreach entry [entries $line] {
        lassign $entry kind orient
        if {$kind eq "space"} {
            set width [expr {$width + $orient}]
            continue
        }
        lassign [turn $orient [dict get $devices $kind core]] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    return $width
}

# device sizes

# device names of a kind, where NAME1-4 stands for NAME1 to NAME4
proc wurx::expand {names} {
    set found {}
    foreach name $names {
        if {[regexp {^(.*\D)(\d+)-(\d+)$} $name -> stem first last]} {
            for {set index [scan $first %d]} {$index <= [scan $last %d]} {incr index} {
                lappend found $stem$index
            }
        } else {
            lappend found $name
        }
    }
    return $found
}

# a size as wurx layout-sizes writes it: the kit's model without its
# sky130_fd_pr__ prefix, then W and L, L alone for a resistor segment, or W
# and L for a MIM capacitor, in um
proc wurx::sound {size} {
    set counts {nfet_01v8_lvt 2 pfet_01v8_lvt 2 res_xhigh_po_0p35 1 cap_mim_m3_1 2}
    if {[catch {llength $size} length] || $length == 0} {return 0}
    set model [lindex $size 0]
    if {![dict exists $counts $model] || $length != [dict get $counts $model] + 1} {return 0}
    foreach value [lrange $size 1 end] {
        if {![string is double -strict $value] || $value <= 0} {return 0}
    }
    return 1
}

proc wurx::same {first second} {
    if {[lindex $first 0] ne [lindex $second 0] || [llength $first] != [llength $second]} {return 0}
    foreach a [lrange $first 1 end] b [lrange $second 1 end] {
        if {$a != $b} {return 0}
    }
    return 1
}

# the one size of each kind, from build/layout/CELL_sizes.tcl under root.  A
# kind is {model device ...}, and every device it names must be in the file
# with that model and the same size as the others.  The file is read in a
# safe interpreter, so a garbled one cannot reach the script's variables.
proc wurx::sizes {cell kinds root} {
    set path [file join $root build layout ${cell}_sizes.tcl]
    if {![file isfile $path]} {
        error "$path is missing; wurx layout-sizes writes it from the design file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    set failed [catch {
        $reader eval $text
        list [$reader eval {set cell}] [$reader eval {set sizes}]
    } found]
    interp delete $reader
    if {$failed} {
        error "$path is garbled: $found"
    }
    lassign $found named sizes
    if {$named ne $cell} {
        error "$path holds the sizes of $named, not of $cell"
    }
    if {[catch {dict size $sizes}]} {
        error "$path is garbled: the sizes are not pairs of a device and its size"
    }
    dict for {device size} $sizes {
        if {![sound $size]} {
            error "$path is garbled: $device has the size {$size}"
        }
    }

    set result [dict create]
    dict for {kind spec} $kinds {
        set model [lindex $spec 0]
        set names [expand [lrange $spec 1 end]]
        if {[llength $names] == 0} {
            error "kind $kind names no device"
        }
        set first [lindex $names 0]
        foreach device $names {
            if {![dict exists $sizes $device]} {
                error "kind $kind draws $device, which $cell of the design file does not hold"
            }
            set size [dict get $sizes $device]
            if {[lindex $size 0] ne $model} {
                error "kind $kind draws $model, but $device is [lindex $size 0]"
            }
            if {$device eq $first} {
                dict set result $kind $size
            } elseif {![same $size [dict get $result $kind]]} {
                error "kind $kind draws one size, but $first is {[dict get $result $kind]} and $device is {$size}"
            }
        }
    }
    return $result
}

# sizes for a script, or the message and exit status 1, because magic exits
# with 0 after an error in its script
proc wurx::resolve {cell kinds root} {
    if {[catch {sizes $cell $kinds $root} result]} {
        puts stderr "$cell: $result"
        exit 1
    }
    dict for {kind size} $result {
        puts "$cell: kind $kind is $size"
    }
    return $result
}

# the unit device of every sized kind, in the order of the kinds
proc wurx::generate {sized} {
    dict for {kind size} $sized {
        set values [lrange $size 1 end]
        switch -glob -- [lindex $size 0] {
            nfet_* {device $kind nfet {*}$values}
            pfet_* {device $kind pfet {*}$values}
            res_* {resistor $kind [lindex $size 0] {*}$values}
            cap_* {capacitor $kind [lindex $size 0] {*}$values}
        }
    }
}
