package require Tcl 8.6

# Reads a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames:
# a header of names, then one row of numbers a sample, time rising. Returns the
# header's names after the scale, the times and one list of values a name.
# Every fault goes to the calling script's fail.

proc is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc read_wrdata {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set times {}
    set columns {}
    set count 0
    foreach line $lines {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$names eq ""} {
            if {[llength $words] < 2 || [is_number [lindex $words 0]]} {
                fail "$path:$count: expected a header of the scale and vector names, as wrdata writes with wr_vecnames"
            }
            set names [lrange $words 1 end]
            set columns [lrepeat [llength $names] {}]
            continue
        }
        if {[llength $words] != [llength $names] + 1} {
            fail "$path:$count: [llength $words] fields where the header has [expr {[llength $names] + 1}]"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path:$count: '$word' is not a number"
            }
        }
        set time [expr {double([lindex $words 0])}]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            fail "$path:$count: time $time does not follow [lindex $times end]"
        }
        lappend times $time
        set index 0
        foreach word [lrange $words 1 end] {
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    if {$names eq ""} {
        fail "$path holds no data"
    }
    return [list $names $times $columns]
}
