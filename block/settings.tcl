# Settings of the block flow, from the environment that make sets

namespace eval block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tap tap_1
    variable fillers {tap_1}
}

source [file join $block::root gen table.tcl]

proc block::setting {name {default ""}} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    if {$default eq ""} {
        error "block flow: $name is not set (the flow is run by make block)"
    }
    return $default
}

proc block::require {what path} {
    if {![file isfile $path]} {
        error "block flow: $what $path: no such file"
    }
    return $path
}

proc block::settings {} {
    variable root
    variable template
    variable tech_lef
    variable site_lef
    variable cell_lefs
    variable liberty
    variable netlist
    variable top
    variable out

    set pdk [block::setting PDK_ROOT]
    set template_file [block::setting KS_TEMPLATE [file join $root template ks12t.tcl]]
    set lef_dir [block::setting KS_LEF_DIR [file join $root lef]]
    set tech_lef [block::setting KS_TECH_LEF \
        [file join $pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]
    set site_lef [file join $lef_dir keeperslice_site.lef]
    set cell_lefs [lmap cell [block::setting KS_CELLS] {file join $lef_dir $cell.lef}]
    set liberty [block::setting KS_LIBERTY [file join $root lib keeperslice__tt_025C_1v80.lib]]
    set netlist [block::setting KS_NETLIST]
    set top [block::setting KS_TOP]
    set out [block::setting KS_OUT [file join $root build block]]

    # every input before any is read
    block::require template $template_file
    block::require "technology LEF" $tech_lef
    block::require "site LEF" $site_lef
    foreach path $cell_lefs {
        block::require "cell LEF" $path
    }
    block::require Liberty $liberty
    block::require netlist $netlist
    if {[catch {ks::read_template $template_file} template]} {
        error "block flow: $template"
    }
    file mkdir $out
}
