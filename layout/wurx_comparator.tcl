# device kinds, each a model and the devices of the design file that it draws
set kinds {
    pair            {pfet_01v8_lvt XINN1-4 XINP1-4 XPDUM1-4}
    mirror          {pfet_01v8_lvt XBIAS1-8 XTAIL1-32 XSRC1-2 XHSRC}
    pullup          {pfet_01v8_lvt XINV1P XINV2P}
    load            {nfet_01v8_lvt XLOADA1-16 XLOADX1-16 XNDUM1-8}
    gain            {nfet_01v8_lvt XGAIN}
    hysteresis      {nfet_01v8_lvt XHDIO1-3 XHOUTA XHOUTX}
    switch          {nfet_01v8_lvt XSWA XSWX}
    first_pulldown  {nfet_01v8_lvt XINV1N}
    second_pulldown {nfet_01v8_lvt XINV2N}
}

# input pair fingers: A on INN, B on INP, D a dummy on TAIL; the well is on VDD
set pair_roles {
    A {pair A INN TAIL}
    B {pair X INP TAIL}
    D {pair TAIL TAIL TAIL}
}

# pmos mirror units: T tail, B bias diode, S second stage, H hysteresis source
set mirror_roles {
    T {mirror TAIL IBIAS VDD}
    B {mirror IBIAS IBIAS VDD}
    S {mirror Y IBIAS VDD}
    H {mirror HB IBIAS VDD}
}

# nmos mirror load fingers: A the diode, B on X, D a dummy on VSS
set load_roles {
    A {load A A VSS}
    B {load X A VSS}
    D {load VSS VSS VSS}
}

# groups of fingers: orient 0 stands the gate upright, 90 lays it on its side
set groups [dict create \
    mirror_1 [dict create orient 90 pattern TTTTTSSHTTTTTT roles $mirror_roles] \
    mirror_2 [dict create orient 90 pattern TTTTTBBBBTTTTTT roles $mirror_roles] \
    mirror_3 [dict create orient 90 pattern TTTTTBBBBTTTTT roles $mirror_roles] \
    pullup [dict create orient 90 pattern PQ roles {
        P {pullup Z Y VDD}
        Q {pullup OUT Z VDD}
    }] \
    pair_top [dict create orient 0 pattern DABBAD roles $pair_roles] \
    pair_bottom [dict create orient 0 pattern DBAABD roles $pair_roles] \
    load_1 [dict create orient 0 pattern DABBAABBAD roles $load_roles] \
    load_2 [dict create orient 0 pattern DBAABBAABD roles $load_roles] \
    load_3 [dict create orient 0 pattern DABBAABBAD roles $load_roles] \
    load_4 [dict create orient 0 pattern DBAABBAABD roles $load_roles] \
    gain [dict create orient 90 pattern G roles {
        G {gain Y X VSS}
    }] \
    hysteresis [dict create orient 90 pattern HHOPH roles {
        H {hysteresis HB HB VSS}
        O {hysteresis HA HB VSS}
        P {hysteresis HX HB VSS}
    }] \
    switch [dict create orient 90 pattern AX roles {
        A {switch A Z HA}
        X {switch X OUT HX}
    }] \
    pulldown [dict create orient 90 pattern PQ roles {
        P {first_pulldown Z Y VSS}
        Q {second_pulldown OUT Z VSS}
    }] \
]

# floor lines, bottom to top
set lines {
    pair_bottom {pair_bottom}
    pair_top    {pair_top}
    load_1      {load_1}
    load_2      {load_2}
    load_3      {load_3}
    load_4      {load_4}
    hysteresis  {hysteresis switch pulldown gain}
    mirror_1    {mirror_1 pullup}
    mirror_2    {mirror_2}
    mirror_3    {mirror_3}
}

# stacks of lines that share their tap type and net, bottom to top.  In a well
# only the ends of the stack have tap rails.  In a ring or a railed stack a rail
# above every line keeps each diffusion within 15 um of a tap.  The second stage
# and the output inverters sit between the load and the pmos units, which keeps
# Y short.
set stacks {
    {n VDD {pair_bottom pair_top} ring}
    {p VSS {load_1 load_2 load_3 load_4 hysteresis} railed}
    {n VDD {mirror_1 mirror_2 mirror_3} well}
}

set ports {VDD VSS INP INN IBIAS OUT}

# spacing (um)
set gap 0.35
set group_gap 1.0
set band_space 0.2
set margin 0.6
set ring_margin 1.0
set well_margin 0.3

source [file join [file dirname [info script]] lib.tcl]

# output folders
set root [pwd]
set sized [wurx::resolve wurx_comparator $kinds $root]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]

# old cells are removed first, because load would otherwise read the last
# wurx_comparator.mag instead of starting an empty cell.
foreach old [glob -nocomplain *.mag] {file delete $old}
units internal
snap internal

# unit devices
wurx::generate $sized

load wurx_comparator -silent

set widest 0
foreach line [dict keys $lines] {
    set widest [expr {max($widest, [wurx::span $line])}]
}
proc left {line} {
    global widest
    return [expr {($widest - [wurx::span $line]) / 2.0}]
}

# rows
set bands {}
set y 0
foreach stack $stacks {
    lassign $stack type net names kind
    if {$kind in {ring well}} {
        set y [expr {$y + $well_margin}]
    }
    set edge [expr {$kind eq "ring" ? $ring_margin : $margin}]
    set first [lindex $names 0]
    set last [lindex $names end]
    set stacked {}
    foreach name $names {
        set below [expr {$name eq $first ? [list $type $net] : {}}]
        set railed [expr {$kind in {ring railed} || $name eq $last}]
        set above [expr {$railed ? [list $type $net] : {}}]
        set band [wurx::band [left $name] $y $gap $edge [wurx::entries $name] $below $above]
        lappend stacked $band
        set y [dict get $band top]
    }
    set low 1e9
    set high -1e9
    foreach band $stacked {
        set low [expr {min($low, [dict get $band left])}]
        set high [expr {max($high, [dict get $band right])}]
    }
    set bottom [dict get [lindex $stacked 0] bottom]
    if {$kind eq "ring"} {
        set ring_left [expr {$low - $ring_margin}]
        set ring_right [expr {$high + $ring_margin}]
        wurx::ring n $ring_left $bottom $ring_right $y
        wurx::rect nwell [expr {$ring_left - $well_margin}] [expr {$bottom - $well_margin}] \
            [expr {$ring_right + $well_margin}] [expr {$y + $well_margin}]
    } elseif {$kind eq "well"} {
        wurx::rect nwell [expr {$low - $margin - $well_margin}] [expr {$bottom - $well_margin}] \
            [expr {$high + $margin + $well_margin}] [expr {$y + $well_margin}]
    }
    if {$kind in {ring well}} {
        set y [expr {$y + $well_margin}]
    }
    set y [expr {$y + $band_space}]
    set bands [concat $bands $stacked]
}

# spines over the common width of every row
set low -1e9
set high 1e9
foreach band $bands {
    set low [expr {max($low, [dict get $band left])}]
    set high [expr {min($high, [dict get $band right])}]
}
set spines [wurx::route [expr {$low + 0.5}] [expr {$high - 0.5}]]

# port labels at the top of each spine
set index 1
foreach net $ports {
    if {![dict exists $spines $net]} {
        puts "warning: port $net has no wiring"
        incr index
        continue
    }
    set spine [dict get $spines $net]
    set x [dict get $spine x]
    set top [dict get $spine high]
    wurx::pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
    incr index
}

wurx::finish wurx_comparator $root
quit -noprompt
