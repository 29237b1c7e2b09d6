source [file join [file dirname [file normalize [info script]]] common.tcl]

test table-w-at-least {a W of exactly 0.42 um is read} -body {
    set table [ks::read_table [case_path table_w042] $template]
    dict get $table devices MN w
} -result 0.42

test table-w-below {a W one grid step below 0.42 um is rejected} -body {
    outcome {ks::read_table [case_path table_w0415] $template}
} -match glob -result {*device MN W 0.415 um is below 0.42 um*}

test table-l-rule {an nfet at L 0.18 um breaks the device rule} -body {
    outcome {ks::read_table [case_path table_nfet_l018] $template}
} -match glob -result {*L 0.18 um breaks the device rule*}

test table-pfet-lvt-short {pfet_01v8_lvt at L 0.15 passes the reader and is left to the generator} -body {
    dict get [ks::read_table [case_path clamp_pfet_lvt_l015] $template] devices MP l
} -result 0.15

test table-pfet-lvt-least {pfet_01v8_lvt at its least L of 0.35 um is read} -body {
    dict get [ks::read_table [case_path table_pfet_lvt_l035] $template] devices MP l
} -result 0.35

# Least L of one model in the kit's Magic device defaults, whose procedure is run in a safe interpreter
proc kit_least_l {model} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tcl]
    set text [ks::read_text $path "the kit's Magic script"]
    set start [string first "proc sky130::${model}_defaults " $text]
    if {$start < 0} {
        error "$path: no defaults for $model"
    }
    set end [string first \n $text $start]
    while {$end >= 0 && ![info complete [string range $text $start $end]]} {
        set end [string first \n $text [expr {$end + 1}]]
    }
    if {$end < 0} {
        error "$path: the defaults of $model do not end"
    }
    set sandbox [interp create -safe]
    set failed [catch {
        $sandbox eval {namespace eval sky130 {}}
        $sandbox eval [string range $text $start $end]
        $sandbox eval [list sky130::${model}_defaults]
    } defaults]
    interp delete $sandbox
    if {$failed || [catch {dict get $defaults lmin} least] || ![ks::is_number $least]} {
        error "$path: no lmin for $model"
    }
    return $least
}

test table-rule-l-kit {each model's rule L is the least L of the kit's own device defaults} -body {
    set wrong {}
    dict for {model rule} $ks::devices {
        set least [kit_least_l $model]
        if {abs([dict get $rule l] - $least) > 1e-9} {
            lappend wrong "$model [dict get $rule l] against $least"
        }
    }
    set wrong
} -result {}

test table-rule-l-kit-unknown {a model the kit has no defaults for fails} -body {
    outcome {kit_least_l nokit__pfet_01v8}
} -match glob -result {*no defaults for nokit__pfet_01v8}

test table-unknown-model {a model of no kit on this machine is rejected} -body {
    outcome {ks::read_table [case_path table_nokit] $template}
} -match glob -result {*unknown model nokit__nfet_01v8*}

test table-missing {a missing table fails} -body {
    outcome {ks::read_table [case_path table_missing] $template}
} -match glob -result {*table_missing.tcl: no such file*}

test table-garbled {a table with an unclosed brace fails} -body {
    outcome {ks::read_table [case_path table_garbled] $template}
} -match glob -result {*cannot be read*}

test table-not-dict {a table that is no dict fails} -body {
    outcome {ks::read_table [case_path table_not_dict] $template}
} -match glob -result {*does not evaluate to a dict*}

test table-sandbox {a table cannot run commands outside its safe interpreter} -body {
    set path [file join [temporaryDirectory] table_exec.tcl]
    set handle [open $path w]
    puts $handle {exec touch escaped; dict create name table_exec}
    close $handle
    outcome {ks::read_table $path $template}
} -cleanup {
    file delete $path
} -match glob -result {*invalid command name "exec"*}

test table-cells {every committed cell table is read} -body {
    set unread {}
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        if {[catch {ks::read_table $path $template} message]} {
            lappend unread $message
        }
    }
    set unread
} -result {}

# Edges: li1 keeps 0.085 and poly 0.105 from every edge, met1 only stays inside the
# 1.38 um outline of these 3-site cases
test table-wire-right-in {an li1 wire 5 nm into the keep-out of the right edge is refused} -body {
    outcome {ks::read_table [case_path table_wire_right_in] $template}
} -match glob -result {*: li1 of wire {li1 0.825 0.70 1.30 3.25} on Y reaches x 1.300, inside the 0.085 um li1 keep-out of the right edge of table_wire_right_in at 1.380 um}

test table-wire-right-on {an li1 wire ending on the keep-out line of the right edge is read} -body {
    outcome {ks::read_table [case_path table_wire_right_on] $template}
} -result ok

test table-wire-right-past {an li1 wire drawn to 12.35 for 1.235 is refused as past the right edge} -body {
    outcome {ks::read_table [case_path table_wire_right_past] $template}
} -match glob -result {*: li1 of wire {li1 0.825 0.70 12.35 3.25} on Y reaches x 12.350, past the right edge of table_wire_right_past at 1.380 um}

test table-wire-reversed {an li1 wire into the right keep-out is refused when given from its far corner} -body {
    outcome {ks::read_table [case_path table_wire_reversed] $template}
} -match glob -result {*: li1 of wire {li1 1.30 3.25 0.825 0.70} on Y reaches x 1.300, inside the 0.085 um li1 keep-out of the right edge *}

test table-wire-left-in {an li1 wire 5 nm into the keep-out of the left edge is refused} -body {
    outcome {ks::read_table [case_path table_wire_left_in] $template}
} -match glob -result {*: li1 of wire {li1 0.08 1.715 0.565 1.955} on A reaches x 0.080, inside the 0.085 um li1 keep-out of the left edge of table_wire_left_in at 0.000 um}

test table-wire-left-on {an li1 wire starting on the keep-out line of the left edge is read} -body {
    outcome {ks::read_table [case_path table_wire_left_on] $template}
} -result ok

test table-wire-left-past {an li1 wire drawn from -0.145 for 0.145 is refused as past the left edge} -body {
    outcome {ks::read_table [case_path table_wire_left_past] $template}
} -match glob -result {*: li1 of wire {li1 -0.145 1.715 0.565 1.955} on A reaches x -0.145, past the left edge of table_wire_left_past at 0.000 um}

test table-wire-bottom-in {an li1 wire 5 nm into the keep-out of the bottom edge is refused} -body {
    outcome {ks::read_table [case_path table_wire_bottom_in] $template}
} -match glob -result {*: li1 of wire {li1 0.825 0.08 1.235 3.25} on Y reaches y 0.080, inside the 0.085 um li1 keep-out of the bottom edge *}

test table-wire-top-on {an li1 wire ending on the keep-out line of the top edge is read} -body {
    outcome {ks::read_table [case_path table_wire_top_on] $template}
} -result ok

test table-met1-right-on {a met1 wire ending on the right edge is read, as met1 has no keep-out} -body {
    outcome {ks::read_table [case_path table_met1_right_on] $template}
} -result ok

test table-met1-right-past {a met1 wire 5 nm past the right edge is refused} -body {
    outcome {ks::read_table [case_path table_met1_right_past] $template}
} -match glob -result {*: met1 of wire {met1 0.825 1.0 1.385 1.3} on Y reaches x 1.385, past the right edge *}

test table-wire-garbled {a wire coordinate that is no number is refused} -body {
    outcome {ks::read_table [case_path table_wire_garbled] $template}
} -match glob -result {*table_wire_garbled.tcl: wire on Y: 'li1 0.825 0.70 1.2.35 3.25' has 1.2.35 for a coordinate}

test table-gate-right-in {a gate contact with its poly 5 nm into the keep-out of the right edge is refused} -body {
    outcome {ks::read_table [case_path table_gate_right_in] $template}
} -match glob -result {*: poly of the gate contact for A at {1.115 1.80} reaches x 1.280, inside the 0.105 um poly keep-out of the right edge of table_gate_right_in at 1.380 um}

test table-gate-right-on {a gate contact with its poly ending on the keep-out line of the right edge is read} -body {
    outcome {ks::read_table [case_path table_gate_right_on] $template}
} -result ok

test table-gate-right-past {a gate contact at x 4.0 for 0.40 is refused as past the right edge} -body {
    outcome {ks::read_table [case_path table_gate_right_past] $template}
} -match glob -result {*: poly of the gate contact for A at {4.0 1.80} reaches x 4.165, past the right edge of table_gate_right_past at 1.380 um}

test table-gate-left-in {a gate contact with its poly 5 nm into the left keep-out and its li1 clear of it is refused} -body {
    outcome {ks::read_table [case_path table_gate_left_in] $template}
} -match glob -result {*: poly of the gate contact for A at {0.265 1.80} reaches x 0.100, inside the 0.105 um poly keep-out of the left edge of table_gate_left_in at 0.000 um}

test table-gate-left-on {a gate contact with its poly starting on the keep-out line of the left edge is read} -body {
    outcome {ks::read_table [case_path table_gate_left_on] $template}
} -result ok

test table-gate-left-past {a gate contact at x -0.40 for 0.40 is refused as past the left edge} -body {
    outcome {ks::read_table [case_path table_gate_left_past] $template}
} -match glob -result {*: poly of the gate contact for A at {-0.40 1.80} reaches x -0.565, past the left edge of table_gate_left_past at 0.000 um}

test table-gate-garbled {a gate contact coordinate that is no number is refused} -body {
    outcome {ks::read_table [case_path table_gate_garbled] $template}
} -match glob -result {*table_gate_garbled.tcl: gate contact for A: '0.40 1.8O' has 1.8O for a coordinate}

# A 0.17 pin pad on the grid sits 0.145 from the edge, and a pin may be larger, so we
# move the pad's edge onto and past the li1 keep-out line by the pad size
test table-pin-right-in {a 0.30 um pin on the last column, 5 nm into the right keep-out, is refused} -body {
    outcome {ks::read_table [case_path table_pin_right] [dict replace $template pin_size 0.30]}
} -match glob -result {*: li1 of pin Y at {1.15 1.87} reaches x 1.300, inside the 0.085 um li1 keep-out of the right edge of table_pin_right at 1.380 um}

test table-pin-right-on {a 0.29 um pin on the last column, ending on the right keep-out line, is read} -body {
    outcome {ks::read_table [case_path table_pin_right] [dict replace $template pin_size 0.29]}
} -result ok

test table-pin-right-past {a pin in the next cell's first column is refused as past the right edge} -body {
    outcome {ks::read_table [case_path table_pin_right_past] $template}
} -match glob -result {*: li1 of pin Y at {1.61 1.87} reaches x 1.695, past the right edge of table_pin_right_past at 1.380 um}

test table-pin-left-in {a 0.30 um pin on the first column, 5 nm into the left keep-out, is refused} -body {
    outcome {ks::read_table [case_path table_pin_left] [dict replace $template pin_size 0.30]}
} -match glob -result {*: li1 of pin A at {0.23 1.87} reaches x 0.080, inside the 0.085 um li1 keep-out of the left edge of table_pin_left at 0.000 um}

test table-pin-left-on {a 0.29 um pin on the first column, starting on the left keep-out line, is read} -body {
    outcome {ks::read_table [case_path table_pin_left] [dict replace $template pin_size 0.29]}
} -result ok

test table-pin-left-past {a pin in the column left of the cell is refused as past the left edge} -body {
    outcome {ks::read_table [case_path table_pin_left_past] $template}
} -match glob -result {*: li1 of pin A at {-0.23 1.87} reaches x -0.315, past the left edge of table_pin_left_past at 0.000 um}

# Poly and li1 pads that ks::gate_contact paints for a contact on a lone gate, with
# Magic's paint replaced by a recorder
proc painted_contact {shape} {
    set sandbox [interp create]
    set failed [catch {
        $sandbox eval [list source [file join $::root gen wiring.tcl]]
        $sandbox eval {
            set painted {}
            proc ks::paint_rect {layer x1 y1 x2 y2} {
                lappend ::painted [list $layer $x1 $y1 $x2 $y2]
            }
        }
        $sandbox eval [list ks::gate_contact {n1 {type n gates {{1.0 0.5 2.5 A 0.15 MN}}}} {} A 1.0 1.5 $shape]
        $sandbox eval {set painted}
    } painted]
    interp delete $sandbox
    if {$failed} {
        error $painted
    }
    set pads {}
    foreach rect $painted {
        lassign $rect layer x1 y1 x2 y2
        if {$layer in {poly locali}} {
            lappend pads [list [expr {$layer eq "locali" ? "li1" : "poly"}] $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -index 0 $pads]
}

test table-contact-sizes {the reader takes each gate contact at the pads the generator paints} -body {
    set wrong {}
    foreach shape {wide tall} {
        set table [dict create wires {} gates [list A [list 1.0 1.5 $shape]] pins {}]
        set read [lsort -index 0 [lmap item [ks::table_shapes table_contact $template $table] {lrange $item 1 end}]]
        set painted [painted_contact $shape]
        if {[llength $read] != 2 || [llength $painted] != 2} {
            lappend wrong "$shape: read $read, painted $painted"
            continue
        }
        foreach a $read b $painted {
            foreach u [lrange $a 1 end] v [lrange $b 1 end] {
                if {[lindex $a 0] ne [lindex $b 0] || abs($u - $v) > 1e-6} {
                    lappend wrong "$shape: read $a, painted $b"
                    break
                }
            }
        }
    }
    set wrong
} -result {}

test template-missing-key {a template without a key fails} -body {
    set path [file join [temporaryDirectory] template_short.tcl]
    set handle [open $path w]
    puts $handle {dict create site ks12t height 4.08}
    close $handle
    outcome {ks::read_template $path}
} -cleanup {
    file delete $path
} -match glob -result {*missing key site_width*}

test word-list {names in a sentence take commas and a last "and"} -body {
    list [ks::word_list {}] [ks::word_list MP2] [ks::word_list {MP2 MN4}] [ks::word_list {MP2 MN4 MPB}]
} -result {{} MP2 {MP2 and MN4} {MP2, MN4 and MPB}}

finish
