package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]

namespace eval qsweep {
    variable config signoff/klamp.toml
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable qualities {10 15 20 30 40 50}
    variable columns {k 2 mu 4}
}

# ONE CORNER

# Returns a row {corner q k k_ghz mu mu_ghz} for each Q from the log of the
# qsweep bench at one corner.
proc qsweep::rows {log corner} {
    variable qualities
    set names {}
    foreach q $qualities {
        lappend names k_min_q$q k_ghz_q$q mu_min_q$q mu_ghz_q$q
    }
    set figures [table::figures $log $names]
    set rows {}
    foreach q $qualities {
        set row [list $corner $q]
        foreach name [list k_min_q$q k_ghz_q$q mu_min_q$q mu_ghz_q$q] {
            lappend row [dict get $figures $name]
        }
        lappend rows $row
    }
    # alterparam on a missing subcircuit or parameter changes nothing and says
    # nothing, so a corner whose K does not move with Q is refused.
    set values {}
    foreach q $qualities {
        lappend values [dict get $figures k_min_q$q]
    }
    if {[llength [lsort -unique -real $values]] == 1} {
        error "K at $corner is the same for every Q: the inductors' Q did not change"
    }
    return $rows
}

# WORST ROW

proc qsweep::least {rows column} {
    variable columns
    if {![dict exists $columns $column]} {
        error "no column $column"
    }
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set index [dict get $columns $column]
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row $index] < [lindex $worst $index]} {
            set worst $row
        }
    }
    return $worst
}

# TABLE

proc qsweep::format {rows} {
    set lines [list [::format "%-10s %3s %8s %7s %8s %7s" corner Q "least K" GHz "least mu" GHz]]
    foreach row $rows {
        lassign $row corner q k k_ghz mu mu_ghz
        lappend lines [::format "%-10s %3d %8.3f %7.2f %8.4f %7.2f" $corner $q $k $k_ghz $mu $mu_ghz]
    }
    foreach column {k mu} label {K mu} {
        lassign [least $rows $column] corner q k k_ghz mu mu_ghz
        set value [expr {$column eq "k" ? $k : $mu}]
        set ghz [expr {$column eq "k" ? $k_ghz : $mu_ghz}]
        lappend lines [::format "least %-2s %.4f at %s, Q = %d, %.2f GHz" $label $value $corner $q $ghz]
    }
    return [join $lines \n]
}

# RUN

# All five corners in one signoff sim call, three at a time
proc qsweep::main {} {
    variable config
    variable corners
    if {[catch {exec signoff sim $config qsweep --corner [join $corners ,] --samples 0 -j 3 2>@1} output]} {
        error "signoff sim qsweep failed:\n$output"
    }
    set rows {}
    foreach corner $corners {
        set log [file join build signoff klamp.sim.qsweep spec qsweep $corner run.log]
        lappend rows {*}[rows $log $corner]
    }
    puts "LEAST K AND MU FROM 1 TO 60 GHZ OVER THE INDUCTORS' Q AT 23 GHZ (extracted core, signoff sim of the qsweep bench)"
    puts [format $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch qsweep::main message]} {
        puts stderr "qsweep: $message"
        exit 1
    }
}
