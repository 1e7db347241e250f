package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches powersweep.tcl]
source [file join $root benches crossings.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweep-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc write_log {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# A power sweep folder as signoff sim --at leaves it, for the given scales.
# Each figure is made from the scale so that a swapped row shows.
proc sweep_folder {name scales} {
    set folder [file join $::scratch $name]
    foreach scale $scales {
        write_log [file join $folder sparam spec sparam slow_hot_iref_scale_$scale run.log] [list \
            "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000" \
            "s21_min_db = [expr {10.0 + 8.0*$scale}]" \
            "s21_23_db = [expr {11.0 + 8.0*$scale}]"]
        write_log [file join $folder noise spec noise tt_iref_scale_$scale run.log] [list \
            "nf_max_db = [expr {3.0 - $scale}]"]
        write_log [file join $folder startup spec startup tt_iref_scale_$scale run.log] [list \
            "power_mw = [expr {26.0*$scale}]"]
    }
    return $folder
}

# A crossings folder with one value set a corner.
proc crossing_folder {name corners} {
    set folder [file join $::scratch $name]
    foreach {corner s21 nf settle} $corners {
        write_log [file join $folder sparam $corner spec sparam $corner run.log] [list "s21_min_db = $s21" "k_min = 1.25"]
        write_log [file join $folder noise $corner spec noise $corner run.log] [list "nf_max_db = $nf"]
        write_log [file join $folder startup $corner spec startup $corner run.log] [list "vce_min_v = 0.95"]
        write_log [file join $folder startup $corner spec startup $corner post.log] [list "settle_us = $settle"]
    }
    return $folder
}

# POWER SWEEP

test powersweep-known {each scale's figures come from its own runs} -body {
    set folder [sweep_folder known {0.6 1.0}]
    set low [powersweep::figures $folder 0.6]
    set high [powersweep::figures $folder 1.0]
    set values {}
    foreach figures [list $low $high] {
        foreach name {s21_min_db s21_23_db nf_max_db power_mw} {
            lappend values [format %.3f [dict get $figures $name]]
        }
    }
    return $values
} -result {14.800 15.800 2.400 15.600 18.000 19.000 2.000 26.000}

test powersweep-table {the table gives iref and the figures of each scale on its own line} -body {
    set folder [sweep_folder table {0.6 1.0}]
    set text [powersweep::format [list 0.6 [powersweep::figures $folder 0.6] 1.0 [powersweep::figures $folder 1.0]]]
    lrange [split $text \n] 3 end
} -result [list \
    [format "%-6s %8s %14s %14s %10s %10s" 0.6 0.394 14.80 15.80 2.40 15.60] \
    [format "%-6s %8s %14s %14s %10s %10s" 1.0 0.657 18.00 19.00 2.00 26.00]]

test powersweep-missing {a scale without its noise run stops the sweep} -body {
    set folder [sweep_folder missing {0.8}]
    file delete -force [file join $folder noise spec noise tt_iref_scale_0.8]
    powersweep::figures $folder 0.8
} -returnCodes error -match glob -result {no log *noise*}

test powersweep-garbled {a figure that is no number stops the sweep} -body {
    set folder [sweep_folder garbled {0.9}]
    write_log [file join $folder startup spec startup tt_iref_scale_0.9 run.log] [list "power_mw = nan"]
    powersweep::figures $folder 0.9
} -returnCodes error -match glob -result {*power_mw*not a number}

# CROSSINGS

test crossings-columns {each crossing's column holds its own figures, in the order given} -body {
    set folder [crossing_folder columns {hot 16.5 3.1 20 cold 21.0 1.9 7}]
    set columns [dict create cold [crossings::figures $folder cold] hot [crossings::figures $folder hot]]
    set lines [split [crossings::format $columns] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines 6]
} -result [list \
    [format "%-16s %16s %16s" figure cold hot] \
    [format "%-16s %16s %16s" s21_min_db 21 16.5] \
    [format "%-16s %16s %16s" nf_max_db 1.9 3.1] \
    [format "%-16s %16s %16s" settle_us 7 20]]

test crossings-post {the settling time comes from the post script's log} -body {
    set folder [crossing_folder post {tt 20.6 2.0 6.4}]
    dict get [crossings::figures $folder tt] settle_us
} -result 6.4

test crossings-missing-log {a bench that left no log stops the table} -body {
    set folder [crossing_folder nolog {tt 20.6 2.0 6.4}]
    file delete [file join $folder noise tt spec noise tt run.log]
    crossings::figures $folder tt
} -returnCodes error -match glob -result {no log *}

test crossings-missing-figure {a figure missing at one crossing stops the table} -body {
    set folder [crossing_folder gap {tt 20.6 2.0 6.4 hot 16.5 3.1 20}]
    write_log [file join $folder sparam hot spec sparam hot run.log] [list "s21_min_db = 16.5"]
    set columns [dict create tt [crossings::figures $folder tt] hot [crossings::figures $folder hot]]
    crossings::format $columns
} -returnCodes error -result {no k_min at hot}

test crossings-garbled {a log with no figure at all stops the table} -body {
    set folder [crossing_folder empty {tt 20.6 2.0 6.4}]
    write_log [file join $folder sparam tt spec sparam tt run.log] [list "Error: no such vector s21"]
    crossings::figures $folder tt
} -returnCodes error -match glob -result {*holds no figure}

test crossings-nan {a figure that is no number stops the table} -body {
    set folder [crossing_folder nan {tt 20.6 2.0 6.4}]
    write_log [file join $folder noise tt spec noise tt run.log] [list "nf_max_db = -nan"]
    crossings::figures $folder tt
} -returnCodes error -match glob -result {*nf_max_db*not a number}

cleanupTests
file delete -force $scratch
