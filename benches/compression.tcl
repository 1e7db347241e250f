package require Tcl 8.6

namespace eval compression {
    variable frequency 23e9
    variable resistance 50.0       ;# source and load
    variable window_periods 16
    variable settle_db 0.02        ;# largest change of Pout over the last quarter of a step
    variable schedule_db 0.1       ;# measured against scheduled available power
    variable small_steps 3         ;# lowest steps, which give the small-signal gain
    variable flatness_db 0.05      ;# largest spread of gain among them
    variable drop_db 1

    # Columns of the waveform record, by their wrdata names
    variable columns {
        src   v(src)
        rfout v(rfout)
        c1    v(c1)
        e1    v(e1)
        c2    v(c2)
        ie1   i(vle)
    }
}

proc compression::fail {message} {
    error $message
}

namespace eval compression {
    source [file join [file dirname [info script]] wrdata.tcl]
}

# SAMPLES

# The sample step of a record. The DFT below needs uniform samples, and the
# deck linearizes its record, so a record that is not uniform is refused
# rather than resampled here. The tolerance covers the digits that wrdata
# prints.
proc compression::uniform_step {times} {
    set count [llength $times]
    if {$count < 2} {
        error "a record of $count samples has no sample step"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 1e-3 * $step} {
            error "samples are not uniformly spaced (step [format %.6g [expr {$time - $previous}]] s at [format %.6g $time] s, mean [format %.6g $step] s); linearize the record in the deck"
        }
        set previous $time
    }
    return $step
}

# Indices of the samples of a window of whole periods from start (seconds)
proc compression::window {times step start periods} {
    variable frequency
    set exact [expr {$periods / ($frequency * $step)}]
    set count [expr {int(round($exact))}]
    if {$count < 4 || abs($exact - $count) > 0.01} {
        error "a window of $periods periods is [format %.6g $exact] samples of [format %.6g $step] s, not a whole number"
    }
    set first [expr {int(ceil(($start - [lindex $times 0]) / $step - 1e-6))}]
    if {$first < 0 || $first + $count > [llength $times]} {
        error "the window of $periods periods from [format %.6g $start] s lies outside the record ([format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s)"
    }
    return [list $first $count]
}

# FUNDAMENTAL

# DC, and the real and imaginary parts of the tone's phasor (peak amplitude),
# of values over count samples from first. The window holds whole periods of
# uniform samples, so the sum is exact for every harmonic below half the
# sample rate.
proc compression::phasor {times values first count} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set sum 0.0
    set real 0.0
    set imaginary 0.0
    for {set index $first} {$index < $first + $count} {incr index} {
        set value [lindex $values $index]
        set angle [expr {$omega * [lindex $times $index]}]
        set sum [expr {$sum + $value}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    return [list [expr {$sum / $count}] [expr {2 * $real / $count}] [expr {2 * $imaginary / $count}]]
}

proc compression::amplitude {phasor} {
    lassign $phasor dc real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc compression::least {values first count} {
    return [::tcl::mathfunc::min {*}[lrange $values $first [expr {$first + $count - 1}]]]
}

# POWER

# Available power of a source of EMF amplitude (peak) into the matched load
proc compression::available_dbm {amplitude} {
    variable resistance
    if {$amplitude <= 0} {
        error "the source's amplitude is $amplitude V"
    }
    return [expr {10 * log10($amplitude ** 2 / (8 * $resistance) / 1e-3)}]
}

# Power of a voltage amplitude (peak) into the load
proc compression::load_dbm {amplitude} {
    variable resistance
    if {$amplitude <= 0} {
        error "the output's amplitude is $amplitude V"
    }
    return [expr {10 * log10($amplitude ** 2 / (2 * $resistance) / 1e-3)}]
}

# COMPRESSION POINT

# Input-referred 1 dB compression of a curve, a list of {pin_dbm gain_db}
# in any order. Returns pin_dbm, pout_dbm and the small-signal gain, and
# below and share, which place the point between two steps of the sorted
# curve for figures taken at each step. The drop is interpolated linearly in
# input power (mW), in which a third-order compression grows linearly.
proc compression::point {curve} {
    variable small_steps
    variable flatness_db
    variable drop_db

    if {[llength $curve] <= $small_steps} {
        error "[llength $curve] steps, too few for the small-signal gain of the lowest $small_steps and a compression above them"
    }
    set sorted [lsort -real -index 0 $curve]
    set previous ""
    foreach row $sorted {
        lassign $row pin gain
        if {![is_number $pin] || ![is_number $gain]} {
            error "step '$row' is not two numbers"
        }
        if {$previous ne "" && $pin == $previous} {
            error "two steps at $pin dBm"
        }
        set previous $pin
    }

    set gains {}
    foreach row [lrange $sorted 0 $small_steps-1] {
        lappend gains [lindex $row 1]
    }
    set spread [expr {[::tcl::mathfunc::max {*}$gains] - [::tcl::mathfunc::min {*}$gains]}]
    if {$spread > $flatness_db} {
        error "the lowest $small_steps steps' gain spreads over [format %.3f $spread] dB, more than $flatness_db dB, so they are not small-signal"
    }
    # The lowest steps already compress a little, by a drop that grows in
    # proportion to input power, so the small-signal gain is their straight
    # line in mW taken back to zero power.
    set small [intercept [lmap row [lrange $sorted 0 $small_steps-1] {
        list [expr {10 ** ([lindex $row 0] / 10.0)}] [lindex $row 1]
    }]]

    set index 0
    foreach row $sorted {
        lassign $row pin gain
        set drop [expr {$small - $gain}]
        if {$drop >= $drop_db} {
            break
        }
        lassign $row below_pin below_gain
        set below_drop $drop
        incr index
    }
    if {$index == [llength $sorted]} {
        set last [lindex $sorted end]
        error "the gain never falls $drop_db dB below its small-signal [format %.3f $small] dB: [format %.3f [expr {$small - [lindex $last 1]}]] dB down at [lindex $last 0] dBm, the highest step"
    }

    set share [expr {($drop_db - $below_drop) / ($drop - $below_drop)}]
    set below_mw [expr {10 ** ($below_pin / 10.0)}]
    set above_mw [expr {10 ** ($pin / 10.0)}]
    set pin_dbm [expr {10 * log10($below_mw + $share * ($above_mw - $below_mw))}]
    return [dict create pin_dbm $pin_dbm pout_dbm [expr {$pin_dbm + $small - $drop_db}] \
        gain_db $small below [expr {$index - 1}] share $share]
}

# Value at x = 0 of the least-squares line through points {x y}
proc compression::intercept {points} {
    set count [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$count < 2 || $denominator <= 0} {
        error "the small-signal gain needs two steps at different powers"
    }
    return [expr {($sy * $sxx - $sx * $sxy) / $denominator}]
}

# A figure at the compression point, from its values at the sorted steps
proc compression::at_point {point values} {
    set below [dict get $point below]
    set low [lindex $values $below]
    set high [lindex $values $below+1]
    return [expr {$low + [dict get $point share] * ($high - $low)}]
}

# STEP SCHEDULE

# Rows of numbers under a header line that must read exactly header. Each
# row is returned as {line-number words}.
proc compression::read_table {path header} {
    set lines [read_lines $path]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $header} {
        error "$path: expected the header '$header', not '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] fields, not [llength $header]"
        }
        foreach word $words {
            if {![is_number $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lappend rows [list $number $words]
    }
    return $rows
}

# The deck's table of steps: a header "pin_dbm start_period stop_period", then
# one row a step, periods counted from the start of the record
proc compression::read_schedule {path} {
    set steps {}
    foreach row [read_table $path {pin_dbm start_period stop_period}] {
        lassign $row number words
        lassign $words pin start stop
        foreach word [list $start $stop] {
            if {$word != round($word) || $word < 0} {
                error "$path:$number: '$word' is not a whole number of periods"
            }
        }
        if {$stop <= $start} {
            error "$path:$number: the step stops at period $stop, not after its start $start"
        }
        lappend steps [list [expr {double($pin)}] [expr {round($start)}] [expr {round($stop)}]]
    }
    if {[llength $steps] == 0} {
        error "$path holds no step"
    }
    return $steps
}

proc compression::read_lines {path} {
    if {[catch {open $path} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    return $lines
}

# STEPS OF THE RECORD

# One dict a step of the schedule, from the record's last window of the step.
# The drive moves the bias of both stages through slow loops, so a step counts
# as settled when Pout in its last window is within settle_db of that in the
# window ending a quarter of the step earlier.
proc compression::measure_steps {record schedule} {
    variable columns
    variable frequency
    variable window_periods
    variable settle_db
    variable schedule_db

    lassign $record names times values
    set step [uniform_step $times]
    foreach {key name} $columns {
        set position [lsearch -exact $names $name]
        if {$position < 0} {
            error "the record has no column $name (it has: [join $names {, }])"
        }
        set column($key) [lindex $values $position]
    }

    set period [expr {1.0 / $frequency}]
    set results {}
    foreach row $schedule {
        lassign $row scheduled start stop
        set earlier [expr {$stop - ($stop - $start) / 4}]
        if {$earlier > $stop - $window_periods} {
            error "the step at $scheduled dBm holds [expr {$stop - $start}] periods, fewer than four windows of $window_periods"
        }
        set figures [dict create scheduled_dbm $scheduled]
        foreach {label end} [list settling $earlier last $stop] {
            lassign [window $times $step [expr {($end - $window_periods) * $period}] $window_periods] first count
            foreach key {src rfout c1 c2 ie1} {
                set phasors($key) [phasor $times $column($key) $first $count]
            }
            dict set figures $label pout_dbm [load_dbm [amplitude $phasors(rfout)]]
        }
        # The record is interpolated linearly from the simulator's time
        # points, which lowers every fundamental by up to 0.04 dB at 32
        # samples a period, alike on every column. The gain is a ratio of two
        # of them, so Pin is the schedule's and Pout is Pin plus the gain.
        set measured [available_dbm [amplitude $phasors(src)]]
        if {abs($measured - $scheduled) > $schedule_db} {
            error "the step scheduled at $scheduled dBm has [format %.4f $measured] dBm available"
        }
        set gain [expr {[dict get $figures last pout_dbm] - $measured}]
        set change [expr {[dict get $figures last pout_dbm] - [dict get $figures settling pout_dbm]}]
        if {abs($change) > $settle_db} {
            error "the step at $scheduled dBm has not settled: Pout moves by [format %.4f $change] dB from period $earlier to period $stop, more than $settle_db dB"
        }

        set ie1_dc [lindex $phasors(ie1) 0]
        if {$ie1_dc <= 0} {
            error "stage 1's DC emitter current is [format %.4g $ie1_dc] A at $scheduled dBm; the probe at the e1 pin must read it as positive"
        }
        set vce1 {}
        foreach c1 [lrange $column(c1) $first [expr {$first + $count - 1}]] e1 [lrange $column(e1) $first [expr {$first + $count - 1}]] {
            lappend vce1 [expr {$c1 - $e1}]
        }

        dict set figures pin_dbm $scheduled
        dict set figures pout_dbm [expr {$scheduled + $gain}]
        dict set figures gain_db $gain
        dict set figures change_db $change
        dict set figures stage1_db [expr {20 * log10([amplitude $phasors(c1)] / [amplitude $phasors(src)])}]
        dict set figures stage2_db [expr {20 * log10([amplitude $phasors(rfout)] / [amplitude $phasors(c1)])}]
        dict set figures ie1_swing_ratio [expr {[amplitude $phasors(ie1)] / $ie1_dc}]
        dict set figures ie1_dc_ma [expr {1e3 * $ie1_dc}]
        dict set figures ie1_min_ma [expr {1e3 * [least $column(ie1) $first $count]}]
        dict set figures vce1_min_v [::tcl::mathfunc::min {*}$vce1]
        dict set figures vce2_min_v [least $column(c2) $first $count]
        dict set figures c2_swing_v [amplitude $phasors(c2)]
        lappend results $figures
    }
    return $results
}

# Measured steps, lowest input power first
proc compression::by_power {steps} {
    set keyed {}
    foreach figures $steps {
        lappend keyed [list [dict get $figures pin_dbm] $figures]
    }
    set sorted {}
    foreach pair [lsort -real -index 0 $keyed] {
        lappend sorted [lindex $pair 1]
    }
    return $sorted
}

# Figures at the compression point from measured steps. Stage 1's drop is
# that of the source-to-c1 gain from its small-signal value, and stage 2's
# that of the c1-to-rfout gain, so the two add up to the whole drop.
proc compression::summary {steps} {
    variable small_steps
    set sorted [by_power $steps]
    set curve {}
    foreach figures $sorted {
        lappend curve [list [dict get $figures pin_dbm] [dict get $figures gain_db]]
    }
    set point [point $curve]
    set summary [dict create \
        p1db_in_dbm [dict get $point pin_dbm] \
        p1db_out_dbm [dict get $point pout_dbm] \
        gain_small_db [dict get $point gain_db]]
    foreach name {ie1_swing_ratio ie1_min_ma vce1_min_v vce2_min_v c2_swing_v} {
        set values {}
        foreach figures $sorted {
            lappend values [dict get $figures $name]
        }
        dict set summary $name [at_point $point $values]
    }
    foreach stage {stage1 stage2} {
        set values {}
        set points {}
        foreach figures $sorted {
            lappend values [dict get $figures ${stage}_db]
            lappend points [list [expr {10 ** ([dict get $figures pin_dbm] / 10.0)}] [dict get $figures ${stage}_db]]
        }
        set small [intercept [lrange $points 0 $small_steps-1]]
        dict set summary ${stage}_drop_db [expr {$small - [at_point $point $values]}]
    }
    return $summary
}

# CURVE FILES

proc compression::write_curve {path steps} {
    set channel [open $path w]
    puts $channel "pin_dbm pout_dbm gain_db"
    foreach figures [by_power $steps] {
        puts $channel [format "%.4f %.4f %.4f" [dict get $figures pin_dbm] [dict get $figures pout_dbm] [dict get $figures gain_db]]
    }
    close $channel
}

# A curve file as written above, as a list of {pin_dbm gain_db}. The gain
# must be Pout less Pin on every row.
proc compression::read_curve {path} {
    set curve {}
    foreach row [read_table $path {pin_dbm pout_dbm gain_db}] {
        lassign $row number words
        lassign $words pin pout gain
        if {abs($pout - $pin - $gain) > 2e-3} {
            error "$path:$number: gain $gain dB is not Pout less Pin ([expr {$pout - $pin}] dB)"
        }
        lappend curve [list [expr {double($pin)}] [expr {double($gain)}]]
    }
    if {[llength $curve] == 0} {
        error "$path holds no step"
    }
    return $curve
}

# MAIN

proc compression::main {arguments} {
    global env
    if {[lindex $arguments 0] eq "-curve"} {
        if {[llength $arguments] != 2} {
            error "usage: compression.tcl ?-curve FILE | FOLDER?"
        }
        set point [point [read_curve [lindex $arguments 1]]]
        foreach {name key} {p1db_in_dbm pin_dbm p1db_out_dbm pout_dbm gain_small_db gain_db} {
            puts "$name = [format %.6g [dict get $point $key]]"
        }
        return
    }

    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: compression.tcl ?-curve FILE | FOLDER?"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no folder given and SIGNOFF_DIR is not set"
    }
    set schedule [read_schedule [file join $folder p1db_steps.dat]]
    set steps [measure_steps [read_wrdata [file join $folder p1db.dat]] $schedule]
    write_curve [file join $folder p1db_curve.dat] $steps
    set summary [summary $steps]
    dict for {name value} $summary {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compression::main $argv} message]} {
        puts stderr "compression.tcl: $message"
        exit 1
    }
}
