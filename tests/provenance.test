source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha256
foreach part {corners deck libread} {
    source [file join $root char $part.tcl]
}
source [file join $root char datasheet.tcl]

proc scratch {files} {
    set folder [file join [temporaryDirectory] digest]
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

# input digest

test digest-known {the digest of one file is the SHA-256 of its path and hash} -body {
    set folder [scratch {a.txt abc}]
    ks::input_digest $folder a.txt
} -result [sha2::sha256 -hex "a.txt [sha2::sha256 -hex abc]"]

test digest-order {the order in which make lists the inputs does not matter} -body {
    set folder [scratch {a.txt abc b.txt def}]
    expr {[ks::input_digest $folder {a.txt b.txt}] eq [ks::input_digest $folder {b.txt a.txt}]}
} -result 1

test digest-content {one changed byte changes the digest} -body {
    set first [ks::input_digest [scratch {a.txt abc b.txt def}] {a.txt b.txt}]
    set second [ks::input_digest [scratch {a.txt abc b.txt deg}] {a.txt b.txt}]
    expr {$first ne $second}
} -result 1

test digest-name {a renamed input changes the digest} -body {
    set first [ks::input_digest [scratch {a.txt abc}] a.txt]
    set second [ks::input_digest [scratch {c.txt abc}] c.txt]
    expr {$first ne $second}
} -result 1

test digest-missing {a missing input fails} -body {
    outcome {ks::input_digest [scratch {a.txt abc}] {a.txt gone.txt}}
} -result {input gone.txt: no such file}

test digest-empty {no inputs at all fails} -body {
    outcome {ks::input_digest [scratch {}] {}}
} -result {no input files to take a digest of}

test run-note-unset {a page built outside make cannot name its inputs} -body {
    set saved [array get ::env KS_INPUTS]
    unset -nocomplain ::env(KS_INPUTS)
    set result [outcome {ks::run_note $root build/page.md}]
    array set ::env $saved
    set result
} -match glob -result {KS_INPUTS is not set*}

test run-note-text {the note names the target and the first 16 digits of the digest} -body {
    set folder [scratch {a.txt abc}]
    set saved [array get ::env KS_INPUTS]
    set ::env(KS_INPUTS) a.txt
    set note [ks::run_note $folder build/page.md]
    unset ::env(KS_INPUTS)
    array set ::env $saved
    expr {$note eq "`make build/page.md` on inputs with SHA-256 digest `[string range [ks::input_digest $folder a.txt] 0 15]`"}
} -result 1

# model files of a datasheet

test model-rows-tt {the typical row names the tt section and its FET parameters} -body {
    set rows [ks::model_rows $root $::env(PDK_ROOT)]
    lassign [lindex $rows 0] corner section files
    list $corner $section [string match {*`continuous/parameters_fet_tt.spice`*} $files] [llength $rows]
} -result {tt_025C_1v80 tt 1 3}

file delete -force [file join [temporaryDirectory] digest]

test model-rows-nokit {a kit root with no combined models fails} -body {
    outcome {ks::model_rows $root [file join [temporaryDirectory] nokit]}
} -match glob -result {*no such file*}

finish
