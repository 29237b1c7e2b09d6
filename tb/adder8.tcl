# adder8_block testbench under Icarus: tclsh tb/adder8.tcl NETLIST FOLDER ?MODEL_FOLDER ...?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]

namespace eval tb {
    variable vectors [expr {1 << 17}]
}

# Folders of cell models, those given or else verilog/. iverilog takes each cell from
# the first folder that has it, so a stand-in in a folder of KS_TB_MODELS, which come
# last, is used only while the committed model is missing.
proc tb::model_folders {root given} {
    set folders $given
    if {[llength $folders] == 0} {
        set folders [list [file join $root verilog]]
    }
    if {[info exists ::env(KS_TB_MODELS)]} {
        lappend folders {*}$::env(KS_TB_MODELS)
    }
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "no model folder $folder"
        }
    }
    return $folders
}

# Compile and run one netlist in FOLDER, leaving NAME.txt only when every vector matched
proc tb::run {root netlist folder models} {
    variable vectors
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set folders [tb::model_folders $root $models]
    set name [file rootname [file tail $netlist]]
    file mkdir $folder
    set image [file join $folder $name.vvp]
    set report [file join $folder $name.txt]
    set part $report.part
    file delete $image $report $part

    # compile
    # A warning fails the run as well, because an undeclared net in a netlist is only a
    # warning (-Wimplicit) and would otherwise float.
    set command [list iverilog -g2012 -gspecify -Wall -s adder8_tb -o $image]
    foreach model_folder $folders {
        lappend command -y $model_folder
    }
    lappend command -Y .v [file join $root tb adder8_tb.v] [file join $root rtl adder8.v] $netlist
    if {[catch {exec {*}$command 2>@1} output] || $output ne ""} {
        regsub {\n?child process exited abnormally$} $output "" output
        error "iverilog on $netlist:\n$output"
    }

    # run
    set handle [open $part w]
    puts $handle "netlist $netlist, cell models from [join $folders {, }]"
    close $handle
    set failed [catch {exec vvp -n $image >>& $part} message]
    set text [ks::read_text $part report]
    if {$failed} {
        error "testbench failed on $netlist:\n[string trim $text]"
    }
    set line [tb::judge $netlist $text]
    file rename $part $report
    return $line
}

# The testbench's closing line: every vector compared, and the outputs settled before the compare
proc tb::judge {netlist text} {
    variable vectors
    set pattern {^adder8_block: (\d+) vectors compared, outputs settle (\S+) ns after CLK rises, within the (\S+) ns evaluate phase$}
    if {![regexp -line $pattern $text line count settle evaluate] || $count != $vectors} {
        error "testbench on $netlist did not compare all $vectors vectors:\n[string trim $text]"
    }
    if {![ks::is_number $settle] || ![ks::is_number $evaluate]} {
        error "testbench on $netlist gives no settling time: $line"
    }
    if {$settle >= $evaluate} {
        error "testbench on $netlist: outputs settle $settle ns after CLK rises, not before the compare at $evaluate ns"
    }
    return $line
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tb/adder8.tcl NETLIST FOLDER ?MODEL_FOLDER ...?"
        exit 2
    }
    if {[catch {tb::run $root [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "tb: $message"
        exit 1
    }
    puts $message
}
