package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fit noise_fit.tcl]

# Counts the npn13G2 instances of a netlisted leaf whose collector, base and
# emitter are on the given nets.
proc array_count {netlist collector base emitter} {
    if {![file readable $netlist]} {
        error "no netlist $netlist: run make netlist"
    }
    set channel [open $netlist]
    set count 0
    foreach line [split [read $channel] \n] {
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        if {[string tolower [lindex $words 5]] eq "npn13g2" && [lrange $words 1 3] eq [list $collector $base $emitter]} {
            if {![regexp -nocase {^nx=1$} [lindex $words 6]]} {
                error "[lindex $words 0] is not an Nx=1 device"
            }
            incr count
        }
    }
    close $channel
    return $count
}

test array-n1 {lna_input holds exactly the fit's N1 devices} -body {
    expr {[array_count [file join $root build lna_input.spice] c1 b1 e1] == [noisefit::chosen_count [file join $root fit array.csv]]}
} -result 1

test array-repeated {the input array is repeated instances, with no m on any of them} -body {
    set channel [open [file join $root build lna_input.spice]]
    set text [read $channel]
    close $channel
    regexp -nocase -line {^xq1\S*\s.*\sm=([2-9]|[1-9][0-9])} $text
} -result 0

test array-count-reads {the counter finds a known array and refuses a missing netlist} -body {
    set netlist [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] array-test.[pid].spice]
    set channel [open $netlist w]
    puts $channel [join {{.subckt x c b e s} {XQ[1] c b e s npn13G2 Nx=1} {XQ[0] c b e s npn13G2 Nx=1} {XR c b s rppd w=1u l=1u} .ends} \n]
    close $channel
    set found [array_count $netlist c b e]
    file delete $netlist
    list $found [catch {array_count $netlist c b e}]
} -result {2 1}


# The startup bench reads the currents of RD1 and RD2 from copies of them
# outside the core, since an extracted core has no device to probe.
proc element_size {path name} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(\S+)} $line -> first] && [string equal -nocase $first $name]} {
            if {![regexp {w=(\S+)\s+l=(\S+)} $line -> width length]} {
                error "no w and l on $name in $path"
            }
            return [list $width $length]
        }
    }
    error "no $name in $path"
}

test array-rd1-copy {the startup bench's copy of RD1 has RD1's size} -body {
    expr {[element_size [file join $root benches startup.sp] xcopy1] eq [element_size [file join $root build lna_input.spice] XRD1]}
} -result 1

test array-rd1-copy-le-bias {the le_bias bench's copy of RD1 has RD1's size} -body {
    expr {[element_size [file join $root benches le_bias.sp] xcopy1] eq [element_size [file join $root build lna_input.spice] XRD1]}
} -result 1

test array-rd2-copy {the startup bench's copy of RD2 has RD2's size} -body {
    expr {[element_size [file join $root benches startup.sp] xcopy2] eq [element_size [file join $root build lna_second.spice] XRD2]}
} -result 1

test array-rd2-copy-missing {a missing element fails} -body {
    element_size [file join $root build lna_second.spice] XNONE
} -returnCodes error -match glob -result {no XNONE in *}

# The cascode gate reference in lna_bias copies the rail's gate reference.
foreach {copy original} {XRG1 XRTOP XRG2 XRBOT XMG2 XMD2 XMG1 XMD1} {
    test array-gate-copy-$copy "$copy in lna_bias has the size of $original in lna_rail" -body {
        expr {[element_size [file join $root build lna_bias.spice] $copy] eq [element_size [file join $root build lna_rail.spice] $original]}
    } -result 1
}

cleanupTests
