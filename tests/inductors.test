package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches inductors.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] inductors-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc relative {expected actual tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance*abs($expected)}]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set pi [expr {acos(-1.0)}]
set klamp [file join $root spice klamp.spice]

# KNOWN ANSWER

# 200 pH in series with 1.926847 ohm: Q = omega L / R, 15 at 23 GHz
test inductors-series-lr {an ideal series L-R gives its L at every frequency, Q in proportion to frequency, and its R at DC} -body {
    set results [inductors::run [file join $cases inductor_series_lr.spice] {lx series_lr} [file join $scratch series_lr]]
    lassign [dict get $results lx] rdc rows
    set checks [list [relative 1.926847 $rdc 1e-4]]
    foreach {ghz inductance quality} $rows {
        lappend checks [relative 200e-12 $inductance 1e-4] \
            [relative [expr {2*$pi*$ghz*1e9*200e-12/1.926847}] $quality 1e-4]
    }
    list [dict keys $results] [lsort -unique $checks] [llength $rows]
} -result {lx 1 12}

# THE SPIRALS

test inductors-placed {the table takes all four spirals from klamp_inductors} -body {
    set placed [inductors::placed [read_text $klamp]]
    list [dict keys $placed] [lsort -unique [lmap instance [dict values $placed] {lindex $instance 0}]]
} -result {{lb le l1 l2} ind_spiral}

test inductors-placed-missing {klamp_inductors without L2 fails} -body {
    inductors::placed [regsub -line {^xl2 .*$} [read_text $klamp] ""]
} -returnCodes error -match glob -result "*no xl2*"

# Q at 23 GHz is q for every spiral, for q of 10 and 50 as well, and for Le
# with its DC resistance anywhere from 0 to 1 ohm; L at 23 GHz is the tuned
# value within 1 %.
test inductors-spiral-q {ind_spiral's Q at 23 GHz is q within 0.5 %} -body {
    set placed [inductors::placed [read_text $klamp]]
    set instances [dict create]
    set expected [dict create]
    dict for {name instance} $placed {
        dict set instances $name $instance
        dict set expected $name 15
    }
    foreach q {10 50} {
        dict set instances lb_q$q "[dict get $placed lb] q=$q"
        dict set expected lb_q$q $q
    }
    foreach rdc {0 1} {
        dict set instances le_rdc$rdc [string map [list rdc={le_rdc} rdc=$rdc] [dict get $placed le]]
        dict set expected le_rdc$rdc 15
    }
    set results [inductors::run $klamp $instances [file join $scratch spirals]]
    set tuned {lb 221e-12 le 68e-12 l1 152e-12 l2 241e-12}
    set misses {}
    dict for {name result} $results {
        lassign $result rdc rows
        set quality [lindex $rows 8]
        if {![relative [dict get $expected $name] $quality 0.005]} {
            lappend misses "$name Q $quality"
        }
        if {[dict exists $tuned $name] && ![relative [dict get $tuned $name] [lindex $rows 7] 0.01]} {
            lappend misses "$name L [lindex $rows 7]"
        }
    }
    list [lindex $rows 6] [format %.3f [lindex [dict get $results le_rdc1] 0]] $misses
} -result {23 1.000 {}}

# A CHECK THAT CANNOT RUN FAILS

test inductors-no-ngspice {a missing simulator fails} -setup {
    set saved $inductors::ngspice
    set inductors::ngspice [file join $scratch no_such_ngspice]
} -body {
    inductors::run [file join $cases inductor_series_lr.spice] {lx series_lr} [file join $scratch no_tool]
} -cleanup {
    set inductors::ngspice $saved
} -returnCodes error -match glob -result "ngspice on * failed*"

test inductors-no-log {a missing ngspice log fails} -body {
    inductors::measure [file join $scratch no_such.log] {lx}
} -returnCodes error -match glob -result "no log *"

test inductors-missing-line {a log without one of its figures fails} -body {
    set log [file join $scratch series_lr inductors.log]
    set text [regsub -line {^im_lx_23 = .*$} [read_text $log] ""]
    inductors::measure [write_text [file join $scratch missing.log] $text] {lx}
} -returnCodes error -match glob -result "*has no figure im_lx_23"

test inductors-garbled {a log with a figure that is not a number fails} -body {
    set log [file join $scratch series_lr inductors.log]
    set text [regsub -line {^(re_lx_10 = ).*$} [read_text $log] {\1 1.9e+00.5}]
    inductors::measure [write_text [file join $scratch garbled.log] $text] {lx}
} -returnCodes error -match glob -result "*re_lx_10*not a number"

test inductors-wrong-frequency {a log whose frequency is not the one asked fails} -body {
    set log [file join $scratch series_lr inductors.log]
    set text [regsub -line {^(f_23 = ).*$} [read_text $log] {\1 2.200000e+10}]
    inductors::measure [write_text [file join $scratch frequency.log] $text] {lx}
} -returnCodes error -match glob -result "*where 23 GHz was asked"

test inductors-other-name {a log of other inductors fails} -body {
    inductors::measure [file join $scratch series_lr inductors.log] {lb}
} -returnCodes error -match glob -result "*has no figure re_lb_2"

file delete -force $scratch
cleanupTests
