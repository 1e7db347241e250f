package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]

namespace eval straps {
    # STRAP RESISTORS
    # Hand estimates for the drawn core, since the C-only extraction has no
    # wire resistance. Each is the typical sheet resistance of the strap's
    # metal (the kit's Magic deck: TopMetal1 18 mohm/sq, TopMetal2 11 mohm/sq)
    # times equivalent squares: a strap loaded evenly along the array and fed
    # from one end counts as a third of its length (from both ends, a twelfth),
    # and the stubs and vias are counted as squares of that metal.
    #
    # The deck gives 9 ohm a cut on Via1 to Via4, 2.2 ohm on TopVia1 and 1.1
    # ohm on TopVia2. A collector stack is a Metal1 stub of 1.4 sq (0.16 ohm)
    # and a 1.48 by 1.02 um via region, which holds 4 by 3 cuts of Via1 to Via4
    # (0.19 um at 0.22 um, 5 nm in from its edge) and 2 of TopVia1 (0.42 um at
    # 0.42 um, 0.1 um in), so 4.26 ohm a device. A base stack is a stub of 2.6
    # sq (0.29 ohm) and a 0.62 um square region with 2 by 2 cuts a level and
    # one TopVia1, 11.49 ohm. An emitter stack starts at the device's Metal2
    # pin: 12 cuts a level, 2 TopVia1 and 1 TopVia2 in stage 1 (4.45 ohm), 27,
    # 4 and 2 in stage 2 (2.10 ohm). The stacks of an array are in parallel.
    #
    #   block       net  devices          terminal   ohms   working
    variable table {
        lna_input   b1   XQ1              base       1.01   {TopMetal1, 18 x 56 sq: strap 16.9, stacks 29.0 (11.49 ohm over 22), riser and pin tab 3.1, TopVia2 to the pin 6.8}
        lna_input   e1   XQ1              emitter    0.42   {TopMetal2, 11 x 38 sq: strap 17.1, stacks 18.4 (4.45 ohm over 22), pin tab 2.2}
        lna_input   c1   XQ1              collector  0.50   {TopMetal1, 18 x 28 sq: strap 16.9, stacks 10.8 (4.26 ohm over 22)}
        klamp_core  c1   {xinput xsecond} any        0.16   {TopMetal1, 18 x 9 sq, c1 strap to the L1 pin on both top metals}
        lna_second  b2   XQ2              base       1.21   {TopMetal1, 18 x 67 sq: strap 9.0, stacks 53.2 (11.49 ohm over 12), bus from RS2 5.0}
        lna_second  vss  XQ2              emitter    0.23   {TopMetal2, 11 x 21 sq: strap fed from both ends 2.3, stacks 15.9 (2.10 ohm over 12), two drops to the vss strap 2.4}
        lna_second  c2   XQ2              collector  0.65   {TopMetal1, 18 x 36 sq: strap 9.0, stacks 19.7 (4.26 ohm over 12), link to COUT 7.0}
    }

    variable sources {
        lna_input  build/lna_input.spice
        lna_second build/lna_second.spice
        klamp_core spice/klamp_core.spice
    }
    variable folder build/straps
    variable config benches/straps.toml
    variable plain signoff/klamp.toml
    variable corners {tt slow_hot}
    variable wanted {
        sparam {s21_22_db s21_23_db s21_24_db s21_min_db s11_max_db}
        noise {nf_max_db}
    }
}

# NETLIST REWRITE

# Position of each npn13G2 terminal on an instance line
proc straps::position {terminal} {
    switch -- $terminal {
        collector {return 1}
        base {return 2}
        emitter {return 3}
        any {return 0}
    }
    error "unknown terminal '$terminal'"
}

# Joins continuation lines, so that every card is one line.
proc straps::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $cards] == 0} {
                error "continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Splits net in subcircuit block of a netlist: the chosen terminal of every
# instance named in devices (an array XQ1[0] answers to XQ1) moves to a new
# net NET_devices, and a resistor of ohms joins it to the pin. The net must be
# a pin of the block and reach at least one of the devices.
proc straps::rewrite {text block net devices terminal ohms} {
    set index [position $terminal]
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "strap on $net in $block: '$ohms' is no resistance"
    }
    set inner ${net}_devices
    set cards [cards $text]
    set start -1
    set stop -1
    set line 0
    foreach card $cards {
        set fields [regexp -inline -all {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq $block} {
            if {$start >= 0} {
                error "$block is defined twice"
            }
            set start $line
            set pins [lrange $fields 2 end]
        } elseif {$keyword eq ".ends" && $start >= 0 && $stop < 0} {
            set stop $line
        }
        incr line
    }
    if {$start < 0} {
        error "no subcircuit $block"
    }
    if {$stop < 0} {
        error "subcircuit $block has no .ends"
    }
    if {$net ni $pins} {
        error "$net is not a pin of $block"
    }

    set moved 0
    for {set line [expr {$start + 1}]} {$line < $stop} {incr line} {
        set card [lindex $cards $line]
        set fields [regexp -inline -all {\S+} $card]
        if {[llength $fields] == 0 || [string match {[*$]*} [lindex $fields 0]]} {
            continue
        }
        if {[lsearch -exact [lrange $fields 1 end] $inner] >= 0} {
            error "$block already has a net $inner"
        }
        set name [lindex $fields 0]
        regexp {^([^\[]+)} $name -> base
        if {$base ni $devices} {
            continue
        }
        if {$terminal eq "any"} {
            # nodes run up to the subcircuit name, which comes before any parameter
            set end [llength $fields]
            for {set i 1} {$i < [llength $fields]} {incr i} {
                if {[string match *=* [lindex $fields $i]]} {
                    set end $i
                    break
                }
            }
            if {$end < 3} {
                error "instance $name in $block is garbled: '$card'"
            }
            set found 0
            for {set i 1} {$i < $end - 1} {incr i} {
                if {[lindex $fields $i] eq $net} {
                    lset fields $i $inner
                    set found 1
                }
            }
        } else {
            if {[llength $fields] < 6 || [string tolower [lindex $fields 5]] ne "npn13g2"} {
                error "instance $name in $block is no npn13G2 line: '$card'"
            }
            set found [expr {[lindex $fields $index] eq $net}]
            if {$found} {
                lset fields $index $inner
            }
        }
        if {$found} {
            lset cards $line [join $fields " "]
            incr moved
        }
    }
    if {$moved == 0} {
        error "no [join $devices ,] on $net in $block"
    }

    set resistor "rstrap_$net $net $inner $ohms"
    set cards [linsert $cards $stop $resistor]
    return [join $cards \n]
}

# Every row of the table on one block's netlist
proc straps::apply {text block} {
    variable table
    foreach {row_block net devices terminal ohms working} $table {
        if {$row_block eq $block} {
            set text [rewrite $text $block $net $devices $terminal $ohms]
        }
    }
    return $text
}

proc straps::write_copies {} {
    variable sources
    variable folder
    file mkdir $folder
    dict for {block source} $sources {
        if {![file readable $source]} {
            error "no netlist $source (make netlist first)"
        }
        set channel [open $source]
        set text [read $channel]
        close $channel
        set channel [open [file join $folder [file tail $source]] w]
        puts -nonewline $channel [apply $text $block]
        close $channel
    }
}

# RUNS

# Figures of one bench at one corner, from a signoff sim folder
proc straps::figures {out bench corner} {
    variable wanted
    return [table::figures [file join $out spec $bench $corner run.log] [dict get $wanted $bench]]
}

proc straps::format {columns} {
    variable corners
    set lines [list "KLAMP with the estimated strap resistors (schematic, signoff sim of signoff/klamp.toml and benches/straps.toml)"]
    set first [::format %-12s ""]
    set second [::format %-12s figure]
    foreach corner $corners {
        foreach label {plain straps change} {
            append first [::format " %9s" $corner]
            append second [::format " %9s" $label]
        }
    }
    lappend lines $first $second
    set names [dict keys [dict get $columns [lindex $corners 0] plain]]
    foreach name $names {
        set line [::format %-12s $name]
        foreach corner $corners {
            set plain [dict get $columns $corner plain $name]
            set strapped [dict get $columns $corner straps $name]
            append line [::format " %9.2f %9.2f %+9.2f" $plain $strapped [expr {$strapped - $plain}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc straps::main {} {
    variable folder
    variable config
    variable plain
    variable corners
    variable wanted
    write_copies
    set columns [dict create]
    foreach corner $corners {
        foreach variant {plain straps} {
            dict set columns $corner $variant [dict create]
        }
        foreach bench [dict keys $wanted] {
            set out [file join $folder runs plain $bench $corner]
            table::run_past_rows $plain $bench $corner $out --schematic
            dict set columns $corner plain [dict merge [dict get $columns $corner plain] [figures $out $bench $corner]]

            set out [file join $folder runs straps $bench $corner]
            table::run_past_rows $config $bench $corner $out
            dict set columns $corner straps [dict merge [dict get $columns $corner straps] [figures $out $bench $corner]]
        }
    }
    puts [format $columns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch straps::main message]} {
        puts stderr "straps: $message"
        exit 1
    }
}
