package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout spacing.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spacing-test.[pid]]
file mkdir $scratch_dir

# exit status and output (stderr included) of layout/spacing.py
proc spacing {args} {
    set status [catch {exec $::python $::script {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "spacing.py did not run: $output"
    }
    return [list [lindex $code 2] $output]
}
proc case {name} {file join $::root tests cases $name}

# KNOWN ANSWERS

test spacing-stepped-run {a pad at 0.19 um then a lead at 0.21 um beside a wide line make one gap of 1.57 um, worst space in either order} -body {
    spacing [case spacing_m1_stepped.rects]
} -result [list 1 "M1.e: space 0.190 um over a run of 1.570 um at (0.565, 2.185)
M1.e: space 0.190 um over a run of 1.570 um at (0.565, 12.185)
spacing: 2 violations"]

test spacing-stepped-clear {the same pad and lead at 0.22 um pass} -body {
    spacing [case spacing_m1_clear.rects]
} -result [list 0 "spacing: 0 violations"]

test spacing-metal1-limits {width, space and run each on both sides of M1.e, listed by least space} -body {
    spacing [case spacing_m1_limits.rects]
} -result [list 1 "M1.e: space 0.150 um over a run of 2.000 um at (1.000, 50.575)
M1.e: space 0.200 um over a run of 2.000 um at (0.410, 21.000)
M1.e: space 0.210 um over a run of 1.200 um at (0.605, 0.600)
spacing: 3 violations"]

test spacing-topmetal2-bands {bands 2 um apart fail TM2.bR, 5 um apart pass, and a line under the inductor layer does not count as wide} -body {
    spacing [case spacing_tm2_bands.rects]
} -result [list 1 "TM2.bR: space 2.000 um over a run of 89.170 um at (44.585, 27.100)
TM2.bR: space 2.000 um over a run of 89.170 um at (44.585, 55.200)
TM2.bR: space 2.500 um over a run of 60.000 um at (130.000, 26.270)
spacing: 3 violations"]

# INPUTS THAT CAN'T BE JUDGED

test spacing-missing-file {a layout that is not there fails} -body {
    spacing [case spacing_none.rects]
} -match glob -result [list 2 "spacing: can't judge: no layout *spacing_none.rects"]

test spacing-garbled-line {a line of three numbers fails with its line number} -body {
    spacing [case spacing_garbled.rects]
} -match glob -result [list 2 "spacing: can't judge: *spacing_garbled.rects:2: not 'LAYER/DATATYPE X1 Y1 X2 Y2': 8/0 0.65 1.40 1.15"]

test spacing-no-metal1 {a layout with no Metal1 fails rather than passing M1.e} -body {
    spacing [case spacing_no_metal1.rects]
} -match glob -result [list 2 "spacing: can't judge: no shapes on 8/0 for M1.e in *"]

test spacing-no-layout-named {a call without a layout fails with the usage} -body {
    spacing
} -result [list 2 "usage: spacing.py LAYOUT \[TOPCELL\]"]

test spacing-not-a-number {a rectangle with nan in it fails} -setup {
    set path [makeFile "8/0 0 0 nan 1\n134/0 0 0 3 60" spacing_nan.rects [file join $::scratch_dir]]
} -body {
    spacing $path
} -cleanup {
    removeFile spacing_nan.rects $::scratch_dir
} -match glob -result [list 2 "spacing: can't judge: *spacing_nan.rects:1: not a finite rectangle: 8/0 0 0 nan 1"]

test spacing-no-kit {without PDK_ROOT there are no rule values, and it fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        spacing [case spacing_m1_clear.rects]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result [list 2 "spacing: can't judge: PDK_ROOT is not set"]

test spacing-wrong-kit {a kit root without SG13G2's rule values fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::temporaryDirectory] nokit]
    try {
        spacing [case spacing_m1_clear.rects]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result [list 2 "spacing: can't judge: no rule values in *nokit/ihp-sg13g2/*"]

file delete -force $scratch_dir
cleanupTests
