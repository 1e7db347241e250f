package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches table.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Runs a bench deck of the project with a passive stand-in for klamp, at one
# temperature, and returns the figures that it prints.
proc run_bench {bench standin temperature names} {
    set channel [open [file join $::root benches $bench.sp]]
    set deck [read $channel]
    close $channel
    set case [file join $::root tests cases $standin]
    if {![regsub {\.include \.\./spice/klamp\.spice} $deck ".include $case" deck]} {
        error "$bench.sp no longer includes spice/klamp.spice"
    }
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 ".param vdd=2.5" ".temp $temperature"] \n]
    set folder [file join $::scratch $bench.[file rootname $standin].$temperature]
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder run.log]
    # The decks write their curves with wrdata into the working folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $path > $log 2>@1
    } finally {
        cd $here
    }
    return [table::figures $log $names]
}

proc db {ratio} {
    return [expr {10.0*log10($ratio)}]
}

# Series impedance x (ohm, reactive) then a shunt resistor r at rfout, between
# 50 ohm ports: |S21|^2 and S11 from the ABCD matrix [1+jx/r, jx; 1/r, 1].
proc series_shunt {x r} {
    set sum_re [expr {1.0 + 50.0/$r + 1.0}]
    set sum_im [expr {$x/$r + $x/50.0}]
    set s21_squared [expr {4.0/($sum_re*$sum_re + $sum_im*$sum_im)}]
    set top_re [expr {1.0 - 50.0/$r - 1.0}]
    set top_im [expr {$x/$r + $x/50.0}]
    set s11_squared [expr {($top_re*$top_re + $top_im*$top_im)/($sum_re*$sum_re + $sum_im*$sum_im)}]
    return [list [db $s21_squared] [db $s11_squared]]
}

# A shunt resistor r behind a series reactance x, source at 290 K:
# F = 1 + (50^2 + x^2)/(50 r)
proc series_shunt_nf {x r} {
    return [db [expr {1.0 + (2500.0 + $x*$x)/(50.0*$r)}]]
}

proc close_to {expected actual tolerance} {
    return [expr {abs($expected - $actual) <= $tolerance}]
}

set pi 3.14159265358979

# KNOWN ANSWERS

# 1 V over 99 ohm plus Le: 10.101 mA at 0 ohm, 10.000 mA at 1 ohm, 1.000 %
test le-bias-known {the le_bias bench reads stage 1 at L1 and gives the change between Le at 0 and 1 ohm} -body {
    set figures [run_bench le_bias standin_le_bias.spice 27 {ic1_le0_ma ic1_le1_ma le_shift_pct}]
    list [close_to [expr {1e3/99.002}] [dict get $figures ic1_le0_ma] 2e-3] \
        [close_to [expr {1e3/100.002}] [dict get $figures ic1_le1_ma] 2e-3] \
        [close_to 1.0 [dict get $figures le_shift_pct] 2e-3]
} -result {1 1 1}

test sparam-pad {a matched 6 dB pad: S21 -6.02 dB, K 2.125 and mu 4 exactly} -body {
    set figures [run_bench sparam standin_pad.spice 27 {s21_22_db s21_23_db s21_24_db s21_min_db k_min mu_min k_min_q15 k_min_q50}]
    list [close_to [db 0.25] [dict get $figures s21_23_db] 1e-3] \
        [close_to [db 0.25] [dict get $figures s21_min_db] 1e-3] \
        [close_to 2.125 [dict get $figures k_min] 1e-3] \
        [close_to 4.0 [dict get $figures mu_min] 1e-3]
} -result {1 1 1 1}

test noise-pad {a matched pad at 290 K has a noise figure equal to its loss} -body {
    set figures [run_bench noise standin_pad.spice 16.85 {nf_22_db nf_23_db nf_24_db nf_max_db}]
    list [close_to [db 4.0] [dict get $figures nf_23_db] 1e-3] [close_to [db 4.0] [dict get $figures nf_max_db] 1e-3]
} -result {1 1}

# The source resistor must stay at 290 K while the circuit moves, so the pad's
# own noise follows its temperature: F = 1 + (L - 1) T / 290.
test noise-source-cold {at -40 C the source stays at 290 K} -body {
    set figures [run_bench noise standin_pad.spice -40 {nf_23_db}]
    close_to [db [expr {1.0 + 3.0*233.15/290.0}]] [dict get $figures nf_23_db] 1e-3
} -result 1

test noise-source-hot {at 85 C the source stays at 290 K} -body {
    set figures [run_bench noise standin_pad.spice 85 {nf_23_db}]
    close_to [db [expr {1.0 + 3.0*358.15/290.0}]] [dict get $figures nf_23_db] 1e-3
} -result 1

# Rollett K and mu of a series resistor and then a shunt resistor r at rfout,
# between 50 ohm ports, from the ABCD matrix [1 + R/r, R; 1/r, 1].
proc series_shunt_stability {series shunt} {
    set a [expr {1.0 + double($series)/$shunt}]
    set b [expr {double($series)}]
    set c [expr {1.0/$shunt}]
    set d 1.0
    set sum [expr {$a + $b/50.0 + 50.0*$c + $d}]
    set s11 [expr {($a + $b/50.0 - 50.0*$c - $d)/$sum}]
    set s22 [expr {(-$a + $b/50.0 - 50.0*$c + $d)/$sum}]
    set s21 [expr {2.0/$sum}]
    set delta [expr {$s11*$s22 - $s21*$s21}]
    set k [expr {(1.0 - $s11*$s11 - $s22*$s22 + $delta*$delta)/(2.0*$s21*$s21)}]
    set mu [expr {(1.0 - $s11*$s11)/(abs($s22 - $delta*$s11) + $s21*$s21)}]
    return [list $k $mu]
}

# WORST OF THE TWO INDUCTOR RUNS, BOTH ORDERS

test sparam-q50-worse {loss falling with q: the q = 50 rerun gives k_min and mu_min} -body {
    set figures [run_bench sparam standin_q_loss.spice 27 {k_min_q15 k_min_q50 k_min mu_min_q50 mu_min}]
    lassign [series_shunt_stability [expr {2*$pi*23e9*0.5e-9/15}] 500.0] k15
    lassign [series_shunt_stability [expr {2*$pi*23e9*0.5e-9/50}] 500.0] k50 mu50
    list [close_to $k15 [dict get $figures k_min_q15] 1e-4] [close_to $k50 [dict get $figures k_min_q50] 1e-4] \
        [close_to $k50 [dict get $figures k_min] 1e-4] [close_to $mu50 [dict get $figures mu_min] 1e-4] \
        [expr {$k50 < $k15}]
} -result {1 1 1 1 1}

test sparam-q15-worse {loss growing with q: the q = 15 run gives k_min and mu_min} -body {
    set figures [run_bench sparam standin_q_reversed.spice 27 {k_min_q15 mu_min_q15 k_min_q50 k_min mu_min}]
    lassign [series_shunt_stability 1.5 500.0] k15 mu15
    lassign [series_shunt_stability 5.0 500.0] k50
    list [close_to $k15 [dict get $figures k_min] 1e-4] [close_to $mu15 [dict get $figures mu_min] 1e-4] \
        [close_to $k50 [dict get $figures k_min_q50] 1e-4] [expr {$k15 < $k50}]
} -result {1 1 1 1}

# WORST ACROSS THE BAND, BOTH ORDERS

test sparam-worst-at-top {series L: S21 falls with frequency, so its least is at 24 GHz} -body {
    set figures [run_bench sparam standin_series_l.spice 27 {s21_22_db s21_24_db s21_min_db s11_max_db}]
    lassign [series_shunt [expr {2*$pi*24e9*0.5e-9}] 500.0] s21 s11
    list [close_to $s21 [dict get $figures s21_min_db] 1e-3] [close_to $s11 [dict get $figures s11_max_db] 1e-3] \
        [expr {[dict get $figures s21_22_db] > [dict get $figures s21_24_db]}]
} -result {1 1 1}

test sparam-worst-at-bottom {series C: S21 rises with frequency, so its least is at 22 GHz} -body {
    set figures [run_bench sparam standin_series_c.spice 27 {s21_22_db s21_24_db s21_min_db s11_max_db}]
    lassign [series_shunt [expr {-1.0/(2*$pi*22e9*0.1e-12)}] 500.0] s21 s11
    list [close_to $s21 [dict get $figures s21_min_db] 1e-3] [close_to $s11 [dict get $figures s11_max_db] 1e-3] \
        [expr {[dict get $figures s21_22_db] < [dict get $figures s21_24_db]}]
} -result {1 1 1}

test noise-worst-at-top {series L before a shunt resistor: the noise figure is greatest at 24 GHz} -body {
    set figures [run_bench noise standin_series_l.spice 16.85 {nf_22_db nf_max_db}]
    list [close_to [series_shunt_nf [expr {2*$pi*24e9*0.5e-9}] 500.0] [dict get $figures nf_max_db] 1e-3] \
        [close_to [series_shunt_nf [expr {2*$pi*22e9*0.5e-9}] 500.0] [dict get $figures nf_22_db] 1e-3]
} -result {1 1}

test noise-worst-at-bottom {series C before a shunt resistor: the noise figure is greatest at 22 GHz} -body {
    set figures [run_bench noise standin_series_c.spice 16.85 {nf_24_db nf_max_db}]
    list [close_to [series_shunt_nf [expr {-1.0/(2*$pi*22e9*0.1e-12)}] 500.0] [dict get $figures nf_max_db] 1e-3] \
        [close_to [series_shunt_nf [expr {-1.0/(2*$pi*24e9*0.1e-12)}] 500.0] [dict get $figures nf_24_db] 1e-3]
} -result {1 1}

# THE TABLE'S READER

test figures-known {the reader takes each name = number line} -body {
    set log [file join $scratch known.log]
    set channel [open $log w]
    puts $channel "Doing analysis at TEMP = 27.000000\ns21_23_db = 2.029281e+01\nk_min = 1.626900e+00"
    close $channel
    table::figures $log {s21_23_db k_min}
} -result {s21_23_db 2.029281e+01 k_min 1.626900e+00}

test figures-missing {a figure that the log lacks stops the table} -body {
    set log [file join $scratch missing.log]
    set channel [open $log w]
    puts $channel "s21_23_db = 2.029281e+01"
    close $channel
    table::figures $log {s21_23_db k_min}
} -returnCodes error -match glob -result {*has no figure k_min}

test figures-garbled {a figure that is no number stops the table} -body {
    set log [file join $scratch garbled.log]
    set channel [open $log w]
    puts $channel "s21_23_db = nan\nk_min = 1.6"
    close $channel
    table::figures $log {s21_23_db k_min}
} -returnCodes error -match glob -result {*not a number}

test figures-no-log {a log that is not there stops the table} -body {
    table::figures [file join $scratch absent.log] {k_min}
} -returnCodes error -match glob -result {no log *}

file delete -force $scratch

# SWEEPS PAST A ROW

test missed-only-rows {missed rows alone are accepted} -body {
    table::missed_only "sparam slow_hot iref_scale=0.6: s21_min_db=13.1\nrow s21, missed: 13.1 dB (at least 15) at slow_hot\nrow s11, met: -10.7 dB (at most -8) at slow_hot\nchild process exited abnormally"
} -result 1

test missed-on-schematic {a row missed on the schematic counts as missed} -body {
    table::missed_only "row s11, missed on the schematic: -7.9 dB (at most -8) at slow_hot\nNot a sign-off. Schematic of klamp_core\nchild process exited abnormally"
} -result 1

test missed-with-error {a simulation error beside a missed row is refused} -body {
    table::missed_only "row s21, missed: 13.1 dB (at least 15) at slow_hot\nError: no such vector s21\nchild process exited abnormally"
} -result 0

test missed-none {a non-zero exit with no missed row is refused} -body {
    table::missed_only "sparam slow_hot: run voided\nchild process exited abnormally"
} -result 0

test missed-open-row {a row not measured is accepted only when the pending list keeps it open} -body {
    set output "startup tt iref_scale=0.6: power_mw=16.2\nrow reference_startup, not measured: 5 of 5 runs gave no value\nrow power, met: 16.2 mW (at most 35) at tt\nchild process exited abnormally"
    list [table::missed_only $output {reference_startup}] [table::missed_only $output {}] [table::missed_only $output {startup}]
} -result {1 0 0}

test open-rows {the open rows are read from the keys NAME:spec:ROW of a pending list} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pending.[pid]]
    set channel [open $path w]
    puts $channel "# ROWS\nklamp:spec:reference_startup  not built yet\nklamp_rc_stage2_straps  tool: a hand estimate\nklamp:faults:planted  not built\n"
    close $channel
    set rows [table::open_rows $path]
    file delete $path
    set rows
} -result reference_startup

test open-rows-missing {a missing pending list fails} -body {
    table::open_rows /nonexistent/pending
} -returnCodes error -match glob -result {no pending list *}

test missed-empty {an empty output is refused} -body {
    table::missed_only ""
} -result 0

# THE Q = 50 RERUN REACHES THE INDUCTORS
# alterparam on a missing subcircuit or parameter changes nothing and says
# nothing, so the names that the sparam bench alters must exist. It changes
# the subcircuit's default, so no instance may set q of its own.
test sparam-alters-ind-spiral {ind_spiral takes q, its loss follows q, and klamp's inductors are ind_spiral without q of their own} -body {
    set channel [open [file join $root spice ind_spiral.spice]]
    set model [read $channel]
    close $channel
    set channel [open [file join $root spice klamp.spice]]
    set amplifier [read $channel]
    close $channel
    set channel [open [file join $root benches sparam.sp]]
    set deck [read $channel]
    close $channel
    list [regexp -line {^\.subckt ind_spiral a b sub .*\mq=} $model] [regexp -line {^\.param rneed=\{[^\n]*\mq\M} $model] \
        [regexp -line {^rskin1 \S+ \S+ \{scale\*} $model] \
        [regexp -all -line {^x\S+ \S+ \S+ \S+ ind_spiral dout=} $amplifier] [regexp -all -line {^x\S+ \S+ \S+ \S+ ind_spiral .*\mq=} $amplifier] \
        [regexp -line {^foreach q 15 50$} $deck] [regexp -line {^\s*alterparam ind_spiral q=\$q$} $deck]
} -result {1 1 1 4 0 1 1}

cleanupTests
