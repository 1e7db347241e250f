package require Tcl 8.6

namespace eval model {
    variable frequency 23e9
    variable z0 50.0
    variable t0 290.0
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Leaves of klamp_core by instance, as spice/klamp_core.spice places them
    variable instances {xinput lna_input xsecond lna_second xbias lna_bias xrail lna_rail}

    # Nets of klamp_core itself: its ports and b2
    variable core_nets {rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1 b2}

    # Signal nets of each stage, besides those inside its own leaf
    variable first_nets {rfin lb_in b1 e1 c1}
    variable second_nets {b2 c2 rfout}

    # Caps between the two stages' signal nets outside c1 are loads in both
    # stage runs, which holds only while they are small beside those at c1.
    variable cross_limit 1e-15

    variable twoport_names {
        y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im
        s11_re s11_im s21_re s21_im sopt_re sopt_im nfmin_db rn_ohm nf_db
    }
    variable card_name klamp_card

    # Figures of the two ac runs that split a stage's device current
    variable transfer_names {
        probe_a_re probe_a_im port1_a_re port1_a_im port2_a_re port2_a_im
        probe_b_re probe_b_im port1_b_re port1_b_im port2_b_re port2_b_im
    }

    # Steps of the model's compression run: available power in dBm, and
    # periods a step, of which the last window is measured
    variable compression_dbm {-56 -53 -50 -46 -42 -38 -35 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10}
    variable compression_periods 48
    variable samples_per_period 64
}

source [file join $model::root benches compression.tcl]

# ERRORS

proc model::fail {message} {
    return -code error -errorcode MODEL $message
}

proc model::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc model::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# EXTRACTED CAPACITANCE

# Joins continuation lines, so that every card is one line.
proc model::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $cards] == 0} {
                fail "continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Returns the capacitors of subcircuit cell as a list of {name net net farad}.
# Every card that starts with C must be exactly "Cname net net value".
proc model::read_caps {text {cell klamp_core}} {
    set inside 0
    set found 0
    set caps {}
    foreach card [cards $text] {
        set fields [regexp -inline -all {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside} {
                set inside 2
                break
            }
            continue
        }
        if {!$inside || ![string match c* $keyword]} {
            continue
        }
        if {[llength $fields] != 4 || ![is_number [lindex $fields 3]] || [lindex $fields 3] < 0} {
            fail "capacitor card '$card' is not 'Cname net net farad'"
        }
        lassign $fields name first second value
        lappend caps [list $name [string tolower $first] [string tolower $second] [expr {double($value)}]]
    }
    if {$found == 0} {
        fail "no subcircuit $cell in the extracted netlist"
    }
    if {$inside != 2} {
        fail "subcircuit $cell has no .ends"
    }
    if {[llength $caps] == 0} {
        fail "subcircuit $cell holds no capacitor"
    }
    return $caps
}

# Inner nets of each leaf subcircuit: the nodes of its instances that are
# not its pins.
proc model::inner_nets {text} {
    set nets [dict create]
    set leaf ""
    foreach card [cards $text] {
        set fields [regexp -inline -all {\S+} [string tolower $card]]
        if {[llength $fields] == 0 || [string match {[*$]*} [lindex $fields 0]]} {
            continue
        }
        switch -- [lindex $fields 0] {
            .subckt {
                set leaf [lindex $fields 1]
                set pins [lrange $fields 2 end]
                dict set nets $leaf {}
            }
            .ends {
                set leaf ""
            }
            default {
                if {$leaf eq "" || [string match .* [lindex $fields 0]]} {
                    continue
                }
                # nodes run up to the model or subcircuit name, the last field before any parameter
                set end [llength $fields]
                for {set i 1} {$i < [llength $fields]} {incr i} {
                    if {[string match *=* [lindex $fields $i]]} {
                        set end $i
                        break
                    }
                }
                foreach node [lrange $fields 1 [expr {$end - 2}]] {
                    if {$node ni $pins && $node ni [dict get $nets $leaf]} {
                        dict lappend nets $leaf $node
                    }
                }
            }
        }
    }
    return $nets
}

# The deck node of an extracted net. Nets of klamp_core keep their names
# (vss is ground), a leaf's inner net INSTANCE_NET becomes INSTANCE.NET and
# must be a net of that leaf, and Magic's unnamed pieces net_* stay floating
# nodes of their own. Any other name fails.
proc model::deck_node {net leaves} {
    variable instances
    variable core_nets
    if {$net eq "vss"} {
        return 0
    }
    if {$net in $core_nets} {
        return $net
    }
    if {[string match net_* $net]} {
        return $net
    }
    foreach {instance leaf} $instances {
        if {[string match ${instance}_* $net]} {
            set inner [string range $net [string length $instance]+1 end]
            if {![dict exists $leaves $leaf]} {
                fail "no leaf $leaf for net $net"
            }
            if {$inner ni [dict get $leaves $leaf]} {
                fail "extracted net $net is no inner net of $leaf"
            }
            return $instance.$inner
        }
    }
    fail "extracted net $net belongs to no leaf of klamp_core"
}

# Stage whose signal path the net is on: 1, 2, or 0 for the bias, the rail,
# ground and Magic's floating pieces.
proc model::side {net} {
    variable first_nets
    variable second_nets
    if {$net in $first_nets || [string match xinput_* $net]} {
        return 1
    }
    if {$net in $second_nets || [string match xsecond_* $net]} {
        return 2
    }
    return 0
}

# Capacitor cards for one stage deck. Both decks hold the whole core, cut at
# c1: in stage 1's deck lna_second's input is the node other, and in stage
# 2's lna_input's collector is. A cap from c1 to the stage-2 side belongs to
# stage 2 and every other cap at c1 to stage 1. In the deck of the stage that
# does not own it, the cap's c1 end goes to other, so that each cap at c1 is
# counted once. Returns the cards, the floating pieces and the capacitance
# that the deck puts on c1.
proc model::cap_cards {caps leaves stage other} {
    set cards {}
    set floating {}
    set at_c1 0.0
    foreach cap $caps {
        lassign $cap name first second value
        set nodes {}
        foreach net [list $first $second] far [list $second $first] {
            set node [deck_node $net $leaves]
            if {$net eq "c1"} {
                set owner [expr {[side $far] == 2 ? 2 : 1}]
                if {$owner == $stage} {
                    set at_c1 [expr {$at_c1 + $value}]
                } else {
                    set node $other
                }
            }
            if {[string match net_* $node] && $node ni $floating} {
                lappend floating $node
            }
            lappend nodes $node
        }
        if {[lindex $nodes 0] ne [lindex $nodes 1]} {
            lappend cards "c$name [lindex $nodes 0] [lindex $nodes 1] [format %.6g $value]"
        }
    }
    # Magic's floating pieces keep their 1e15 ohm to ground, as in the extraction
    foreach node $floating {
        lappend cards "rfloat_$node $node 0 1e15 noisy=0"
    }
    return [list $cards $floating $at_c1]
}

# Sums of the capacitance: all of it, that to floating pieces, that at c1,
# and that between the two stages' signal nets outside c1.
proc model::cap_sums {caps} {
    set total 0.0
    set floating 0.0
    set at_c1 0.0
    set cross 0.0
    foreach cap $caps {
        lassign $cap name first second value
        set total [expr {$total + $value}]
        if {[string match net_* $first] || [string match net_* $second]} {
            set floating [expr {$floating + $value}]
        }
        if {"c1" in [list $first $second]} {
            set at_c1 [expr {$at_c1 + $value}]
        } elseif {[side $first] * [side $second] == 2} {
            set cross [expr {$cross + $value}]
        }
    }
    return [dict create total $total floating $floating at_c1 $at_c1 cross $cross]
}

# NGSPICE

# Runs one deck in folder and returns its log. ngspice exits 0 after most
# errors in a control block, so the log is searched as well.
proc model::simulate {deck folder name} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_file $path $deck
    # ngspice's notes on stderr once broke a printed figure in two when both
    # streams shared the log, so they go to a file of their own.
    if {[catch {exec ngspice -b $path > $log 2> $messages} message]} {
        fail "ngspice failed on $path ($message), see $log and $messages"
    }
    set text "[read_file $log]\n[read_file $messages]"
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|can't evaluate|no such vector|simulation\(s\) aborted|timestep too small|could not be simulated} $line]} {
            fail "ngspice reported '[string trim $line]' on $path"
        }
    }
    return $log
}

# Reads the lines "name = number" of a log for the wanted names. Each must be
# there exactly once, as a finite number.
proc model::figures {log names} {
    set found [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$log has no figure $name"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            fail "$log gives $name [llength $values] times"
        }
        set value [lindex $values 0]
        if {![is_number $value] || abs($value) > 1e30} {
            fail "$log gives $name as '$value', not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# TWO-PORT MEASUREMENT

# Control block that ends every two-port deck: the operating point for a bias
# probe, then the S-, Y- and noise parameters at the frequency. ngspice gives
# the noise parameters at the circuit temperature.
proc model::twoport_control {{probe ""} {nodes ""}} {
    variable frequency
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=12"
    if {$probe ne ""} {
        lappend lines "op"
        lappend lines "let ibias_a = i($probe)"
        lappend lines "print ibias_a"
    }
    lappend lines "sp lin 1 $frequency $frequency 1"
    foreach name {y_1_1 y_1_2 y_2_1 y_2_2 s_1_1 s_2_1 sopt} {
        set short [string map {_ ""} $name]
        lappend lines "let ${short}_re = real($name)"
        lappend lines "let ${short}_im = imag($name)"
        lappend lines "print ${short}_re ${short}_im"
    }
    lappend lines "let nfmin_db = real(nfmin)"
    lappend lines "let rn_ohm = real(rn)"
    lappend lines "let nf_db = real(nf)"
    lappend lines "print nfmin_db rn_ohm nf_db"

    # Probe current against both port voltages, one port driven at a time.
    # The port sources keep their 50 ohm in an ac analysis, so both ports
    # move in each run and the two runs are solved together.
    if {$probe ne "" && $nodes ne ""} {
        lassign $nodes first second
        foreach run {a b} driven {vp1 vp2} quiet {vp2 vp1} {
            lappend lines "alter @$driven\[acmag\]=1"
            lappend lines "alter @$quiet\[acmag\]=0"
            lappend lines "ac lin 1 $frequency $frequency"
            foreach {name vector} [list probe_$run i($probe) port1_$run v($first) port2_$run v($second)] {
                lappend lines "let ${name}_re = real($vector)"
                lappend lines "let ${name}_im = imag($vector)"
                lappend lines "print ${name}_re ${name}_im"
            }
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

proc model::db {magnitude} {
    return [expr {20.0 * log10($magnitude)}]
}

# Noise figure from a source at 290 K, given one from a source at the
# circuit temperature (celsius), as ngspice's sp analysis gives it.
proc model::nf_290 {nf_db celsius} {
    variable t0
    set kelvin [expr {$celsius + 273.15}]
    set factor [expr {1.0 + (10.0 ** ($nf_db / 10.0) - 1.0) * $kelvin / $t0}]
    return [expr {10.0 * log10($factor)}]
}

# S21, S11 and the noise figure from 50 ohm at 290 K, in dB, of one run.
proc model::port_figures {figures celsius} {
    dict with figures {
        return [dict create \
            s21_db [db [expr {hypot($s21_re, $s21_im)}]] \
            s11_db [db [expr {hypot($s11_re, $s11_im)}]] \
            nf_db [nf_290 $nf_db $celsius]]
    }
}

# Model parameters of one stage from its run: each admittance as g + j omega c,
# and the noise parameters referred to 290 K (ngspice gives Fmin and Rn at
# the circuit temperature, celsius). Fails on noise parameters that no
# physical two-port has (4 Rn Gopt < Fmin - 1).
proc model::stage_parameters {figures celsius} {
    variable frequency
    variable z0
    variable t0
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set kelvin [expr {$celsius + 273.15}]
    set parameters [dict create]
    foreach index {11 12 21 22} {
        dict set parameters g$index [dict get $figures y${index}_re]
        dict set parameters c$index [expr {[dict get $figures y${index}_im] / $omega}]
    }

    # An inductive y11 or y22 becomes a shunt L, since a negative C on a port
    # puts a pole of the cascade in the right half-plane.
    foreach index {11 22} {
        set susceptance [dict get $figures y${index}_im]
        if {$susceptance < 0} {
            dict set parameters c$index 0.0
            dict set parameters l$index [expr {-1.0 / ($omega * $susceptance)}]
        } else {
            dict set parameters l$index 0.0
        }
    }

    set fmin [expr {1.0 + (10.0 ** ([dict get $figures nfmin_db] / 10.0) - 1.0) * $kelvin / $t0}]
    set rn [expr {[dict get $figures rn_ohm] * $kelvin / $t0}]
    # Yopt = (1 - Gamma_opt) / (z0 (1 + Gamma_opt))
    set re [dict get $figures sopt_re]
    set im [dict get $figures sopt_im]
    set denominator [expr {$z0 * ((1.0 + $re) ** 2 + $im ** 2)}]
    if {$denominator <= 0} {
        fail "Gamma_opt $re$im j is no reflection"
    }
    set gopt [expr {(1.0 - $re * $re - $im * $im) / $denominator}]
    set bopt [expr {-2.0 * $im / $denominator}]
    if {$rn <= 0 || $gopt <= 0 || $fmin < 1.0} {
        fail "noise parameters Fmin $fmin, Rn $rn ohm, Gopt $gopt S are not physical"
    }
    if {4.0 * $rn * $gopt < ($fmin - 1.0) * (1.0 - 1e-9)} {
        fail "noise parameters give 4 Rn Gopt = [expr {4.0 * $rn * $gopt}] below Fmin - 1 = [expr {$fmin - 1.0}]"
    }
    dict set parameters fmin $fmin
    dict set parameters rn $rn
    dict set parameters gopt $gopt
    dict set parameters bopt $bopt
    if {[dict exists $figures ibias_a]} {
        set ibias [dict get $figures ibias_a]
        if {$ibias <= 0} {
            fail "stage bias current $ibias A is not positive"
        }
        dict set parameters ibias $ibias
    }
    if {[dict exists $figures probe_a_re]} {
        set parameters [dict merge $parameters [transfer_parameters $figures $omega]]
    }
    return $parameters
}

# COMPLEX ARITHMETIC

proc model::complex {figures name} {
    return [list [dict get $figures ${name}_re] [dict get $figures ${name}_im]]
}

proc model::times {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc model::magnitude {x} {
    return [expr {hypot([lindex $x 0], [lindex $x 1])}]
}

proc model::minus {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}

proc model::over {x y} {
    lassign $x a b
    lassign $y c d
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0} {
        fail "division by a complex zero"
    }
    return [list [expr {($a * $c + $b * $d) / $magnitude}] [expr {($b * $c - $a * $d) / $magnitude}]]
}

# The device current of a stage as a1 v1 + a2 v2, from the two ac runs with
# one port driven at a time, and h = y21 / a1, the share of a change of
# device current that reaches port 2 with port 2 shorted. The model limits
# the device current at the bias and takes the excess off y21's current
# through h, because y21 itself holds the passives' current gain (stage 2's
# L-match) and would clip far too early.
proc model::transfer_parameters {figures omega} {
    foreach run {a b} {
        set probe($run) [complex $figures probe_$run]
        set port1($run) [complex $figures port1_$run]
        set port2($run) [complex $figures port2_$run]
    }
    set determinant [minus [times $port1(a) $port2(b)] [times $port2(a) $port1(b)]]
    set scale [expr {[magnitude $port1(a)] * [magnitude $port2(b)] + [magnitude $port2(a)] * [magnitude $port1(b)]}]
    if {[magnitude $determinant] <= 1e-9 * $scale} {
        fail "the two ac runs drive the same port voltages, so the device current cannot be split between them"
    }
    set a1 [over [minus [times $probe(a) $port2(b)] [times $port2(a) $probe(b)]] $determinant]
    if {[magnitude $a1] == 0} {
        fail "the device current does not follow port 1"
    }
    set h [over [complex $figures y21] $a1]
    return [dict create \
        ga1 [lindex $a1 0] ca1 [expr {[lindex $a1 1] / $omega}] \
        gh [lindex $h 0] ch [expr {[lindex $h 1] / $omega}]]
}

# STAGE DECKS

# Both decks hold the whole core from the leaves, with the inductors placed
# from the parameters of spice/klamp.spice, and are cut at c1. The stage that
# is not measured keeps its bias and load but gets no signal: lna_second's
# input is grounded in stage 1's deck, and lna_input's collector has an L1 of
# its own in stage 2's. A 0 V probe in Le gives stage 1's bias current, and
# one in L2 stage 2's.
proc model::stage_deck {stage header leaves caps} {
    variable root
    variable instances
    set other [expr {$stage == 1 ? 0 : "c1_other"}]
    lassign [cap_cards $caps $leaves $stage $other] cards

    lappend lines "KLAMP stage $stage two-port, leaves with the extracted capacitance"
    lappend lines ".include $header"
    foreach {instance leaf} $instances {
        lappend lines ".include [file join $root build $leaf.spice]"
    }
    lappend lines ".include [file join $root spice klamp.spice]"
    lappend lines ".option reltol=1e-4 noopiter"
    if {$stage == 2} {
        lappend lines ""
        lappend lines [emitter_copy [read_file [file join $root build lna_second.spice]]]
    }
    lappend lines ""
    lappend lines "* SUPPLY AND BIAS"
    lappend lines "vsup sup 0 {vdd}"
    lappend lines "lfeed sup feed 1n"
    lappend lines "rfeed feed vdd 0.5"
    lappend lines "iref vdd iref {iref_bias}"
    lappend lines ""
    lappend lines "* CORE, CUT AT C1"
    if {$stage == 1} {
        lappend lines "xinput rfin lb_in b1 e1 c1 rail1 0 lna_input"
        lappend lines "xsecond 0 b2 c2 rfout rail 0 lna_second"
    } else {
        lappend lines "xinput rfin lb_in b1 e1 c1_other rail1 0 lna_input"
        lappend lines "xsecond c1 b2 c2 rfout rail 0 emitter lna_second_emitter"
        lappend lines "vemitter emitter 0 0"
    }
    # QR1's emitter joins e1 on Le's side of the stage-1 probe, which then
    # reads the array alone
    if {$stage == 1} {
        lappend lines "xbias iref lb_in b2 vdd 0 emitter lna_bias"
    } else {
        lappend lines "xbias iref lb_in b2 vdd 0 e1 lna_bias"
    }
    lappend lines "xrail vdd rail rail1 0 lna_rail"
    lappend lines ""
    lappend lines "* INDUCTORS"
    lappend lines "xlb lb_in b1 0 [spiral lb]"
    if {$stage == 1} {
        lappend lines "vemitter e1 emitter 0"
        lappend lines "xle emitter 0 0 [spiral le]"
        lappend lines "xl1 c1 rail1 0 [spiral l1]"
        lappend lines "xl2 c2 rail 0 [spiral l2]"
    } else {
        lappend lines "xle e1 0 0 [spiral le]"
        lappend lines "xl1 c1_other rail1 0 [spiral l1]"
        lappend lines "xl2 c2 rail 0 [spiral l2]"
    }
    lappend lines ""
    lappend lines "* PORTS"
    if {$stage == 1} {
        lappend lines "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50"
        lappend lines "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50"
        lappend lines "cblock p2 c1 1u"
        lappend lines "rload rfout 0 50 noisy=0"
    } else {
        lappend lines "rsource rfin 0 50 noisy=0"
        lappend lines "vp1 c1 0 dc 0 ac 1 portnum 1 z0 50"
        lappend lines "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    }
    lappend lines ""
    lappend lines "* EXTRACTED CAPACITANCE"
    lappend lines {*}$cards
    lappend lines ""
    lappend lines [twoport_control vemitter [expr {$stage == 1 ? {rfin c1} : {c1 rfout}}]]
    return "[join $lines \n]\n"
}

# ind_spiral with one inductor's geometry parameters from spice/klamp.spice
proc model::spiral {name} {
    set fields [list ind_spiral]
    foreach parameter {dout w s n} {
        lappend fields "$parameter={${name}_$parameter}"
    }
    if {$name eq "le"} {
        lappend fields "rdc={le_rdc}"
    }
    return [join $fields]
}

# A copy of lna_second whose array emitters leave by a pin of their own, so
# that a probe reads stage 2's device current. Every array line must match.
proc model::emitter_copy {text} {
    set lines {}
    set count 0
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt lna_second (.*)$} $line -> pins]} {
            set line ".subckt lna_second_emitter $pins emitter"
            incr count
        } elseif {[regexp -nocase {^XQ2} $line]} {
            incr devices
            if {![regsub {^(\S+ c2 b2) vss (vss npn13G2 .*)$} $line {\1 emitter \2} line]} {
                fail "array line '$line' of lna_second is not 'XQ2 c2 b2 vss vss npn13G2'"
            }
        }
        lappend lines $line
    }
    if {$count != 1 || $devices == 0} {
        fail "lna_second's netlist has [expr {$count ? "" : "no .subckt line and "}]$devices array devices"
    }
    return [join $lines \n]
}

# The whole amplifier, subcircuit klamp over the extracted core, between
# 50 ohm ports as in the sparam bench.
proc model::transistor_deck {header netlist} {
    variable root
    lappend lines "KLAMP transistors between 50 ohm ports"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".include [file join $root spice klamp.spice]"
    lappend lines ".option reltol=1e-4 noopiter"
    lappend lines ""
    lappend lines "vsup sup 0 {vdd}"
    lappend lines "lfeed sup feed 1n"
    lappend lines "rfeed feed vdd 0.5"
    lappend lines "iref vdd iref {iref_bias}"
    lappend lines "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50"
    lappend lines "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    lappend lines "xdut rfin rfout vdd 0 iref klamp"
    lappend lines ""
    lappend lines [twoport_control]
    return "[join $lines \n]\n"
}

# MODEL CARD

# The .model card of module klamp from the two stages' parameters.
proc model::card {first second {title ""}} {
    variable frequency
    variable card_name
    if {$title ne ""} {
        lappend lines "* $title"
    }
    lappend lines ".model $card_name klamp freq=$frequency"
    foreach stage {1 2} parameters [list $first $second] {
        foreach group {{g11 c11 l11 g12 c12} {g21 c21 g22 c22 l22} {ga1 ca1 gh ch} {ibias fmin rn gopt bopt}} {
            set fields {}
            foreach name $group {
                # a stage without shunt inductances may leave them out
                if {$name in {l11 l22} && ![dict exists $parameters $name]} {
                    dict set parameters $name 0.0
                }
                if {![dict exists $parameters $name]} {
                    fail "stage $stage has no parameter $name"
                }
                lappend fields "${name}_$stage=[format %.10g [dict get $parameters $name]]"
            }
            lappend lines "+ [join $fields]"
        }
    }
    return "[join $lines \n]\n"
}

# The model between 50 ohm ports, at the circuit temperature (celsius).
proc model::model_deck {card_path osdi celsius} {
    variable card_name
    lappend lines "KLAMP Verilog-A model between 50 ohm ports"
    lappend lines ".include $card_path"
    lappend lines ".temp $celsius"
    lappend lines "nklamp rfin c1 rfout 0 $card_name"
    lappend lines "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50"
    lappend lines "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    lappend lines ""
    set control [twoport_control]
    regsub {^\.control\n} $control ".control\npre_osdi $osdi\n" control
    lappend lines $control
    return "[join $lines \n]\n"
}

# COMPRESSION

# The model between a 50 ohm source and load, one transient a power step.
# Each run is written on a uniform grid, since the DFT of the measurement
# needs whole periods of uniform samples.
proc model::compression_deck {card_path osdi celsius folder} {
    variable card_name
    variable frequency
    variable compression_dbm
    variable compression_periods
    variable samples_per_period
    set step [expr {1.0 / ($frequency * $samples_per_period)}]
    set stop [expr {$compression_periods / $frequency}]

    lappend lines "KLAMP Verilog-A model, 23 GHz tone stepped in power"
    lappend lines ".include $card_path"
    lappend lines ".temp $celsius"
    lappend lines ".param amplitude=1m"
    lappend lines "vsource src 0 dc 0 sin(0 {amplitude} $frequency)"
    lappend lines "rsource src rfin 50 noisy=0"
    lappend lines "nklamp rfin c1 rfout 0 $card_name"
    lappend lines "rload rfout 0 50 noisy=0"
    lappend lines ""
    lappend lines ".control"
    lappend lines "pre_osdi $osdi"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set numdgt=12"
    set index 0
    foreach dbm $compression_dbm {
        incr index
        # EMF amplitude whose available power into 50 ohm is dbm
        set amplitude [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
        lappend lines "alterparam amplitude=[format %.10g $amplitude]"
        lappend lines "reset"
        lappend lines "tran [format %.10g $step] [format %.10g $stop] 0 [format %.10g $step]"
        lappend lines "linearize v(src) v(rfout) v(c1)"
        lappend lines "wrdata [file join $folder compression_$index.dat] v(src) v(rfout) v(c1)"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Measures each step of the run in folder: the fundamentals over the last
# window of the step and over the window a quarter of the step earlier,
# which must agree within the measurement's settling bound. Returns one dict
# a step (pin_dbm, pout_dbm, gain_db, stage1_db), as the transistor run gives.
proc model::compression_steps {folder} {
    variable compression_dbm
    variable compression_periods
    variable frequency
    set window $compression::window_periods
    set period [expr {1.0 / $frequency}]
    set steps {}
    set index 0
    foreach scheduled $compression_dbm {
        incr index
        lassign [compression::read_wrdata [file join $folder compression_$index.dat]] names times values
        foreach key {src rfout c1} {
            set position [lsearch -exact $names v($key)]
            if {$position < 0} {
                fail "compression_$index.dat has no column v($key)"
            }
            set column($key) [lindex $values $position]
        }
        set sample [compression::uniform_step $times]
        set pout {}
        foreach end [list [expr {$compression_periods - $compression_periods / 4}] $compression_periods] {
            lassign [compression::window $times $sample [expr {($end - $window) * $period}] $window] first count
            foreach key {src rfout c1} {
                set amplitude($key) [compression::amplitude [compression::phasor $times $column($key) $first $count]]
            }
            lappend pout [compression::load_dbm $amplitude(rfout)]
        }
        set change [expr {[lindex $pout 1] - [lindex $pout 0]}]
        if {abs($change) > $compression::settle_db} {
            fail "the model's step at $scheduled dBm has not settled: Pout moves by [format %.4f $change] dB"
        }
        set pin [compression::available_dbm $amplitude(src)]
        if {abs($pin - $scheduled) > $compression::schedule_db} {
            fail "the model's step scheduled at $scheduled dBm has [format %.4f $pin] dBm available"
        }
        set gain [expr {[lindex $pout 1] - $pin}]
        lappend steps [dict create pin_dbm $scheduled pout_dbm [expr {$scheduled + $gain}] gain_db $gain \
            stage1_db [expr {20.0 * log10($amplitude(c1) / $amplitude(src))}]]
    }
    return $steps
}

proc model::compression_run {result folder celsius} {
    simulate [compression_deck [dict get $result card] [dict get $result osdi] $celsius $folder] $folder compression
    set steps [compression_steps $folder]
    compression::write_curve [file join $folder model_p1db_curve.dat] $steps
    set curve {}
    set stage1 {}
    set points {}
    foreach figures [compression::by_power $steps] {
        lappend curve [list [dict get $figures pin_dbm] [dict get $figures gain_db]]
        lappend stage1 [dict get $figures stage1_db]
        lappend points [list [expr {10 ** ([dict get $figures pin_dbm] / 10.0)}] [dict get $figures stage1_db]]
    }
    set point [compression::point $curve]
    set small [compression::intercept [lrange $points 0 [expr {$compression::small_steps - 1}]]]
    return [dict create \
        model_p1db_in_dbm [dict get $point pin_dbm] \
        model_p1db_out_dbm [dict get $point pout_dbm] \
        model_gain_small_db [dict get $point gain_db] \
        model_stage1_drop_db [expr {$small - [compression::at_point $point $stage1]}]]
}

# STABILITY OF THE CARD

proc model::det3 {m} {
    lassign $m a b c
    return [expr {
        [lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
      - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
      + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}]
}

# Count of roots with a non-negative real part of a real polynomial, given
# from the highest power down, by the Routh array. A zero in the first
# column counts as such a root.
proc model::right_roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0} {
        set coefficients [lrange $coefficients 1 end]
    }
    if {[llength $coefficients] < 2} {
        return 0
    }
    set rows [list [lmap {a b} $coefficients {set a}] [lmap {a b} $coefficients {if {$b eq ""} {set b 0} {set b}}]]
    set degree [expr {[llength $coefficients] - 1}]
    while {[llength $rows] < $degree + 1} {
        set upper [lindex $rows end-1]
        set lower [lindex $rows end]
        set pivot [lindex $lower 0]
        if {$pivot == 0} {
            return $degree
        }
        set next {}
        for {set i 0} {$i < [llength $upper] - 1} {incr i} {
            set far [expr {$i + 1 < [llength $lower] ? [lindex $lower [expr {$i + 1}]] : 0}]
            lappend next [expr {($pivot * [lindex $upper [expr {$i + 1}]] - [lindex $upper 0] * $far) / double($pivot)}]
        }
        if {[llength $next] == 0} {
            set next {0}
        }
        lappend rows $next
    }
    set changes 0
    set previous [lindex $rows 0 0]
    foreach row [lrange $rows 1 end] {
        set value [lindex $row 0]
        if {$value == 0} {
            return [expr {max($degree, 1)}]
        }
        if {($value > 0) != ($previous > 0)} {
            incr changes
        }
        set previous $value
    }
    return $changes
}

# Poles in the right half-plane of the card's linear model between 50 ohm
# ports: the roots of det(G + s C + L^-1 / s) over the nodes rfin, c1 and
# rfout, as those of det(L^-1 + s G + s^2 C) less the roots at 0 that the
# product with s^3 adds for each node without an inductance.
proc model::unstable_poles {first second} {
    variable frequency
    variable z0
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set zero [lrepeat 3 [lrepeat 3 0.0]]
    set conductance $zero
    set capacitance $zero
    set reciprocal $zero
    foreach parameters [list $first $second] nodes {{0 1} {1 2}} {
        foreach i {0 1} {
            foreach j {0 1} {
                set row [lindex $nodes $i]
                set column [lindex $nodes $j]
                set index [expr {$i + 1}][expr {$j + 1}]
                lset conductance $row $column [expr {[lindex $conductance $row $column] + [dict get $parameters g$index]}]
                # C is scaled by omega and 1/L divided by it, so that all three
                # matrices are in siemens
                lset capacitance $row $column [expr {[lindex $capacitance $row $column] + $omega * [dict get $parameters c$index]}]
                if {$i == $j && [dict exists $parameters l$index] && [dict get $parameters l$index] > 0} {
                    lset reciprocal $row $column [expr {[lindex $reciprocal $row $column] + 1.0 / ($omega * [dict get $parameters l$index])}]
                }
            }
        }
    }
    foreach node {0 2} {
        lset conductance $node $node [expr {[lindex $conductance $node $node] + 1.0 / $z0}]
    }

    # Each column of the determinant from one of L^-1 (s^0), G (s^1) and C (s^2)
    set matrices [list $reciprocal $conductance $capacitance]
    set a [lrepeat 7 0.0]
    foreach first_power {0 1 2} {
        foreach second_power {0 1 2} {
            foreach third_power {0 1 2} {
                set mixed $zero
                foreach column {0 1 2} power [list $first_power $second_power $third_power] {
                    foreach row {0 1 2} {
                        lset mixed $row $column [lindex $matrices $power $row $column]
                    }
                }
                set power [expr {$first_power + $second_power + $third_power}]
                lset a $power [expr {[lindex $a $power] + [det3 $mixed]}]
            }
        }
    }
    set inductive 0
    foreach node {0 1 2} {
        if {[lindex $reciprocal $node $node] != 0} {
            incr inductive
        }
    }
    return [right_roots [lreverse [lrange $a [expr {3 - $inductive}] end]]]
}

# COMPILE

proc model::compile {source osdi} {
    file delete $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        fail "openvaf failed on $source: $message"
    }
    if {![file exists $osdi]} {
        fail "openvaf wrote no $osdi"
    }
    return $osdi
}

# CHARACTERISATION

# Stage runs at one corner in folder, then the card klamp_card.spice and the
# compiled model klamp.osdi beside them. Another command bench can source
# this file and call it to get the model at its own corner. Returns the
# paths, both stages' parameters and the sums of the extracted capacitance.
proc model::characterise {folder header netlist celsius title} {
    variable root
    variable instances
    variable cross_limit
    variable twoport_names
    variable transfer_names

    # EXTRACTED CAPACITANCE
    set caps [read_caps [read_file $netlist]]
    set texts {}
    foreach {instance leaf} $instances {
        lappend texts [read_file [file join $root build $leaf.spice]]
    }
    set leaves [inner_nets [join $texts \n]]
    set sums [cap_sums $caps]
    if {[dict get $sums cross] > $cross_limit} {
        fail "[format %.3g [expr {[dict get $sums cross] * 1e15}]] fF couples the two stages outside c1, which the cascade cannot hold"
    }

    # STAGE RUNS
    set stages {}
    foreach stage {1 2} {
        set log [simulate [stage_deck $stage $header $leaves $caps] $folder stage$stage]
        lappend stages [stage_parameters [figures $log [list ibias_a {*}$twoport_names {*}$transfer_names]] $celsius]
    }
    lassign $stages first second
    if {[unstable_poles $first $second] > 0} {
        fail "the model card has poles in the right half-plane between 50 ohm ports, so a transient would run away"
    }

    # CARD AND MODEL
    set card_path [file join $folder klamp_card.spice]
    write_file $card_path [card $first $second $title]
    set osdi [compile [file join $root model klamp.va] [file join $folder klamp.osdi]]
    return [dict create card $card_path osdi $osdi first $first second $second sums $sums]
}

# RUN

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

proc model::main {} {
    variable twoport_names
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set celsius [setting SIGNOFF_TEMP]
    set corner [setting SIGNOFF_CORNER]
    set vdd [setting SIGNOFF_VDD]
    if {![is_number $celsius]} {
        fail "SIGNOFF_TEMP '$celsius' is not a temperature"
    }

    # MODEL
    set title "KLAMP model card at $corner ($vdd V, $celsius C), from the model bench's stage runs on the leaves with the extracted capacitance"
    set result [characterise $folder $header $netlist $celsius $title]
    set log [simulate [model_deck [dict get $result card] [dict get $result osdi] $celsius] $folder model]
    set model [port_figures [figures $log $twoport_names] $celsius]


    # TRANSISTORS
    set log [simulate [transistor_deck $header $netlist] $folder transistors]
    set transistors [port_figures [figures $log $twoport_names] $celsius]

    # FIGURES
    set sums [dict get $result sums]
    foreach {name value} [list \
        caps_total_ff [expr {[dict get $sums total] * 1e15}] \
        caps_floating_ff [expr {[dict get $sums floating] * 1e15}] \
        caps_c1_ff [expr {[dict get $sums at_c1] * 1e15}] \
        caps_cross_ff [expr {[dict get $sums cross] * 1e15}] \
        stage1_ibias_ma [expr {[dict get $result first ibias] * 1e3}] \
        stage2_ibias_ma [expr {[dict get $result second ibias] * 1e3}] \
        model_s21_db [dict get $model s21_db] \
        transistor_s21_db [dict get $transistors s21_db] \
        s21_error_db [error_db [dict get $model s21_db] [dict get $transistors s21_db]] \
        model_s11_db [dict get $model s11_db] \
        transistor_s11_db [dict get $transistors s11_db] \
        model_nf_db [dict get $model nf_db] \
        transistor_nf_db [dict get $transistors nf_db]] {
        puts "$name = [format %.4f $value]"
    }
}

proc model::error_db {model transistors} {
    return [expr {abs($model - $transistors)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
