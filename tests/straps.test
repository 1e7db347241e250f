package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches straps.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# NETLIST REWRITE

test straps-base {the base strap moves only the array's bases and sits before .ends} -body {
    straps::rewrite [read_case straps_array.spice] pair b1 XQ1 base 1.25
} -result {** two-device stand-in for an array leaf
.subckt pair rfin b1 e1 c1 rail vss
XCIN rfin b1 cap_cmim w=20u l=20u m=1
XQ1[1] c1 b1_devices e1 vss npn13G2 Nx=1
XQ1[0] c1 b1_devices e1 vss npn13G2 Nx=1
XRD1 c1 rail vss rppd w=4u l=1.69u m=1 b=0
rstrap_b1 b1 b1_devices 1.25
.ends
}

test straps-emitter-on-vss {an emitter strap to vss leaves the substrate on vss} -body {
    set text ".subckt stage c2 b2 vss\nXQ2\[1\] c2 b2 vss vss npn13G2 Nx=1\nXQ2\[0\] c2 b2 vss vss npn13G2 Nx=1\nXRD2 c2 vss vss rppd w=2u l=8u\n.ends\n"
    straps::rewrite $text stage vss XQ2 emitter 0.23
} -result ".subckt stage c2 b2 vss\nXQ2\[1\] c2 b2 vss_devices vss npn13G2 Nx=1\nXQ2\[0\] c2 b2 vss_devices vss npn13G2 Nx=1\nXRD2 c2 vss vss rppd w=2u l=8u\nrstrap_vss vss vss_devices 0.23\n.ends\n"

test straps-any-terminal {a net split on subcircuit instances moves every node but not the pin} -body {
    set text ".subckt top a c1 vss\nxinput a c1 vss first\nxsecond c1 vss second w=2\nxbias c1 vss bias\n.ends top\n"
    straps::rewrite $text top c1 {xinput xsecond} any 0.56
} -result ".subckt top a c1 vss\nxinput a c1_devices vss first\nxsecond c1_devices vss second w=2\nxbias c1 vss bias\nrstrap_c1 c1 c1_devices 0.56\n.ends top\n"

test straps-two-rows {base and collector straps on one block give two resistors} -body {
    set text [read_case straps_array.spice]
    set text [straps::rewrite $text pair b1 XQ1 base 1.25]
    set text [straps::rewrite $text pair c1 XQ1 collector 0.83]
    list [lsearch -all -inline [split $text \n] rstrap*] [lindex [split $text \n] 3]
} -result {{{rstrap_b1 b1 b1_devices 1.25} {rstrap_c1 c1 c1_devices 0.83}} {XQ1[1] c1_devices b1_devices e1 vss npn13G2 Nx=1}}

test straps-missing-node {a net that no device of the array reaches fails} -body {
    straps::rewrite [read_case straps_array.spice] pair rail XQ1 collector 0.83
} -returnCodes error -result {no XQ1 on rail in pair}

test straps-missing-device {an array name that is not in the block fails} -body {
    straps::rewrite [read_case straps_array.spice] pair b1 XQ2 base 1.4
} -returnCodes error -result {no XQ2 on b1 in pair}

test straps-not-a-pin {a net that is not a pin of the block fails} -body {
    set text [string map {"rfin b1 e1" "rfin b1x e1"} [read_case straps_array.spice]]
    straps::rewrite $text pair b1 XQ1 base 1.25
} -returnCodes error -result {b1 is not a pin of pair}

test straps-missing-block {a netlist without the block fails} -body {
    straps::rewrite [read_case straps_array.spice] lna_input b1 XQ1 base 1.25
} -returnCodes error -result {no subcircuit lna_input}

test straps-garbled {a netlist cut short fails} -body {
    straps::rewrite [read_case straps_garbled.spice] pair b1 XQ1 base 1.25
} -returnCodes error -result {subcircuit pair has no .ends}

test straps-garbled-device {a device line cut short fails} -body {
    set text "[read_case straps_garbled.spice].ends\n"
    straps::rewrite $text pair b1 XQ1 base 1.25
} -returnCodes error -match glob -result {instance XQ1\[0\] in pair is no npn13G2 line*}

test straps-bad-resistance {a resistance that is not a positive number fails} -body {
    straps::rewrite [read_case straps_array.spice] pair b1 XQ1 base -1.25
} -returnCodes error -result {strap on b1 in pair: '-1.25' is no resistance}

# TABLE

test straps-working {every resistance is its sheet resistance times its squares, within 2 %} -body {
    set off {}
    foreach {block net devices terminal ohms working} $straps::table {
        if {![regexp {(\d+) x (\d+) sq} $working -> sheet squares]} {
            lappend off "$block $net: no working"
            continue
        }
        set estimate [expr {$sheet*$squares/1000.0}]
        if {abs($estimate - $ohms) > 0.02*$ohms} {
            lappend off "$block $net: $ohms against $estimate"
        }
    }
    return $off
} -result {}

test straps-pins {the strap parameters of klamp.spice are the table's entries at the core pins} -body {
    set channel [open [file join $::root spice klamp.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set rows {
        strap_b1 {lna_input b1 base}
        strap_e1 {lna_input e1 emitter}
        strap_c1 {lna_input c1 collector}
        strap_c2 {lna_second c2 collector}
    }
    set off {}
    dict for {name row} $rows {
        lassign $row block net terminal
        set values {}
        foreach line [lsearch -all -inline -regexp $lines {^\.param\s}] {
            foreach {-> value} [regexp -all -inline "\\m$name=(\\S+)" $line] {
                lappend values $value
            }
        }
        set ohms {}
        foreach {row_block row_net devices row_terminal row_ohms working} $straps::table {
            if {$row_block eq $block && $row_net eq $net && $row_terminal eq $terminal} {
                lappend ohms $row_ohms
            }
        }
        if {[llength $values] != 1 || [llength $ohms] != 1} {
            lappend off "$name: [llength $values] in klamp.spice, [llength $ohms] rows in the table"
        } elseif {![string is double -strict $values] || $values != $ohms} {
            lappend off "$name: $values in klamp.spice, $ohms in the table"
        }
    }
    return $off
} -result {}

cleanupTests
