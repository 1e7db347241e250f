package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches datasheet_plots.tcl]
source [file join $root benches touchstone.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc write_file {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A sign-off run folder: report.json over one source file, values.csv, and a
# run folder a corner with cells.spice and the logs of sparam and noise.
proc datasheet_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string trimright $text]
}

proc run_folder {name values} {
    set project [file join $::scratch $name]
    set run [file join $project build signoff klamp]
    set source [write_file [file join $project spice klamp.spice] [list "* KLAMP"]]
    set digest [lindex [exec sha256sum $source] 0]
    foreach input $datasheet::command_sources {
        file mtime [write_file [file join $project $input] [list "# $input"]] [expr {[clock seconds] - 60}]
    }
    write_file [file join $run report.json] [list \
        "{\"version\": \"1.6c\", \"name\": \"klamp\", \"verdict\": \"OPEN\"," \
        " \"inputs\": {\"benches/../spice/klamp.spice\": \"$digest\", \"build/klamp_core.gds\": \"0\"}}"]
    write_file [file join $run spec values.csv] [concat [list row,where,value,unit,netlist] $values]
    foreach {bench corner} {sparam tt sparam slow_hot sparam fast_cold noise tt noise slow_hot noise fast_cold sparam slow_hot_sample_3 sparam tt_sample_1} {
        write_file [file join $run spec $bench $corner cells.spice] [list "* The cells of bench $bench" "* klamp_core, extracted by Magic"]
    }
    return $run
}

proc rounded {values} {
    return [lmap value $values {format %.2f $value}]
}

# CASCADE

test cascade-limits {4.5 dB and 15 dB ahead of a 12 dB mixer give 5.17 dB} -body {
    format %.3f [datasheet::cascade_db 4.5 15 12]
} -result 5.169

test cascade-doubling {F1 = 2, G1 = 1 and F2 = 2 give F = 3} -body {
    format %.3f [datasheet::cascade_db [expr {10*log10(2)}] 0 [expr {10*log10(2)}]]
} -result 4.771

test cascade-order {noise figure and gain, and the two stages, are not interchangeable} -body {
    rounded [list [datasheet::cascade_db 4.5 15 12] [datasheet::cascade_db 15 4.5 12] [datasheet::cascade_db 12 15 4.5]]
} -result {5.17 15.67 12.02}

test cascade-garbled {a figure that is no number fails} -body {
    datasheet::cascade_db 4.5 fifteen 12
} -returnCodes error -result {gain is 'fifteen', not a number}

test cascade-nan {a NaN noise figure fails} -body {
    datasheet::cascade_db nan 15 12
} -returnCodes error -match glob -result {noise figure is 'nan'*}

test cascade-negative {a noise figure below 0 dB fails} -body {
    datasheet::cascade_db -0.5 15 12
} -returnCodes error -match glob -result {a noise figure below 0 dB*}

# WORST AND MARGIN

test worst-min {the least entry of a min row, in both orders} -body {
    list [datasheet::worst {{tt 18.5} {slow_hot 16.0}} min] [datasheet::worst {{slow_hot 16.0} {tt 18.5}} min]
} -result {{slow_hot 16.0} {slow_hot 16.0}}

test worst-max {the greatest entry of a max row, in both orders} -body {
    list [datasheet::worst {{tt 2.3} {slow_hot 3.2}} max] [datasheet::worst {{slow_hot 3.2} {tt 2.3}} max]
} -result {{slow_hot 3.2} {slow_hot 3.2}}

test worst-empty {a row without entries fails} -body {
    datasheet::worst {} min
} -returnCodes error -result {no entries}

test margin-sense {margins are positive inside the limit and negative outside} -body {
    rounded [list [datasheet::margin 16.16 min 15] [datasheet::margin 3.19 max 4.5] \
        [datasheet::margin 14.0 min 15] [datasheet::margin 5.0 max 4.5]]
} -result {1.16 1.31 -1.00 -0.50}

# LIMITS AND VALUES

test rows-known {rows, limits and lists of a limits file} -body {
    set rows [datasheet::read_rows [file join $cases datasheet_limits.toml]]
    list [llength $rows] [lmap row $rows {dict get $row name}] [dict get [lindex $rows 1] max] \
        [dict get [lindex $rows 1] figure] [dict get [lindex $rows 2] corners] [dict get [lindex $rows 3] stretch]
} -result {4 {s21 nf s21_mismatch p1db} 4.5 noise.nf_max_db {tt slow_hot} true}

test rows-garbled {a value that is not TOML fails} -body {
    datasheet::read_rows [file join $cases datasheet_limits_garbled.toml]
} -returnCodes error -match glob -result {*datasheet_limits_garbled.toml:5: can't read 'unit = dB'}

test rows-both-senses {a row with min and max fails} -body {
    datasheet::read_rows [write_file [file join $scratch both.toml] {{[[spec]]} {name = "s21"} {figure = "sparam.s21_min_db"} {min = 15} {max = 30}}]
} -returnCodes error -match glob -result {*row s21 needs exactly one of min and max}

test rows-missing {a missing limits file fails} -body {
    datasheet::read_rows [file join $scratch none.toml]
} -returnCodes error -match glob -result {no file *}

test values-known {entries of values.csv, each row in the order of the file} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [dict keys $values] [lmap entry [dict get $values s21] {lindex $entry 0}] \
        [datasheet::worst [dict get $values s21] min] [datasheet::worst [dict get $values nf] max] \
        [lindex [dict get $values s21_mismatch] 1 0]
} -result {{s21 nf s21_mismatch} {tt slow_hot fast_cold} {slow_hot 16.0} {slow_hot 3.2} {slow_hot sample 3}}

test values-garbled {a value that is no number fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*:3: s21 at slow_hot is 'n/a', not a number}

test values-header {a file of another layout fails} -body {
    datasheet::read_values [write_file [file join $scratch values.csv] {row,value {s21,18.5}}]
} -returnCodes error -match glob -result {*header 'row,value'*}

test values-missing {a missing values.csv fails} -body {
    datasheet::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {no file *}

# RUN FOLDERS

test netlist-known {cells.spice tells the extracted core from the schematic} -body {
    set extracted [file join $scratch netlist extracted]
    set plain [file join $scratch netlist schematic]
    write_file [file join $extracted cells.spice] {{* The cells of bench noise} {* klamp_core, extracted by Magic}}
    write_file [file join $plain cells.spice] {{* The cells of bench noise} {* klamp_core}}
    list [datasheet::netlist $extracted] [datasheet::netlist $plain]
} -result {{extracted core} schematic}

test netlist-garbled {cells.spice of another cell fails} -body {
    set folder [file join $scratch netlist other]
    write_file [file join $folder cells.spice] {{* The cells of bench noise} {* lna_input}}
    datasheet::netlist $folder
} -returnCodes error -match glob -result {*can't tell the netlist from '\* lna_input'}

test run-name {report.json names the run, and its sources are compared, build/ left out} -body {
    set run [run_folder named {}]
    set before [datasheet::run_name $run]
    write_file [file join [file dirname [file dirname [file dirname $run]]] spice klamp.spice] [list "* KLAMP, changed"]
    list $before [lindex [datasheet::run_name $run] 3]
} -result {{{signoff run signoff/klamp.toml} 1.6c OPEN {}} spice/klamp.spice}

test run-name-command-source {a source that only a command bench reads counts as changed once it is newer than the run} -body {
    set run [run_folder command {}]
    file mtime [file join [file dirname [file dirname [file dirname $run]]] model model.tcl] [expr {[clock seconds] + 60}]
    lindex [datasheet::run_name $run] 3
} -result model/model.tcl

test run-failed {a run that ended in FAIL gives no datasheet tables} -body {
    set run [run_folder failed {}]
    set path [file join $run report.json]
    write_file $path [list [string map {OPEN FAIL} [datasheet_read $path]]]
    set datasheet::run $run
    datasheet::main
} -cleanup {
    set datasheet::run build/signoff/klamp
} -returnCodes error -match glob -result {*ended in FAIL*}

test row-table-binding-missing {a binding row without a figure in the run fails} -body {
    set run [run_folder binding {s21,tt,18.5,dB,configured}]
    set rows [list {name nf figure noise.nf_max_db max 4.5 unit dB}]
    datasheet::row_table $run $rows [datasheet::read_values [file join $run spec values.csv]]
} -returnCodes error -result {binding row nf has no figure in the run}

test row-table-open-row {a binding row without a figure is shown as not built only when the pending list keeps it open} -body {
    set run [run_folder open_row {s21,tt,18.5,dB,configured}]
    set rows [list {name reference_startup figure startup.ic_least_ma min 1 unit mA}]
    set values [datasheet::read_values [file join $run spec values.csv]]
    list [string match "*not built*open in signoff/pending*" [datasheet::row_table $run $rows $values {reference_startup}]] \
        [catch {datasheet::row_table $run $rows $values {nf}}]
} -result {1 1}

test run-not-signoff {a folder of signoff sim, without report.json, fails} -body {
    set run [run_folder simulated {}]
    file delete [file join $run report.json]
    datasheet::run_name $run
} -returnCodes error -match glob -result {*not a run of signoff run}

test row-table {tt, worst, where, margin and source of each row, and the rows not run} -body {
    set run [run_folder table {s21,tt,18.5,dB,configured s21,slow_hot,16.0,dB,configured nf,slow_hot,3.2,dB,configured nf,tt,2.3,dB,configured}]
    set rows [datasheet::read_rows [file join $cases datasheet_limits.toml]]
    set rows [lrange $rows 0 1]
    lappend rows {name p1db figure p1db.p1db_in_dbm min -20 unit dBm stretch true}
    set text [datasheet::row_table $run $rows [datasheet::read_values [file join $run spec values.csv]]]
    lrange [split $text \n] 11 end
} -result {{   * - S21, least across 22 to 24 GHz (s21)} {     - at least 15 dB} {     - 18.50 dB} {     - 16.00 dB} {     - slow_hot} {     - 1.00 dB} {     - extracted core} {   * - nf} {     - at most 4.5 dB} {     - 2.30 dB} {     - 3.20 dB} {     - slow_hot} {     - 1.30 dB} {     - extracted core} {   * - p1db, stretch} {     - at least -20 dBm} {     - not in this run} {     -} {     -} {     -} {     - see below}}

test cascade-table {each corner's S21 and NF at 23 GHz, then the limits} -body {
    set run [run_folder cascade {}]
    foreach corner {tt slow_cold slow_hot fast_cold fast_hot} gain {18.9 19.4 16.6 21.4 18.5} noise {2.25 1.94 3.14 1.47 2.49} {
        write_file [file join $run spec sparam $corner run.log] [list "s21_23_db = $gain"]
        write_file [file join $run spec noise $corner run.log] [list "nf_23_db = $noise"]
    }
    set lines [split [datasheet::cascade_table $run] \n]
    list [regexp -all -inline {\S+} [lindex $lines 5]] [regexp -all -inline {\S+} [lindex $lines 8]]
} -result {{slow_hot 16.60 3.14 3.78} {at the limits 15.00 4.50 5.17}}

test cascade-table-missing {a corner without its noise log fails} -body {
    set run [run_folder cascade_missing {}]
    write_file [file join $run spec sparam tt run.log] [list "s21_23_db = 18.9"]
    datasheet::cascade_table $run
} -returnCodes error -match glob -result {no log *noise*tt*run.log}

# COLUMN FILES

test columns-known {a wrdata file read by its names} -body {
    set columns [datasheet::read_columns [file join $cases touchstone_wide.dat] {frequency s21_wide s11_wide s22_wide k mu}]
    list [dict get $columns frequency] [dict get $columns s21_wide]
} -result {{1000000000.0 2000000000.0 3000000000.0} {-6.0206 0.0 0.0}}

test columns-header {a header of other names fails} -body {
    datasheet::read_columns [file join $cases touchstone_wide.dat] {frequency nf}
} -returnCodes error -match glob -result {*header 'frequency s21_wide s11_wide s22_wide k mu' where 'frequency nf' was expected}

test columns-falling {a scale that does not rise fails} -body {
    datasheet::read_columns [write_file [file join $scratch falling.dat] {{frequency nf} {2e10 2.2} {1e10 2.3}}] {frequency nf}
} -returnCodes error -match glob -result {*:3: frequency 10000000000.0 does not follow 20000000000.0}

test columns-garbled {a field that is no number fails} -body {
    datasheet::read_columns [write_file [file join $scratch garbled.dat] {{frequency nf} {1e10 2.2} {2e10 -nan}}] {frequency nf}
} -returnCodes error -match glob -result {*:3: nf is '-nan', not a number}

test columns-span {a sweep that stops short fails} -body {
    set path [file join $cases touchstone_wide.dat]
    datasheet::check_span $path [datasheet::read_columns $path {frequency s21_wide s11_wide s22_wide k mu}] 1e9 60e9
} -returnCodes error -match glob -result {*runs from 1000000000.0 to 3000000000.0, not from 1e9 to 60e9}

# POWER SWEEP DATA

test powersweep-data {the sweep's rows come back from its data file, iref rising} -body {
    set rows {}
    foreach scale {0.6 1.0} {
        lappend rows $scale [dict create s21_min_db [expr {10 + 6*$scale}] s21_23_db [expr {11 + 6*$scale}] \
            nf_max_db [expr {3 - $scale}] power_mw [expr {26*$scale}]]
    }
    set path [file join $scratch powersweep.dat]
    powersweep::write_data $rows $path
    set columns [datasheet::read_columns $path {scale iref_ma s21_min_db s21_23_db nf_max_db power_mw}]
    lmap name {iref_ma s21_min_db nf_max_db power_mw} {rounded [dict get $columns $name]}
} -result {{0.39 0.66} {13.60 16.00} {2.40 2.00} {15.60 26.00}}

# COMPRESSION

test compression-known {pin, pout and gain of a compression file} -body {
    set columns [plots::read_compression [file join $cases compression_known.dat]]
    list [dict get $columns pin_dbm] [dict get $columns gain_db]
} -result {{-30.0 -20.0 -10.0} {19.0 18.8 14.0}}

test compression-swapped {pout and gain in each other's place fail} -body {
    plots::read_compression [file join $cases datasheet_compression_swapped.dat]
} -returnCodes error -match glob -result {*at -30.0 dBm the gain is -11.0 dB, but pout - pin is 49.000 dB}

test compression-missing {a missing compression file fails the plot} -body {
    plots::compression [file join $scratch nop1db] [file join $scratch compression.png]
} -returnCodes error -match glob -result {no file *nop1db/transistors.dat}

# TOUCHSTONE

test touchstone-known {S21 of a Touchstone row in dB} -body {
    lassign [touchstone::read [file join $cases touchstone_known.s2p]] comments rows
    list [llength $comments] [llength $rows] [rounded [lmap row $rows {touchstone::s21_db $row}]]
} -result {1 3 {-6.02 0.00 0.00}}

test touchstone-compare {the file agrees with the deck's own S21, S11 and S22} -body {
    set path [file join $cases touchstone_known.s2p]
    lassign [touchstone::read $path] comments rows
    touchstone::compare $path $rows [file join $cases touchstone_wide.dat]
} -result {}

test touchstone-compare-other {S21 unlike the deck's fails} -body {
    set path [file join $cases touchstone_known.s2p]
    lassign [touchstone::read $path] comments rows
    lset rows 0 3 1.0
    lset rows 0 4 0.0
    touchstone::compare $path $rows [file join $cases touchstone_wide.dat]
} -returnCodes error -match glob -result {*gives S21 0.000 dB at 1000000000.0 Hz*-6.021 dB}

test touchstone-compare-swapped {S11 and S22 swapped in the file fail} -body {
    set path [file join $cases touchstone_known.s2p]
    lassign [touchstone::read $path] comments rows
    set rows [lmap row $rows {list {*}[lrange $row 0 0] {*}[lrange $row 7 8] {*}[lrange $row 3 6] {*}[lrange $row 1 2]}]
    touchstone::compare $path $rows [file join $cases touchstone_wide.dat]
} -returnCodes error -match glob -result {*gives S11 -13.979 dB at 1000000000.0 Hz*-20.000 dB}

test touchstone-count {a file with another number of frequencies fails the check} -body {
    touchstone::check [file join $cases touchstone_known.s2p]
} -returnCodes error -match glob -result {*holds 3 frequencies, not 237}

test touchstone-garbled {a row of eight fields fails} -body {
    touchstone::read [file join $cases touchstone_garbled.s2p]
} -returnCodes error -match glob -result {*:2: 8 fields, not 9}

test touchstone-format {magnitude and angle in place of RI fail} -body {
    touchstone::read [file join $cases touchstone_ma.s2p]
} -returnCodes error -match glob -result {*option line '# Hz S MA R 50'*}

test touchstone-missing {a missing file fails} -body {
    touchstone::check [file join $scratch klamp_tt.s2p]
} -returnCodes error -match glob -result {no file *}

cleanupTests
file delete -force $scratch
