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
