source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root gen diffusion.tcl]

# Source and drain area and perimeter per device terminal net, from a Magic netlist:
# {model gate} -> {net {area perimeter} ...}
proc extracted_terminals {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+(.*)$} $line -> d g s model rest]} continue
        foreach key {ad as pd ps} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
                error "$path: no $key in '$line'"
            }
            set $key $value
        }
        # the RC extraction splits a net into NET__PIECE nodes
        foreach terminal {d g s} {
            regsub {__.*$} [set $terminal] {} $terminal
        }
        dict set result [list $model [string tolower $g]] [dict create [string tolower $d] [list $ad $pd] [string tolower $s] [list $as $ps]]
    }
    return $result
}

# The model's figures in the same form
proc model_terminals {table} {
    set geometry [ks::diffusion_geometry $::template $table]
    set result [dict create]
    dict for {device info} [dict get $table devices] {
        set shape [dict get $geometry $device]
        dict set result [list [dict get $info device] [string tolower [dict get $info g]]] [dict create \
            [string tolower [dict get $info d]] [list [dict get $shape ad] [dict get $shape pd]] \
            [string tolower [dict get $info s]] [list [dict get $shape as] [dict get $shape ps]]]
    }
    return $result
}

proc compare_terminals {model extracted} {
    set misses {}
    if {[lsort [dict keys $model]] ne [lsort [dict keys $extracted]]} {
        return [list "devices differ: [dict keys $model] against [dict keys $extracted]"]
    }
    dict for {key nets} $model {
        dict for {net figures} $nets {
            if {![dict exists $extracted $key $net]} {
                lappend misses "$key has no terminal on $net in the extraction"
                continue
            }
            foreach mine $figures theirs [dict get $extracted $key $net] what {area perimeter} {
                if {abs($mine - $theirs) > 0.01 * $theirs} {
                    lappend misses "$key $net $what: model $mine, extracted $theirs"
                }
            }
        }
    }
    return $misses
}

test geometry-inv {the model's diffusion of inv_1 equals Magic's extraction} -body {
    set table [ks::read_table [file join $root cells inv_1.tcl] $template]
    compare_terminals [model_terminals $table] [extracted_terminals [file join $root build extracted inv_1.spice]]
} -result {}

test geometry-domino {the model's diffusion of both dom_ao21_1 cells, with their wide and narrow neighbours, equals Magic's extraction} -body {
    set misses {}
    foreach cell {dom_ao21_1_fast dom_ao21_1_mixed} {
        set table [ks::read_table [file join $root cells $cell.tcl] $template]
        lappend misses {*}[compare_terminals [model_terminals $table] [extracted_terminals [file join $root build extracted $cell.spice]]]
    }
    set misses
} -result {}

test geometry-vth-change {the model's stretched junctions in the probe equal Magic's extraction} -body {
    exec -ignorestderr sh -c "cd $root && signoff extract tests/cases/probe_vth.toml probe_vth > build/probe_vth.extract.txt 2>&1"
    set table [ks::read_table [file join $cases probe_vth.tcl] $template]
    compare_terminals [model_terminals $table] [extracted_terminals [file join $root build extracted probe_vth.spice]]
} -result {}

test junction-same {devices of one Vth share a plain contact column} -body {
    ks::junction_length $template sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
} -result 0.29

test junction-lvt {an lvt and a standard nfet need 0.415 um between their gates, in either order} -body {
    list [ks::junction_length $template sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8] \
        [ks::junction_length $template sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt]
} -result {0.415 0.415}

test junction-hvt {an hvt and a standard pfet need 0.36 um} -body {
    ks::junction_length $template sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8
} -result 0.36

test junction-lvt-hvt {an lvt and an hvt pfet need 0.74 um} -body {
    ks::junction_length $template sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt
} -result 0.74

test gap-short {a gap shorter than a plain contact column is rejected} -body {
    set table [ks::load_dict [file join $cases probe_vth.tcl] table]
    dict set table groups p_std gap 0.28
    set path [file join [temporaryDirectory] probe_vth.tcl]
    set handle [open $path w]
    puts $handle [list dict create {*}$table]
    close $handle
    outcome {ks::read_table $path $template}
} -cleanup {
    file delete $path
} -match glob -result {*gap that is not a number of at least 0.29 um*}

finish
