source [file join [file dirname [file normalize [info script]]] common.tcl]

# Folders of the ngspice runs in the text of `make -n`, with an error for a recipe line
# that starts more than one run, a folder run twice, or no run at all
proc ngspice_folders {text} {
    set folders {}
    foreach line [split $text \n] {
        set count [llength [regexp -all -inline {ngspice -b} $line]]
        if {$count == 0} continue
        if {$count > 1} {
            error "one recipe line starts $count ngspice runs: $line"
        }
        if {![regexp {^cd (\S+) && ngspice -b deck\.sp } $line -> folder]} {
            error "an ngspice run outside its own folder: $line"
        }
        if {$folder in $folders} {
            error "ngspice runs twice in $folder"
        }
        lappend folders $folder
    }
    if {[llength $folders] == 0} {
        error "no ngspice run in the make output"
    }
    return $folders
}

test runs-one-per-line {one run per recipe line, each in its own folder} -body {
    ngspice_folders "cd build/a && ngspice -b deck.sp > ngspice.part 2>&1\nmv x y\ncd build/b && ngspice -b deck.sp > ngspice.part 2>&1"
} -result {build/a build/b}

test runs-two-in-a-line {two runs side by side in one recipe line fail} -body {
    outcome {ngspice_folders "cd build/a && ngspice -b deck.sp & cd build/b && ngspice -b deck.sp & wait"}
} -match glob -result {one recipe line starts 2 ngspice runs*}

test runs-same-folder {a folder run twice fails} -body {
    outcome {ngspice_folders "cd build/a && ngspice -b deck.sp > o\ncd build/a && ngspice -b deck.sp > o"}
} -result {ngspice runs twice in build/a}

test runs-none {a make output with no run fails} -body {
    outcome {ngspice_folders "tclsh assign/assign.tcl part-decks dom_and2_1_fast"}
} -result {no ngspice run in the make output}

test runs-make {every ngspice process that make would start for the views is a recipe line of its own} -body {
    set text [exec make -C $root -n -B built 2>@1]
    set folders [ngspice_folders $text]
    list [expr {[llength $folders] > 0}] [llength [lsearch -all -glob $folders build/assign/*]] \
        [llength [lsearch -all -glob $folders build/char/*]]
} -match glob -result {1 [1-9]* [1-9]*}

# make on a PATH that holds only sh, tclsh and make itself
test runs-missing-tools {make names every missing tool of the README and starts nothing} -body {
    set bin [file join [temporaryDirectory] bare_bin]
    file delete -force $bin
    file mkdir $bin
    foreach tool {sh tclsh} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    set make [auto_execok make]
    catch {exec env PATH=$bin $make -C $root -n all 2>@1} text
    file delete -force $bin
    list [regexp -inline -line {missing tools: .*} $text] [regexp -line {^(echo|cd|tclsh) } $text]
} -result {{{missing tools: magic netgen ngspice openroad iverilog vvp klayout signoff.  Stop.}} 0}

test runs-scripts {no script of ours starts ngspice itself; make does} -body {
    set found {}
    foreach path [concat [glob -directory [file join $root assign] *.tcl] [glob -directory [file join $root char] *.tcl] \
            [glob -directory [file join $root study] */*.tcl]] {
        set number 0
        foreach line [split [ks::read_text $path script] \n] {
            incr number
            if {[regexp {ngspice -b|exec.*ngspice} $line]} {
                lappend found "[file tail $path]:$number"
            }
        }
    }
    set found
} -result {}

finish
