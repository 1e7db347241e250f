set here [file dirname [file normalize [info script]]]
source [file join $here .. .. fit noise_fit.tcl]

set arguments [lrange $argv 0 end-2]
set deck [lindex $argv end]

# Called as MODE ?ARGS? -b DECK in place of ngspice
switch -- [lindex $arguments 0] {
    garbled {
        set channel [open [file join $here garbled_ngspice.out]]
        puts -nonewline [read $channel]
        close $channel
    }
    model {
        # Answer from FMIN RN GOPT BOPT and the source impedance in the title
        lassign [lrange $arguments 1 end] fmin rn gopt bopt
        set channel [open $deck]
        gets $channel title
        close $channel
        regexp {Rs=(\S+) Xs=(\S+)} $title -> rs xs
        set figure [noisefit::figure_from [dict create fmin $fmin rn $rn gopt $gopt bopt $bopt] $rs $xs]
        set inoise [expr {sqrt($figure * 4.0 * $noisefit::boltzmann * $noisefit::t0 * $rs)}]
        puts "No. of Data Rows : 1"
        puts [format "inoise_spectrum = %.15e" $inoise]
    }
    default {
        puts stderr "fake_ngspice: unknown mode '[lindex $arguments 0]'"
        exit 1
    }
}
