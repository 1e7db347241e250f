package require Tcl 8.6

source [file join [file dirname [info script]] datasheet.tcl]

namespace eval touchstone {
    variable config signoff/klamp.toml
    variable folder build/touchstone
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable points 237
    variable first 1e9
    variable last 60e9
}

# READING

# Reads a two-port Touchstone file in Hz, S and RI at 50 ohm, as ngspice's
# wrs2p writes it. Returns the comment lines and the rows of nine numbers.
proc touchstone::read {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set comments {}
    set options ""
    set rows {}
    set count 0
    foreach line $lines {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index [string trimleft $line] 0] eq "!"} {
            lappend comments $line
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                error "$path:$count: a second option line"
            }
            set options [string toupper [join [regexp -all -inline {\S+} $line]]]
            if {$options ne {# HZ S RI R 50}} {
                error "$path:$count: option line '$line', not '# Hz S RI R 50'"
            }
            continue
        }
        if {$options eq ""} {
            error "$path:$count: data before the option line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 9} {
            error "$path:$count: [llength $words] fields, not 9"
        }
        set row {}
        foreach word $words {
            lappend row [datasheet::number $word "$path:$count: a field"]
        }
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path:$count: frequency [lindex $row 0] does not follow [lindex $rows end 0]"
        }
        lappend rows $row
    }
    if {$options eq ""} {
        error "$path has no option line"
    }
    return [list $comments $rows]
}

# Touchstone puts S21 in the third and fourth fields of a two-port row.
proc touchstone::s21_db {row} {
    lassign $row frequency s11_re s11_im s21_re s21_im
    return [expr {10.0*log10($s21_re*$s21_re + $s21_im*$s21_im)}]
}

# |S| in dB of a row's parameter by its place: 0 S11, 1 S21, 2 S12, 3 S22
proc touchstone::s_db {row place} {
    set re [lindex $row [expr {1 + 2 * $place}]]
    set im [lindex $row [expr {2 + 2 * $place}]]
    return [expr {10.0*log10($re*$re + $im*$im)}]
}

# The file must hold the sweep exactly: points rows from first to last.
proc touchstone::check {path} {
    variable points
    variable first
    variable last
    lassign [read $path] comments rows
    if {[llength $rows] != $points} {
        error "$path holds [llength $rows] frequencies, not $points"
    }
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {abs($low - $first) > 1.0 || abs($high - $last) > 1.0} {
        error "$path runs from $low to $high Hz, not from $first to $last Hz"
    }
    return $rows
}

# S21, S11 and S22 of the Touchstone file against the deck's own curves of
# the same run, so that a column out of place or another sweep shows.
proc touchstone::compare {path rows wide} {
    set columns [datasheet::read_columns $wide {frequency s21_wide s11_wide s22_wide k mu}]
    set frequencies [dict get $columns frequency]
    if {[llength $frequencies] != [llength $rows]} {
        error "$path has [llength $rows] frequencies and $wide [llength $frequencies]"
    }
    foreach row $rows frequency $frequencies s21 [dict get $columns s21_wide] \
            s11 [dict get $columns s11_wide] s22 [dict get $columns s22_wide] {
        if {abs([lindex $row 0] - $frequency) > 1e-6*$frequency} {
            error "$path has [lindex $row 0] Hz where $wide has $frequency Hz"
        }
        foreach name {S11 S21 S22} place {0 1 3} expected [list $s11 $s21 $s22] {
            if {abs([s_db $row $place] - $expected) > 0.01} {
                error "$path gives $name [::format %.3f [s_db $row $place]] dB at $frequency Hz, $wide [::format %.3f $expected] dB"
            }
        }
    }
}

# WRITING

# The corner as signoff wrote it into the first line of the deck.
proc touchstone::corner_line {deck} {
    set channel [open $deck]
    set text [::read $channel]
    close $channel
    if {![regexp -line {^\* run at (.+)$} $text -> conditions]} {
        error "$deck has no line '* run at'"
    }
    return $conditions
}

proc touchstone::write {run target corner command} {
    set source [file join $run klamp.s2p]
    set rows [check $source]
    compare $source $rows [file join $run sparam_wide.dat]
    set netlist [datasheet::netlist $run]

    set channel [open $source]
    set text [::read $channel]
    close $channel
    set channel [open $target w]
    puts $channel "! KLAMP, 23 GHz low-noise amplifier on IHP SG13G2, S-parameters of the whole amplifier"
    puts $channel "! corner $corner: [corner_line [file join $run run.sp]]"
    if {$netlist eq "extracted core"} {
        set netlist "extracted from the layout with capacitance only"
    }
    puts $channel "! klamp_core $netlist, with the four lumped inductors of spice/klamp.spice (ind_spiral, planned TopMetal2 spirals with Q = 15 at 23 GHz)"
    puts $channel "! port 1 rfin, port 2 rfout, 50 ohm reference, supply and bias of benches/sparam.sp"
    puts $channel "! written by make touchstone: $command"
    puts -nonewline $channel $text
    close $channel
    check $target
}

proc touchstone::main {} {
    variable config
    variable folder
    variable corners
    file delete -force $folder
    set arguments [list $config sparam [join $corners ,] $folder -j 2]
    table::run_past_rows {*}$arguments
    set command "signoff sim $config sparam --corner [join $corners ,] --samples 0 -j 2 --out $folder"
    foreach corner $corners {
        set target build/klamp_$corner.s2p
        file delete $target
        write [file join $folder spec sparam $corner] $target $corner $command
    }
    foreach corner $corners {
        check build/klamp_$corner.s2p
        puts "wrote build/klamp_$corner.s2p"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch touchstone::main message]} {
        puts stderr "touchstone: $message"
        exit 1
    }
}
