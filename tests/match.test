package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches qsweep.tcl]
source [file join $root benches noiseparams.tcl]

proc close_to {expected actual tolerance} {
    return [expr {abs($expected - $actual) <= $tolerance}]
}

# Reflection of Z against 50 ohm, written out here apart from the script's own
proc gamma {re im} {
    set denominator [expr {($re + 50.0) ** 2 + $im ** 2}]
    return [list [expr {(($re - 50.0) * ($re + 50.0) + $im * $im) / $denominator}] \
                 [expr {($im * ($re + 50.0) - ($re - 50.0) * $im) / $denominator}]]
}

proc evaluate_case {name} {
    return [noiseparams::evaluate {*}[noiseparams::points [file join $::cases $name]]]
}

# Q SWEEP

test qsweep-rows {each Q gives its row in order} -body {
    set rows [qsweep::rows [file join $cases qsweep_known.out] tt]
    list [llength $rows] [lindex $rows 0] [lindex $rows 4]
} -result {6 {tt 10 1.8 23.5 0.998 1.0} {tt 40 0.95 4.25 1.0011 5.0}}

test qsweep-least-k {least K and least mu come from different rows} -body {
    set rows [qsweep::rows [file join $cases qsweep_known.out] fast_cold]
    list [lrange [qsweep::least $rows k] 0 3] [lrange [qsweep::least $rows mu] 0 1]
} -result {{fast_cold 40 0.95 4.25} {fast_cold 10}}

test qsweep-least-first {the worst row is found when it comes first} -body {
    qsweep::least {{tt 10 0.9 4 1.01 1} {slow_hot 50 1.2 18 1.02 1}} k
} -result {tt 10 0.9 4 1.01 1}

test qsweep-least-last {the worst row is found when it comes last} -body {
    qsweep::least {{tt 10 1.2 4 1.01 1} {slow_hot 50 0.9 18 1.02 1}} k
} -result {slow_hot 50 0.9 18 1.02 1}

test qsweep-garbled {a figure that is no number stops the sweep} -body {
    qsweep::rows [file join $cases qsweep_garbled.out] tt
} -returnCodes error -match glob -result {*gives mu_min_q30 as 'nan', not a number}

test qsweep-missing {a figure that the log lacks stops the sweep} -body {
    qsweep::rows [file join $cases qsweep_missing.out] tt
} -returnCodes error -match glob -result {*has no figure k_ghz_q50}

test qsweep-unchanged {a K that does not move with Q means the rerun did nothing} -body {
    qsweep::rows [file join $cases qsweep_unchanged.out] tt
} -returnCodes error -match glob -result {K at tt is the same for every Q*}

test qsweep-no-rows {an empty sweep has no worst row} -body {
    qsweep::least {} k
} -returnCodes error -result {no rows}

# NOISE PARAMETERS

# The cases are made from Fmin 1.5, Rn 11 ohm and Zopt 40 +/- j28 ohm, with
# Zin 36 + j1 ohm. NF at 50 ohm is Fmin + Rn/Gs |Ys - Yopt|^2 = 1.581577.
test noiseparams-inductive {Zopt 40 + j28 ohm: optimum, distance and excess} -body {
    set result [evaluate_case noiseparams_inductive.out]
    lassign [gamma 40.0 28.0] gopt_re gopt_im
    lassign [gamma 36.0 1.0] s11_re s11_im
    set distance [expr {hypot($gopt_re - $s11_re, $gopt_im + $s11_im)}]
    list [close_to 40.0 [dict get $result zopt_re] 1e-3] [close_to 28.0 [dict get $result zopt_im] 1e-3] \
        [close_to 11.0 [dict get $result rn] 1e-3] [close_to 1.7609 [dict get $result nfmin_db] 1e-3] \
        [close_to $gopt_im [dict get $result gamma_opt_im] 1e-5] [close_to $s11_im [dict get $result s11_im] 1e-5] \
        [close_to 0.36113 $distance 1e-4] [close_to $distance [dict get $result distance] 1e-4] \
        [close_to 0.22998 [dict get $result excess_db] 1e-4]
} -result {1 1 1 1 1 1 1 1 1}

test noiseparams-capacitive {Zopt 40 - j28 ohm: the distance uses the conjugate of S11} -body {
    set result [evaluate_case noiseparams_capacitive.out]
    list [close_to -28.0 [dict get $result zopt_im] 1e-3] [close_to 0.33670 [dict get $result distance] 1e-4] \
        [close_to 0.22998 [dict get $result excess_db] 1e-4]
} -result {1 1 1}

test noiseparams-no-50 {a set without 50 ohm has no noise figure there and stops} -body {
    evaluate_case noiseparams_no50.out
} -returnCodes error -result {no point at 50.0 ohm among the source impedances}

test noiseparams-garbled {a garbled inoise stops the evaluation} -body {
    evaluate_case noiseparams_garbled.out
} -returnCodes error -match glob -result {*gives inoise_4 as *not a number}

test noiseparams-few {fewer than four points stop the evaluation} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noiseparams-few.[pid].log]
    set channel [open $path w]
    puts $channel "points = 3\nzin_re_ohm = 36\nzin_im_ohm = 1"
    close $channel
    try {
        noiseparams::points $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*gives points = 3, not a count of four or more}

cleanupTests
