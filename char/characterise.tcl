# Characterise one cell at one corner: tclsh char/characterise.tcl CELL CORNER
# Simulates the netlist that signoff extract wrote, in build/char/CELL/CORNER

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
foreach part {corners plan deck measure} {
    source [file join $here $part.tcl]
}

proc ks::characterise {root cell corner_name} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in the limits"
    }
    set corner [dict get $corners $corner_name]
    set grid [ks::load_dict [file join $root char grid.tcl] grid]
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist: no such file (run signoff extract first)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    set work [file join $root build char $cell $corner_name]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    set plan [ks::cell_plan $table]
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set run [list ks::run_grid $work $cell $table $corner $plan $netlist $::env(PDK_ROOT) $options]

    # base grid with midpoint probes, then the grid refined where the tables bend
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set slew_probe [dict create slews [ks::midpoints $slews] loads [ks::ends_and_middle $loads]]
    set load_probe [dict create slews [ks::ends_and_middle $slews] loads [ks::midpoints $loads]]
    set records [{*}$run first [list base $grid slew_probe $slew_probe load_probe $load_probe]]
    set result [ks::reduce $records $plan $corner base $grid]
    set added_slews [ks::bends $result [ks::reduce $records $plan $corner slew_probe $slew_probe] slews]
    set added_loads [ks::bends $result [ks::reduce $records $plan $corner load_probe $load_probe] loads]
    if {[llength $added_slews] + [llength $added_loads] > 0} {
        set grid [dict create \
            slews [lsort -real [concat $slews $added_slews]] \
            loads [lsort -real [concat $loads $added_loads]]]
        set result [ks::reduce [{*}$run refined [list refined $grid]] $plan $corner refined $grid]
    }
    dict set result added [dict create slews $added_slews loads $added_loads]
    dict set result cell $cell
    dict set result corner $corner
    dict set result plan $plan
    ks::write_text [file join $work results.tcl] $result
    return $result
}

proc ks::run_grid {work cell table corner plan netlist pdk_root options tag grids} {
    set deck deck_$tag.sp
    set log ngspice_$tag.txt
    ks::write_deck [file join $work $deck] $cell $table $corner $plan $netlist $pdk_root $grids $options
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b $deck > $log 2>&1"} message]} {
        error "ngspice failed on $cell at [dict get $corner name] (see $work/$log): $message"
    }
    return [ks::read_log [file join $work $log]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER"
        exit 2
    }
    if {[catch {ks::characterise $root {*}$argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
