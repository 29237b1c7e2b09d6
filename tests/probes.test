source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

# signoff's DRC and LVS on a probe layout; returns {status-of-check {failing items}}
proc probe_run {name checks} {
    set config [file join tests cases $name.toml]
    set report [file join $::root build signoff $name report.json]
    file delete $report
    catch {exec -ignorestderr sh -c "cd $::root && signoff run $config --only [join $checks ,] > build/$name.signoff.txt 2>&1"}
    if {![file exists $report]} {
        error "signoff left no report for $name"
    }
    set handle [open $report r]
    set data [json::json2dict [read $handle]]
    close $handle
    set result {}
    foreach check $checks {
        if {![dict exists $data checks $check status]} {
            error "report for $name has no $check check"
        }
        set failing {}
        foreach item [dict get $data checks $check items] {
            if {[dict get $item status] ne "pass"} {
                lappend failing [dict get $item name]
            }
        }
        lappend result $check [dict get $data checks $check status] $failing
    }
    return $result
}

test probe-limits {an lvt nfet under an hvt pfet and a Vth change in a stack at the template's limits pass DRC and LVS} -body {
    probe_run probe_vth {drc lvs}
} -result {drc pass {} lvs pass {}}

test probe-lvtn9 {the lvt n-diffusion 5 nm above the template's top fails lvtn.9 and nothing else} -body {
    probe_run probe_vth_lvtn9 drc
} -result {drc fail probe_vth_lvtn9/lvtn.9}

test probe-lvtn3b {0.41 um of diffusion across a Vth change fails lvtn.3b and nothing else} -body {
    probe_run probe_vth_lvtn3b drc
} -result {drc fail probe_vth_lvtn3b/lvtn.3b}

finish
