package require Tcl 8.6

# Writes the datasheet's PNGs into doc/ from a sign-off run, the power sweep
# and the compression runs. The PNGs are committed with this script as their
# generator; it needs gnuplot.

source [file join [file dirname [info script]] datasheet.tcl]
source [file join [file dirname [info script]] powersweep.tcl]

namespace eval plots {
    variable options {-run build/signoff/klamp -powersweep build/powersweep -compression build/p1db -out doc}
    variable wide_names {frequency s21_wide s11_wide s22_wide k mu}
    variable colours {tt "#7b2cbf" slow_cold "#0077b6" slow_hot "#d62828" fast_cold "#2a9d8f" fast_hot "#f4a261"}
    variable terminal "set terminal pngcairo size 900,360 font \"sans,9\"\nset termoption noenhanced"
}

# GNUPLOT

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set channel [open "| gnuplot 2>@1" r+]
    puts $channel $script
    flush $channel
    chan close $channel write
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "gnuplot failed: $message"
    }
    if {[regexp -nocase {error|warning} $output]} {
        error "gnuplot: [string trim $output]"
    }
}

proc plots::written {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path ([expr {[file size $path]/1024}] kB)"
}

# INPUT FILES

# A data file of one bench at one corner of the run, checked before plotting.
# Returns the path and the netlist that the run simulated.
proc plots::bench_file {run bench corner name names first last} {
    set folder [file join $run spec $bench $corner]
    set path [file join $folder $name]
    datasheet::check_span $path [datasheet::read_columns $path $names] $first $last
    return [list $path [datasheet::netlist $folder]]
}

# Every file of one plot must come from the same netlist.
proc plots::one_netlist {files} {
    set netlists [lsort -unique [lmap {path netlist} $files {set netlist}]]
    if {[llength $netlists] != 1} {
        error "the curves come from different netlists: [join $netlists {, }]"
    }
    return [lindex $netlists 0]
}

proc plots::run_title {run} {
    variable titles
    if {![info exists titles($run)]} {
        lassign [datasheet::run_name $run] name version verdict changed
        if {[llength $changed] > 0} {
            puts "note: sources changed since the run: [join $changed {, }]"
        }
        set titles($run) $name
    }
    return $titles($run)
}

# S-PARAMETERS

proc plots::sparameters {run output} {
    variable wide_names
    variable colours
    variable terminal
    set corners {tt slow_hot fast_cold}
    set files {}
    foreach corner $corners {
        lappend files {*}[bench_file $run sparam $corner sparam_wide.dat $wide_names 1e9 60e9]
    }
    set title "KLAMP S-parameters, [run_title $run], [one_netlist $files]"

    set script "$terminal\nset output \"$output\"\n"
    append script "set multiplot layout 1,3 title \"$title\"\n"
    append script {
set grid
set xlabel "frequency (GHz)"
set xrange [0:60]
set key bottom right
set object 1 rect from 22, graph 0 to 24, graph 1 fillcolor rgb "#dddddd" fillstyle solid noborder behind
}
    foreach {column label low high limit} {2 "S21 (dB)" -40 30 15 3 "S11 (dB)" -40 0 -8 4 "S22 (dB)" -30 0 ""} {
        append script "set ylabel \"$label\"\nset yrange \[$low:$high\]\n"
        set curves {}
        foreach {path netlist} $files corner $corners {
            lappend curves "\"$path\" skip 1 using (\$1/1e9):$column with lines lw 2 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
        }
        if {$limit ne ""} {
            append script "set arrow 1 from 22,$limit to 24,$limit nohead lw 4 lc rgb \"black\" front\n"
            lappend curves "NaN with lines lw 4 lc rgb \"black\" title \"limit, 22 to 24 GHz\""
        } else {
            append script "unset arrow 1\n"
        }
        append script "plot [join $curves {, }]\n"
    }
    append script "unset multiplot\n"
    gnuplot $script
    written $output
}

# NOISE FIGURE

proc plots::noise {run output} {
    variable colours
    set corners {tt slow_cold slow_hot fast_cold fast_hot}
    set files {}
    foreach corner $corners {
        lappend files {*}[bench_file $run noise $corner noise_band.dat {frequency nf} 22e9 24e9]
    }
    set title "KLAMP noise figure, [run_title $run], [one_netlist $files]"

    set script "set terminal pngcairo size 640,360 font \"sans,9\"\nset termoption noenhanced\nset output \"$output\"\n"
    append script "set title \"$title\"\n"
    append script {
set grid
set xlabel "frequency (GHz)"
set ylabel "noise figure, 50 ohm source at 290 K (dB)"
set xrange [22:24]
set yrange [0:5]
set key bottom right
set arrow 1 from 22,4.5 to 24,4.5 nohead lw 3 lc rgb "black"
set label 1 "limit 4.5 dB" at 22.05,4.7
}
    set curves {}
    foreach {path netlist} $files corner $corners {
        lappend curves "\"$path\" skip 1 using (\$1/1e9):2 with lines lw 2 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $script
    written $output
}

# STABILITY

proc plots::stability {run output} {
    variable wide_names
    variable colours
    variable terminal
    set corners {tt slow_cold}
    set files {}
    set curves_k {}
    set curves_mu {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lassign [bench_file $run sparam $corner sparam_wide.dat $wide_names 1e9 60e9] wide netlist
        lappend files $wide $netlist
        lassign [bench_file $run sparam $corner stability_q50.dat {frequency k mu} 1e9 60e9] low_loss netlist
        lappend files $low_loss $netlist
        foreach {path column dash q} [list $wide 5 1 15 $low_loss 2 2 50] {
            lappend curves_k "\"$path\" skip 1 using (\$1/1e9):$column with lines lw 2 dt $dash lc rgb \"$colour\" title \"$corner, Q = $q\""
        }
        foreach {path column dash q} [list $wide 6 1 15 $low_loss 3 2 50] {
            lappend curves_mu "\"$path\" skip 1 using (\$1/1e9):$column with lines lw 2 dt $dash lc rgb \"$colour\" title \"$corner, Q = $q\""
        }
    }
    set title "KLAMP stability, inductor Q at 23 GHz, [run_title $run], [one_netlist $files]"

    set script "$terminal\nset output \"$output\"\n"
    append script "set multiplot layout 1,2 title \"$title\"\n"
    append script {
set grid
set xlabel "frequency (GHz)"
set xrange [0:60]
set key top right
set arrow 1 from 0,1 to 60,1 nohead lw 3 lc rgb "black"
set ylabel "Rollett K"
set yrange [0:4]
}
    append script "plot [join $curves_k {, }]\n"
    append script "set ylabel \"mu\"\nset yrange \[0.9:3\]\n"
    append script "plot [join $curves_mu {, }]\n"
    append script "unset multiplot\n"
    gnuplot $script
    written $output
}

# POWER SWEEP

# The corner of each figure is the one that make powersweep ran its bench at.
proc plots::power_sweep {folder output} {
    variable terminal
    set path [file join $folder powersweep.dat]
    set names {scale iref_ma s21_min_db s21_23_db nf_max_db power_mw}
    set columns [datasheet::read_columns $path $names]
    if {[llength [dict get $columns scale]] < 3} {
        error "$path holds fewer than three scales"
    }
    set corner [dict create]
    set netlists {}
    foreach {bench name figures} $powersweep::runs {
        dict set corner $bench $name
        set run [file join $folder $bench spec $bench ${name}_iref_scale_1.0]
        lappend netlists $run [datasheet::netlist $run]
    }
    set title "KLAMP against iref, make powersweep (signoff sim --at iref_scale), [one_netlist $netlists]"

    set script "$terminal\nset output \"$output\"\n"
    append script "set multiplot layout 1,2 title \"$title\"\n"
    append script {
set grid
set xlabel "iref (mA)"
set key bottom right
set arrow 1 from graph 0, first 15 to graph 1, first 15 nohead lw 3 lc rgb "black"
set ylabel "S21 (dB)"
}
    set sparam [dict get $corner sparam]
    append script "plot \"$path\" skip 1 using 2:3 with linespoints lw 2 pt 7 title \"least, 22 to 24 GHz, $sparam\", \
\"\" skip 1 using 2:4 with linespoints lw 2 pt 5 title \"23 GHz, $sparam\", \
NaN with lines lw 3 lc rgb \"black\" title \"limit\"\n"
    append script {
unset arrow 1
set ylabel "noise figure, greatest in 22 to 24 GHz (dB)"
set y2label "power (mW)"
set ytics nomirror
set y2tics
set key top right
}
    append script "plot \"$path\" skip 1 using 2:5 with linespoints lw 2 pt 7 title \"noise figure, [dict get $corner noise]\", \
\"\" skip 1 using 2:6 axes x1y2 with linespoints lw 2 pt 5 dt 2 title \"power, [dict get $corner startup]\"\n"
    append script "unset multiplot\n"
    gnuplot $script
    written $output
}

# COMPRESSION

# The compression runs write pin_dbm, pout_dbm and gain_db. The gain must be
# the difference of the other two, so that columns out of place show.
proc plots::read_compression {path} {
    set columns [datasheet::read_columns $path {pin_dbm pout_dbm gain_db}]
    foreach pin [dict get $columns pin_dbm] pout [dict get $columns pout_dbm] gain [dict get $columns gain_db] {
        if {abs($pout - $pin - $gain) > 0.01} {
            error "$path: at $pin dBm the gain is $gain dB, but pout - pin is [::format %.3f [expr {$pout - $pin}]] dB"
        }
    }
    return $columns
}

proc plots::compression {folder output} {
    variable terminal
    set transistors [file join $folder transistors.dat]
    set model [file join $folder model.dat]
    read_compression $transistors
    read_compression $model
    set title "KLAMP compression at 23 GHz, tt, make p1db: transistors (extracted core) and the Verilog-A model"

    set script "$terminal\nset output \"$output\"\n"
    append script "set multiplot layout 1,2 title \"$title\"\n"
    append script {
set grid
set xlabel "input power (dBm)"
set arrow 1 from -20, graph 0 to -20, graph 1 nohead lw 2 dt 3 lc rgb "black"
}
    foreach {column label key} {2 "output power (dBm)" "top left" 3 "gain (dB)" "bottom left"} {
        append script "set ylabel \"$label\"\nset key $key\n"
        append script "plot \"$transistors\" skip 1 using 1:$column with lines lw 2 lc rgb \"#7b2cbf\" title \"transistors\", \
\"$model\" skip 1 using 1:$column with lines lw 2 dt 2 lc rgb \"#2a9d8f\" title \"model\", \
NaN with lines lw 2 dt 3 lc rgb \"black\" title \"p1db row, -20 dBm input\"\n"
    }
    append script "unset multiplot\n"
    gnuplot $script
    written $output
}

# ALL PLOTS

# Each plot is tried, so that one missing input does not hide the others, and
# any failure fails the whole.
proc plots::main {arguments} {
    variable options
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: [join [dict keys $options]]"
    }
    set settings $options
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key, not one of [join [dict keys $options]]"
        }
        dict set settings $key $value
    }
    set out [dict get $settings -out]
    set run [dict get $settings -run]

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set failures {}
    foreach {name command} [list \
            sparameters [list sparameters $run [file join $out klamp_sparameters.png]] \
            noise [list noise $run [file join $out klamp_noise.png]] \
            stability [list stability $run [file join $out klamp_stability.png]] \
            powersweep [list power_sweep [dict get $settings -powersweep] [file join $out klamp_powersweep.png]] \
            compression [list compression [dict get $settings -compression] [file join $out klamp_compression.png]]] {
        if {[catch $command message]} {
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "datasheet_plots: [string map [list \n "\ndatasheet_plots: "] $message]"
        exit 1
    }
}
