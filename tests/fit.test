package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root fit noise_fit.tcl]
source $script

# SCRATCH AREA

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fit-test.[pid]]
file delete -force $scratch
file mkdir [file join $scratch decks]
set noisefit::workdir [file join $scratch decks]

# HELPERS

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Numbers agree to 1e-6, relative above 1 and absolute below
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected value $actual {
        if {![string is double -strict $value]} {
            return 0
        }
        if {abs($value - $wanted) > 1e-6 * max(1.0, abs($wanted))} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc parameters {result} {
    return [lmap key {fmin rn gopt bopt zopt_re zopt_im} {dict get $result $key}]
}

proc synthetic {fmin rn gopt bopt impedances} {
    set model [dict create fmin $fmin rn $rn gopt $gopt bopt $bopt]
    return [lmap pair $impedances {
        lassign $pair rs xs
        list $rs $xs [noisefit::figure_from $model $rs $xs]
    }]
}

# Points from the normalised coefficients a b c d directly
proc from_coefficients {a b c d impedances} {
    return [lmap pair $impedances {
        lassign $pair rs xs
        set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
        set g [expr {$rs / $magnitude / $noisefit::yref}]
        set s [expr {-$xs / $magnitude / $noisefit::yref}]
        list $rs $xs [expr {($a + $b * $g + $c * ($g * $g + $s * $s) + $d * $s) / $g}]
    }]
}

# Runs the fit as a script into a fresh folder and returns its exit status,
# the files left in the folder and the stderr text.
set run_count 0
proc run_fit {args} {
    set directory [file join $::scratch run[incr ::run_count]]
    file mkdir $directory
    set errors [file join $::scratch stderr$::run_count.txt]
    set status [catch {
        exec [info nameofexecutable] $::script -out [file join $directory array.csv] {*}$args 2> $errors
    }]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [glob -nocomplain -tails -directory $directory *] $message]
}

proc read_table {path} {
    set channel [open $path]
    set rows [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    return [lmap row $rows {split $row ,}]
}

# Full sweep, run once for the tests that need it
proc fresh_table {} {
    global fresh_path
    if {![info exists fresh_path]} {
        set fresh_path [file join $::scratch sweep array.csv]
        file mkdir [file dirname $fresh_path]
        exec [info nameofexecutable] $::script -out $fresh_path
    }
    return $fresh_path
}

# ATTENUATOR ANSWERS

set loss 4.0                                           ;# 6.02 dB pi, 150/37.5/150 ohm
set rn_matched [expr {50.0 * ($loss - 1.0 / $loss) / 4.0}]
set x0 40.0
set rn_shifted [expr {$rn_matched * (2500.0 + $x0 * $x0) / 2500.0}]
set gopt_shifted [expr {50.0 / (2500.0 + $x0 * $x0)}]
set bopt_shifted [expr {$x0 / (2500.0 + $x0 * $x0)}]

# F = 1/Ga from 100 + j30 ohm
set reflection [expr {(hypot(100.0 - 50.0, 30.0) / hypot(100.0 + 50.0, 30.0)) ** 2}]
set mismatch_figure [expr {$loss * (1.0 - $reflection / ($loss * $loss)) / (1.0 - $reflection)}]

# PARSER

test parse-1.1 {inoise value is read from ngspice output} -body {
    noisefit::parse_inoise "No. of Data Rows : 1\ninoise_spectrum = 2.262235906115035e-09\nNote: done\n"
} -match within -result 2.262235906115035e-09

test parse-1.2 {garbled ngspice output is rejected} -body {
    noisefit::parse_inoise [read_case garbled_ngspice.out] sample
} -returnCodes error -match glob -result {sample: inoise_spectrum value '2.5885629No. of Data Rows : 1' is not a finite positive number}

test parse-1.3 {nan is rejected} -body {
    noisefit::parse_inoise "inoise_spectrum = nan\n" sample
} -returnCodes error -match glob -result {*'nan' is not a finite positive number}

test parse-1.4 {missing value is rejected} -body {
    noisefit::parse_inoise "No. of Data Rows : 1\ninoise_spectrum =\n" sample
} -returnCodes error -match glob -result {*'' is not a finite positive number}

test parse-1.5 {output without the print line is rejected} -body {
    noisefit::parse_inoise "Error: no such vector inoise_spectrum\n" sample
} -returnCodes error -result {sample: no inoise_spectrum value in the ngspice output}

test parse-1.6 {ngspice stopping on a bad two-port is reported} -body {
    noisefit::noise_figures [read_case broken.sp] {{50 0}} broken
} -returnCodes error -match glob -result {broken-1: ngspice *}

# SOLVER

test solve-2.1 {four points give the parameters exactly} -body {
    parameters [noisefit::solve [synthetic 1.5 40.0 0.004 -0.006 {{50 0} {200 -100} {200 200} {500 1000}}]]
} -match within -result [list 1.5 40.0 0.004 -0.006 \
    [expr {0.004 / 0.000052}] [expr {0.006 / 0.000052}]]

test solve-2.2 {six points give the parameters by least squares} -body {
    parameters [noisefit::solve [synthetic 1.5 40.0 0.004 -0.006 $noisefit::impedances]]
} -match within -result [list 1.5 40.0 0.004 -0.006 \
    [expr {0.004 / 0.000052}] [expr {0.006 / 0.000052}]]

test solve-2.3 {fewer than four points are refused} -body {
    noisefit::solve [synthetic 1.5 40.0 0.004 -0.006 {{50 0} {200 -100} {200 200}}]
} -returnCodes error -result {3 source impedances given, at least four are needed}

test solve-2.4 {four real source impedances are refused} -body {
    noisefit::solve [synthetic 1.5 40.0 0.004 -0.006 {{25 0} {50 0} {100 0} {200 0}}]
} -returnCodes error -match glob -result {source impedances do not determine the noise parameters*}

test solve-2.5 {four points on one admittance circle are refused} -body {
    noisefit::solve [synthetic 1.5 40.0 0.004 -0.006 {{50 -50} {50 0} {50 50} {50 100}}]
} -returnCodes error -match glob -result {source impedances do not determine the noise parameters*}

test solve-2.6 {negative Rn is refused} -body {
    noisefit::solve [from_coefficients 0.5 1.5 -1.0 0.0 $noisefit::impedances]
} -returnCodes error -match glob -result {non-physical fit: Rn = * ohm is not positive}

test solve-2.7 {negative Gopt squared is refused} -body {
    noisefit::solve [from_coefficients -0.01 1.5 2.0 0.0 $noisefit::impedances]
} -returnCodes error -match glob -result {non-physical fit: Gopt^2 = * S^2 is not positive}

test solve-2.8 {Fmin below 1 is refused} -body {
    noisefit::solve [synthetic 0.8 20.0 0.01 0.005 $noisefit::impedances]
} -returnCodes error -result {non-physical fit: Fmin = 0.8 is below 1}

test solve-2.9 {4 Rn Gopt below Fmin - 1 is refused} -body {
    noisefit::solve [synthetic 3.0 10.0 0.02 0.0 $noisefit::impedances]
} -returnCodes error -result {non-physical fit: 4*Rn*Gopt = 0.8 is below Fmin - 1 = 2}

# ATTENUATOR IN NGSPICE

test attenuator-3.1 {matched 6 dB pi has Fmin equal to its loss at 50 ohm} -body {
    parameters [noisefit::characterise [read_case pi_6db.sp] $noisefit::impedances pi]
} -match within -result [list $loss $rn_matched 0.02 0.0 50.0 0.0]

test attenuator-3.2 {mismatched source on the 6 dB pi follows 1/Ga} -body {
    lindex [noisefit::noise_figures [read_case pi_6db.sp] {{100 30}} mismatch] 0 2
} -match within -result $mismatch_figure

test attenuator-3.3 {6 dB pi behind +j40 ohm has Zopt 50 - j40 ohm} -body {
    parameters [noisefit::characterise [read_case pi_6db_series_l.sp] $noisefit::impedances plus]
} -match within -result [list $loss $rn_shifted $gopt_shifted $bopt_shifted 50.0 [expr {-$x0}]]

test attenuator-3.4 {6 dB pi behind -j40 ohm has Zopt 50 + j40 ohm} -body {
    parameters [noisefit::characterise [read_case pi_6db_series_c.sp] $noisefit::impedances minus]
} -match within -result [list $loss $rn_shifted $gopt_shifted [expr {-$bopt_shifted}] 50.0 $x0]

# FIT SCRIPT

test script-4.1 {garbled ngspice output stops the fit and writes nothing} -body {
    run_fit -currents 0.24 \
        -ngspice [list [info nameofexecutable] [file join $cases fake_ngspice.tcl] garbled]
} -match glob -result {1 {} {noise_fit: ic0.240-1: inoise_spectrum value * is not a finite positive number}}

test script-4.2 {three source impedances stop the fit and write nothing} -body {
    run_fit -currents 0.24 -impedances {{50 0} {200 -100} {200 200}}
} -result {1 {} {noise_fit: 3 source impedances given, at least four are needed}}

test script-4.3 {four real source impedances stop the fit and write nothing} -body {
    run_fit -currents 0.24 -impedances {{25 0} {50 0} {100 0} {200 0}}
} -match glob -result {1 {} {noise_fit: ic0.240: source impedances do not determine the noise parameters*}}

test script-4.4 {a non-physical two-port stops the fit and writes nothing} -body {
    run_fit -currents {0.1 0.24} \
        -ngspice [list [info nameofexecutable] [file join $cases fake_ngspice.tcl] model 0.8 20.0 0.01 0.005]
} -result {1 {} {noise_fit: ic0.100: non-physical fit: Fmin = 0.8 is below 1}}

test script-4.5 {the sweep marks one row of least Fmin and N is at least 1} -body {
    set rows [read_table [fresh_table]]
    set chosen [lsearch -all -inline -index 7 -exact $rows 1]
    set least [lindex [lsort -real -index 2 $rows] 0]
    set count [noisefit::chosen_count [fresh_table]]
    list [llength $rows] [llength $chosen] [expr {[lindex $chosen 0] eq $least}] \
        [string is integer -strict $count] [expr {$count >= 1}] [expr {$count == [lindex $least 6]}]
} -result {12 1 1 1 1 1}

testConstraint tableExists [file exists [file join $root fit array.csv]]

test script-4.6 {fit/array.csv matches a fresh run} -constraints tableExists -body {
    set channel [open [file join $root fit array.csv]]
    set stored [read $channel]
    close $channel
    set channel [open [fresh_table]]
    set fresh [read $channel]
    close $channel
    expr {$stored eq $fresh}
} -result 1

# CLEANUP

file delete -force $scratch
cleanupTests
