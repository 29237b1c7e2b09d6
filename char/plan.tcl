# What to simulate for one cell: inputs, outputs, arcs and leakage states

namespace eval ks {}

# Liberty function to a Tcl expression over an array of pin values
proc ks::function_expr {function} {
    if {![regexp {^[A-Za-z0-9_!&|^()' ]+$} $function]} {
        error "function '$function' has characters outside ! & | ^ ( ) and pin names"
    }
    set text [string map {& " && " | " || " ^ " ^ "} $function]
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {$value(\1)} text
    return $text
}

proc ks::evaluate {function values} {
    array set value $values
    set script [ks::function_expr $function]
    if {[catch {expr $script} result]} {
        error "function '$function' cannot be evaluated: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Every assignment of 0 and 1 to the pins, first pin most significant
proc ks::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend vector [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

proc ks::supply_pins {} {
    return {VGND VPWR}
}

# Inputs and outputs: outputs are the pins the function names, inputs the other signal ports
proc ks::cell_pins {table} {
    set outputs [expr {[dict exists $table function] ? [dict keys [dict get $table function]] : {}}]
    set inputs {}
    foreach port [dict get $table ports] {
        if {$port ni $outputs && $port ni [ks::supply_pins]} {
            lappend inputs $port
        }
    }
    return [list $inputs $outputs]
}

# Arcs of a static cell: for every input, output and side state in which the input
# alone moves the output, one case per input edge
proc ks::static_arcs {table} {
    lassign [ks::cell_pins $table] inputs outputs
    set arcs {}
    foreach output $outputs {
        set function [dict get $table function $output]
        foreach input $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $input]
            set cases {}
            set senses {}
            foreach side [ks::vectors $sides] {
                set low [ks::evaluate $function [concat $side [list $input 0]]]
                set high [ks::evaluate $function [concat $side [list $input 1]]]
                if {$low == $high} continue
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend senses $sense
                foreach input_edge {rise fall} {
                    set output_edge [expr {($input_edge eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
                    lappend cases [dict create side $side input_edge $input_edge output_edge $output_edge]
                }
            }
            if {[llength $cases] == 0} continue
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create from $input to $output sense $sense cases $cases]
        }
    }
    return $arcs
}

# Clock pin of a domino cell, from precharge, which must be !CLK for one of its clock pins
proc ks::domino_clock {table} {
    foreach key {clock_pins precharge} {
        if {![dict exists $table $key]} {
            error "domino cell [dict get $table name]: no $key"
        }
    }
    set clocks [dict get $table clock_pins]
    if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} [dict get $table precharge] -> clock] || $clock ni $clocks} {
        error "domino cell [dict get $table name]: precharge '[dict get $table precharge]' is not !CLOCK for a pin of clock_pins {$clocks}"
    }
    return $clock
}

# Arcs of a domino cell. A data input only rises, and only while the clock is high, so
# its arc has one rising case per side state with the clock high in which it alone raises
# the output. The clock arc has a rising and a falling case for every data state in which
# the output follows the clock.
proc ks::domino_arcs {table clock} {
    lassign [ks::cell_pins $table] inputs outputs
    if {$clock ni $inputs} {
        error "domino cell [dict get $table name]: clock $clock is not an input"
    }
    set data [lsearch -all -inline -not -exact $inputs $clock]
    set arcs {}
    foreach output $outputs {
        set function [dict get $table function $output]
        foreach input $data {
            set sides [lsearch -all -inline -not -exact $data $input]
            set cases {}
            foreach side [ks::vectors $sides] {
                set side [concat $side [list $clock 1]]
                set low [ks::evaluate $function [concat $side [list $input 0]]]
                set high [ks::evaluate $function [concat $side [list $input 1]]]
                if {$low && !$high} {
                    error "domino cell [dict get $table name]: $output falls as $input rises, so the function is not monotonic"
                }
                if {$low == $high} continue
                lappend cases [dict create side $side input_edge rise output_edge rise]
            }
            if {[llength $cases] > 0} {
                lappend arcs [dict create from $input to $output sense positive_unate cases $cases]
            }
        }

        set cases {}
        foreach side [ks::vectors $data] {
            if {[ks::evaluate $function [concat $side [list $clock 0]]]} {
                error "domino cell [dict get $table name]: $output is high while $clock is low"
            }
            if {![ks::evaluate $function [concat $side [list $clock 1]]]} continue
            foreach edge {rise fall} {
                lappend cases [dict create side $side input_edge $edge output_edge $edge]
            }
        }
        if {[llength $cases] == 0} {
            error "domino cell [dict get $table name]: $output never rises"
        }
        lappend arcs [dict create from $clock to $output sense positive_unate cases $cases]
    }
    return $arcs
}

# A domino plan also names its clock, which the deck needs for every case and leakage state
proc ks::cell_plan {table} {
    lassign [ks::cell_pins $table] inputs outputs
    set domino [expr {[dict exists $table kind] && [dict get $table kind] eq "domino"}]
    if {$domino} {
        set clock [ks::domino_clock $table]
        set arcs [ks::domino_arcs $table $clock]
    } elseif {[dict exists $table arcs]} {
        set arcs [dict get $table arcs]
    } else {
        set arcs [ks::static_arcs $table]
    }
    set plan [dict create inputs $inputs outputs $outputs arcs $arcs states [ks::vectors $inputs]]
    if {$domino} {
        dict set plan clock $clock
    }
    return $plan
}
