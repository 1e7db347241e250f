package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]

namespace eval powersweep {
    variable config signoff/klamp.toml
    variable folder build/powersweep
    variable scales {0.6 0.7 0.8 0.9 1.0}
    variable iref_ma 0.657
    variable runs {
        sparam slow_hot {s21_min_db s21_23_db}
        noise tt {nf_max_db}
        startup tt {power_mw}
    }
}

# FIGURES OF ONE SCALE

# signoff sim --at names each run's folder after the corner and the value.
proc powersweep::figures {folder scale} {
    variable runs
    set figures [dict create]
    foreach {bench corner names} $runs {
        set log [file join $folder $bench spec $bench ${corner}_iref_scale_$scale run.log]
        set figures [dict merge $figures [table::figures $log $names]]
    }
    return $figures
}

# TABLE

proc powersweep::format {rows} {
    variable iref_ma
    set lines {}
    lappend lines "KLAMP power sweep (extracted core, signoff sim with --at iref_scale)"
    lappend lines [::format "%-6s %8s %14s %14s %10s %10s" scale "iref mA" "S21 min dB" "S21 23G dB" "NF max dB" "power mW"]
    lappend lines [::format "%-6s %8s %14s %14s %10s %10s" "" "" slow_hot slow_hot tt tt]
    foreach {scale figures} $rows {
        lappend lines [::format "%-6s %8.3f %14.2f %14.2f %10.2f %10.2f" $scale [expr {$iref_ma*$scale}] \
            [dict get $figures s21_min_db] [dict get $figures s21_23_db] \
            [dict get $figures nf_max_db] [dict get $figures power_mw]]
    }
    return [join $lines \n]
}

# DATA FILE

# The same rows for plotting, one header line of names, iref rising.
proc powersweep::write_data {rows path} {
    variable iref_ma
    set channel [open $path w]
    puts $channel "scale iref_ma s21_min_db s21_23_db nf_max_db power_mw"
    foreach {scale figures} $rows {
        puts $channel [::format "%s %.4f %.4f %.4f %.4f %.4f" $scale [expr {$iref_ma*$scale}] \
            [dict get $figures s21_min_db] [dict get $figures s21_23_db] \
            [dict get $figures nf_max_db] [dict get $figures power_mw]]
    }
    close $channel
}

proc powersweep::main {} {
    variable config
    variable folder
    variable scales
    variable runs
    file delete -force $folder
    set at iref_scale=[join $scales ,]
    foreach {bench corner names} $runs {
        table::run_past_rows $config $bench $corner [file join $folder $bench] --at $at
    }
    set rows {}
    foreach scale $scales {
        lappend rows $scale [figures $folder $scale]
    }
    puts [format $rows]
    write_data $rows [file join $folder powersweep.dat]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch powersweep::main message]} {
        puts stderr "powersweep: $message"
        exit 1
    }
}
