package require Tcl 8.6

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] fit noise_fit.tcl]

namespace eval noiseparams {
    variable corners {tt slow_hot}
    variable z0 50.0
}

# POINTS OF ONE RUN

# Returns {points zin_re zin_im}, points being {Rs Xs F} as the fit takes them.
# F is from the source at T0, as in the fit.
proc noiseparams::points {log} {
    set count [dict get [table::figures $log points] points]
    if {![string is integer -strict $count] || $count < 4} {
        error "$log gives points = $count, not a count of four or more"
    }
    set names {zin_re_ohm zin_im_ohm}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names rs_ohm_$index xs_ohm_$index inoise_$index
    }
    set figures [table::figures $log $names]
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set rs [dict get $figures rs_ohm_$index]
        set inoise [dict get $figures inoise_$index]
        if {$rs <= 0 || $inoise <= 0} {
            error "$log gives point $index with Rs $rs ohm and inoise $inoise"
        }
        set figure [expr {$inoise * $inoise / (4.0 * $noisefit::boltzmann * $noisefit::t0 * $rs)}]
        lappend points [list $rs [dict get $figures xs_ohm_$index] $figure]
    }
    return [list $points [dict get $figures zin_re_ohm] [dict get $figures zin_im_ohm]]
}

# REFLECTIONS

proc noiseparams::reflection {re im} {
    variable z0
    set denominator [expr {($re + $z0) ** 2 + $im ** 2}]
    return [list [expr {($re * $re + $im * $im - $z0 * $z0) / $denominator}] \
                 [expr {2.0 * $z0 * $im / $denominator}]]
}

proc noiseparams::db {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

# NOISE AND POWER MATCH

# Fits the points with the solver of the noise fit and sets the optimum
# beside the input. The noise figure at 50 ohm is the measured point there.
proc noiseparams::evaluate {points zin_re zin_im} {
    variable z0
    set f50 {}
    foreach point $points {
        lassign $point rs xs figure
        if {$rs == $z0 && $xs == 0} {
            set f50 $figure
        }
    }
    if {$f50 eq ""} {
        error "no point at $z0 ohm among the source impedances"
    }
    set result [noisefit::solve $points]
    lassign [reflection [dict get $result zopt_re] [dict get $result zopt_im]] gopt_re gopt_im
    lassign [reflection $zin_re $zin_im] s11_re s11_im
    dict set result gamma_opt_re $gopt_re
    dict set result gamma_opt_im $gopt_im
    dict set result zin_re $zin_re
    dict set result zin_im $zin_im
    dict set result s11_re $s11_re
    dict set result s11_im $s11_im
    dict set result distance [expr {hypot($gopt_re - $s11_re, $gopt_im + $s11_im)}]
    dict set result nf50_db [db $f50]
    dict set result nfmin_db [db [dict get $result fmin]]
    dict set result excess_db [expr {[db $f50] - [db [dict get $result fmin]]}]
    return $result
}

# TABLE

proc noiseparams::format {corner result} {
    dict with result {
        set gopt_angle [expr {atan2($gamma_opt_im, $gamma_opt_re) * 180.0 / acos(-1.0)}]
        set s11_angle [expr {atan2($s11_im, $s11_re) * 180.0 / acos(-1.0)}]
        return [join [list \
            [::format "%-9s NFmin %.3f dB, Rn %.2f ohm, Zopt %.1f%+.1fj ohm, Gamma_opt %.3f at %.1f deg" \
                $corner $nfmin_db $rn $zopt_re $zopt_im [expr {hypot($gamma_opt_re, $gamma_opt_im)}] $gopt_angle] \
            [::format "%-9s Zin %.1f%+.1fj ohm, S11 %.3f at %.1f deg (%.2f dB)" \
                "" $zin_re $zin_im [expr {hypot($s11_re, $s11_im)}] $s11_angle [expr {20.0 * log10(hypot($s11_re, $s11_im))}]] \
            [::format "%-9s |Gamma_opt - S11*| %.3f, NF(50 ohm) %.3f dB, NF - NFmin %.3f dB" \
                "" $distance $nf50_db $excess_db]] \n]
    }
}

# RUN

proc noiseparams::main {} {
    variable corners
    puts "NOISE PARAMETERS OF KLAMP AT 23 GHZ (extracted core, signoff sim of the noiseparams bench)"
    foreach corner $corners {
        set log [table::simulate noiseparams $corner]
        puts [format $corner [evaluate {*}[points $log]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch noiseparams::main message]} {
        puts stderr "noiseparams: $message"
        exit 1
    }
}
