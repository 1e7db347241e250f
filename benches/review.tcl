package require Tcl 8.6

# Comparison runs for the design review, outside CI. Each variant is made in a
# copy of the project under build/review, never in the product files.

source [file join [file dirname [info script]] table.tcl]

proc copy_project {name} {
    set target [file join build review $name]
    file delete -force $target
    file mkdir $target
    foreach path [split [exec git ls-files] \n] {
        file mkdir [file join $target [file dirname $path]]
        file copy $path [file join $target $path]
    }
    return $target
}

# RB1 WITHOUT ITS NOISE
# RB1 becomes an ideal noiseless resistor of the same value, so the bias point
# holds and only the noise that the feed adds goes.
proc rb1_noiseless {} {
    set folder [copy_project rb1_noiseless]
    exec make -C $folder netlist 2>@1
    set netlist [file join $folder build lna_bias.spice]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regsub -line {^XRB1 t1 lb_in vss rppd w=1u l=8.24u .*$} $text {RRB1 t1 lb_in 2200 noisy=0} text]} {
        error "no XRB1 of 2.2 kohm in $netlist"
    }
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    return [table::figures [table::simulate noise tt $folder --schematic] {nf_22_db nf_23_db nf_24_db}]
}

set names {nf_22_db nf_23_db nf_24_db}
# The variant lives in the leaf netlists, so both runs are of the schematic.
set with [table::figures [table::simulate noise tt . --schematic] $names]
set without [rb1_noiseless]
puts "NOISE FIGURE AT TT, RB1 AS DRAWN AND NOISELESS (schematic)"
foreach name $names {
    puts [format "%-10s %6.3f dB %6.3f dB  difference %5.3f dB" $name [dict get $with $name] [dict get $without $name] \
        [expr {[dict get $with $name] - [dict get $without $name]}]]
}

set zin [table::figures [table::simulate zin tt . --schematic] {zin_re_ohm zin_im_ohm zin_bare_re_ohm zin_bare_im_ohm}]
puts "STAGE 1 INPUT IMPEDANCE AT 23 GHZ, TT (schematic)"
puts [format "with its load     %6.1f %+6.1fj ohm" [dict get $zin zin_re_ohm] [dict get $zin zin_im_ohm]]
puts [format "collector on AC ground %6.1f %+6.1fj ohm" [dict get $zin zin_bare_re_ohm] [dict get $zin zin_bare_im_ohm]]

set hot [table::figures [table::simulate sparam slow_hot] {s21_22_db s21_23_db s21_24_db s11_max_db k_min}]
puts "SPARAM AT SLOW_HOT (extracted core)"
dict for {name value} $hot {
    puts [format "%-12s %8.3f" $name $value]
}
