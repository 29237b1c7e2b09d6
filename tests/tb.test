source [file join [file dirname [file normalize [info script]]] common.tcl]

set driver [file join $root tb adder8.tcl]
set work [file join $root build test adder8_tb]
file delete -force $work

# Exit status and output of the testbench driver
proc driver {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::driver {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test tb-block {the block netlist matches the reference on every vector and settles inside the evaluate phase} -body {
    lassign [driver [file join $root block adder8_block.v] $work] status output
    list $status $output [file exists [file join $work adder8_block.txt]]
} -match regexp -result {^0 \{adder8_block: 131072 vectors compared, outputs settle [0-4]\.\d{3} ns after CLK rises, within the 5\.000 ns evaluate phase\} 1$}

# cout_n held to 3 ns after CLK rises, and to a later time in the vectors with a = 100

test tb-settle-in-time {outputs that settle 1 ps before the compare pass, and the latest settling is reported} -body {
    lassign [driver [file join $cases adder8_block_in_time.v] $work] status output
    list $status $output [file exists [file join $work adder8_block_in_time.txt]]
} -result {0 {adder8_block: 131072 vectors compared, outputs settle 4.999 ns after CLK rises, within the 5.000 ns evaluate phase} 1}

test tb-settle-at-compare {an output that settles at the compare fails} -body {
    lassign [driver [file join $cases adder8_block_at_compare.v] $work] status output
    list $status [regexp -inline -line {late at .*$} $output] [file exists [file join $work adder8_block_at_compare.txt]]
} -result {1 {{late at a=100 b=0 cin=0: outputs settle 5.000 ns after CLK rises, not before the compare at 5.000 ns}} 0}

test tb-settle-late {an output that settles 1 ps after the compare fails, though it ends right} -body {
    lassign [driver [file join $cases adder8_block_late.v] $work] status output
    list $status [regexp -inline -line {late at .*$} $output] [file exists [file join $work adder8_block_late.txt]]
} -result {1 {{late at a=100 b=0 cin=0: outputs settle 5.001 ns after CLK rises, not before the compare at 5.000 ns}} 0}

test tb-swapped {exchanging the generate and propagate cells of bit 3 fails at the first vector it breaks} -body {
    lassign [driver [file join $cases adder8_block_swapped.v] $work] status output
    list $status [regexp -inline -line {mismatch at .*$} $output] [file exists [file join $work adder8_block_swapped.txt]]
} -result {1 {{mismatch at a=0 b=8 cin=0: sum=24 cout=0 cout_n=1, expected sum=8 cout=0 cout_n=1}} 0}

test tb-no-model {a missing cell model stops the compile} -body {
    set models [file join $work models]
    file mkdir $models
    foreach path [glob -directory [file join $root verilog] *.v] {
        if {[file tail $path] ne "dom_ao21_1_fast.v"} {
            file copy $path $models
        }
    }
    lassign [driver [file join $root block adder8_block.v] [file join $work missing] $models] status output
    list $status [regexp -all {Unknown module type: dom_ao21_1_fast} $output]
} -result {1 8}

test tb-no-netlist {a missing netlist is named} -body {
    driver [file join $work none.v] $work
} -result [list 1 "tb: no netlist [file join $work none.v]"]

# the driver's reading of the testbench's last line

source $driver

proc judge {line} {
    return [outcome {tb::judge case.v "netlist case.v\n$line\n"}]
}

test tb-judge-in-time {a settling time under the evaluate phase passes} -body {
    judge "adder8_block: 131072 vectors compared, outputs settle 4.999 ns after CLK rises, within the 5.000 ns evaluate phase"
} -result ok

test tb-judge-at-compare {a settling time equal to the evaluate phase fails} -body {
    judge "adder8_block: 131072 vectors compared, outputs settle 5.000 ns after CLK rises, within the 5.000 ns evaluate phase"
} -result {testbench on case.v: outputs settle 5.000 ns after CLK rises, not before the compare at 5.000 ns}

test tb-judge-no-settle {a last line without the settling time fails} -body {
    judge "adder8_block: 131072 vectors compared"
} -result "testbench on case.v did not compare all 131072 vectors:\nnetlist case.v\nadder8_block: 131072 vectors compared"

test tb-judge-garbled-settle {a settling time that is not a number fails} -body {
    judge "adder8_block: 131072 vectors compared, outputs settle 1.0x9 ns after CLK rises, within the 5.000 ns evaluate phase"
} -result {testbench on case.v gives no settling time: adder8_block: 131072 vectors compared, outputs settle 1.0x9 ns after CLK rises, within the 5.000 ns evaluate phase}

test tb-judge-short {a run that compared fewer vectors fails} -body {
    judge "adder8_block: 131071 vectors compared, outputs settle 1.000 ns after CLK rises, within the 5.000 ns evaluate phase"
} -match glob -result {testbench on case.v did not compare all 131072 vectors:*}

file delete -force $work
finish
