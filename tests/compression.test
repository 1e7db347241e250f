package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches compression.tcl]
source $script

# SCRATCH AREA

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compression-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

set pi [expr {acos(-1)}]
set frequency 23e9
set period [expr {1 / $frequency}]
set omega [expr {2 * $pi * $frequency}]

proc near {expected actual tolerance} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}]
}

# Runs the script and returns its exit status, stdout and stderr
proc run {args} {
    set out [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $errors}]
    set texts {}
    foreach path [list $out $errors] {
        set channel [open $path]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# The figures printed, or the exit status and message of a failed run
proc measure {args} {
    lassign [run {*}$args] status out errors
    if {$status} {
        return "exit $status: $errors"
    }
    return [figures $out]
}

# A failed run exits non-zero, prints no figure and says why on stderr
proc refused {args} {
    lassign [run {*}$args] status out errors
    return [list $status [dict size [figures $out]] [expr {$errors ne ""}]]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# TANH COMPRESSION
# The output amplitude is limit * tanh(input / limit) above a linear gain,
# so the gain falls by 1 dB where tanh(x)/x = 10^(-1/20). The reference x is
# found by bisection to 1e-12.

set tanh_gain 20.0
set tanh_reference_dbm -10.0       ;# input power at which x = 1

proc tanh_drop {pin} {
    set x [expr {10 ** (($pin - $::tanh_reference_dbm) / 20.0)}]
    return [expr {-20 * log10(tanh($x) / $x)}]
}

proc tanh_gain {pin} {
    return [expr {$::tanh_gain - [tanh_drop $pin]}]
}

set low 0.1
set high 2.0
while {$high - $low > 1e-12} {
    set middle [expr {($low + $high) / 2}]
    if {-20 * log10(tanh($middle) / $middle) < 1} {
        set low $middle
    } else {
        set high $middle
    }
}
set tanh_p1db [expr {$tanh_reference_dbm + 20 * log10($low)}]

proc tanh_curve {pins} {
    set curve {}
    foreach pin $pins {
        lappend curve [list $pin [tanh_gain $pin]]
    }
    return $curve
}

proc curve_file {name pins} {
    set lines [list "pin_dbm pout_dbm gain_db"]
    foreach pin $pins {
        set gain [tanh_gain $pin]
        lappend lines [format "%.4f %.4f %.4f" $pin [expr {$pin + $gain}] $gain]
    }
    return [write_file [file join $::scratch $name] [join $lines \n]\n]
}

set rising {}
for {set pin -50} {$pin <= -4} {incr pin 2} {
    lappend rising $pin
}
set falling [lreverse $rising]

# SYNTHETIC RECORDS
# A record as the deck writes it, from a list of steps. Each step holds its
# scheduled input power, its length in periods, and the output, stage 1 and
# stage 2 amplitudes. Stage 1's emitter current swings by ratio around dc_ma,
# c1 - e1 around 1.1 V by vce1_swing, and c2 around 1.15 V by its own
# amplitude. The grid has 16 samples a period from t = 0, so every crest is a
# sample.

proc write_record {folder steps {options {}}} {
    file mkdir $folder
    set samples 16
    set step [expr {$::period / $samples}]
    set schedule [list "pin_dbm start_period stop_period"]
    set rows [list [dict get [dict merge {header "time v(src) v(rfout) v(c1) v(e1) v(c2) i(vle)"} $options] header]]
    set start 0
    set index 0
    foreach figures $steps {
        dict with figures {}
        set stop [expr {$start + $periods}]
        lappend schedule "$pin $start $stop"
        set emf [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($pin / 10.0))}]
        set output [expr {sqrt(2 * 50 * 1e-3 * 10 ** (($pin + $gain) / 10.0))}]
        for {set count [expr {$start * $samples}]} {$count < $stop * $samples} {incr count} {
            set time [expr {$count * $step}]
            set angle [expr {$::omega * $time}]
            set growth 1.0
            if {[dict exists $options growing] && [dict get $options growing] == $index} {
                set growth [expr {1 + 0.05 * ($count - $start * $samples) / ($periods * $samples)}]
            }
            set src [expr {$emf * sin($angle)}]
            set rfout [expr {$growth * $output * (sin($angle + 0.7) + 0.1 * sin(3 * $angle + 0.2))}]
            set ie1 [expr {$sign * 1e-3 * $dc_ma * (1 + $ratio * cos($angle) - 0.05 * cos(2 * $angle))}]
            set e1 [expr {0.004 + 0.02 * sin($angle)}]
            set c1 [expr {$e1 + 1.1 - $vce1_swing * sin($angle)}]
            set c2 [expr {1.15 - $c2_swing * sin($angle)}]
            lappend rows [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e" $time $src $rfout $c1 $e1 $c2 $ie1]
        }
        set start $stop
        incr index
    }
    if {[dict exists $options reversed]} {
        set schedule [list [lindex $schedule 0] {*}[lreverse [lrange $schedule 1 end]]]
    }
    write_file [file join $folder p1db.dat] [join $rows \n]\n
    write_file [file join $folder p1db_steps.dat] [join $schedule \n]\n
    return $folder
}

# Steps of a tanh amplifier whose stage 1 figures move in proportion to the
# drop, so at the 1 dB point they read: ratio 0.5, least current
# 4 mA * (1 - 0.5 - 0.05) = 1.8 mA, least VCE 1.1 - 0.25 = 0.85 V, and c2's
# swing 0.6 V, so its least 0.55 V.
proc tanh_steps {pins {sign 1}} {
    set steps {}
    foreach pin $pins {
        set drop [tanh_drop $pin]
        lappend steps [dict create pin $pin periods 64 gain [tanh_gain $pin] sign $sign dc_ma 4.0 \
            ratio [expr {0.2 + 0.3 * $drop}] vce1_swing [expr {0.05 + 0.2 * $drop}] \
            c2_swing [expr {0.1 + 0.5 * $drop}]]
    }
    return $steps
}

# FUNDAMENTAL

# DC, fundamental (peak 0.25 V at 0.4 rad), second and third harmonics, at 32
# samples a period from 0.37 of a period, so no window starts on a zero
# crossing.
set offset [expr {0.37 * $period}]
set times {}
set values {}
for {set index 0} {$index < 32 * 40} {incr index} {
    set time [expr {$offset + $index * $period / 32}]
    lappend times $time
    lappend values [expr {1.2 + 0.25 * sin($omega * $time + 0.4) + 0.05 * sin(2 * $omega * $time + 1) + 0.03 * cos(3 * $omega * $time)}]
}

test compression-1.1 {fundamental amplitude, peak, to 0.1 %} -body {
    set step [compression::uniform_step $times]
    lassign [compression::window $times $step [expr {$offset + 3.3 * $period}] 16] first count
    near 0.25 [compression::amplitude [compression::phasor $times $values $first $count]] 0.00025
} -result 1

test compression-1.2 {DC of the same window, to 0.1 %} -body {
    set step [compression::uniform_step $times]
    lassign [compression::window $times $step [expr {$offset + 3.3 * $period}] 16] first count
    near 1.2 [lindex [compression::phasor $times $values $first $count] 0] 0.0012
} -result 1

test compression-1.3 {a window of 16 periods is 512 samples from the first at or after its start} -body {
    compression::window $times [compression::uniform_step $times] [expr {$offset + 3.3 * $period}] 16
} -result {106 512}

test compression-1.4 {samples that are not uniform are refused} -body {
    compression::uniform_step [lreplace $times 100 100 [expr {[lindex $times 100] + 0.3 * $period / 32}]]
} -returnCodes error -match glob -result {samples are not uniformly spaced*}

test compression-1.5 {a window past the end of the record is refused} -body {
    compression::window $times [compression::uniform_step $times] [expr {$offset + 30 * $period}] 16
} -returnCodes error -match glob -result {*outside the record*}

test compression-1.6 {a sample step that does not divide the period is refused} -body {
    set stretched {}
    foreach time $times {
        lappend stretched [expr {$time * 1.01}]
    }
    compression::window $stretched [compression::uniform_step $stretched] 1e-9 16
} -returnCodes error -match glob -result {*not a whole number}

test compression-1.7 {the least value of a window, in both orders, ignores samples outside it} -body {
    list [compression::least {0.1 3 1 2 5 0.2} 1 4] [compression::least {0.2 5 2 1 3 0.1} 1 4]
} -result {1 1}

# POWER

test compression-2.1 {0.2 V of EMF behind 50 ohm is -10 dBm available} -body {
    near -10 [compression::available_dbm 0.2] 1e-9
} -result 1

test compression-2.2 {0.1 V peak across 50 ohm is 0.1 mW, -10 dBm} -body {
    near -10 [compression::load_dbm 0.1] 1e-9
} -result 1

test compression-2.3 {equal amplitudes at source and load give +6.02 dB of gain} -body {
    near [expr {20 * log10(2)}] [expr {[compression::load_dbm 0.2] - [compression::available_dbm 0.2]}] 1e-9
} -result 1

test compression-2.4 {no amplitude is no power} -body {
    compression::load_dbm 0.0
} -returnCodes error -match glob -result {*amplitude is 0.0 V}

# COMPRESSION POINT

test compression-3.1 {tanh curve: 1 dB point within 0.05 dB of the reference} -body {
    near $tanh_p1db [dict get [compression::point [tanh_curve $rising]] pin_dbm] 0.05
} -result 1

test compression-3.2 {tanh curve: small-signal gain from the lowest steps} -body {
    near $tanh_gain [dict get [compression::point [tanh_curve $rising]] gain_db] 0.002
} -result 1

test compression-3.3 {tanh curve: output point is input point plus gain less 1 dB} -body {
    set point [compression::point [tanh_curve $rising]]
    near [expr {[dict get $point pin_dbm] + [dict get $point gain_db] - 1}] [dict get $point pout_dbm] 1e-9
} -result 1

test compression-3.4 {tanh curve given from the highest step down: same point} -body {
    expr {[compression::point [tanh_curve $falling]] eq [compression::point [tanh_curve $rising]]}
} -result 1

test compression-3.5 {a curve that never falls 1 dB fails} -body {
    compression::point [tanh_curve [lrange $rising 0 16]]
} -returnCodes error -match glob -result {the gain never falls 1 dB*}

test compression-3.6 {lowest steps that are not flat fail} -body {
    compression::point [tanh_curve [lrange $rising 14 end]]
} -returnCodes error -match glob -result {*not small-signal}

test compression-3.7 {two steps at one input power fail} -body {
    compression::point [list {*}[tanh_curve $rising] [list -20 19.0]]
} -returnCodes error -match glob -result {two steps at -20*}

test compression-3.8 {a gain that falls 1 dB, recovers and falls again gives the first fall} -body {
    set curve {{-40 20} {-38 20} {-36 20} {-34 19.5} {-32 18.5} {-30 19.5} {-28 18}}
    list [near -33 [dict get [compression::point $curve] pin_dbm] 0.2] \
        [expr {[compression::point $curve] eq [compression::point [lreverse $curve]]}]
} -result {1 1}

# CURVE FILES

test compression-4.1 {curve file: figures within 0.05 dB} -body {
    set found [measure -curve [curve_file rising.dat $rising]]
    list [near $tanh_p1db [dict get $found p1db_in_dbm] 0.05] \
        [near [expr {$tanh_p1db + $tanh_gain - 1}] [dict get $found p1db_out_dbm] 0.05] \
        [near $tanh_gain [dict get $found gain_small_db] 0.002]
} -result {1 1 1}

test compression-4.2 {curve file in the opposite order: same figures} -body {
    expr {[measure -curve [curve_file falling.dat $falling]] eq [measure -curve [curve_file rising.dat $rising]]}
} -result 1

test compression-4.3 {missing curve file fails} -body {
    refused -curve [file join $scratch absent.dat]
} -result {1 0 1}

test compression-4.4 {empty curve file fails} -body {
    refused -curve [file join $cases compression_empty.dat]
} -result {1 0 1}

test compression-4.5 {garbled curve file fails} -body {
    refused -curve [file join $cases compression_garbled.dat]
} -result {1 0 1}

test compression-4.6 {curve whose gain is not Pout less Pin fails} -body {
    refused -curve [file join $cases compression_swapped.dat]
} -result {1 0 1}

test compression-4.7 {curve that never compresses fails from the command line} -body {
    refused -curve [curve_file short.dat [lrange $rising 0 16]]
} -result {1 0 1}

# RECORDS

set tanh_folder [write_record [file join $scratch tanh] [tanh_steps $rising]]
set tanh_figures [measure $tanh_folder]

test compression-5.1 {record: 1 dB point and gains} -body {
    list [near $tanh_p1db [dict get $tanh_figures p1db_in_dbm] 0.05] \
        [near [expr {$tanh_p1db + $tanh_gain - 1}] [dict get $tanh_figures p1db_out_dbm] 0.05] \
        [near $tanh_gain [dict get $tanh_figures gain_small_db] 0.002]
} -result {1 1 1}

test compression-5.2 {record: stage 1's swing at the 1 dB point} -body {
    list [near 0.5 [dict get $tanh_figures ie1_swing_ratio] 0.0005] \
        [near 1.8 [dict get $tanh_figures ie1_min_ma] 0.002] \
        [near 0.85 [dict get $tanh_figures vce1_min_v] 0.001]
} -result {1 1 1}

test compression-5.3 {record: c2's swing and least voltage at the 1 dB point} -body {
    list [near 0.6 [dict get $tanh_figures c2_swing_v] 0.0006] [near 0.55 [dict get $tanh_figures vce2_min_v] 0.001]
} -result {1 1}

test compression-5.4 {record: the stage drops add up to 1 dB} -body {
    near 1 [expr {[dict get $tanh_figures stage1_drop_db] + [dict get $tanh_figures stage2_drop_db]}] 0.002
} -result 1

test compression-5.5 {record: the curve file holds every step, lowest first} -body {
    set found [compression::read_curve [file join $tanh_folder p1db_curve.dat]]
    list [llength $found] [lindex $found 0 0] [near [tanh_gain -20] [lindex [lsearch -exact -real -index 0 -inline $found -20] 1] 0.002]
} -result {24 -50.0 1}

test compression-5.6 {record with its schedule from the highest step down: same figures} -body {
    expr {[measure [write_record [file join $scratch reversed] [tanh_steps $rising] {reversed 1}]] eq $tanh_figures}
} -result 1

test compression-5.7 {record whose output still grows through a step fails} -body {
    refused [write_record [file join $scratch growing] [tanh_steps $rising] {growing 20}]
} -result {1 0 1}

test compression-5.8 {emitter current read with the wrong sign fails} -body {
    refused [write_record [file join $scratch negative] [tanh_steps $rising -1]]
} -result {1 0 1}

test compression-5.9 {record without the emitter current fails} -body {
    refused [write_record [file join $scratch column] [tanh_steps $rising] {header "time v(src) v(rfout) v(c1) v(e1) v(c2) i(vprobe)"}]
} -result {1 0 1}

test compression-5.10 {schedule that disagrees with the source fails} -body {
    set folder [write_record [file join $scratch schedule] [tanh_steps $rising]]
    set path [file join $folder p1db_steps.dat]
    set channel [open $path]
    set text [read $channel]
    close $channel
    write_file $path [string map {"\n-20 " "\n-21 "} $text]
    refused $folder
} -result {1 0 1}

test compression-5.11 {folder without a record fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    file copy -force [file join $tanh_folder p1db_steps.dat] $folder
    refused $folder
} -result {1 0 1}

test compression-5.12 {garbled record fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force [file join $tanh_folder p1db_steps.dat] $folder
    file copy -force [file join $cases compression_garbled_record.dat] [file join $folder p1db.dat]
    refused $folder
} -result {1 0 1}

test compression-5.13 {garbled schedule fails} -body {
    set folder [file join $scratch garbled_schedule]
    file mkdir $folder
    file copy -force [file join $tanh_folder p1db.dat] $folder
    file copy -force [file join $cases compression_garbled_steps.dat] [file join $folder p1db_steps.dat]
    refused $folder
} -result {1 0 1}

test compression-5.14 {step shorter than four windows fails} -body {
    set steps [tanh_steps $rising]
    lset steps 20 [dict replace [lindex $steps 20] periods 60]
    refused [write_record [file join $scratch short] $steps]
} -returnCodes ok -result {1 0 1}

test compression-5.15 {curve with a step given as nan fails} -body {
    set lines [list "pin_dbm pout_dbm gain_db"]
    foreach row [tanh_curve $rising] {
        lassign $row pin gain
        lappend lines "$pin [expr {$pin + $gain}] $gain"
    }
    lset lines 5 "-42 nan nan"
    refused -curve [write_file [file join $scratch nan.dat] [join $lines \n]\n]
} -result {1 0 1}

test compression-5.16 {no folder and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    try {
        refused
    } finally {
        array set env $saved
    }
} -result {1 0 1}

# MAKE P1DB TABLE

source [file join $root benches p1db.tcl]

# A run folder as the p1db bench leaves it, with every figure made unequal
proc run_folder {name {skip ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [curve_file $name.dat $::rising] [file join $folder p1db_curve.dat]
    set lines {}
    set value 1.5
    foreach figure $p1db::figures {
        if {$figure ne $skip} {
            lappend lines "$figure = $value"
        }
        set value [expr {$value + 1}]
    }
    write_file [file join $folder post.log] [join $lines \n]\n
    return $folder
}

test p1db-1.1 {table: one line a step, lowest first, then each figure with its own value} -body {
    set lines [split [p1db::report [run_folder table]] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 25] [lindex $lines end]
} -result [list 37 [format "%9.2f %9.2f %9.3f" -50 [expr {-50 + [tanh_gain -50]}] [tanh_gain -50]] \
    [format "%9.2f %9.2f %9.3f" -4 [expr {-4 + [tanh_gain -4]}] [tanh_gain -4]] [format "%-16s %9.4g" stage2_drop_db 10.5]]

test p1db-1.2 {table: a figure missing from the post script's log fails} -body {
    p1db::report [run_folder missing ie1_min_ma]
} -returnCodes error -match glob -result {*has no figure ie1_min_ma}

test p1db-1.3 {table: a garbled curve fails} -body {
    set folder [run_folder garbled_curve]
    file copy -force [file join $cases compression_garbled.dat] [file join $folder p1db_curve.dat]
    p1db::report $folder
} -returnCodes error -match glob -result {*is not a number}

test p1db-1.4 {table: a run without the post script's log fails} -body {
    set folder [run_folder no_log]
    file delete [file join $folder post.log]
    p1db::report $folder
} -returnCodes error -match glob -result {no log *}

test compression-curve-header-only {a curve file with its header alone fails} -body {
    set path [file join $scratch header_only.dat]
    set channel [open $path w]
    puts $channel "pin_dbm pout_dbm gain_db"
    close $channel
    compression::read_curve $path
} -returnCodes error -match glob -result {*holds no step}

file delete -force $scratch
test compression-intercept {the small-signal gain is the lowest steps' line in mW taken to zero, in either order} -body {
    list [compression::intercept {{1.0 10.0} {2.0 9.0} {3.0 8.0}}] [compression::intercept {{3.0 8.0} {1.0 10.0} {2.0 9.0}}]
} -result {11.0 11.0}

test compression-intercept-one-power {steps at one power give no line} -body {
    compression::intercept {{1.0 10.0} {1.0 9.0}}
} -returnCodes error -match glob -result {*two steps at different powers*}

cleanupTests
