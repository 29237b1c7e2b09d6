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

proc ks::cell_plan {table} {
    lassign [ks::cell_pins $table] inputs outputs
    if {[dict exists $table arcs]} {
        set arcs [dict get $table arcs]
    } else {
        set arcs [ks::static_arcs $table]
    }
    return [dict create inputs $inputs outputs $outputs arcs $arcs states [ks::vectors $inputs]]
}
