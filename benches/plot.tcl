package require Tcl 8.6

# Writes doc/klamp_tt.png from the sparam and noise benches at tt. The PNG is
# committed with this script as its generator; it needs gnuplot.

source [file join [file dirname [info script]] table.tcl]

proc data_file {bench name} {
    set log [table::simulate $bench]
    set path [file join [file dirname $log] $name]
    if {![file readable $path] || [file size $path] == 0} {
        error "the $bench bench wrote no $name"
    }
    return $path
}

set wide [data_file sparam sparam_wide.dat]
set band [data_file noise noise_band.dat]
set output doc/klamp_tt.png

set script [string map [list @WIDE@ $wide @BAND@ $band @OUT@ $output] {
set terminal pngcairo size 900,380 font "sans,9"
set output "@OUT@"
set multiplot layout 1,2 title "KLAMP at tt, extracted core (signoff sim sparam and noise, make plots)"
set grid
set xlabel "frequency (GHz)"
set ylabel "dB"
set y2label "Rollett K"
set y2tics
set yrange [-30:30]
set y2range [0:6]
set key bottom right
set object 1 rect from 22,-30 to 24,30 fillcolor rgb "#eeeeee" fillstyle solid noborder behind
plot "@WIDE@" skip 1 using ($1/1e9):2 with lines lw 2 title "S21", \
     "" skip 1 using ($1/1e9):3 with lines title "S11", \
     "" skip 1 using ($1/1e9):4 with lines title "S22", \
     "" skip 1 using ($1/1e9):5 axes x1y2 with lines dt 2 title "K, Q = 15 at 23 GHz"
unset object 1
unset y2label
unset y2tics
set yrange [0:4.5]
set ylabel "noise figure (dB)"
set key top left
plot "@BAND@" skip 1 using ($1/1e9):2 with lines lw 2 title "NF, 50 ohm source at 290 K"
unset multiplot
}]

set channel [open "| gnuplot" w]
puts $channel $script
if {[catch {close $channel} message]} {
    puts stderr "plot: gnuplot failed: $message"
    exit 1
}
puts "wrote $output"
