package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]

namespace eval crossings {
    variable config benches/crossings.toml
    variable folder build/crossings
    variable corners {tt slow_cold_high fast_hot_low tt_passives_wcs tt_passives_bcs}
    variable benches {sparam noise startup}
}

# FIGURES OF ONE CROSSING

# Each bench at each crossing has a folder of its own. The startup bench
# prints settle_us from its post script, into post.log.
proc crossings::figures {folder corner} {
    variable benches
    set figures [dict create]
    foreach bench $benches {
        set run [file join $folder $bench $corner spec $bench $corner]
        set figures [dict merge $figures [table::all_figures [file join $run run.log]]]
        if {[file exists [file join $run post.log]]} {
            set figures [dict merge $figures [table::all_figures [file join $run post.log]]]
        }
    }
    return $figures
}

# TABLE

# One line a figure, one column a crossing, in the order of the first crossing.
proc crossings::format {columns} {
    set corners [dict keys $columns]
    set names [dict keys [dict get $columns [lindex $corners 0]]]
    set width 16
    set lines {}
    lappend lines "KLAMP at the crossings (extracted core, signoff sim of benches/crossings.toml)"
    set header [::format %-16s figure]
    foreach corner $corners {
        append header [::format " %${width}s" $corner]
    }
    lappend lines $header
    foreach name $names {
        set line [::format %-16s $name]
        foreach corner $corners {
            set figures [dict get $columns $corner]
            if {![dict exists $figures $name]} {
                error "no $name at $corner"
            }
            append line [::format " %${width}.5g" [dict get $figures $name]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc crossings::main {} {
    variable config
    variable folder
    variable corners
    variable benches
    file delete -force $folder
    set verdicts {}
    foreach corner $corners {
        foreach bench $benches {
            set output [table::run $config $bench $corner [file join $folder $bench $corner]]
            foreach line [split $output \n] {
                if {[string match "row *" $line]} {
                    lappend verdicts $line
                }
            }
        }
    }
    set columns [dict create]
    foreach corner $corners {
        dict set columns $corner [figures $folder $corner]
    }
    puts [format $columns]
    puts ""
    puts "ROWS (signoff's verdicts on benches/crossings.toml)"
    puts [join $verdicts \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch crossings::main message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
