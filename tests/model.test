package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test.[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc read_case {name} {
    return [model::read_file [file join $::cases $name]]
}

# Runs a two-port case through the deck's control block, ngspice and the parse.
proc twoport {name celsius} {
    set deck "[read_case $name]\n[model::twoport_control]\n"
    set log [model::simulate $deck $::scratch [file rootname $name]]
    return [model::stage_parameters [model::figures $log $model::twoport_names] $celsius]
}

# Relative agreement, absolute below 1e-18 for capacitances near zero
proc near {expected actual {tolerance 1e-6}} {
    return [expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1e-18)}]
}

proc all_near {expected actual {tolerance 1e-6}} {
    set off {}
    dict for {name value} $expected {
        if {![near $value [dict get $actual $name] $tolerance]} {
            lappend off "$name [dict get $actual $name] against $value"
        }
    }
    return $off
}

# COMPLEX ARITHMETIC

proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc conj {a} {list [lindex $a 0] [expr {-[lindex $a 1]}]}
proc cabs2 {a} {expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}}

set omega [expr {2.0 * acos(-1.0) * 23e9}]

# Noise parameters at 290 K of a two-port from its admittances and the
# correlation matrix of its port noise currents, by the chain form:
# vn = -i2 / y21 and in = i1 - (y11 / y21) i2.
proc noise_parameters {y11 y21 cy11 cy12 cy22} {
    set kt0 [expr {1.380649e-23 * 290.0}]
    set a [cdiv $y11 $y21]
    set vv [expr {[lindex $cy22 0] / [cabs2 $y21]}]
    set iv [cdiv [csub {0 0} [csub $cy12 [cmul $a $cy22]]] [conj $y21]]
    set ii [lindex [cadd [csub [csub $cy11 [cmul [conj $a] $cy12]] [cmul $a [conj $cy12]]] [cmul [list [cabs2 $a] 0] $cy22]] 0]
    set ycor [list [expr {[lindex $iv 0] / $vv}] [expr {[lindex $iv 1] / $vv}]]
    set rn [expr {$vv / (4.0 * $kt0)}]
    set gu [expr {($ii - [cabs2 $ycor] * $vv) / (4.0 * $kt0)}]
    set gopt [expr {sqrt($gu / $rn + [lindex $ycor 0] ** 2)}]
    return [dict create fmin [expr {1.0 + 2.0 * $rn * ([lindex $ycor 0] + $gopt)}] \
        rn $rn gopt $gopt bopt [expr {-[lindex $ycor 1]}]]
}

# KNOWN TWO-PORT

# tests/cases/model_twoport.sp at 85 C: r1 100 ohm and c1 100 fF at port 1,
# r2 200 ohm and c2 20 fF between the ports, r3 300 ohm and c3 50 fF at
# port 2, and 30 mS from port 1 into port 2. The VCCS is noiseless, so
# Cy = 4 k T Re(Y) of the passive part.
set known [dict create \
    g11 [expr {1/100.0 + 1/200.0}] c11 120e-15 \
    g12 [expr {-1/200.0}] c12 -20e-15 \
    g21 [expr {0.030 - 1/200.0}] c21 -20e-15 \
    g22 [expr {1/200.0 + 1/300.0}] c22 70e-15]
set four_kt [expr {4.0 * 1.380649e-23 * (85 + 273.15)}]
set known_noise [noise_parameters \
    [list [dict get $known g11] [expr {$omega * 120e-15}]] \
    [list [dict get $known g21] [expr {-$omega * 20e-15}]] \
    [list [expr {$four_kt * (1/100.0 + 1/200.0)}] 0] \
    [list [expr {-$four_kt / 200.0}] 0] \
    [list [expr {$four_kt * (1/200.0 + 1/300.0)}] 0]]

test model-twoport-admittances {a known two-port's g and c come back through ngspice within 1e-6} -body {
    all_near $known [twoport model_twoport.sp 85]
} -result {}

test model-twoport-noise {its noise parameters come back at 290 K within 1e-5, from a run at 85 C} -body {
    all_near $known_noise [twoport model_twoport.sp 85] 1e-5
} -result {}

test model-twoport-temperature {read as a run at 27 C, Fmin - 1 and Rn shrink by 300.15 / 358.15} -body {
    set wrong [twoport model_twoport.sp 27]
    list [near [expr {([dict get $known_noise fmin] - 1.0) * 300.15 / 358.15}] [expr {[dict get $wrong fmin] - 1.0}] 1e-5] \
        [near [expr {[dict get $known_noise rn] * 300.15 / 358.15}] [dict get $wrong rn] 1e-5]
} -result {1 1}

# y22 of the inductive case is 1/200 + 1/300 S and j (omega 20 fF - 1 / (omega 1 nH)),
# an inductive susceptance that the card holds as a shunt L.
test model-twoport-inductive {an inductive y22 comes back as a shunt L with no C, within 1e-6} -body {
    set parameters [twoport model_twoport_inductive.sp 85]
    set susceptance [expr {$omega * 20e-15 - 1.0 / ($omega * 1e-9)}]
    list [near [expr {-1.0 / ($omega * $susceptance)}] [dict get $parameters l22]] [dict get $parameters c22] \
        [dict get $parameters l11] [near 120e-15 [dict get $parameters c11]] [near [expr {1/200.0 + 1/300.0}] [dict get $parameters g22]]
} -result {1 0.0 0.0 1 1}

test model-twoport-reversed {with the VCCS turned round the gain is in y12 and y21 is the coupling alone} -body {
    set parameters [twoport model_twoport_reversed.sp 85]
    list [near 0.025 [dict get $parameters g12]] [near -0.005 [dict get $parameters g21]] \
        [near 0.015 [dict get $parameters g11]]
} -result {1 1 1}

# Device current of a known two-port: the probe carries 30 mS v1 + v2 / 300 ohm,
# and y21 = 30 mS - j omega 20 fF, so h = y21 / a1 = 1 - j omega 20 fF / 30 mS.
proc transfer {nodes} {
    set deck "[read_case model_transfer.sp]\n[model::twoport_control vprobe $nodes]\n"
    set log [model::simulate $deck $::scratch transfer]
    set names [list ibias_a {*}$model::twoport_names {*}$model::transfer_names]
    return [model::stage_parameters [model::figures $log $names] 27]
}

test model-transfer-known {the device current's share of v1 and its path to port 2 come back within 1e-6} -body {
    all_near [dict create ga1 0.03 gh 1.0 ch [expr {-20e-15 / 0.03}]] [transfer {p1 p2}]
} -result {}

test model-transfer-swapped {with the port nodes given the other way round, a1 is the v2 share instead} -body {
    set parameters [transfer {p2 p1}]
    list [near 0.03 [dict get $parameters ga1]] [near [expr {1.0 / 300}] [dict get $parameters ga1]]
} -result {0 1}

test model-transfer-same-runs {two ac runs with the same port voltages fail} -body {
    set figures [dict create y21_re 0.03 y21_im 0]
    foreach run {a b} {
        dict set figures probe_${run}_re 1e-3
        dict set figures probe_${run}_im 0
        dict set figures port1_${run}_re 0.5
        dict set figures port1_${run}_im 0
        dict set figures port2_${run}_re 0.25
        dict set figures port2_${run}_im 0
    }
    model::transfer_parameters $figures 1e11
} -returnCodes error -match glob -result {*cannot be split*}

test model-twoport-broken {a deck that ngspice refuses fails} -body {
    twoport model_broken.sp 27
} -returnCodes error -match glob -result {ngspice failed on *}

# SIMULATOR OUTPUT

test model-figures-missing {a log without one of the figures fails} -body {
    model::figures [file join $cases model_garbled.out] {y11_re y22_im}
} -returnCodes error -match glob -result {*has no figure y22_im}

test model-figures-garbled {a figure that is not a number fails} -body {
    model::figures [file join $cases model_garbled.out] {y11_re rn_ohm nfmin_db}
} -returnCodes error -match glob -result {*gives nfmin_db as '-nan', not a number}

test model-figures-twice {a figure printed twice fails} -body {
    set log [file join $scratch twice.log]
    model::write_file $log "y11_re = 1e-3\ny11_re = 2e-3\n"
    model::figures $log {y11_re}
} -returnCodes error -match glob -result {*gives y11_re 2 times}

test model-figures-no-log {a missing log fails} -body {
    model::figures [file join $scratch none.log] {y11_re}
} -returnCodes error -match glob -result {cannot read *}

test model-noise-unphysical {noise parameters with 4 Rn Gopt below Fmin - 1 fail} -body {
    model::stage_parameters [dict create y11_re 0 y11_im 0 y12_re 0 y12_im 0 y21_re 0 y21_im 0 \
        y22_re 0 y22_im 0 nfmin_db 3.0 rn_ohm 1.0 sopt_re 0.0 sopt_im 0.0] 16.85
} -returnCodes error -match glob -result {noise parameters give 4 Rn Gopt = 0.08 below Fmin - 1 = 0.99*}

# EXTRACTED CAPACITANCE

set caps [model::read_caps [read_case model_extracted.spice]]
set leaves [model::inner_nets [read_case model_leaves.spice]]

test model-caps-stage1 {in stage 1's deck every cap lands on its net, and those from c1 to stage 2 on ground} -body {
    lindex [model::cap_cards $caps $leaves 1 0] 0
} -result {{cCw0 b1 c1 3e-15} {cCw1 c1 0 4e-14} {cCw2 0 xsecond.b2s 4e-15} {cCw3 b2 0 1e-17} {cCw4 c2 rfout 2e-15} {cCw5 xbias.t1 0 8e-14} {cCw6 net_1_2_3 c1 1e-16} {cCw7 net_1_2_3 0 8e-16} {cCw8 rail xrail.g 2e-13} {rfloat_net_1_2_3 net_1_2_3 0 1e15 noisy=0}}

test model-caps-stage2 {in stage 2's deck the caps from c1 to stage 2 stay on c1 and the rest go to the other collector} -body {
    lindex [model::cap_cards $caps $leaves 2 c1_other] 0
} -result {{cCw0 b1 c1_other 3e-15} {cCw1 c1_other 0 4e-14} {cCw2 c1 xsecond.b2s 4e-15} {cCw3 b2 c1 1e-17} {cCw4 c2 rfout 2e-15} {cCw5 xbias.t1 0 8e-14} {cCw6 net_1_2_3 c1_other 1e-16} {cCw7 net_1_2_3 0 8e-16} {cCw8 rail xrail.g 2e-13} {rfloat_net_1_2_3 net_1_2_3 0 1e15 noisy=0}}

test model-caps-c1-once {the two decks together put each cap at c1 on c1 exactly once} -body {
    set first [lindex [model::cap_cards $caps $leaves 1 0] 2]
    set second [lindex [model::cap_cards $caps $leaves 2 c1_other] 2]
    set sums [model::cap_sums $caps]
    list [near 43.1e-15 $first] [near 4.01e-15 $second] [near [dict get $sums at_c1] [expr {$first + $second}]]
} -result {1 1 1}

test model-caps-sums {totals of all caps, of those on floating pieces and of those between the stages} -body {
    set sums [model::cap_sums [linsert $caps end {Cw9 b1 xsecond_b2s 2e-15}]]
    list [near 331.91e-15 [dict get $sums total]] [near 0.9e-15 [dict get $sums floating]] [near 2e-15 [dict get $sums cross]]
} -result {1 1 1}

test model-caps-garbled {a capacitor card without its value fails} -body {
    model::read_caps [string map {"Cw4 c2 rfout 2e-15" "Cw4 c2 rfout"} [read_case model_extracted.spice]]
} -returnCodes error -result {capacitor card 'Cw4 c2 rfout' is not 'Cname net net farad'}

test model-caps-unit {a value with a unit that is not read fails} -body {
    model::read_caps [string map {"Cw4 c2 rfout 2e-15" "Cw4 c2 rfout 2fF"} [read_case model_extracted.spice]]
} -returnCodes error -result {capacitor card 'Cw4 c2 rfout 2fF' is not 'Cname net net farad'}

test model-caps-unknown-net {a net of no leaf fails} -body {
    model::cap_cards {{Cw9 b1 xother_n 1e-15}} $leaves 1 0
} -returnCodes error -result {extracted net xother_n belongs to no leaf of klamp_core}

test model-caps-unknown-inner {an inner net that the leaf lacks fails} -body {
    model::cap_cards {{Cw9 xbias_t9 vss 1e-15}} $leaves 1 0
} -returnCodes error -result {extracted net xbias_t9 is no inner net of lna_bias}

test model-caps-pin {a leaf's pin under its instance name fails, because the deck has no such node} -body {
    model::cap_cards {{Cw9 xsecond_c2 vss 1e-15}} $leaves 2 c1_other
} -returnCodes error -result {extracted net xsecond_c2 is no inner net of lna_second}

test model-caps-no-cell {a netlist without klamp_core fails} -body {
    model::read_caps [string map {klamp_core other_core} [read_case model_extracted.spice]]
} -returnCodes error -result {no subcircuit klamp_core in the extracted netlist}

test model-caps-cut-short {a netlist cut short fails} -body {
    model::read_caps [string map {.ends ""} [read_case model_extracted.spice]]
} -returnCodes error -result {subcircuit klamp_core has no .ends}

# STABILITY

test model-roots {right-half-plane roots of known polynomials} -body {
    list [model::right_roots {1 6 11 6}] [model::right_roots {1 4 1 -6}] \
        [model::right_roots {1 -6 11 -6}] [model::right_roots {1 3 2}] [model::right_roots {0 1 3 2}] [model::right_roots {0 0 0 5}]
} -result {0 1 3 0 0 0}

set passive [dict create g11 0.01 c11 100e-15 g12 -0.001 c12 -10e-15 g21 0.05 c21 -20e-15 g22 0.01 c22 100e-15]

test model-poles-stable {a card of positive capacitances and a small coupling has no unstable pole} -body {
    model::unstable_poles $passive $passive
} -result 0

test model-poles-negative {a negative capacitance at rfin gives a pole in the right half-plane} -body {
    model::unstable_poles [dict replace $passive c11 -200e-15] $passive
} -result 1

set inductive [dict replace $passive c22 0.0 l22 1e-9]

test model-poles-inductive {a shunt L at c1 in place of a negative C leaves no unstable pole} -body {
    list [model::unstable_poles $inductive $passive] [model::unstable_poles [dict replace $passive c22 -200e-15] $passive]
} -result {0 1}

test model-poles-inductive-active {a shunt L at c1 with a net negative conductance there gives a pair of unstable poles} -body {
    model::unstable_poles [dict replace $inductive g22 -0.05] $passive
} -result 2

# FIGURES

test model-error-both-orders {the S21 error is the same with the model above or below the transistors} -body {
    list [near 0.3 [model::error_db 19.0 18.7]] [near 0.3 [model::error_db 18.7 19.0]]
} -result {1 1}

test model-nf-290 {a noise figure at the circuit temperature is referred to 290 K} -body {
    list [near [expr {10 * log10(2.0)}] [model::nf_290 [expr {10 * log10(2.0)}] 16.85]] \
        [near [expr {10 * log10(1.0 + 300.15 / 290.0)}] [model::nf_290 [expr {10 * log10(2.0)}] 27]]
} -result {1 1}

# VERILOG-A MODEL

set osdi [model::compile [file join $root model klamp.va] [file join $scratch klamp.osdi]]

set first [dict create g11 0.015 c11 120e-15 g12 -0.005 c12 -20e-15 g21 0.025 c21 -300e-15 \
    g22 0.012 c22 -30e-15 ga1 0.02 ca1 -500e-15 gh 1.1 ch -1e-12 ibias 4e-3 fmin 1.4 rn 8.0 gopt 0.02 bopt -0.005]
set second [dict create g11 0.02 c11 300e-15 g12 0.004 c12 -30e-15 g21 0.04 c21 2.5e-12 \
    g22 0.03 c22 150e-15 ga1 0.09 ca1 -100e-15 gh -0.3 ch 30e-12 ibias 5e-3 fmin 1.0 rn 0.0 gopt 0.0 bopt 0.0]

proc model_run {first second celsius} {
    set path [file join $::scratch klamp_card.spice]
    model::write_file $path [model::card $first $second "test card"]
    set log [model::simulate [model::model_deck $path $::osdi $celsius] $::scratch model_$celsius]
    return [model::stage_parameters [model::figures $log $model::twoport_names] $celsius]
}

proc admittance {stage index} {
    list [dict get $stage g$index] [expr {$::omega * [dict get $stage c$index]}]
}

test model-va-cascade {the model's admittances are the two stages joined at c1, within 1e-6} -body {
    set inner [cadd [admittance $::first 22] [admittance $::second 11]]
    set y11 [csub [admittance $::first 11] [cdiv [cmul [admittance $::first 12] [admittance $::first 21]] $inner]]
    set y12 [csub {0 0} [cdiv [cmul [admittance $::first 12] [admittance $::second 12]] $inner]]
    set y21 [csub {0 0} [cdiv [cmul [admittance $::second 21] [admittance $::first 21]] $inner]]
    set y22 [csub [admittance $::second 22] [cdiv [cmul [admittance $::second 21] [admittance $::second 12]] $inner]]
    set expected [dict create]
    foreach index {11 12 21 22} value [list $y11 $y12 $y21 $y22] {
        dict set expected g$index [lindex $value 0]
        dict set expected c$index [expr {[lindex $value 1] / $::omega}]
    }
    all_near $expected [model_run $::first $::second 27]
} -result {}

# A shunt L at stage 1's output: the cascade's admittances as susceptances
proc susceptance {stage index} {
    set value [expr {$::omega * [dict get $stage c$index]}]
    if {[dict exists $stage l$index] && [dict get $stage l$index] > 0} {
        set value [expr {$value - 1.0 / ($::omega * [dict get $stage l$index])}]
    }
    return $value
}

test model-va-cascade-inductive {with stage 1's y22 a shunt L the model's admittances are the two stages joined at c1} -body {
    set inductive_first [dict replace $::first c22 0.0 l22 0.5e-9]
    set inner [cadd [list [dict get $inductive_first g22] [susceptance $inductive_first 22]] [admittance $::second 11]]
    set y11 [csub [admittance $inductive_first 11] [cdiv [cmul [admittance $inductive_first 12] [admittance $inductive_first 21]] $inner]]
    set y21 [csub {0 0} [cdiv [cmul [admittance $::second 21] [admittance $inductive_first 21]] $inner]]
    set result [model_run $inductive_first $::second 27]
    list [near [lindex $y11 0] [dict get $result g11]] [near [lindex $y11 1] [susceptance $result 11]] \
        [near [lindex $y21 0] [dict get $result g21]] [near [lindex $y21 1] [susceptance $result 21]]
} -result {1 1 1 1}

test model-va-noise {behind a noiseless stage 2 the model's noise parameters are stage 1's, at 85 C} -body {
    set result [model_run $::first $::second 85]
    all_near [dict filter $::first key fmin rn gopt bopt] $result 1e-5
} -result {}

# With y21 = h a1 the output current is h ibias tanh(a1 v / ibias): a device
# current of 25 mS v that stops at 1 mA, carried to c1 four times over.
test model-va-tanh {stage 1's current follows g21 v for a small input and stops at h ibias for a large one} -body {
    set card [file join $scratch tanh_card.spice]
    model::write_file $card [model::card \
        [dict create g11 0.02 c11 0 g12 0 c12 0 g21 0.1 c21 0 g22 0.01 c22 0 ga1 0.025 ca1 0 gh 4 ch 0 \
             ibias 1e-3 fmin 1 rn 0 gopt 0 bopt 0] \
        [dict create g11 0 c11 0 g12 0 c12 0 g21 0 c21 0 g22 0.02 c22 0 ga1 1 ca1 0 gh 0 ch 0 \
             ibias 1e-3 fmin 1 rn 0 gopt 0 bopt 0]]
    set deck [join [list "tanh limiting of stage 1" ".include $card" "nklamp rfin c1 rfout 0 klamp_card" \
        "vin rfin 0 dc 0" ".control" "pre_osdi $osdi" "set numdgt=12" \
        "foreach level 1e-3 1 -1" "alter vin dc = \$level" "op" "let c1_v = v(c1)" "echo \"c1_v = \$&c1_v\"" "end" ".endc" ".end"] \n]
    set log [model::simulate $deck $scratch tanh]
    set values [lmap line [split [model::read_file $log] \n] {
        if {![regexp {^c1_v = (\S+)} $line -> value]} continue
        set value
    }]
    list [llength $values] [near [expr {-4e-3 * tanh(0.025) / 0.01}] [lindex $values 0]] \
        [near -0.4 [lindex $values 1]] [near 0.4 [lindex $values 2]]
} -result {3 1 1 1}

# Stage 2 alone, driven at c1: its output current is h ibias tanh(a1 v / ibias)
# with h = -2 and a1 = 50 mS, against 2 mA.
test model-va-tanh-second {stage 2's current follows g21 v for a small input and stops at h ibias for a large one} -body {
    set card [file join $scratch tanh_second_card.spice]
    model::write_file $card [model::card \
        [dict create g11 0.02 c11 0 g12 0 c12 0 g21 0 c21 0 g22 0 c22 0 ga1 1 ca1 0 gh 0 ch 0 \
             ibias 1e-3 fmin 1 rn 0 gopt 0 bopt 0] \
        [dict create g11 0 c11 0 g12 0 c12 0 g21 -0.1 c21 0 g22 0.01 c22 0 ga1 0.05 ca1 0 gh -2 ch 0 \
             ibias 2e-3 fmin 1 rn 0 gopt 0 bopt 0]]
    set deck [join [list "tanh limiting of stage 2" ".include $card" "nklamp rfin c1 rfout 0 klamp_card" \
        "vin c1 0 dc 0" "rin rfin 0 50" ".control" "pre_osdi $osdi" "set numdgt=12" \
        "foreach level 1e-3 1 -1" "alter vin dc = \$level" "op" "let out_v = v(rfout)" "echo \"out_v = \$&out_v\"" "end" ".endc" ".end"] \n]
    set log [model::simulate $deck $scratch tanh_second]
    set values [lmap line [split [model::read_file $log] \n] {
        if {![regexp {^out_v = (\S+)} $line -> value]} continue
        set value
    }]
    list [llength $values] [near [expr {4e-3 * tanh(0.025) / 0.01}] [lindex $values 0]] \
        [near 0.4 [lindex $values 1]] [near -0.4 [lindex $values 2]]
} -result {3 1 1 1}

# Behind a noiseless, matched stage 1 of unit available gain (y21 = 40 mS
# between 50 ohm on both sides), a 50 ohm source sees stage 2 at its optimum,
# so the noise figure is stage 2's Fmin exactly.
test model-va-noise-second {behind a noiseless stage 1 of unit available gain the noise figure is stage 2's Fmin} -body {
    set quiet [dict create g11 0.02 c11 0 g12 0 c12 0 g21 0.04 c21 0 g22 0.02 c22 0 ga1 0.04 ca1 0 gh 1 ch 0 \
        ibias 1 fmin 1 rn 0 gopt 0 bopt 0]
    set noisy [dict create g11 0 c11 0 g12 0 c12 0 g21 0.04 c21 0 g22 0.02 c22 0 ga1 0.04 ca1 0 gh 1 ch 0 \
        ibias 1 fmin 1.5 rn 20 gopt 0.02 bopt 0]
    set path [file join $scratch second_noise_card.spice]
    model::write_file $path [model::card $quiet $noisy "test card"]
    set log [model::simulate [model::model_deck $path $osdi 27] $scratch second_noise]
    set figures [model::port_figures [model::figures $log $model::twoport_names] 27]
    near [expr {10 * log10(1.5)}] [dict get $figures nf_db] 1e-4
} -result 1

# A stage 1 of a1 = 25 mS limited at 1 mA, h = 4, behind a matched input and
# ahead of a linear stage 2: its input 1 dB point follows from the tanh alone.
# The reference is found here by a Fourier sum and bisection.
proc tanh_ratio {amplitude} {
    set count 4096
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2 * acos(-1) * ($index + 0.5) / $count}]
        set sum [expr {$sum + tanh($amplitude * sin($angle)) * sin($angle)}]
    }
    return [expr {2.0 * $sum / $count / $amplitude}]
}

test model-compression-tanh {the model's compression run finds the 1 dB point of a known tanh within 0.1 dB} -body {
    set low 0.1
    set high 5.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_ratio $middle] > 10 ** (-1 / 20.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    # device amplitude a1 v(rfin) = ibias x with v(rfin) half the EMF
    set emf [expr {2.0 * $low * 1e-3 / 0.025}]
    set expected [expr {10 * log10($emf ** 2 / (8 * 50.0) / 1e-3)}]

    set first [dict create g11 0.02 c11 0 g12 0 c12 0 g21 0.1 c21 0 g22 0.02 c22 0 ga1 0.025 ca1 0 gh 4 ch 0 \
        ibias 1e-3 fmin 1 rn 0 gopt 0 bopt 0]
    set second [dict create g11 0 c11 0 g12 0 c12 0 g21 0.02 c21 0 g22 0 c22 0 ga1 0.02 ca1 0 gh 1 ch 0 \
        ibias 1 fmin 1 rn 0 gopt 0 bopt 0]
    set folder [file join $scratch compression]
    file mkdir $folder
    set card [file join $folder klamp_card.spice]
    model::write_file $card [model::card $first $second "test card"]
    set saved $model::compression_dbm
    set model::compression_dbm {-40 -37 -34 -31 -28 -26 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14}
    try {
        set figures [model::compression_run [dict create card $card osdi $osdi] $folder 27]
    } finally {
        set model::compression_dbm $saved
    }
    list [near $expected [dict get $figures model_p1db_in_dbm] [expr {0.1 / abs($expected)}]] \
        [expr {abs([dict get $figures model_gain_small_db] - 20 * log10(0.1 * 0.5 / 0.02 * 0.02 * 50 / 2 * 2))}] $expected
} -match glob -result {1 * *}

file delete -force $scratch
cleanupTests
