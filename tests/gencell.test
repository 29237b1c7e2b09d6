source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Run Magic on a script in a fresh folder; returns {exit-code output files-left}
proc run_magic {script environment} {
    set work [file join [temporaryDirectory] magic_[incr ::magic_runs]]
    set log [file join [temporaryDirectory] magic_[incr ::magic_runs].log]
    file delete -force $work
    file mkdir $work
    set pairs [list KS_WORK=$work]
    foreach {name value} $environment {
        lappend pairs $name=$value
    }
    set code 0
    if {[catch {
        exec env {*}$pairs magic -dnull -noconsole -rcfile $::magicrc $script \
            < /dev/null >& $log
    } message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    file delete $log
    set left [glob -nocomplain -tails -directory $work *]
    file delete -force $work
    return [list $code $output $left]
}
set magic_runs 0

proc build_case {name} {
    run_magic [file join $::root gen build_cell.tcl] [list KS_CELL $name \
        KS_ROOT $::root KS_TABLE [case_path $name]]
}

proc last_error {output} {
    return [lindex [regexp -all -inline -line {^(?:error|build_cell): .*$} $output] end]
}

test gencell-clamp-w {an nfet asked at W 0.36 um, which gencell draws at 0.42, stops the generator} -body {
    lassign [run_magic [file join $::root tests draw_device.tcl] \
        [list KS_TABLE [case_path clamp_nfet_w036] KS_DEVICE MN]] code output
    list $code [last_error $output]
} -result {1 {error: device MN: gencell drew w 0.42 for sky130_fd_pr__nfet_01v8 where the table asks 0.36}}

test gencell-clamp-l {a pfet_01v8_lvt asked at L 0.15 um stops the build, which writes nothing} -body {
    lassign [build_case clamp_pfet_lvt_l015] code output left
    list $code [last_error $output] $left
} -result {1 {build_cell: clamp_pfet_lvt_l015: device MP: gencell drew l 0.35 for sky130_fd_pr__pfet_01v8_lvt where the table asks 0.15} {}}

test gencell-drawn {a device as the table asks is drawn} -body {
    lassign [run_magic [file join $::root tests draw_device.tcl] \
        [list KS_TABLE [case_path table_w042] KS_DEVICE MN]] code output
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 drawn}

test build-garbled {a garbled table stops the build, which writes nothing} -body {
    lassign [build_case table_garbled] code output left
    list $code [string match "*table_garbled.tcl: cannot be read*" [last_error $output]] $left
} -result {1 1 {}}

test build-missing {a missing table stops the build, which writes nothing} -body {
    lassign [build_case table_missing] code output left
    list $code [string match "*table_missing.tcl: no such file*" [last_error $output]] $left
} -result {1 1 {}}

test gate-shape-unknown {a gate contact of a shape other than wide or tall stops the build} -body {
    lassign [build_case gate_round] code output left
    list $code [last_error $output] $left
} -result {1 {build_cell: gate_round: gate contact for A: shape round is neither wide nor tall} {}}

test gate-wide-past-end {a wide gate contact past the end of every gate of its net stops the build} -body {
    lassign [build_case gate_wide_past] code output left
    list $code [last_error $output] $left
} -result {1 {build_cell: gate_wide_past: gate contact for A at 0.40 3.50: no gate of that net spans y 3.50} {}}

test gate-tall-past-end {a tall gate contact past the end of its gate runs the gate on and builds} -body {
    lassign [build_case gate_tall_past] code output left
    list $code [lsort $left]
} -result {0 {gate_tall_past.gds gate_tall_past.lef gate_tall_past.mag}}

finish
