package require Tcl 8.6
package require math::linearalgebra

namespace eval noisefit {
    variable frequency 23e9
    variable temperature 27.0                   ;# circuit, C
    variable t0 290.0                           ;# K
    variable yref 0.02                          ;# admittance normalisation, S
    variable zarray 50.0                        ;# array target, ohm
    variable vce 1.2
    variable emitter_area [expr {0.07 * 0.90}]  ;# drawn npn13G2 emitter, um^2
    variable condition_limit 1e4
    variable ngspice ngspice
    variable workdir ""
    variable home [file dirname [file normalize [info script]]]

    # Use ngspice's own Boltzmann constant, because a different CODATA value
    # shifts F by a few parts in 1e7 and a noiseless two-port no longer gives 1.
    variable boltzmann 1.38064852e-23

    # Ic per device, mA
    variable currents {0.05 0.07 0.1 0.13 0.16 0.2 0.24 0.28 0.35 0.5 0.7 1.0}

    # Rs Xs, ohm. They surround Zopt of one device (about 1 kohm) and keep
    # the condition number near 30.
    variable impedances {
        {50 0}
        {200 -100}
        {200 200}
        {500 1000}
        {1000 1500}
        {1500 500}
    }
}

# ERRORS

proc noisefit::fail {message} {
    return -code error -errorcode NOISEFIT $message
}

proc noisefit::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# DECK

proc noisefit::check_impedances {impedances} {
    foreach pair $impedances {
        if {[llength $pair] != 2} {
            fail "source impedance '$pair' is not a pair Rs Xs"
        }
        lassign $pair rs xs
        if {![is_number $rs] || ![is_number $xs]} {
            fail "source impedance '$pair' is not numeric"
        }
        if {$rs < 1e-3 || $rs > 1e9 || abs($xs) > 1e9} {
            fail "source impedance '$pair' ohm is out of range"
        }
    }
}

proc noisefit::deck {twoport rs xs} {
    variable frequency
    variable temperature
    variable t0
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set dtemp [format %.10g [expr {$t0 - 273.15 - $temperature}]]

    lappend lines "noisefit source point Rs=$rs Xs=$xs"
    lappend lines ".temp $temperature"
    lappend lines ".param t0_dtemp=$dtemp"
    lappend lines $twoport

    # Source resistors are held at T0 with dtemp. The temp instance parameter
    # must not be used, because ngspice 45 then computes resistor noise at
    # 300.15 K plus the temp value whatever the circuit temperature
    # (temp=16.85 gives 317 K).
    lappend lines "vsrc src 0 dc 0 ac 1"
    if {$xs > 0} {
        lappend lines "rsrc src reactance $rs dtemp={t0_dtemp}"
        lappend lines "lsrc reactance in [format %.15g [expr {$xs / $omega}]]"
    } elseif {$xs < 0} {
        lappend lines "rsrc src reactance $rs dtemp={t0_dtemp}"
        lappend lines "csrc reactance in [format %.15g [expr {-1.0 / ($omega * $xs)}]]"
    } else {
        lappend lines "rsrc src in $rs dtemp={t0_dtemp}"
    }
    # A series C would leave the input without a DC path when the two-port
    # starts with a block, hence the return (open at the analysis frequency)
    lappend lines [tuned choke return in 0]
    lappend lines "xtwoport in out twoport"
    lappend lines "rload out 0 50 noisy=0"

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=15"
    lappend lines "noise v(out) vsrc lin 1 $frequency $frequency"
    lappend lines "setplot noise1"
    lappend lines "print inoise_spectrum"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# NGSPICE

proc noisefit::parse_inoise {output {label ngspice}} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*inoise_spectrum\s*=\s*(.*?)\s*$} $line -> text]} {
            lappend values $text
        }
    }
    if {[llength $values] == 0} {
        fail "$label: no inoise_spectrum value in the ngspice output"
    }
    if {[llength $values] > 1} {
        fail "$label: [llength $values] inoise_spectrum values in the ngspice output, expected one"
    }
    set text [lindex $values 0]
    if {![is_number $text] || $text <= 0 || $text > 1e30} {
        fail "$label: inoise_spectrum value '$text' is not a finite positive number"
    }
    return [expr {double($text)}]
}

proc noisefit::tail {text} {
    set lines [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\s*$}]
    return [join [lrange $lines end-2 end] " | "]
}

proc noisefit::simulate {deck_text name} {
    variable ngspice
    variable workdir
    set path [file join $workdir $name.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck_text
    close $channel

    set status [catch {exec {*}$ngspice -b $path 2>@1} output]
    if {$status} {
        fail "$name: ngspice failed ([tail $output])"
    }

    # A silently wrong operating point is worse than no result
    set trouble [lsearch -inline -nocase -regexp [split $output \n] {singular matrix|stepping failed|error}]
    if {$trouble ne ""} {
        fail "$name: ngspice reported '[string trim $trouble]'"
    }
    return [parse_inoise $output $name]
}

# Returns {Rs Xs F} per source impedance.
proc noisefit::noise_figures {twoport impedances {tag point}} {
    variable boltzmann
    variable t0
    check_impedances $impedances
    set points {}
    set index 0
    foreach pair $impedances {
        lassign $pair rs xs
        incr index
        set inoise [simulate [deck $twoport $rs $xs] $tag-$index]
        set figure [expr {$inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]
        lappend points [list [expr {double($rs)}] [expr {double($xs)}] $figure]
    }
    return $points
}

# SOLVER

proc noisefit::condition_number {matrix} {
    lassign [math::linearalgebra::determineSVD $matrix] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    if {$smallest <= $largest * 1e-15} {
        return Inf
    }
    return [expr {$largest / $smallest}]
}

# Fits F*Gs = a + b*Gs + c*(Gs^2 + Bs^2) + d*Bs with admittances in units of
# yref and returns the noise parameters as a dict (SI units, F linear).
proc noisefit::solve {points} {
    variable yref
    variable condition_limit

    if {[llength $points] < 4} {
        fail "[llength $points] source impedances given, at least four are needed"
    }

    # Normalised system
    set matrix {}
    set rhs {}
    foreach point $points {
        if {[llength $point] != 3} {
            fail "point '$point' is not a triple Rs Xs F"
        }
        lassign $point rs xs figure
        if {![is_number $figure] || $figure > 1e30} {
            fail "noise figure '$figure' is not a finite number"
        }
        check_impedances [list [list $rs $xs]]
        set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
        set g [expr {$rs / $magnitude / $yref}]
        set b [expr {-$xs / $magnitude / $yref}]
        lappend matrix [list 1.0 $g [expr {$g * $g + $b * $b}] $b]
        lappend rhs [expr {$figure * $g}]
    }

    # Numeric trouble from extreme inputs is reported like any other bad fit
    try {
        set condition [condition_number $matrix]
        if {$condition > $condition_limit} {
            fail "source impedances do not determine the noise parameters\
                  (condition number [format %.3g $condition], limit [format %.3g $condition_limit])"
        }

        if {[llength $points] == 4} {
            set solution [math::linearalgebra::solveGauss $matrix $rhs]
        } else {
            set solution [math::linearalgebra::leastSquaresSVD $matrix $rhs]
        }
        lassign $solution a b c d

        # Physical checks before any sqrt or division
        set rn [expr {$c / $yref}]
        if {$rn <= 0} {
            fail "non-physical fit: Rn = [format %.4g $rn] ohm is not positive"
        }
        set bopt [expr {-$d / (2.0 * $c)}]
        set gopt_squared [expr {$a / $c - $bopt * $bopt}]
        if {$gopt_squared <= 0} {
            fail "non-physical fit: Gopt^2 = [format %.4g [expr {$gopt_squared * $yref * $yref}]] S^2 is not positive"
        }
        set gopt [expr {sqrt($gopt_squared)}]
        set fmin [expr {$b + 2.0 * $c * $gopt}]
        if {$fmin < 1.0} {
            fail "non-physical fit: Fmin = [format %.6g $fmin] is below 1"
        }
        if {4.0 * $c * $gopt < $fmin - 1.0} {
            fail "non-physical fit: 4*Rn*Gopt = [format %.6g [expr {4.0 * $c * $gopt}]]\
                  is below Fmin - 1 = [format %.6g [expr {$fmin - 1.0}]]"
        }

        # Back to siemens, Zopt = 1/(Gopt + jBopt)
        set gopt [expr {$gopt * $yref}]
        set bopt [expr {$bopt * $yref}]
        set magnitude [expr {$gopt * $gopt + $bopt * $bopt}]
        set result [dict create fmin $fmin rn $rn gopt $gopt bopt $bopt \
                        zopt_re [expr {$gopt / $magnitude}] \
                        zopt_im [expr {-$bopt / $magnitude}] \
                        condition $condition]
    } trap ARITH {} {
        fail "fit arithmetic failed, the noise figures are out of range"
    }
    return $result
}

proc noisefit::characterise {twoport impedances {tag point}} {
    return [solve [noise_figures $twoport $impedances $tag]]
}

# Noise figure of a known two-port from its noise parameters
proc noisefit::figure_from {parameters rs xs} {
    set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
    set gs [expr {$rs / $magnitude}]
    set bs [expr {-$xs / $magnitude}]
    dict with parameters {
        return [expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}]
    }
}

# HBT FIXTURE

# Blocks are series LC and chokes parallel LC, tuned to the analysis
# frequency, so they are exact shorts and opens there. Huge ideal elements
# (1 F, 1 kH) degrade the matrix conditioning enough to move F by 0.3 %.
proc noisefit::tuned {kind name from to} {
    variable frequency
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    if {$kind eq "block"} {
        set capacitance 10e-12
        set inductance [format %.15g [expr {1.0 / ($omega * $omega * $capacitance)}]]
        return "c$name $from ${name}_mid $capacitance\nl$name ${name}_mid $to $inductance"
    }
    set inductance 1e-9
    set capacitance [format %.15g [expr {1.0 / ($omega * $omega * $inductance)}]]
    return "l$name $from $to $inductance\nc$name $from $to $capacitance"
}

# One npn13G2 (Nx=1) with ideal bias. A fixed current source feeds the
# collector and the servo drives the base until that node sits at VCE, so Ic
# is exact and VCE is within a fraction of a millivolt.
proc noisefit::hbt_twoport {ic_ma} {
    variable vce
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]
    if {![file readable $library]} {
        fail "cannot read $library"
    }
    return [join [list \
        ".lib $library hbt_typ" \
        ".subckt twoport in out" \
        [tuned block in in b] \
        [tuned choke base b bias] \
        "bservo bias 0 v = 0.85 + 0.35*tanh(1000*(v(feed)-$vce))" \
        "iset 0 feed dc ${ic_ma}m" \
        "cfeed feed 0 1p" \
        [tuned choke collector c feed] \
        [tuned block out c out] \
        "xq c b 0 0 npn13G2 Nx=1" \
        ".nodeset v(b)=0.85 v(feed)=$vce v(c)=$vce" \
        ".ends twoport"] \n]
}

# J SWEEP

proc noisefit::sweep {currents impedances} {
    variable emitter_area
    variable zarray
    if {[llength $currents] == 0} {
        fail "no collector currents given"
    }
    foreach ic $currents {
        if {![is_number $ic] || $ic <= 0 || $ic > 10} {
            fail "collector current '$ic' mA is out of range"
        }
    }
    check_impedances $impedances
    if {[llength $impedances] < 4} {
        fail "[llength $impedances] source impedances given, at least four are needed"
    }

    set rows {}
    foreach ic $currents {
        set tag [format ic%.3f $ic]
        set points [noise_figures [hbt_twoport $ic] $impedances $tag]
        try {
            set result [solve $points]
        } trap NOISEFIT message {
            fail "$tag: $message"
        }
        dict set result ic $ic
        dict set result j [expr {$ic / $emitter_area}]
        dict set result n50 [expr {round([dict get $result zopt_re] / $zarray)}]
        lappend rows $result
    }

    set best 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[dict get [lindex $rows $index] fmin] < [dict get [lindex $rows $best] fmin]} {
            set best $index
        }
    }
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lset rows $index [dict replace [lindex $rows $index] chosen [expr {$index == $best}]]
    }
    return $rows
}

# CSV

proc noisefit::table {rows} {
    set lines [list \
        "# generated by fit/noise_fit.tcl (make fit); do not edit" \
        "j_ma_um2,ic_ma,fmin_db,rn_ohm,zopt_re_ohm,zopt_im_ohm,n50,chosen"]
    foreach row $rows {
        dict with row {
            lappend lines [format %.3f,%.3f,%.3f,%.2f,%.2f,%.2f,%d,%d \
                $j $ic [expr {10.0 * log10($fmin)}] $rn $zopt_re $zopt_im $n50 $chosen]
        }
    }
    return "[join $lines \n]\n"
}

proc noisefit::write_atomic {path text} {
    set temporary $path.partial
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        fail "cannot write $path: $message"
    }
}

proc noisefit::chosen_count {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows [lsearch -all -inline -not -regexp $lines {^\s*(#.*)?$}]
    set header [split [lindex $rows 0] ,]
    set column_n [lsearch -exact $header n50]
    set column_chosen [lsearch -exact $header chosen]
    if {$column_n < 0 || $column_chosen < 0} {
        fail "$path has no n50 or chosen column"
    }
    set found {}
    foreach row [lrange $rows 1 end] {
        set fields [split $row ,]
        if {[lindex $fields $column_chosen] eq "1"} {
            lappend found [lindex $fields $column_n]
        }
    }
    if {[llength $found] != 1} {
        fail "$path has [llength $found] chosen rows, expected one"
    }
    return [lindex $found 0]
}

# MAIN

proc noisefit::main {arguments} {
    variable currents
    variable impedances
    variable ngspice
    variable workdir
    variable home

    if {[llength $arguments] % 2} {
        fail "option '[lindex $arguments end]' has no value"
    }

    set output [file join $home array.csv]
    set keep 0
    foreach {option value} $arguments {
        switch -- $option {
            -out        { set output $value }
            -currents   { set currents $value }
            -impedances { set impedances $value }
            -ngspice    { set ngspice $value }
            -workdir    { set workdir $value; set keep 1 }
            default {
                fail "unknown option '$option' (use -out -currents -impedances -ngspice -workdir)"
            }
        }
    }

    if {!$keep} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set workdir [file join $base noisefit.[pid]]
    }
    file mkdir $workdir
    try {
        set rows [sweep $currents $impedances]
        write_atomic $output [table $rows]
    } finally {
        if {!$keep} {
            file delete -force $workdir
        }
    }

    foreach row $rows {
        if {[dict get $row chosen]} {
            dict with row {
                puts [format "chosen J %.3f mA/um^2 (Ic %.3f mA), Fmin %.3f dB, Rn %.2f ohm, Zopt %.2f%+.2fj ohm, N %d" \
                    $j $ic [expr {10.0 * log10($fmin)}] $rn $zopt_re $zopt_im $n50]
            }
        }
    }
    puts "wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noisefit::main $::argv} message options]} {
        if {[dict get $options -errorcode] eq "NOISEFIT"} {
            puts stderr "noise_fit: $message"
        } else {
            puts stderr "noise_fit: internal error: $message"
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
