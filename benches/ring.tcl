package require Tcl 8.6

proc fail {message} {
    puts stderr "ring.tcl: $message"
    exit 1
}

# ARGUMENTS

set window 2.5e-9
set path ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -window {
            set argv [lassign $argv window]
            if {![string is double -strict $window] || $window <= 0} {
                fail "-window takes a length in seconds, not '$window'"
            }
        }
        -* {
            fail "unknown option $word (usage: ring.tcl ?-window SECONDS? ?FILE?)"
        }
        default {
            if {$path ne ""} {
                fail "one data file at most, not '$path' and '$word'"
            }
            set path $word
        }
    }
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no data file given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) kick.dat]
}

# Windows whose envelope stays under this share of the node's peak count as
# settled. The solver leaves ripple around 1e-6 of the peak, which would
# otherwise read as growth from one quiet window to the next.
set floor 1e-4

# READ THE WAVEFORMS

source [file join [file dirname [info script]] wrdata.tcl]
lassign [read_wrdata $path] vectors times columns
set names {}
foreach word $vectors {
    regexp {^v\((.*)\)$} $word -> word
    lappend names [string tolower [regsub -all {\W+} $word _]]
}

# WINDOWS, ALIGNED TO THE END OF THE RUN

set start [lindex $times 0]
set stop [lindex $times end]
set windows [expr {int(($stop - $start) / $window * (1 + 1e-9))}]
if {$windows < 4} {
    fail "$path spans [format %.4g [expr {$stop - $start}]] s, under four windows of $window s"
}
set first [expr {$stop - $windows * $window}]
set slots {}
foreach time $times {
    set slot [expr {int(floor(($time - $first) / $window))}]
    lappend slots [expr {min($slot, $windows - 1)}]
}

# ENVELOPES

set ring_ratio 0.0
set ring_growth 0.0
set figures {}
foreach name $names values $columns {
    set base [lindex $values 0]
    set envelope [lrepeat $windows -1.0]
    set peak 0.0
    foreach value $values slot $slots {
        set deviation [expr {abs($value - $base)}]
        set peak [expr {max($peak, $deviation)}]
        if {$slot >= 0 && $deviation > [lindex $envelope $slot]} {
            lset envelope $slot $deviation
        }
    }
    if {$peak == 0} {
        fail "node $name never moves from its value before the pulses"
    }
    if {[set empty [lsearch $envelope -1.0]] >= 0} {
        fail "window $empty of node $name holds no sample; the record is too coarse for $window s windows"
    }

    set ratio [expr {[lindex $envelope end] / $peak}]

    # Growth is judged over the later half, away from the pulses themselves
    set growth 0.0
    set quiet [expr {$floor * $peak}]
    for {set index [expr {$windows / 2}]} {$index < $windows - 1} {incr index} {
        set later [lindex $envelope $index+1]
        if {$later >= $quiet} {
            set growth [expr {max($growth, $later / max([lindex $envelope $index], $quiet))}]
        }
    }
    lappend figures ring_ratio_$name $ratio ring_growth_$name $growth
    set ring_ratio [expr {max($ring_ratio, $ratio)}]
    set ring_growth [expr {max($ring_growth, $growth)}]
}

# FIGURES

foreach {name value} [list ring_ratio $ring_ratio ring_growth $ring_growth {*}$figures] {
    puts "$name = [format %.6g $value]"
}
