package require Tcl 8.6

namespace eval table {
    variable config signoff/klamp.toml
    variable wanted {
        sparam {s21_22_db s21_23_db s21_24_db s11_22_db s11_23_db s11_24_db k_min mu_min}
        noise {nf_22_db nf_23_db nf_24_db}
        startup {power_mw}
    }
}

# FIGURES OF ONE RUN

# Reads the lines "name = number" that a deck prints into its ngspice log.
# Every wanted name must be there exactly as a number, else the table fails.
proc table::figures {log names} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$log has no figure $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$log gives $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# EVERY FIGURE OF ONE RUN

# The text of a file, or an error that names it as what
proc table::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reads every line "name = number" of a log, in the order printed.
proc table::all_figures {log} {
    set text [read_text $log log]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$log gives $name as '$value', not a number"
        }
        dict set figures [string tolower $name] $value
    }
    if {[dict size $figures] == 0} {
        error "$log holds no figure"
    }
    return $figures
}

# ONE BENCH AT ONE CORNER

# Runs signoff sim in the project at folder and returns the deck's ngspice log.
proc table::simulate {bench {corner tt} {folder .} args} {
    variable config
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec signoff sim $config $bench --corner $corner {*}$args 2>@1} output]} {
            error "signoff sim $bench at $corner failed in $folder:\n$output"
        }
    } finally {
        cd $here
    }
    return [file join $folder build signoff klamp.sim.$bench spec $bench $corner run.log]
}

# Runs signoff sim of one bench into folder out, without mismatch, and returns
# what it prints. Every run empties its folder first, so two runs never share
# one. The logs are in out/spec/BENCH, one subfolder a run.
proc table::run {config bench corner out args} {
    if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$args 2>@1} output]} {
        error "signoff sim $bench at $corner failed:\n$output"
    }
    return $output
}

# A sweep that goes past a row on purpose: signoff sim exits non-zero when a
# row is missed, which is accepted only when missed rows are all it reports,
# or rows not measured whose part signoff/pending lists as not built yet.
# The figures are still read from each run's log, so a run that failed to
# simulate stops the table there.
proc table::run_past_rows {config bench corner out args} {
    if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$args 2>@1} output]} {
        if {![missed_only $output [open_rows signoff/pending]]} {
            error "signoff sim $bench at $corner failed:\n$output"
        }
    }
    return $output
}

proc table::missed_only {output {open {}}} {
    set missed 0
    foreach line [split $output \n] {
        if {[regexp {^row \S+, missed( on the schematic)?: } $line]} {
            incr missed
        } elseif {[regexp {^row (\S+), not measured: } $line -> name] && $name in $open} {
            incr missed
        } elseif {[regexp -nocase {error|fail|void|could not|timed? ?out|not measured} $line] && $line ne "child process exited abnormally"} {
            return 0
        }
    }
    return [expr {$missed > 0}]
}

# Rows of the specification that a pending list keeps open (keys NAME:spec:ROW)
proc table::open_rows {path} {
    set rows {}
    foreach line [split [read_text $path "pending list"] \n] {
        if {[regexp {^[^\s#:]+:spec:(\S+)\s} $line -> row]} {
            lappend rows $row
        }
    }
    return $rows
}

# TABLE

proc table::format {figures} {
    set rows {}
    lappend rows "KLAMP at tt (schematic, from signoff sim of the sparam, noise and startup benches)"
    lappend rows [::format "%-10s %8s %8s %8s" "" "22 GHz" "23 GHz" "24 GHz"]
    foreach {label stem} {"S21 (dB)" s21 "S11 (dB)" s11 "NF (dB)" nf} {
        set cells {}
        foreach frequency {22 23 24} {
            lappend cells [::format %8.2f [dict get $figures ${stem}_${frequency}_db]]
        }
        lappend rows [::format "%-10s %s" $label [join $cells " "]]
    }
    lappend rows [::format "least K, 1 to 60 GHz   %.3f" [dict get $figures k_min]]
    lappend rows [::format "least mu, 1 to 60 GHz  %.4f" [dict get $figures mu_min]]
    lappend rows [::format "power                  %.1f mW" [dict get $figures power_mw]]
    return [join $rows \n]
}

proc table::main {} {
    variable wanted
    set figures [dict create]
    dict for {bench names} $wanted {
        set figures [dict merge $figures [figures [simulate $bench] $names]]
    }
    puts [format $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch table::main message]} {
        puts stderr "table: $message"
        exit 1
    }
}
