package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set ring [file join $root benches ring.tcl]
set settle [file join $root benches settle.tcl]

# SCRATCH AREA

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Runs a script and returns its exit status, stdout and stderr
proc run {script args} {
    set out [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $script {*}$args > $out 2> $errors}]
    set texts {}
    foreach path [list $out $errors] {
        set channel [open $path]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# The figures printed, or the exit status and message of a failed run
proc measure {script args} {
    lassign [run $script {*}$args] status out errors
    if {$status} {
        return "exit $status: $errors"
    }
    return [figures $out]
}

proc near {expected actual {tolerance 0.01}} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance * abs($expected)}]
}

# A failure leaves no figure and says why on stderr
proc refused {script args} {
    lassign [run $script {*}$args] status out errors
    return [list $status [llength [dict keys [figures $out]]] [expr {$errors ne ""}]]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Samples every shape (a lambda of time in seconds) from 0 to stop
proc record {name header shapes stop step} {
    set lines [list $header]
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set row [list [format %.10e $time]]
        foreach shape $shapes {
            lappend row [format %.10e [apply $shape $time]]
        }
        lappend lines [join $row "  "]
    }
    return [write_file $name [join $lines \n]\n]
}

# RING SHAPES

set ring_start 1e-9
set ring_tau 5e-9
set ring_frequency 10e9

proc ringing {base amplitude tau frequency time} {
    set age [expr {$time - $::ring_start}]
    if {$age < 0} {
        return $base
    }
    return [expr {$base + $amplitude * exp(-$age / $tau) * sin(2 * acos(-1) * $frequency * $age)}]
}

# A pulse response that dies within a nanosecond, then solver ripple near
# 1e-7 of its peak, uneven from window to window.
proc quiet {time} {
    set age [expr {$time - $::ring_start}]
    set value 1.2
    if {$age >= 0} {
        set value [expr {$value + 0.3 * exp(-$age / 0.2e-9) * sin(2 * acos(-1) * 15e9 * $age)}]
    }
    set index [expr {int(round($time / 2e-12))}]
    set hash [expr {(($index * 7919) % 1009) / 1009.0 - 0.5}]
    return [expr {$value + 3e-8 * (1.5 + sin(2 * acos(-1) * $time / 7e-9)) * $hash}]
}

set decaying {time {ringing 1.5 0.2 $::ring_tau $::ring_frequency $time}}
set settled {time {quiet $time}}
set growing {time {
    set age [expr {$time - $::ring_start}]
    if {$age < 0} {
        return 0.8
    }
    set envelope [expr {0.1 * (exp(-$age / 0.3e-9) + 1e-3 * exp($age / 2e-9))}]
    return [expr {0.8 + $envelope * sin(2 * acos(-1) * $::ring_frequency * $age)}]
}}

# Last window [37.5, 40] ns against the first crest, 2.5 ns windows
set decay_ratio [expr {exp(-(40e-9 - 2.5e-9 - $ring_start) / $ring_tau)}]
set decay_growth [expr {exp(-2.5e-9 / $ring_tau)}]

set one_ringing [record ring_one.dat "time v(c2)" [list $decaying] 40e-9 2e-12]
set settled_first [record ring_settled_first.dat "time v(rail) v(c1)" [list $settled $decaying] 40e-9 2e-12]
set settled_last [record ring_settled_last.dat "time v(c1) v(rail)" [list $decaying $settled] 40e-9 2e-12]
set rising [record ring_growing.dat "time v(rfout)" [list $growing] 40e-9 2e-12]

# RING.TCL

test ring-1.1 {decaying ring: last window over the peak} -body {
    near $decay_ratio [dict get [measure $ring $one_ringing] ring_ratio]
} -result 1

test ring-1.2 {decaying ring: late window ratio is the decay over one window} -body {
    near $decay_growth [dict get [measure $ring $one_ringing] ring_growth]
} -result 1

test ring-1.3 {a longer window changes the growth as the decay says} -body {
    near [expr {exp(-5e-9 / $ring_tau)}] [dict get [measure $ring -window 5e-9 $one_ringing] ring_growth]
} -result 1

test ring-1.4 {per-node figures are named after the column} -body {
    dict keys [measure $ring $one_ringing]
} -result {ring_ratio ring_growth ring_ratio_c2 ring_growth_c2}

test ring-1.5 {windows end with the record, so the last one is its last 2.5 ns} -body {
    set path [record ring_odd.dat "time v(c2)" [list $decaying] 41e-9 2e-12]
    near [expr {exp(-(41e-9 - 2.5e-9 - $ring_start) / $ring_tau)}] [dict get [measure $ring $path] ring_ratio]
} -result 1

test ring-2.1 {a growing ring reads above 1 and ends at its peak} -body {
    set found [measure $ring $rising]
    list [near [expr {exp(2.5 / 2.0)}] [dict get $found ring_growth]] [dict get $found ring_ratio]
} -result {1 1}

test ring-3.1 {settled node first: the ringing node sets both figures} -body {
    set found [measure $ring $settled_first]
    list [near $decay_ratio [dict get $found ring_ratio]] [near $decay_growth [dict get $found ring_growth]]
} -result {1 1}

test ring-3.2 {settled node last: the ringing node sets both figures} -body {
    set found [measure $ring $settled_last]
    list [near $decay_ratio [dict get $found ring_ratio]] [near $decay_growth [dict get $found ring_growth]]
} -result {1 1}

test ring-3.3 {solver ripple under the floor is no growth} -body {
    set found [measure $ring $settled_first]
    list [dict get $found ring_growth_rail] [expr {[dict get $found ring_ratio_rail] < 1e-5}]
} -result {0 1}

test ring-4.1 {SIGNOFF_DIR supplies kick.dat} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force $one_ringing [file join $folder kick.dat]
    set env(SIGNOFF_DIR) $folder
} -body {
    near $decay_ratio [dict get [measure $ring] ring_ratio]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test ring-5.1 {missing file} -body {
    refused $ring [file join $scratch absent.dat]
} -result {1 0 1}

test ring-5.2 {no file and no SIGNOFF_DIR} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    refused $ring
} -result {1 0 1}

test ring-5.3 {a line broken by a solver message} -body {
    refused $ring [file join $cases ring_garbled.dat]
} -result {1 0 1}

test ring-5.4 {a value that is no number} -body {
    refused $ring [write_file ring_nan.dat "time v(c1)\n0 1.0\n1e-9 nan\n2e-9 1.0\n"]
} -result {1 0 1}

test ring-5.5 {no header} -body {
    refused $ring [write_file ring_bare.dat "0 1.0\n1e-9 1.1\n"]
} -result {1 0 1}

test ring-5.6 {empty file} -body {
    refused $ring [write_file ring_empty.dat ""]
} -result {1 0 1}

test ring-5.7 {time that goes back} -body {
    refused $ring [write_file ring_back.dat "time v(c1)\n0 1.0\n2e-9 1.1\n1e-9 1.0\n12e-9 1.0\n"]
} -result {1 0 1}

test ring-5.8 {a record shorter than four windows} -body {
    refused $ring [record ring_short.dat "time v(c1)" [list $decaying] 8e-9 2e-12]
} -result {1 0 1}

test ring-5.9 {a node that never moves} -body {
    refused $ring [record ring_flat.dat "time v(c1) v(c2)" [list $decaying {time {return 1.0}}] 40e-9 2e-12]
} -result {1 0 1}

# SETTLE SHAPES

set ramp_end 10e-6
set settle_tau 16e-6

proc supply {time} {
    return [expr {2.5 * min($time / $::ramp_end, 1.0)}]
}

# The shape gives the current from the time since the ramp end. Sample
# times carry rounding, so the ramp end is matched to within 1 ps.
proc supply_current {shape time} {
    set age [expr {max(0.0, $time - $::ramp_end)}]
    if {$time < $::ramp_end - 1e-12} {
        return [expr {0.367e-3 * $time / $::ramp_end}]
    }
    return [apply $shape $age]
}

proc settle_record {name shape {stop 400e-6}} {
    set shapes [list {time {supply $time}} [list time "supply_current [list $shape] \$time"]]
    return [record $name "time v(sup) isup" $shapes $stop 0.5e-6]
}

set approach [settle_record settle_approach.dat {age {expr {6e-3 * (1 - exp(-$age / $::settle_tau))}}}]
set negative [settle_record settle_negative.dat {age {expr {-6e-3 * (1 - exp(-$age / $::settle_tau))}}}]
# Rises to 1.4 times the final current 5 us after the ramp, then decays to it
set overshoot [settle_record settle_overshoot.dat {age {
    if {$age < 5e-6} {
        return [expr {8.4e-3 * $age / 5e-6}]
    }
    return [expr {6e-3 * (1 + 0.4 * exp(-($age - 5e-6) / 10e-6))}]
}}]
set drifting [settle_record settle_drifting.dat {age {expr {6e-3 * (0.5 + $age / 400e-6)}}}]
set steady [settle_record settle_steady.dat {age {return 6e-3}}]

# SETTLE.TCL

test settle-1.1 {exponential approach settles at tau ln 20 after the ramp} -body {
    near [expr {1e6 * $settle_tau * log(20)}] [dict get [measure $settle $approach] settle_us] 0.002
} -result 1

test settle-1.2 {a current of the other sign settles the same} -body {
    near [expr {1e6 * $settle_tau * log(20)}] [dict get [measure $settle $negative] settle_us] 0.002
} -result 1

test settle-1.3 {overshoot: settled when the decay re-enters the band} -body {
    near [expr {5 + 10 * log(0.4 / 0.05)}] [dict get [measure $settle $overshoot] settle_us] 0.002
} -result 1

test settle-1.4 {a current steady from the ramp end settles at once} -body {
    dict get [measure $settle $steady] settle_us
} -result 0

test settle-1.5 {only settle_us is printed} -body {
    dict keys [measure $settle $approach]
} -result settle_us

test settle-2.1 {a drifting current reports the whole run after the ramp} -body {
    lassign [run $settle $drifting] status out errors
    list $status [near 390 [dict get [figures $out] settle_us] 1e-6] [string match "*never settles*" $errors]
} -result {0 1 1}

test settle-3.1 {SIGNOFF_DIR supplies startup.dat} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force $approach [file join $folder startup.dat]
    set env(SIGNOFF_DIR) $folder
} -body {
    near [expr {1e6 * $settle_tau * log(20)}] [dict get [measure $settle] settle_us] 0.002
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test settle-4.1 {missing file} -body {
    refused $settle [file join $scratch absent.dat]
} -result {1 0 1}

test settle-4.2 {no file and no SIGNOFF_DIR} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    refused $settle
} -result {1 0 1}

test settle-4.3 {a value that is no number} -body {
    refused $settle [file join $cases settle_garbled.dat]
} -result {1 0 1}

test settle-4.4 {a missing column} -body {
    refused $settle [write_file settle_short_row.dat "time v(sup) isup\n0 0 1e-3\n1e-6 2.5\n2e-6 2.5 1e-3\n"]
} -result {1 0 1}

test settle-4.5 {no header} -body {
    refused $settle [write_file settle_bare.dat "0 0 1e-3\n1e-6 2.5 1e-3\n2e-6 2.5 1e-3\n"]
} -result {1 0 1}

test settle-4.6 {empty file} -body {
    refused $settle [write_file settle_empty.dat ""]
} -result {1 0 1}

test settle-4.7 {a run that ends with the ramp} -body {
    refused $settle [settle_record settle_cut.dat {age {return 6e-3}} 10e-6]
} -result {1 0 1}

test settle-4.8 {no supply current at the end} -body {
    refused $settle [settle_record settle_dead.dat {age {return 0.0}}]
} -result {1 0 1}

test settle-4.9 {time that goes back} -body {
    refused $settle [write_file settle_back.dat "time v(sup) isup\n0 0 1e-3\n2e-6 2.5 1e-3\n1e-6 2.5 1e-3\n"]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
