package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]

# KNOWN MISSES

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [split $line \t]
        dict set misses [string trim [lindex $fields 0]] [string trim [join [lrange $fields 1 end] " "]]
    }
    close $channel
    return $misses
}

# ONE TEST FILE

# Each file runs in its own interpreter with tcltest writing to a log, which
# is then read back for the names of passed and failed tests. A file that
# cannot be loaded counts as one failure under its own name.
proc run_file {path} {
    set log [file join $::scratch tcltest.[pid].log]
    set directory [pwd]
    set child [interp create]
    $child alias exit refuse_exit
    $child eval [list set auto_path $::auto_path]
    $child eval [list set argv {}]
    $child eval [list set argc 0]

    set loaded [catch {
        $child eval {package require tcltest 2.5}
        $child eval [list tcltest::configure -verbose {pass skip body error} -outfile $log]
        $child eval [list source $path]
    } message]
    if {$loaded} {
        catch {
            $child eval [list info script $path]
            $child eval tcltest::cleanupTests
        }
    }
    interp delete $child
    cd $directory

    set channel [open $log]
    set text [read $channel]
    close $channel
    file delete $log
    puts -nonewline $text

    set passed {}
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) .*FAILED\s*$} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
        }
    }
    if {$loaded} {
        puts "[file tail $path] could not be loaded: $message"
        lappend failed [file tail $path]
    }
    return [list $passed $failed]
}

proc refuse_exit {args} {
    error "test file called exit"
}

# RUN

set misses [read_misses [file join $here misses.txt]]
set passed {}
set failed {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    lassign [run_file $path] file_passed file_failed
    lappend passed {*}$file_passed
    lappend failed {*}$file_failed
}

# REPORT

set unexpected 0
puts ""
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        incr unexpected
    }
}
foreach name $passed {
    if {[dict exists $misses $name]} {
        puts "listed miss now passes, remove it from misses.txt: $name"
    }
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
