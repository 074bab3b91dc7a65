# device kinds, each a model and the devices of the design file that it draws
set kinds {
    detector {nfet_01v8_lvt XMD1-3 XMR1-4 XCD1-4 XCR1-4}
    sink     {nfet_01v8_lvt XSD1-3 XSR1-3 XSB1}
    pullup   {pfet_01v8_lvt XPB1-2 XUD XUR}
    drop     {nfet_01v8_lvt XPD XPR}
    rung     {res_xhigh_po_0p35 XRGD1-12 XRGR1-12}
    plate    {cap_mim_m3_1 XCC XCR XCHD XCHR}
}

# groups of fingers: orient 0 stands the gate upright, 90 lays it on its side.
# Every dummy has all of its terminals on the body net of its well.
set groups [dict create \
    detector [dict create orient 90 pattern DCCMMMCCDD roles {
        M {detector VDD GD DET}
        C {detector PZD VB DET}
        D {detector DET DET DET}
    }] \
    reference [dict create orient 90 pattern DCCRRRRCCD roles {
        R {detector VDD GR REF}
        C {detector PZR VB REF}
        D {detector REF REF REF}
    }] \
    sinks [dict create orient 0 pattern DABBSAABD roles {
        A {sink DET NBIAS VSS}
        B {sink REF NBIAS VSS}
        S {sink PB NBIAS VSS}
        D {sink VSS VSS VSS}
    }] \
    drops [dict create orient 0 pattern PQ roles {
        P {drop DET PZD VSS}
        Q {drop REF PZR VSS}
    }] \
    pullups [dict create orient 90 pattern DUBBVD roles {
        U {pullup PZD PB VDD}
        B {pullup PB PB VDD}
        V {pullup PZR PB VDD}
        D {pullup VDD VDD VDD}
    }] \
]

# floor lines, each a list of groups side by side
set lines {
    sinks     {sinks}
    drops     {drops}
    detector  {detector}
    reference {reference}
    pullups   {pullups}
}

# lines on the substrate, bottom first, with a VSS rail under the first and
# over every line.  The last rail is also the lower side of the guard ring.
set substrate {sinks drops}

# the isolated wells of the pocket, bottom first, each a line and its body
# net.  Both wells hold ten fingers, so that DET and REF see the same well
# junction to VDD.  The line's sources sit on a body rail below it, and its
# VDD drains go straight up to the VDD tap of the n-well bar or ring above.
set wells {
    {detector DET}
    {reference REF}
}

# gate resistor ladders, bottom first, each from VB to its gate in segments
set segments 12
set ladders {
    {GD GDR}
    {GR GRR}
}

# capacitors: top plate, bottom plate, column, row.  The bottom plates of the
# upper row lie over the ladders and those of the lower row over the wells.
set capacitors {
    CHD {DET VSS west 0}
    CHR {REF VSS east 0}
    CC  {GD RFIN west 1}
    CR  {GR VSS east 1}
}

set ports {VDD VSS RFIN VB NBIAS DET REF}

# spacing (um)
set gap 0.35
set group_gap 1.0
set margin 0.6
set rung_pitch 0.83
set ladder_gap 0.5
set strap_offset 3.0

# the pocket, from the inside: clearance from the body rails to the n-well,
# n-well width of the ring, how far the deep n-well runs under it, the n-well
# around the VDD tap of a bar, and the space from the n-well to the guard ring
set pocket_clearance 0.4
set ring_width 1.6
set deep_overlap 1.2
set bar_margin 0.3
set guard_clearance 0.4

# capm.11 keeps unrelated met3 1.34 um from capm, and capm.3 with the extra
# met3 of the bottom plate's rim needs 0.2 um more
set capm_clearance 1.34
set plate_rim 0.2
set capm_space 1.6

source [file join [file dirname [info script]] lib.tcl]

# the cell builds in a folder of its own, because the comparator's script
# clears every .mag file in build/mag
set root [wurx::start wurx_detector]

load wurx_detector -silent

# every line is centred on x = 0, where the spines run
proc left {line} {
    return [expr {-[wurx::span $line] / 2.0}]
}

set half [expr {$wurx::tapwidth / 2.0}]

# substrate lines.  Each line after the first draws its lower rail again over
# the upper rail of the line below, so that its channel keeps clear of it.
set bands {}
set y 0
foreach name $substrate {
    set band [wurx::band [left $name] $y $gap $margin [wurx::entries $name] {p VSS} {p VSS}]
    lappend bands $band
    set y [expr {[dict get $band top] - $wurx::tapwidth}]
}
set guard_bottom $y

# pocket width, from the widest well
set inner 0
foreach well $wells {
    set inner [expr {max($inner, [wurx::span [lindex $well 0]] / 2.0 + $margin + $pocket_clearance)}]
}
set outer [expr {$inner + $ring_width}]

# wells, each with an n-well bar or the ring's upper side over it
set outer_bottom [expr {$guard_bottom + $wurx::tapwidth + $guard_clearance}]
set y [expr {$outer_bottom + $ring_width + $pocket_clearance}]
set bars {}
foreach well $wells {
    lassign $well name body
    set band [wurx::band [left $name] $y $gap $margin [wurx::entries $name] [list p $body] {n VDD}]
    lappend bands $band
    set rail [expr {[dict get $band top] - $half}]
    lappend bars $rail
    set y [expr {$rail + $half + $bar_margin + $pocket_clearance}]
}
set outer_top [expr {[lindex $bars end] + $ring_width / 2.0}]
set inner_bottom [expr {$outer_bottom + $ring_width}]
set inner_top [expr {$outer_top - $ring_width}]

# pull-ups on the ring's upper side, in an n-well joined to the ring so that
# no other n-well comes near the deep n-well
set band [wurx::band [left pullups] [expr {[lindex $bars end] - $half}] $gap $margin [wurx::entries pullups] {n VDD} {n VDD}]
lappend bands $band
set well_top [expr {[dict get $band top] + $bar_margin}]
wurx::rect nwell [expr {-$outer}] $outer_top $outer $well_top

# n-well ring, bars and deep n-well
wurx::rect nwell [expr {-$outer}] $outer_bottom $outer $inner_bottom
wurx::rect nwell [expr {-$outer}] $inner_top $outer $outer_top
wurx::rect nwell [expr {-$outer}] $inner_bottom [expr {-$inner}] $inner_top
wurx::rect nwell $inner $inner_bottom $outer $inner_top
foreach rail [lrange $bars 0 end-1] {
    set extent [expr {$half + $bar_margin}]
    wurx::rect nwell [expr {-$outer}] [expr {$rail - $extent}] $outer [expr {$rail + $extent}]
}
set inset [expr {($ring_width - $wurx::tapwidth) / 2.0}]
wurx::ring n [expr {-$outer + $inset}] [expr {$outer_bottom + $inset}] \
    [expr {$outer - $inset}] [expr {$outer_top - $inset}]
lappend wurx::taps [list VDD [expr {$outer_bottom + $inset + $half}]]
set edge [expr {$ring_width - $deep_overlap}]
wurx::rect dnwell [expr {-$outer + $edge}] [expr {$outer_bottom + $edge}] \
    [expr {$outer - $edge}] [expr {$outer_top - $edge}]

# guard ring on VSS, its lower side on the last substrate rail
set guard [expr {$outer + $guard_clearance + $wurx::tapwidth}]
set guard_top [expr {$well_top + $guard_clearance + $wurx::tapwidth}]
wurx::guard VSS [expr {-$guard}] $guard_bottom $guard $guard_top

# gate resistor ladders over the guard ring.  Each ladder runs from VB on its
# first segment to the gate on its last, and both ends drop on the west side
# to tracks under the ladder.
lassign [wurx::turn 90 [dict get $wurx::devices rung core]] rung_x1 rung_y1 rung_x2 rung_y2
set rung_height [expr {$rung_y2 - $rung_y1}]
set ladder_left [expr {-($rung_x2 - $rung_x1) / 2.0}]
set base [expr {$guard_top - $half + $wurx::railgap}]
foreach ladder $ladders {
    lassign $ladder gate prefix
    set nets VB
    for {set index 1} {$index < $segments} {incr index} {lappend nets $prefix$index}
    lappend nets $gate
    set rows {}
    for {set index 0} {$index < $segments} {incr index} {
        set pair [lrange $nets $index [expr {$index + 1}]]
        if {$index % 2} {set pair [lreverse $pair]}
        lappend rows $pair
    }
    set bottom [expr {$base + [wurx::depth [llength [wurx::loose $rows]] ""]}]
    set ends [wurx::ladder rung $ladder_left $bottom $rung_pitch $rows]
    wurx::drops $ends $bottom 0 ""
    set base [expr {$bottom + ($segments - 1) * $rung_pitch + $rung_height + $ladder_gap}]
}

# spines between the two columns of capacitors
set nets {}
foreach item [concat $wurx::tracks $wurx::taps] {
    set net [lindex $item 0]
    if {$net ni $nets} {lappend nets $net}
}
set reach [expr {([llength $nets] - 1) * 0.8 / 2.0}]
set spines [wurx::route [expr {-$reach}] $reach]

# capacitors, the bottom plate's via3 column on the outer side, so that each
# top plate faces the spines
set cap [dict get $wurx::devices plate]
lassign [dict get $cap pins capm] capm_x1 capm_y1 capm_x2 capm_y2
lassign [dict get $cap core] core_x1 core_y1 core_x2 core_y2
set capm_width [expr {$capm_x2 - $capm_x1}]
set capm_height [expr {$capm_y2 - $capm_y1}]
set capm_inner [expr {$reach + $wurx::track / 2.0 + $capm_clearance}]
set capm_bottom [expr {$plate_rim}]
set placed [dict create]
dict for {name spec} $capacitors {
    lassign $spec top bottom column row
    set low [expr {$capm_bottom + $row * ($capm_height + $capm_space)}]
    if {$column eq "west"} {
        set orient 180
        set x [expr {-$capm_inner - $capm_width - ($core_x2 - $capm_x2)}]
        set y [expr {$low - ($core_y2 - $capm_y2)}]
    } else {
        set orient 0
        set x [expr {$capm_inner - ($capm_x1 - $core_x1)}]
        set y [expr {$low - ($capm_y1 - $core_y1)}]
    }
    dict set placed $name [wurx::place plate $orient $x $y]
}

# top plates onto their spines in met4, west above and east below the middle
set cap_top -1e9
dict for {name spec} $capacitors {
    lassign $spec top bottom column row
    set pins [dict get $placed $name pins]
    lassign [dict get $pins top] x1 y1 x2 y2
    set cap_top [expr {max($cap_top, [lindex [dict get $placed $name bbox] 3])}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set x [dict get $spines $top x]
    if {$column eq "west"} {
        set y [expr {$middle + $strap_offset}]
        wurx::hwire m4 [expr {$x2 - 0.5}] [expr {$x + 0.2}] $y $wurx::track
    } else {
        set y [expr {$middle - $strap_offset}]
        wurx::hwire m4 [expr {$x - 0.2}] [expr {$x1 + 0.5}] $y $wurx::track
    }
    wurx::via3 $x $y
    wurx::reach $top $y
}

# VSS bottom plates, joined by one met4 strap across the gap between the rows
set gap_y [expr {$capm_bottom + $capm_height + $capm_space / 2.0}]
set strap_left 1e9
set strap_right -1e9
dict for {name spec} $capacitors {
    lassign $spec top bottom column row
    if {$bottom ne "VSS"} continue
    lassign [dict get $placed $name pins strip] x1 y1 x2 y2
    set strap_left [expr {min($strap_left, $x1)}]
    set strap_right [expr {max($strap_right, $x2)}]
    if {$row == 0} {
        wurx::rect m4 $x1 [expr {$y2 - 0.5}] $x2 [expr {$gap_y + $wurx::track / 2.0}]
    } else {
        wurx::rect m4 $x1 [expr {$gap_y - $wurx::track / 2.0}] $x2 [expr {$y1 + 0.5}]
    }
}
wurx::hwire m4 $strap_left $strap_right $gap_y $wurx::track
set vss_x [dict get $spines VSS x]
wurx::via3 $vss_x $gap_y
wurx::reach VSS $gap_y

# spines up to the top of the capacitors, where the ports are
set spines $wurx::spines
dict for {net spine} $spines {
    set low [dict get $spine low]
    set high [dict get $spine high]
    if {$net in $ports} {set high $cap_top}
    wurx::vwire m3 [dict get $spine x] [expr {$low - 0.2}] $high $wurx::track
    dict set spines $net high $high
}

# port labels at the top of each spine, RFIN on the bottom plate's strip of CC
set index 1
foreach net $ports {
    if {$net eq "RFIN"} {
        lassign [dict get $placed CC pins strip] x1 y1 x2 y2
        wurx::rect m4 $x1 [expr {$y2 - 1.0}] $x2 $y2
        wurx::pin RFIN m4 $x1 [expr {$y2 - 1.0}] $x2 $y2 $index
    } else {
        set spine [dict get $spines $net]
        set x [dict get $spine x]
        set top [dict get $spine high]
        wurx::pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
    }
    incr index
}

wurx::finish wurx_detector $root
quit -noprompt
