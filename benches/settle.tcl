package require Tcl 8.6

proc fail {message} {
    puts stderr "settle.tcl: $message"
    exit 1
}

# ARGUMENTS

if {[llength $argv] > 1} {
    fail "usage: settle.tcl ?FILE?"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) startup.dat]
} else {
    fail "no data file given and SIGNOFF_DIR is not set"
}

set band 0.05              ;# settled within 5 % of the final current
set ramp_tolerance 1e-3    ;# ramp over once the supply is within 0.1 % of its end value
set tail_share 0.1         ;# last tenth of the run after the ramp
set tail_limit 0.01        ;# peak-to-peak drift allowed there

# READ TIME, SUPPLY VOLTAGE AND SUPPLY CURRENT

source [file join [file dirname [info script]] wrdata.tcl]
lassign [read_wrdata $path] names times columns
if {[llength $names] != 2} {
    fail "$path: expected time, supply voltage and supply current, not [llength $names] vectors"
}
lassign $columns volts amperes
if {[llength $times] < 3} {
    fail "$path holds [llength $times] samples, too few to judge settling"
}

# END OF THE RAMP

set final_volts [lindex $volts end]
if {$final_volts == 0} {
    fail "the supply ends at 0 V"
}
set ramp_index 0
foreach volt $volts {
    if {abs($volt - $final_volts) <= $ramp_tolerance * abs($final_volts)} {
        break
    }
    incr ramp_index
}
set ramp_end [lindex $times $ramp_index]
set stop [lindex $times end]
if {$stop <= $ramp_end} {
    fail "the run ends as the supply ramp does, so nothing after the ramp can be judged"
}

# LAST EXIT FROM THE BAND

set final [lindex $amperes end]
if {$final == 0} {
    fail "the supply current ends at 0 A"
}
set limit [expr {$band * abs($final)}]
set last_out -1
for {set index $ramp_index} {$index < [llength $times]} {incr index} {
    if {abs([lindex $amperes $index] - $final) > $limit} {
        set last_out $index
    }
}
if {$last_out < 0} {
    set settle $ramp_end
} else {
    # Interpolate where the error falls to the band edge on the way in
    set outside [expr {abs([lindex $amperes $last_out] - $final)}]
    set inside [expr {abs([lindex $amperes $last_out+1] - $final)}]
    set share [expr {($outside - $limit) / ($outside - $inside)}]
    set before [lindex $times $last_out]
    set settle [expr {$before + $share * ([lindex $times $last_out+1] - $before)}]
}

# A current still drifting at the end has no final value to settle to. The
# whole time after the ramp is then reported, longer than any settling the
# run could show.
set tail_start [expr {$stop - $tail_share * ($stop - $ramp_end)}]
set low $final
set high $final
foreach time $times ampere $amperes {
    if {$time >= $tail_start} {
        set low [expr {min($low, $ampere)}]
        set high [expr {max($high, $ampere)}]
    }
}
set drift [expr {($high - $low) / abs($final)}]
if {$drift > $tail_limit} {
    puts stderr [format "settle.tcl: the supply current never settles: it still moves by %.3g %% of its final value over the last %.3g us, so settle_us is the whole run after the ramp" \
        [expr {100 * $drift}] [expr {1e6 * ($stop - $tail_start)}]]
    set settle $stop
}

puts "settle_us = [format %.6g [expr {1e6 * ($settle - $ramp_end)}]]"
