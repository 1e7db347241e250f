package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]

namespace eval inductors {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ngspice ngspice
    variable folder build/inductors
    variable gigahertz {2 10 23 40}
    variable labels {lb Lb le Le l1 L1 l2 L2}
}

# PLACED INDUCTORS

# The instance of each inductor in klamp_inductors, from its model name on,
# so that the table shows the spirals exactly as the amplifier places them.
proc inductors::placed {text} {
    variable labels
    set inside 0
    set placed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt klamp_inductors } $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^x(\w+) \S+ \S+ \S+ (\S.*)$} $line -> name instance]} {
            dict set placed [string tolower $name] [string trim $instance]
        }
    }
    foreach name [dict keys $labels] {
        if {![dict exists $placed $name]} {
            error "klamp_inductors has no x$name"
        }
    }
    return [dict filter $placed script {name instance} {dict exists $labels $name}]
}

# DECK

# One port an inductor, end b and the substrate grounded, fed 1 A at DC and 1 A in the ac run,
# so v(a) is the DC resistance and then the impedance. The ac run steps 1 GHz
# from 1 to 40 GHz, so a whole number of GHz has a fixed index.
proc inductors::deck {include instances} {
    variable gigahertz
    lappend lines "KLAMP inductors alone, one port each, end b grounded"
    lappend lines ".include $include"
    lappend lines ""
    dict for {name instance} $instances {
        lappend lines "x$name p$name 0 0 $instance"
        lappend lines "i$name 0 p$name dc 1 ac 1"
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=10"
    lappend lines "op"
    dict for {name instance} $instances {
        lappend lines "let rdc_$name = v(p$name)"
        lappend lines "print rdc_$name"
    }
    lappend lines "ac lin 40 1e9 40e9"
    foreach ghz $gigahertz {
        set index [expr {$ghz - 1}]
        lappend lines "let f_$ghz = real(frequency\[$index\])"
        lappend lines "print f_$ghz"
        dict for {name instance} $instances {
            lappend lines "let re_${name}_$ghz = real(v(p$name)\[$index\])"
            lappend lines "let im_${name}_$ghz = imag(v(p$name)\[$index\])"
            lappend lines "print re_${name}_$ghz im_${name}_$ghz"
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# MEASUREMENT

# L = Im(Z)/omega and Q = Im(Z)/Re(Z) at each frequency, and the DC
# resistance, from the log of the deck. Returns name -> {rdc {ghz L Q ...}}.
proc inductors::measure {log names} {
    variable gigahertz
    set wanted {}
    foreach ghz $gigahertz {
        lappend wanted f_$ghz
        foreach name $names {
            lappend wanted re_${name}_$ghz im_${name}_$ghz
        }
    }
    foreach name $names {
        lappend wanted rdc_$name
    }
    set figures [table::figures $log $wanted]

    foreach ghz $gigahertz {
        set frequency [dict get $figures f_$ghz]
        if {abs($frequency - $ghz*1e9) > 1.0} {
            error "$log gives $frequency Hz where $ghz GHz was asked"
        }
    }
    set results [dict create]
    foreach name $names {
        set rows {}
        foreach ghz $gigahertz {
            set real [dict get $figures re_${name}_$ghz]
            set imaginary [dict get $figures im_${name}_$ghz]
            if {$real == 0.0} {
                error "$log gives $name no resistance at $ghz GHz"
            }
            set omega [expr {2.0*acos(-1.0)*$ghz*1e9}]
            lappend rows $ghz [expr {$imaginary/$omega}] [expr {$imaginary/$real}]
        }
        dict set results $name [list [dict get $figures rdc_$name] $rows]
    }
    return $results
}

# RUN

proc inductors::run {include instances folder} {
    variable ngspice
    file mkdir $folder
    set deck [file join $folder inductors.sp]
    set log [file join $folder inductors.log]
    set channel [open $deck w]
    puts -nonewline $channel [deck $include $instances]
    close $channel
    file delete $log
    if {[catch {exec $ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice on $deck failed: $message"
    }
    return [measure $log [dict keys $instances]]
}

# TABLE

proc inductors::format {results} {
    variable gigahertz
    variable labels
    set header [::format "%-4s %8s" "" "DC R"]
    set units [::format "%-4s %8s" "" ohm]
    foreach ghz $gigahertz {
        append header [::format " %15s" "$ghz GHz"]
        append units [::format " %8s %6s" "L pH" Q]
    }
    set lines [list $header $units]
    dict for {name result} $results {
        lassign $result rdc rows
        set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : $name}]
        set line [::format "%-4s %8.3f" $label $rdc]
        foreach {ghz inductance quality} $rows {
            append line [::format " %8.1f %6.2f" [expr {$inductance*1e12}] $quality]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc inductors::main {} {
    variable root
    variable folder
    set include [file join $root spice klamp.spice]
    set channel [open $include]
    set text [read $channel]
    close $channel
    set results [run $include [placed $text] $folder]
    set table "INDUCTORS ALONE, END B GROUNDED (ind_spiral as placed in klamp_inductors)\n[format $results]"
    puts $table
    set channel [open [file join $folder inductors.txt] w]
    puts $channel $table
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch inductors::main message]} {
        puts stderr "inductors: $message"
        exit 1
    }
}
