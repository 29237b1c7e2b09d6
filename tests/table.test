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

test template-missing-key {a template without a key fails} -body {
    set path [file join [temporaryDirectory] template_short.tcl]
    set handle [open $path w]
    puts $handle {dict create site ks12t height 4.08}
    close $handle
    outcome {ks::read_template $path}
} -cleanup {
    file delete $path
} -match glob -result {*missing key site_width*}

finish
