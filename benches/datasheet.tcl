package require Tcl 8.6
package require json

source [file join [file dirname [info script]] table.tcl]

namespace eval datasheet {
    variable run build/signoff/klamp
    variable configs {signoff/klamp.limits.toml signoff/klamp.toml}
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable mixer_nf_db 12.0
    variable command_sources {model/model.tcl model/klamp.va benches/compression.tcl}
}

# NUMBERS

proc datasheet::number {word what} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$what is '$word', not a number"
    }
    return [expr {double($word)}]
}

# CASCADE

# Friis for two stages, F = F1 + (F2 - 1)/G1, in dB throughout. The gain is
# that of KLAMP, so the arguments run in signal order.
proc datasheet::cascade_db {nf_db gain_db next_nf_db} {
    set f1 [expr {10.0**([number $nf_db "noise figure"]/10.0)}]
    set g1 [expr {10.0**([number $gain_db gain]/10.0)}]
    set f2 [expr {10.0**([number $next_nf_db "noise figure of the next stage"]/10.0)}]
    if {$f1 < 1.0 || $f2 < 1.0} {
        error "a noise figure below 0 dB ($nf_db, $next_nf_db)"
    }
    return [expr {10.0*log10($f1 + ($f2 - 1.0)/$g1)}]
}

# COLUMN FILES

# Reads a file of one header line and rows of numbers, as ngspice's wrdata
# writes with wr_singlescale and wr_vecnames. The header must name exactly the
# columns expected, and the first column must rise. Returns a dict of lists.
proc datasheet::read_columns {path names} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set columns [dict create]
    set count 0
    foreach line $lines {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$header eq ""} {
            if {[lindex $words 0] eq "#"} {
                set words [lrange $words 1 end]
            }
            if {$words ne $names} {
                error "$path:$count: header '[join $words]' where '[join $names]' was expected"
            }
            set header $words
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "$path:$count: [llength $words] fields where the header has [llength $names]"
        }
        foreach name $names word $words {
            dict lappend columns $name [number $word "$path:$count: $name"]
        }
        set first [dict get $columns [lindex $names 0]]
        if {[llength $first] > 1 && [lindex $first end] <= [lindex $first end-1]} {
            error "$path:$count: [lindex $names 0] [lindex $first end] does not follow [lindex $first end-1]"
        }
    }
    if {$header eq ""} {
        error "$path is empty"
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path holds fewer than two rows"
    }
    return $columns
}

# The first column must run from first to last.
proc datasheet::check_span {path columns first last} {
    set scale [lindex [dict values $columns] 0]
    set low [lindex $scale 0]
    set high [lindex $scale end]
    if {abs($low - $first) > 1e-6*abs($first) || abs($high - $last) > 1e-6*abs($last)} {
        error "$path runs from $low to $high, not from $first to $last"
    }
}

# LIMITS

# Reads the [[spec]] rows of a signoff configuration. Every line must be a
# comment, a table header or a one-line key = value, else the file is refused.
proc datasheet::read_rows {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set value_pattern {("[^"]*"|\[[^\]]*\]|\{[^\}]*\}|[-+0-9.eE]+|true|false)}
    set rows {}
    set section {}
    set row {}
    set count 0
    foreach line $lines {
        incr count
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?\s*(#.*)?$} $line -> name]} {
            if {$section eq "spec"} {
                lappend rows $row
            }
            set section $name
            set row {}
            continue
        }
        if {![regexp "^\\s*(\\w+)\\s*=\\s*$value_pattern\\s*(#.*)?\$" $line -> key value]} {
            error "$path:$count: can't read '$line'"
        }
        if {$section ne "spec"} {
            continue
        }
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        } elseif {[string index $value 0] eq "\["} {
            set value [regexp -all -inline {[^\s,\[\]"]+} $value]
        }
        dict set row $key $value
    }
    if {$section eq "spec"} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] row without a name or a figure"
        }
        if {[dict exists $row min] == [dict exists $row max]} {
            error "$path: row [dict get $row name] needs exactly one of min and max"
        }
    }
    return $rows
}

# VALUES OF THE RUN

# Reads spec/values.csv of a signoff run: row, where, value, unit, netlist.
proc datasheet::read_values {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: header '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set values [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "$path:$count: can't read '$line'"
        }
        lassign $fields row where value unit netlist
        if {$netlist ni {configured schematic}} {
            error "$path:$count: netlist '$netlist'"
        }
        dict lappend values $row [list $where [number $value "$path:$count: $row at $where"] $unit $netlist]
    }
    return $values
}

# The worst of a row's entries against its limit, as {where value}.
proc datasheet::worst {entries sense} {
    if {$sense ni {min max}} {
        error "no limit '$sense'"
    }
    if {[llength $entries] == 0} {
        error "no entries"
    }
    set chosen [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [lindex $entry 1]
        if {($sense eq "min" && $value < [lindex $chosen 1]) || ($sense eq "max" && $value > [lindex $chosen 1])} {
            set chosen $entry
        }
    }
    return [lrange $chosen 0 1]
}

# Distance to the limit, positive where the figure holds it.
proc datasheet::margin {value sense limit} {
    if {$sense eq "min"} {
        return [expr {$value - $limit}]
    }
    return [expr {$limit - $value}]
}

# SOURCE OF A FIGURE

# signoff writes the cells of each run into cells.spice, whose second line
# says whether klamp_core was extracted.
proc datasheet::netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    gets $channel
    gets $channel line
    close $channel
    switch -regexp -- $line {
        {^\* klamp_core, extracted by Magic$} { return "extracted core" }
        {^\* klamp_core$} { return schematic }
    }
    error "$path: can't tell the netlist from '$line'"
}

# The run folder of a row's entry: "slow_hot sample 3" is slow_hot_sample_3.
proc datasheet::entry_folder {run figure where} {
    set bench [lindex [split $figure .] 0]
    return [file join $run spec $bench [string map {" " _} $where]]
}

# NAME OF THE RUN

# A run of signoff run leaves report.json, which a run of signoff sim does
# not. The sources among its inputs are compared with this working tree. The
# files in build/ are left out, because xschem writes the clone's path into
# each netlist and Magic a time into the GDS.
proc datasheet::run_name {run} {
    set path [file join $run report.json]
    if {![file readable $path]} {
        error "$run holds no report.json, so it is not a run of signoff run"
    }
    set channel [open $path]
    set report [json::json2dict [read $channel]]
    close $channel
    foreach key {name version verdict inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    set root [file dirname [file dirname [file dirname $run]]]
    set changed {}
    dict for {input digest} [dict get $report inputs] {
        set parts {}
        foreach part [file split $input] {
            if {$part eq ".."} {
                set parts [lrange $parts 0 end-1]
            } elseif {$part ne "."} {
                lappend parts $part
            }
        }
        set input [file join {*}$parts]
        if {[lindex [file split $input] 0] eq "build"} {
            continue
        }
        set file [file join $root $input]
        if {![file readable $file] || [lindex [exec sha256sum $file] 0] ne $digest} {
            lappend changed $input
        }
    }
    # Sources that a command bench reads without signoff knowing
    variable command_sources
    set stamp [file mtime $path]
    foreach input $command_sources {
        set file [file join $root $input]
        if {![file readable $file] || [file mtime $file] > $stamp} {
            lappend changed $input
        }
    }
    set name "signoff run signoff/[dict get $report name].toml"
    return [list $name [dict get $report version] [dict get $report verdict] $changed]
}

# FORMATS

proc datasheet::format_value {value unit} {
    switch -- $unit {
        dB { return [::format "%.2f dB" $value] }
        V { return [::format "%.3f V" $value] }
        mW - us { return [::format "%.1f %s" $value $unit] }
        dBm { return [::format "%.1f dBm" $value] }
        "" { return [::format %.4g $value] }
    }
    return [::format "%.4g %s" $value $unit]
}

proc datasheet::format_limit {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set words [expr {[dict exists $row min] ? "at least" : "at most"}]
    set limit [dict get $row [expr {[dict exists $row min] ? "min" : "max"}]]
    if {$unit eq "" && $limit == 1 && [dict exists $row min]} {
        set words above
    }
    return [string trim "$words $limit $unit"]
}

# ROW TABLE

# One list-table row a [[spec]] row: its figure at tt, its worst entry with
# where it was found, the margin to the limit and the netlist it came from.
proc datasheet::row_table {run rows values {open {}}} {
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 40 12 10 10 14 10 14" ""
    lappend lines "   * - Row" "     - Limit" "     - tt" "     - Worst" "     - Where" "     - Margin" "     - From"
    foreach row $rows {
        set name [dict get $row name]
        set label $name
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append label ", stretch"
        }
        if {[dict exists $row about]} {
            set label "[dict get $row about] ($label)"
        }
        set cells [list $label [format_limit $row]]
        if {![dict exists $values $name]} {
            if {$name in $open} {
                lappend cells "not built" "" "" "" "open in signoff/pending"
            } elseif {![dict exists $row stretch] || [dict get $row stretch] ne "true"} {
                error "binding row $name has no figure in the run"
            } else {
                lappend cells "not in this run" "" "" "" "see below"
            }
        } else {
            set sense [expr {[dict exists $row min] ? "min" : "max"}]
            set limit [dict get $row $sense]
            set entries [dict get $values $name]
            set unit [lindex $entries 0 2]
            set typical ""
            foreach entry $entries {
                if {[lindex $entry 0] eq "tt"} {
                    set typical [format_value [lindex $entry 1] $unit]
                }
            }
            lassign [worst $entries $sense] where value
            set from [netlist [entry_folder $run [dict get $row figure] $where]]
            if {[string match model.* [dict get $row figure]]} {
                set from "model against the $from"
            }
            lappend cells $typical [format_value $value $unit] $where
            lappend cells [format_value [margin $value $sense $limit] $unit] $from
        }
        set first 1
        foreach cell $cells {
            lappend lines [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    return [join $lines \n]
}

# CASCADE TABLE

proc datasheet::cascade_table {run} {
    variable corners
    variable mixer_nf_db
    set layout "%-18s %-16s %-16s %s"
    set rule [::format $layout [string repeat = 18] [string repeat = 16] [string repeat = 16] [string repeat = 16]]
    set lines [list $rule [::format $layout corner "S21 (dB)" "NF (dB)" "cascade NF (dB)"] $rule]
    set layout "%-18s %-16.2f %-16.2f %.2f"
    foreach corner $corners {
        set gain [dict get [table::figures [file join $run spec sparam $corner run.log] s21_23_db] s21_23_db]
        set noise [dict get [table::figures [file join $run spec noise $corner run.log] nf_23_db] nf_23_db]
        lappend lines [::format $layout $corner $gain $noise [cascade_db $noise $gain $mixer_nf_db]]
    }
    lappend lines [::format $layout "at the limits" 15 4.5 [cascade_db 4.5 15 $mixer_nf_db]] $rule
    return [join $lines \n]
}

proc datasheet::main {} {
    variable run
    variable configs
    lassign [run_name $run] name version verdict changed
    if {$verdict ni {PASS OPEN}} {
        error "the run in $run ended in $verdict, so its figures are not a datasheet's"
    }
    puts "Run: $name (signoff $version, verdict $verdict), folder $run"
    if {[llength $changed] > 0} {
        puts "Sources changed since the run: [join $changed {, }]"
    }
    set rows {}
    foreach config $configs {
        lappend rows {*}[read_rows $config]
    }
    set values [read_values [file join $run spec values.csv]]
    puts ""
    puts [row_table $run $rows $values [table::open_rows signoff/pending]]
    puts ""
    puts [cascade_table $run]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch datasheet::main message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
