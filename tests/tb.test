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

test tb-block {the block netlist matches the reference on every vector} -body {
    lassign [driver [file join $root block adder8_block.v] $work] status output
    list $status $output [file exists [file join $work adder8_block.txt]]
} -match glob -result {0 {adder8_block: 131072 vectors compared*} 1}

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

file delete -force $work
finish
