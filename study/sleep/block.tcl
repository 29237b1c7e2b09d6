# Instance states of a structural block and the block's leakage from its cells' states

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root gen table.tcl]
source [file join $root char libread.tcl]
source [file join $root char switch.tcl]

namespace eval sleep {}

# Netlist

proc sleep::bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> high low] || $high < $low} {
        error "range '$range' of $name is not \[HIGH:LOW\]"
    }
    set bits {}
    for {set bit $high} {$bit >= $low} {incr bit -1} {
        lappend bits "$name\[$bit\]"
    }
    return $bits
}

# One module: its name, ports {name direction bits}, wires and instances {name cell {pin net ...}}
proc sleep::read_block {path} {
    set text [ks::read_text $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all -line {^\s*`.*$} $text "" text
    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> module header body]} {
        error "netlist $path: not one module ... endmodule"
    }
    set order [lmap port [split $header ,] {string trim $port}]
    set ports {}
    set wires {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|wire) (\[[^\]]*\] )?(\w+)$} $statement -> kind range name]} {
            set bits [sleep::bits $name [string trim $range]]
            if {$kind eq "wire"} {
                lappend wires {*}$bits
            } else {
                dict set ports $name [dict create direction $kind bits $bits]
            }
        } elseif {[regexp {^(\w+) (\w+) ?\((.*)\)$} $statement -> cell name connections]} {
            set pins {}
            foreach item [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*([\w\[\]']+)\s*\)\s*$} $item -> pin net]} {
                    error "netlist $path: instance $name has a connection '[string trim $item]' that is not .PIN(NET)"
                }
                if {[dict exists $pins $pin]} {
                    error "netlist $path: instance $name connects $pin twice"
                }
                dict set pins $pin $net
            }
            lappend instances [list $name $cell $pins]
        } else {
            error "netlist $path: cannot read '$statement'"
        }
    }
    foreach port $order {
        if {![dict exists $ports $port]} {
            error "netlist $path: port $port is not declared"
        }
    }
    if {[llength $instances] == 0} {
        error "netlist $path: no instance"
    }
    return [dict create module $module order $order ports $ports wires $wires instances $instances]
}

# Tables of every cell the block uses
proc sleep::cell_tables {root block} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set tables {}
    foreach instance [dict get $block instances] {
        set cell [lindex $instance 1]
        if {![dict exists $tables $cell]} {
            dict set tables $cell [ks::read_table [file join $root cells $cell.tcl] $template]
        }
    }
    return $tables
}

proc sleep::is_domino {table} {
    return [expr {[dict get $table kind] eq "domino"}]
}

# Liberty

# Leakage of every input state of each cell, in nW, keyed by the input values in the
# order of ks::cell_pins. Each state must appear exactly once.
proc sleep::liberty_leakage {path tables} {
    set library [ks::parse_liberty $path]
    set result {}
    dict for {cell table} $tables {
        lassign [ks::cell_pins $table] inputs
        set group [ks::lib_cell_group $library $cell]
        set states {}
        if {[llength $inputs] == 0} {
            set value [ks::attribute $group cell_leakage_power]
            if {![string is double -strict $value] || $value < 0} {
                error "Liberty $path: $cell leakage '$value' is not a number of nW"
            }
            dict set result $cell [list {} [expr {double($value)}]]
            continue
        }
        foreach entry [ks::children $group leakage_power] {
            set when [ks::attribute $entry when]
            set value [ks::attribute $entry value]
            if {![string is double -strict $value] || $value < 0} {
                error "Liberty $path: $cell leakage when '$when' is '$value', not a number of nW"
            }
            if {[catch {ks::when_state $when $inputs} state]} {
                error "Liberty $path: $cell leakage when '$when': $state"
            }
            set key [lmap pin $inputs {dict get $state $pin}]
            if {[dict exists $states $key]} {
                error "Liberty $path: $cell has two leakage entries for [ks::state_text $state]"
            }
            dict set states $key [expr {double($value)}]
        }
        foreach state [ks::vectors $inputs] {
            set key [lmap {pin value} $state {set value}]
            if {![dict exists $states $key]} {
                error "Liberty $path: $cell has no leakage for [ks::state_text $state]"
            }
        }
        dict set result $cell $states
    }
    return $result
}

# Evaluation

# Instances in an order where every input net is driven earlier or is a port. A loop or
# an undriven net fails.
proc sleep::order {block tables} {
    set known {}
    dict for {port entry} [dict get $block ports] {
        if {[dict get $entry direction] eq "input"} {
            foreach bit [dict get $entry bits] {
                dict set known $bit 1
            }
        }
    }
    dict set known 1'b0 1
    dict set known 1'b1 1
    set pending [dict get $block instances]
    set ordered {}
    while {[llength $pending] > 0} {
        set left {}
        foreach instance $pending {
            lassign $instance name cell pins
            set table [dict get $tables $cell]
            lassign [ks::cell_pins $table] inputs outputs
            set ready 1
            foreach pin $inputs {
                if {![dict exists $pins $pin]} {
                    error "instance $name ($cell): input $pin is not connected"
                }
                if {![dict exists $known [dict get $pins $pin]]} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend left $instance
                continue
            }
            foreach pin $outputs {
                if {![dict exists $pins $pin]} {
                    error "instance $name ($cell): output $pin is not connected"
                }
                set net [dict get $pins $pin]
                if {[dict exists $known $net]} {
                    error "instance $name ($cell): net $net has a second driver"
                }
                dict set known $net 1
            }
            lappend ordered $instance
        }
        if {[llength $left] == [llength $pending]} {
            error "instances [join [lmap instance $left {lindex $instance 0}] {, }] wait on nets that nothing drives"
        }
        set pending $left
    }
    return $ordered
}

# Data inputs of the block in the order of its header, with the clock apart. The clock
# is the port on the domino cells' clock pins.
proc sleep::block_inputs {block tables} {
    set clocks {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        set table [dict get $tables $cell]
        if {[sleep::is_domino $table]} {
            lappend clocks [dict get $pins [ks::domino_clock $table]]
        }
    }
    set clocks [lsort -unique $clocks]
    if {[llength $clocks] != 1} {
        error "the domino cells' clock pins are on [llength $clocks] nets ([join $clocks {, }]), not one"
    }
    set clock [lindex $clocks 0]
    set data {}
    foreach port [dict get $block order] {
        set entry [dict get $block ports $port]
        if {[dict get $entry direction] ne "input"} continue
        if {$port eq $clock} continue
        lappend data $port [dict get $entry bits]
    }
    if {![dict exists $block ports $clock]} {
        error "clock net $clock is not a port"
    }
    return [list $clock $data]
}

# Bit values of a vector code: the first port's highest bit is the most significant
proc sleep::vector_values {data code} {
    set bits [concat {*}[dict values $data]]
    set count [llength $bits]
    set values {}
    foreach bit $bits {
        incr count -1
        dict set values $bit [expr {($code >> $count) & 1}]
    }
    return $values
}

proc sleep::vector_text {data code} {
    set values [sleep::vector_values $data $code]
    set parts {}
    dict for {port bits} $data {
        set number 0
        foreach bit $bits {
            set number [expr {($number << 1) | [dict get $values $bit]}]
        }
        if {[llength $bits] > 1} {
            lappend parts [format "%s = 0x%0*X" $port [expr {([llength $bits] + 3) / 4}] $number]
        } else {
            lappend parts "$port = $number"
        }
    }
    return [join $parts {, }]
}

# Every net's value and every instance's input state for one vector code and clock level
proc sleep::evaluate {block tables ordered code clock_level} {
    lassign [sleep::block_inputs $block $tables] clock data
    set nets [sleep::vector_values $data $code]
    foreach bit [dict get $block ports $clock bits] {
        dict set nets $bit $clock_level
    }
    dict set nets 1'b0 0
    dict set nets 1'b1 1
    set states {}
    foreach instance $ordered {
        lassign $instance name cell pins
        set table [dict get $tables $cell]
        lassign [ks::cell_pins $table] inputs outputs
        set state {}
        foreach pin $inputs {
            lappend state $pin [dict get $nets [dict get $pins $pin]]
        }
        foreach pin $outputs {
            dict set nets [dict get $pins $pin] [ks::evaluate [dict get $table function $pin] $state]
        }
        dict set states $name $state
    }
    return [dict create nets $nets states $states]
}

# Block leakage in nW for one evaluation, with each instance's share
proc sleep::block_leakage {block tables leakage evaluation} {
    set total 0.0
    set shares {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell
        set state [dict get $evaluation states $name]
        set key [lmap {pin value} $state {set value}]
        if {![dict exists $leakage $cell]} {
            error "no leakage for cell $cell"
        }
        if {![dict exists $leakage $cell $key]} {
            error "no leakage for $cell in state [ks::state_text $state]"
        }
        set value [dict get $leakage $cell $key]
        dict set shares $name $value
        set total [expr {$total + $value}]
    }
    return [dict create total $total instances $shares]
}

# Search

# The body of a loop over every data vector at one clock level: each net a variable,
# each instance a look-up of its state code k<index> in its truth tables. Returns the
# body lines, the tables the loop reads, the instances in order and the bit count.
proc sleep::loop_body {block tables clock_level} {
    set ordered [sleep::order $block $tables]
    lassign [sleep::block_inputs $block $tables] clock data
    set bits [concat {*}[dict values $data]]
    set count [llength $bits]

    set variable {}
    set index 0
    set shift $count
    set body {}
    foreach bit $bits {
        incr shift -1
        dict set variable $bit n[incr index]
        lappend body "set n$index \[expr {(\$code >> $shift) & 1}\]"
    }
    foreach bit [dict get $block ports $clock bits] {
        dict set variable $bit n[incr index]
        lappend body "set n$index $clock_level"
    }
    foreach {constant value} {1'b0 0 1'b1 1} {
        dict set variable $constant n[incr index]
        lappend body "set n$index $value"
    }
    set truths {}
    set instance_index 0
    foreach instance $ordered {
        lassign $instance name cell pins
        set table [dict get $tables $cell]
        lassign [ks::cell_pins $table] inputs outputs
        incr instance_index
        set key {}
        set position [llength $inputs]
        foreach pin $inputs {
            incr position -1
            lappend key "(\$[dict get $variable [dict get $pins $pin]] << $position)"
        }
        lappend body "set k$instance_index \[expr {[expr {[llength $key] ? [join $key |] : 0}]}\]"
        foreach pin $outputs {
            dict set truths t${instance_index}_$pin [lmap state [ks::vectors $inputs] {
                ks::evaluate [dict get $table function $pin] $state}]
            dict set variable [dict get $pins $pin] n[incr index]
            lappend body "set n$index \[lindex \$t${instance_index}_$pin \$k$instance_index\]"
        }
    }
    return [list $body $truths $ordered $count]
}

# Leakage of every state of each instance in order, as flat lists by state code
proc sleep::instance_tables {ordered tables leakage prefix} {
    set result {}
    set index 0
    foreach instance $ordered {
        lassign $instance name cell
        incr index
        lassign [ks::cell_pins [dict get $tables $cell]] inputs
        if {![dict exists $leakage $cell]} {
            error "no leakage for cell $cell"
        }
        set values {}
        foreach state [ks::vectors $inputs] {
            set key [lmap {pin value} $state {set value}]
            if {![dict exists $leakage $cell $key]} {
                error "no leakage for $cell in state [ks::state_text $state]"
            }
            lappend values [dict get $leakage $cell $key]
        }
        if {[llength $inputs] == 0} {
            set values [list [dict get $leakage $cell {}]]
        }
        dict set result $prefix${index} $values
    }
    return $result
}

# Mean, least and greatest block leakage over every data vector at one clock level, for
# each leakage table given (one per corner) in a single pass. With bounds (each
# corner's least state) it also finds the vector whose worst ratio to them is least.
# The loop is written out as a procedure of its own, so the 2^17 vectors of the adder
# take seconds. Of equal figures the lowest code is kept.
proc sleep::scan {block tables leakages clock_level {bounds {}}} {
    if {[llength $bounds] > 0 && [llength $bounds] != [llength $leakages]} {
        error "[llength $bounds] bounds for [llength $leakages] leakage tables"
    }
    lassign [sleep::loop_body $block $tables $clock_level] body data ordered count
    set corners [llength $leakages]
    set init {}
    set update {}
    for {set corner 0} {$corner < $corners} {incr corner} {
        set data [dict merge $data [sleep::instance_tables $ordered $tables [lindex $leakages $corner] l${corner}_]]
        set terms {}
        for {set index 1} {$index <= [llength $ordered]} {incr index} {
            lappend terms "\[lindex \$l${corner}_$index \$k$index\]"
        }
        lappend body "set s$corner \[expr {[join $terms +]}\]"
        lappend init "set all$corner 0.0" "set least_code$corner -1" "set greatest_code$corner -1"
        lappend update "set all$corner \[expr {\$all$corner + \$s$corner}\]" \
            "if {\$least_code$corner < 0 || \$s$corner < \$least$corner} { set least$corner \$s$corner; set least_code$corner \$code }" \
            "if {\$greatest_code$corner < 0 || \$s$corner > \$greatest$corner} { set greatest$corner \$s$corner; set greatest_code$corner \$code }"
    }
    if {[llength $bounds] > 0} {
        set ratios {}
        for {set corner 0} {$corner < $corners} {incr corner} {
            set bound [sleep::checked [lindex $bounds $corner] "bound of leakage table $corner"]
            if {!($bound > 0)} {
                error "bound $bound of leakage table $corner is not above zero"
            }
            lappend ratios "\$s$corner / $bound"
        }
        lappend init "set worst_code -1"
        lappend update "set ratio \[expr {max([join $ratios ,], 0.0)}\]" \
            "if {\$worst_code < 0 || \$ratio < \$worst} { set worst \$ratio; set worst_code \$code }"
    }
    set script "[join $init \n]\ndict with data {}\n"
    append script "for {set code 0} {\$code < [expr {1 << $count}]} {incr code} {\n[join $body \n]\n[join $update \n]\n}\n"
    set result "list"
    for {set corner 0} {$corner < $corners} {incr corner} {
        append result " \[dict create mean \[expr {\$all$corner / double([expr {1 << $count}])}\] vectors [expr {1 << $count}] least \$least$corner least_code \$least_code$corner greatest \$greatest$corner greatest_code \$greatest_code$corner\]"
    }
    if {[llength $bounds] > 0} {
        append result " \[dict create worst \$worst code \$worst_code\]"
    }
    append script "return \[$result\]"
    proc ::sleep::scan_loop {data} $script
    return [::sleep::scan_loop $data]
}

# How often each instance sees each of its states over every data vector at one clock
# level: instance name to a list of counts by state code. A block mean at any corner
# and for any cells of the same pins follows from it without another pass.
proc sleep::histogram {block tables clock_level} {
    lassign [sleep::loop_body $block $tables $clock_level] body data ordered count
    set index 0
    foreach instance $ordered {
        lassign $instance name cell
        incr index
        lappend body "incr h($index,\$k$index)"
    }
    set script "array set h {}\ndict with data {}\n"
    append script "for {set code 0} {\$code < [expr {1 << $count}]} {incr code} {\n[join $body \n]\n}\nreturn \[array get h\]"
    proc ::sleep::histogram_loop {data} $script
    array set counts [::sleep::histogram_loop $data]
    set result {}
    set index 0
    foreach instance $ordered {
        lassign $instance name cell
        incr index
        lassign [ks::cell_pins [dict get $tables $cell]] inputs
        set row {}
        for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
            lappend row [expr {[info exists counts($index,$state)] ? $counts($index,$state) : 0}]
        }
        dict set result $name $row
    }
    return [dict create vectors [expr {1 << $count}] counts $result]
}

# Mean block leakage from a histogram, with the cells of the block that made it or of
# another block with the same instances and pins
proc sleep::histogram_mean {histogram block tables leakage} {
    set total 0.0
    foreach instance [dict get $block instances] {
        lassign $instance name cell
        if {![dict exists $histogram counts $name]} {
            error "the histogram has no instance $name"
        }
        lassign [ks::cell_pins [dict get $tables $cell]] inputs
        set counts [dict get $histogram counts $name]
        if {[llength $counts] != (1 << [llength $inputs])} {
            error "instance $name ($cell) has [llength $inputs] inputs, but the histogram holds [llength $counts] states"
        }
        foreach state [ks::vectors $inputs] count $counts {
            set key [lmap {pin value} $state {set value}]
            if {![dict exists $leakage $cell $key]} {
                error "no leakage for $cell in state [ks::state_text $state]"
            }
            set total [expr {$total + $count * [dict get $leakage $cell $key]}]
        }
    }
    return [expr {$total / double([dict get $histogram vectors])}]
}

# Pickers

proc sleep::checked {value what} {
    if {![string is double -strict $value] || $value ne [string trim $value]
            || [catch {expr {abs($value) < 1e300 && $value == $value}} finite] || !$finite} {
        error "$what is '$value', not a number"
    }
    return $value
}

# Label of the least value among {label value ...}; of equal values the first listed wins
proc sleep::least {pairs what} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "$what: no candidates to pick from"
    }
    set best {}
    foreach {label value} $pairs {
        sleep::checked $value "$what of $label"
        if {$best eq "" || $value < $best_value} {
            set best $label
            set best_value $value
        }
    }
    return $best
}
