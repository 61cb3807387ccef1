package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

proc devices {text} {
    lmap line [split $text \n] {
        if {![regexp {sg13_lv} $line]} continue
        set line
    }
}

# MERGING

test merge-fingers {parallel fingers become one device with m, other lines stay in place} -body {
    set lines [split [merge::netlist [read_case fingers.spice]] \n]
    list [llength [devices [join $lines \n]]] [lindex $lines 2] [lindex $lines 3] [lindex $lines 5]
} -result {2 {X0 XIP G0 RF VSS sg13_lv_nmos ad=6e-13 pd=3.5e-06 as=7.33333e-13 ps=4.66667e-06 w=3.13u l=0.18u pre_layout=0 m=3} {X1 net_1 net_2 VSS rsil l=27.56u w=1u} {X5 XIP VSS cap_cmim l=28.81u w=28.81u}}

test merge-swapped {a finger drawn the other way round brings its source area to the drain} -body {
    set text "X0 A G B VSS sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=1u l=0.13u\nX1 B G A VSS sg13_lv_nmos ad=5p pd=5u as=7p ps=7u w=1u l=0.13u"
    merge::netlist $text
} -result {X0 A G B VSS sg13_lv_nmos ad=4e-12 pd=4e-06 as=4e-12 ps=4e-06 w=1u l=0.13u m=2}

test merge-unequal-areas {drain and source means differ when the fingers differ, in either order} -body {
    set first "X0 A G B VSS sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u"
    set second "X1 A G B VSS sg13_lv_nmos ad=3p pd=3u as=8p ps=8u w=1u l=0.13u"
    list [merge::netlist "$first\n$second"] [merge::netlist "$second\n$first"]
} -result {{X0 A G B VSS sg13_lv_nmos ad=2e-12 pd=2e-06 as=5e-12 ps=5e-06 w=1u l=0.13u m=2} {X1 A G B VSS sg13_lv_nmos ad=2e-12 pd=2e-06 as=5e-12 ps=5e-06 w=1u l=0.13u m=2}}

test merge-other-gate {a finger on another gate is not merged} -body {
    set text "X0 A G0 B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\nX1 A G90 B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u"
    llength [devices [merge::netlist $text]]
} -result 2

# BAD INPUT

test merge-missing-width {a device without w fails} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.13u"
} -returnCodes error -result {device X0 has no w}

test merge-garbled-value {an area that is no number fails} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=0.13u"
} -returnCodes error -result {'1q' has an unknown scale 'q'}

test merge-continuation {a continuation line fails rather than being dropped} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1p pd=1u\n+ as=1p ps=1u w=1u l=0.13u"
} -returnCodes error -match glob -result {continuation lines are not read*}

test merge-already-multiplied {a device that already carries m fails} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u m=2"
} -returnCodes error -result {device X0 already carries m or ng}

cleanupTests
