# device kinds, each a model and the devices of the design file that it draws
set kinds {
    mirror      {pfet_01v8_lvt XPD1 XPM1 XVBP1 XPDUM1-2}
    core        {nfet_01v8_lvt XND1-3 XNK1-12 XIB1-3 XKDUM1-4 XNDUM1-2}
    cascode     {nfet_01v8_lvt XIBC1-6 XVBD1-3}
    startup     {nfet_01v8_lvt XSUP1-20 XSUN1-2}
    inject      {nfet_01v8_lvt XSUI}
    rung        {res_xhigh_po_0p35 XRCORE1-6 XRVB1-25}
    startup_cap {cap_mim_m3_1 XCSU}
}

# groups of fingers, one row each: orient 0 stands the gate upright, 90 lays it on its side
set groups [dict create \
    mirror [dict create orient 0 pattern DMPVD roles {
        P {mirror PG PG VDD}
        M {mirror NBIAS PG VDD}
        V {mirror VB PG VDD}
        D {mirror VDD VDD VDD}
    }] \
    degenerated_1 [dict create orient 90 pattern DKKKKKKD roles {
        K {core PG NBIAS DEG}
        D {core DEG DEG DEG}
    }] \
    degenerated_2 [dict create orient 90 pattern DKKKKKKD roles {
        K {core PG NBIAS DEG}
        D {core DEG DEG DEG}
    }] \
    diode [dict create orient 0 pattern DNIINNID roles {
        N {core NBIAS NBIAS VSS}
        I {core IBC NBIAS VSS}
        D {core VSS VSS VSS}
    }] \
    cascode [dict create orient 90 pattern CVCCVCCVC roles {
        C {cascode IBIAS VB IBC}
        V {cascode VBD VBD VSS}
    }] \
    startup [dict create orient 90 pattern PPPPPPPPPPNINPPPPPPPPPP roles {
        P {startup VDD SU SU}
        N {startup SU NBIAS VSS}
        I {inject PG SU VSS}
    }] \
]

# stacks of rows, bottom to top, with a tap rail under the first row and over
# every row.  The degenerated rows sit in an isolated p-well whose own taps
# are on DEG, inside a deep n-well ringed by n-well on VDD.  Magic rebuilds
# the p-well from diffusion and taps when it reads GDS and bridges gaps of
# about 1.1 um only, so these rows lie on their side with every source 0.6 um
# from a DEG rail, and no body is left floating.
set stacks {
    {n VDD {mirror} well}
    {p DEG {degenerated_1 degenerated_2} pocket}
    {p VSS {diode cascode startup} substrate}
}

# resistor segments, bottom row first: the core resistor from VSS up to DEG,
# then the VB divider from VB to VBD
proc chain {nets} {
    set rows {}
    for {set index 0} {$index < [llength $nets] - 1} {incr index} {
        set pair [lrange $nets $index [expr {$index + 1}]]
        if {$index % 2} {set pair [lreverse $pair]}
        lappend rows $pair
    }
    return $rows
}
set divider VB
for {set index 1} {$index < 25} {incr index} {lappend divider VBR$index}
lappend divider VBD
set rungs [concat [chain {VSS CORE5 CORE4 CORE3 CORE2 CORE1 DEG}] [chain $divider]]

set ports {VDD VSS IBIAS VB NBIAS}

# spacing (um)
set gap 0.35
set margin 0.6
set well_margin 0.3
set rung_pitch 0.83
set ladder_margin 1.0

# the pocket's ring, from the inside: clearance to the n-well, n-well width,
# how far the deep n-well runs under the n-well, and the space from the
# n-well to the guard ring
set pocket_clearance 0.4
set ring_width 1.6
set deep_overlap 1.2
set guard_clearance 0.4

source [file join [file dirname [info script]] lib.tcl]

# the cell builds in a folder of its own, because the comparator's script
# clears every .mag file in build/mag
set root [wurx::start wurx_reference]

load wurx_reference -silent

set widest 0
foreach name [dict keys $groups] {
    set widest [expr {max($widest, [wurx::span $name])}]
}
set middle [expr {$widest / 2.0}]
proc left {name} {
    global middle
    return [expr {$middle - [wurx::span $name] / 2.0}]
}

# rail extent of a stack
proc extent {names} {
    global margin
    set low 1e9
    set high -1e9
    foreach name $names {
        set low [expr {min($low, [left $name] - $margin)}]
        set high [expr {max($high, [left $name] + [wurx::span $name] + $margin)}]
    }
    return [list $low $high]
}

# the pmos n-well and the pocket's ring are drawn to the same sides, so they
# merge into one well and no other n-well comes within 4.5 um of the deep
# n-well.  The guard ring on VSS therefore runs round both, its lower side
# under the pmos n-well and its upper side on the first substrate rail.
set reach [expr {$pocket_clearance + $ring_width}]
lassign [extent {mirror}] low high
lassign [extent {degenerated_1 degenerated_2}] inner_low inner_high
set well_left [expr {min($low - $well_margin, $inner_low - $reach)}]
set well_right [expr {max($high + $well_margin, $inner_high + $reach)}]

set guard_left [expr {$well_left - $guard_clearance - $wurx::tapwidth}]
set guard_right [expr {$well_right + $guard_clearance + $wurx::tapwidth}]

# rows
set bands {}
set y [expr {$wurx::tapwidth + $guard_clearance}]
foreach stack $stacks {
    lassign $stack type net names kind
    switch $kind {
        well {
            set well_bottom $y
            set y [expr {$y + $well_margin}]
        }
        pocket {set y [expr {$y + $reach}]}
        substrate {
            set y [expr {$y + $guard_clearance}]
            wurx::guard VSS $guard_left 0 $guard_right [expr {$y + $wurx::tapwidth}]
        }
    }
    set bottom $y
    set first [lindex $names 0]
    foreach name $names {
        set below [expr {$name eq $first ? [list $type $net] : {}}]
        set band [wurx::band [left $name] $y $gap $margin [wurx::entries $name] $below [list $type $net]]
        lappend bands $band
        # the next row shares this row's upper rail
        set y [expr {[dict get $band top] - $wurx::tapwidth}]
    }
    set y [expr {$y + $wurx::tapwidth}]

    if {$kind eq "well"} {
        set y [expr {$y + $well_margin}]
        wurx::rect nwell $well_left $well_bottom $well_right $y
    } elseif {$kind eq "pocket"} {
        set outer_bottom [expr {$bottom - $reach}]
        set outer_top [expr {$y + $reach}]
        set inner_bottom [expr {$bottom - $pocket_clearance}]
        set inner_top [expr {$y + $pocket_clearance}]
        set inner_left [expr {$well_left + $ring_width}]
        set inner_right [expr {$well_right - $ring_width}]
        wurx::rect nwell $well_left $outer_bottom $well_right $inner_bottom
        wurx::rect nwell $well_left $inner_top $well_right $outer_top
        wurx::rect nwell $well_left $inner_bottom $inner_left $inner_top
        wurx::rect nwell $inner_right $inner_bottom $well_right $inner_top

        set inset [expr {($ring_width - $wurx::tapwidth) / 2.0}]
        set half [expr {$wurx::tapwidth / 2.0}]
        wurx::ring n [expr {$well_left + $inset}] [expr {$outer_bottom + $inset}] \
            [expr {$well_right - $inset}] [expr {$outer_top - $inset}]
        lappend wurx::taps [list VDD [expr {$outer_bottom + $inset + $half}]]
        lappend wurx::taps [list VDD [expr {$outer_top - $inset - $half}]]

        set edge [expr {$ring_width - $deep_overlap}]
        wurx::rect dnwell [expr {$well_left + $edge}] [expr {$outer_bottom + $edge}] \
            [expr {$well_right - $edge}] [expr {$outer_top - $edge}]
        set y $outer_top
    }
}

# resistor ladder over the last rail, which becomes the ladder's own
lassign [wurx::turn 90 [dict get $wurx::devices rung core]] rung_x1 rung_y1 rung_x2 rung_y2
set ladder_left [expr {$middle - ($rung_x2 - $rung_x1) / 2.0}]
set ladder_right [expr {$ladder_left + $rung_x2 - $rung_x1}]
set raily [expr {$y - $wurx::tapwidth / 2.0}]
set drops [llength [lsearch -all -inline -not -exact [wurx::loose $rungs] VSS]]
set ladder_bottom [expr {$raily + $wurx::railgap + [wurx::depth $drops ""]}]
set ladder_top [expr {$ladder_bottom + ([llength $rungs] - 1) * $rung_pitch + $rung_y2 - $rung_y1}]
set ends [wurx::ladder rung $ladder_left $ladder_bottom $rung_pitch $rungs]
wurx::rail p VSS [expr {$ladder_left - $ladder_margin}] [expr {$ladder_right + $ladder_margin}] \
    [wurx::drops $ends $ladder_bottom $middle VSS]

# spines over the common width of every row
set low -1e9
set high 1e9
foreach band $bands {
    set low [expr {max($low, [dict get $band left])}]
    set high [expr {min($high, [dict get $band right])}]
}
set spines [wurx::route [expr {$low + 0.5}] [expr {$high - 0.5}]]

# start-up capacitor over the ladder, its met3 plate on the VDD spine and its
# met4 plate dropped onto the SU spine.  Other met3 must keep 1.34 um from
# capm, so the SU spine stops well short of it.
set cap [dict get $wurx::devices startup_cap]
lassign [dict get $cap core] core_x1 core_y1 core_x2 core_y2
lassign [dict get $cap pins bottom] plate_x1 plate_y1 plate_x2 plate_y2
set vdd_x [dict get $spines VDD x]
set cap_x [expr {$vdd_x - ($plate_x1 + $plate_x2) / 2.0 + $core_x1}]
set cap_y [expr {$ladder_top - ($core_y2 - $core_y1)}]
set placed [wurx::place startup_cap 0 $cap_x $cap_y]
lassign [dict get $placed pins bottom] plate_x1 plate_y1 plate_x2 plate_y2
lassign [dict get $placed pins top] top_x1 top_y1 top_x2 top_y2
lassign [dict get $placed pins capm] capm_x1 capm_y1 capm_x2 capm_y2

wurx::vwire m3 $vdd_x [dict get $spines VDD high] [expr {$plate_y1 + 0.5}] $wurx::track

set su_x [dict get $spines SU x]
set su_y [expr {$capm_y1 - 1.6}]
wurx::vwire m3 $su_x [dict get $spines SU high] $su_y $wurx::track
wurx::via3 $su_x $su_y
set drop_x [expr {min(max($su_x, $top_x1 + 0.5), $top_x2 - 0.5)}]
wurx::hwire m4 [expr {min($su_x, $drop_x) - 0.2}] [expr {max($su_x, $drop_x) + 0.2}] $su_y $wurx::track
wurx::vwire m4 $drop_x [expr {$su_y - 0.2}] [expr {$top_y1 + 0.5}] $wurx::track

# port labels at the top of each spine
set index 1
foreach net $ports {
    set spine [dict get $spines $net]
    set x [dict get $spine x]
    set top [dict get $spine high]
    wurx::pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
    incr index
}

wurx::finish wurx_reference $root
quit -noprompt
