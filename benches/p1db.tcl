package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] compression.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

namespace eval p1db {
    variable config benches/p1db.toml
    variable folder build/p1db
    variable corner tt
    variable celsius 27
    variable figures {
        p1db_in_dbm p1db_out_dbm gain_small_db ie1_swing_ratio ie1_min_ma vce1_min_v
        vce2_min_v c2_swing_v stage1_drop_db stage2_drop_db
    }
}

# TABLE OF ONE RUN

# The curve and the figures of a run folder of the p1db bench
proc p1db::report {run} {
    variable corner
    variable figures

    set printed [table::all_figures [file join $run post.log]]
    set path [file join $run p1db_curve.dat]
    compression::read_curve $path

    set lines [list "KLAMP compression at 23 GHz, $corner (extracted core, signoff sim of benches/p1db.toml)"]
    lappend lines [::format "%9s %9s %9s" "Pin, dBm" "Pout, dBm" "gain, dB"]
    foreach line [lrange [compression::read_lines $path] 1 end] {
        lappend lines [::format "%9.2f %9.2f %9.3f" {*}[regexp -all -inline {\S+} $line]]
    }
    lappend lines ""
    foreach name $figures {
        if {![dict exists $printed $name]} {
            error "[file join $run post.log] has no figure $name"
        }
        lappend lines [::format "%-16s %9.4g" $name [dict get $printed $name]]
    }
    return [join $lines \n]
}

# The Verilog-A model's compression at the same corner: the model bench makes
# the card and compiles the model, and model.tcl drives it with its own steps
# of a 23 GHz tone, which start lower since the model compresses sooner.
proc p1db::model_report {} {
    variable folder
    variable corner
    variable celsius
    set out [file join $folder model]
    file delete -force $out
    table::run signoff/klamp.toml model $corner $out
    set run [file join $out spec model $corner]
    set result [dict create card [file join $run klamp_card.spice] osdi [file join $run klamp.osdi]]
    set figures [model::compression_run $result $run $celsius]
    file copy -force [file join $run model_p1db_curve.dat] [file join $folder model.dat]
    set lines [list "Verilog-A model at $corner, card from the model bench (signoff sim of signoff/klamp.toml)"]
    dict for {name value} $figures {
        lappend lines [::format "%-22s %9.4g" $name $value]
    }
    return [join $lines \n]
}

proc p1db::main {} {
    variable config
    variable folder
    variable corner

    file mkdir $folder
    set out [file join $folder run]
    file delete -force $out
    puts [string trim [table::run_past_rows $config p1db $corner $out]]
    set run [file join $out spec p1db $corner]
    puts ""
    puts [report $run]
    file copy -force [file join $run p1db_curve.dat] [file join $folder transistors.dat]
    puts ""
    puts "curve copied to [file join $folder transistors.dat]"
    puts ""

    # The transistors' 42-minute run comes first, so that a failed model run
    # still leaves its figures; the target fails all the same.
    puts [model_report]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch p1db::main message]} {
        puts stderr "p1db: $message"
        exit 1
    }
}
