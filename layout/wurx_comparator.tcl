# device kinds: type, width, length (um)
set kinds {
    pair            {pfet 10  6}
    mirror          {pfet 2   6}
    pullup          {pfet 1   1.2}
    load            {nfet 1.2 12.5}
    hysteresis      {nfet 1.5 5}
    switch          {nfet 0.5 0.5}
    first_pulldown  {nfet 0.5 0.5}
    second_pulldown {nfet 1   0.5}
}

# input pair fingers: A on INN, B on INP, D a dummy on TAIL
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

# groups of fingers: orient 0 stands the gate upright, 90 lays it on its side
set groups [dict create \
    mirror_bottom [dict create orient 90 pattern TTTTBSBTTTT roles $mirror_roles] \
    mirror_top [dict create orient 90 pattern TTTTBHBTTTT roles $mirror_roles] \
    pullup [dict create orient 90 pattern PQ roles {
        P {pullup Z Y VDD}
        Q {pullup OUT Z VDD}
    }] \
    pair_top [dict create orient 0 pattern DABBAD roles $pair_roles] \
    pair_bottom [dict create orient 0 pattern DBAABD roles $pair_roles] \
    load [dict create orient 90 pattern DABBAABBAABBAABBAD roles {
        A {load A A VSS}
        B {load X A VSS}
        D {load VSS VSS VSS}
    }] \
    gain [dict create orient 90 pattern G roles {
        G {load Y X VSS}
    }] \
    hysteresis [dict create orient 90 pattern HHHOHHH roles {
        H {hysteresis HB HB VSS}
        O {hysteresis H HB VSS}
    }] \
    switch [dict create orient 90 pattern AX roles {
        A {switch A Z H}
        X {switch X OUT H}
    }] \
    pulldown [dict create orient 90 pattern PQ roles {
        P {first_pulldown Z Y VSS}
        Q {second_pulldown OUT Z VSS}
    }] \
]

# floor lines, bottom to top
set lines {
    hysteresis  {hysteresis switch pulldown}
    load        {load gain}
    pair_bottom {pair_bottom}
    pair_top    {pair_top}
    mirror_bottom {mirror_bottom pullup}
    mirror_top    {mirror_top}
}

set ports {VDD VSS INP INN IBIAS OUT}

# spacing (um)
set gap 0.35
set group_gap 1.0
set band_space 0.2
set margin 0.6
set ring_margin 1.0
set well_margin 0.3
set well_space 1.4

source [file join [file dirname [info script]] lib.tcl]

# output folders
set root [pwd]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]

# old cells are removed first, because load would otherwise read the last
# wurx_comparator.mag instead of starting an empty cell.
foreach old [glob -nocomplain *.mag] {file delete $old}
units internal
snap internal

# unit devices
dict for {kind spec} $kinds {
    wurx::device $kind {*}$spec
}

load wurx_comparator -silent

proc entries {line} {
    global groups lines group_gap
    set list {}
    foreach name [dict get $lines $line] {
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

proc span {line} {
    global gap
    set width [expr {-$gap}]
    foreach entry [entries $line] {
        lassign $entry kind orient
        if {$kind eq "space"} {
            set width [expr {$width + $orient}]
            continue
        }
        lassign [wurx::turn $orient [dict get $wurx::devices $kind core]] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    return $width
}

set widest 0
foreach line [dict keys $lines] {
    set widest [expr {max($widest, [span $line])}]
}
proc left {line} {
    global widest
    return [expr {($widest - [span $line]) / 2.0}]
}

# nmos rows
set y 0
set hysteresis [wurx::band [left hysteresis] $y $gap $margin \
    [entries hysteresis] {p VSS} {}]
set y [expr {[dict get $hysteresis top] + $band_space}]
set load [wurx::band [left load] $y $gap $margin \
    [entries load] {p VSS} {p VSS}]

# input pair in its own well, ringed by taps on TAIL
set y [expr {[dict get $load top] + $band_space + $well_margin}]
set pair_bottom [wurx::band [left pair_bottom] $y $gap $ring_margin \
    [entries pair_bottom] {n TAIL} {}]
set pair_top [wurx::band [left pair_top] [dict get $pair_bottom top] $gap $ring_margin \
    [entries pair_top] {} {n TAIL}]
set ring_left [expr {[dict get $pair_bottom left] - $ring_margin}]
set ring_right [expr {[dict get $pair_bottom right] + $ring_margin}]
set ring_bottom [dict get $pair_bottom bottom]
set ring_top [dict get $pair_top top]
wurx::ring n $ring_left $ring_bottom $ring_right $ring_top
wurx::rect nwell [expr {$ring_left - $well_margin}] [expr {$ring_bottom - $well_margin}] \
    [expr {$ring_right + $well_margin}] [expr {$ring_top + $well_margin}]

# pmos mirror in the VDD well, two rows
set y [expr {$ring_top + 2 * $well_margin + $well_space}]
set mirror_bottom [wurx::band [left mirror_bottom] $y $gap $margin \
    [entries mirror_bottom] {n VDD} {}]
set mirror_top [wurx::band [left mirror_top] [dict get $mirror_bottom top] $gap $margin \
    [entries mirror_top] {} {n VDD}]
set well_left [expr {min([dict get $mirror_bottom left], [dict get $mirror_top left]) - $margin - $well_margin}]
set well_right [expr {max([dict get $mirror_bottom right], [dict get $mirror_top right]) + $margin + $well_margin}]
wurx::rect nwell $well_left [expr {$y - $well_margin}] $well_right [expr {[dict get $mirror_top top] + $well_margin}]

# spines over the common width of every row
set low -1e9
set high 1e9
foreach band [list $hysteresis $load $pair_bottom $pair_top $mirror_bottom $mirror_top] {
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

select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "wurx_comparator: %.3f x %.3f um, %.1f um2" $width $height [expr {$width * $height}]]
select clear

save wurx_comparator
gds write [file join $root build gds wurx_comparator.gds]
quit -noprompt
