# Datasheet section on an extracted domino cell against its schematic-level netlist

namespace eval ks {
    # A difference beyond this many percent gets a sentence with its cause
    variable extraction_limit 10
}

# A finite number; "positive" also rules out zero and below
proc ks::extraction_number {value what {sign any}} {
    if {$value eq ""} {
        error "$what is missing"
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what is '$value', not a number"
    }
    if {$sign eq "positive" && $value <= 0} {
        error "$what is $value, not above zero"
    }
    return $value
}

proc ks::extraction_difference {schematic extracted} {
    ks::extraction_number $schematic "schematic-level figure" positive
    ks::extraction_number $extracted "extracted figure" positive
    return [expr {(double($extracted) / $schematic - 1) * 100}]
}

# Mixed cell's critical arc against the fast cell's, in %
proc ks::extraction_penalty {fast mixed} {
    ks::extraction_number $fast "delay of the fast cell" positive
    ks::extraction_number $mixed "delay of the mixed cell" positive
    return [expr {(double($mixed) / $fast - 1) * 100}]
}

# The rounding margin keeps a difference of exactly the limit from counting as over it
proc ks::extraction_large {difference} {
    variable extraction_limit
    ks::extraction_number $difference "difference"
    return [expr {abs($difference) > $extraction_limit + 1e-9}]
}

# Every figure that the section uses, so a garbled results file fails here
proc ks::check_extraction {results} {
    foreach key {cell code corner load_ff slew_ns penalty_percent cells penalty} {
        if {![dict exists $results $key] || [dict get $results $key] eq ""} {
            error "extraction results: no $key"
        }
    }
    foreach key {load_ff slew_ns penalty_percent} {
        ks::extraction_number [dict get $results $key] "extraction results: $key" positive
    }
    foreach kind {fast mixed} {
        if {![dict exists $results cells $kind name]} {
            error "extraction results: no $kind cell"
        }
        foreach netlist {schematic extracted} {
            set where "extraction results: $kind $netlist"
            if {![dict exists $results cells $kind $netlist]} {
                error "$where: missing"
            }
            set figures [dict get $results cells $kind $netlist]
            set keys {arc delay leakage clk_low clk_high junction arcs}
            if {$netlist eq "extracted"} {
                lappend keys wiring_x wiring_y
            }
            foreach key $keys {
                if {![dict exists $figures $key]} {
                    error "$where: no $key"
                }
            }
            foreach key [lrange $keys 1 end] {
                if {$key eq "arcs"} continue
                ks::extraction_number [dict get $figures $key] "$where $key" positive
            }
            set arc [dict get $figures arc]
            if {[catch {dict size [dict get $figures arcs]}] || ![dict exists $figures arcs $arc]} {
                error "$where: no split of arc $arc"
            }
            dict for {name split} [dict get $figures arcs] {
                if {[llength $split] != 2} {
                    error "$where: arc $name is '$split', not two delays"
                }
                foreach part $split stage {X Y} {
                    ks::extraction_number $part "$where arc $name up to $stage" positive
                }
            }
            if {abs([tcl::mathop::+ {*}[dict get $figures arcs $arc]] - [dict get $figures delay]) > 1e-6} {
                error "$where: arc $arc does not add up to the delay [dict get $figures delay]"
            }
        }
    }
    foreach netlist {schematic extracted} {
        if {![dict exists $results penalty $netlist]} {
            error "extraction results: no $netlist penalty"
        }
        set stored [ks::extraction_number [dict get $results penalty $netlist] "extraction results: $netlist penalty"]
        set penalty [ks::extraction_penalty [dict get $results cells fast $netlist delay] [dict get $results cells mixed $netlist delay]]
        if {abs($stored - $penalty) > 1e-6} {
            error "extraction results: $netlist penalty $stored is not the delays' [format %.3f $penalty]"
        }
    }
    return $results
}

proc ks::read_extraction {path} {
    return [ks::check_extraction [ks::load_dict $path "extraction results"]]
}

# A change that rounds to nothing is shown without a sign
proc ks::extraction_percent {value} {
    set text [format %+.1f%% $value]
    return [expr {[string range $text 1 end] eq "0.0%" ? "0.0%" : $text}]
}

proc ks::extraction_leakage {value} {
    return [format %.3g $value]
}

# One sentence on a delay difference over the limit, from the extracted cell's worst
# arc split at X against the same arc at schematic level
proc ks::extraction_delay_cause {figures difference load} {
    set schematic [dict get $figures schematic]
    set extracted [dict get $figures extracted]
    set arc [dict get $extracted arc]
    if {![dict exists $schematic arcs $arc]} {
        error "extraction results: no schematic-level arc $arc"
    }
    lassign [dict get $schematic arcs $arc] x_schematic y_schematic
    lassign [dict get $extracted arcs $arc] x_extracted y_extracted
    set x_change [expr {$x_extracted - $x_schematic}]
    set y_change [expr {$y_extracted - $y_schematic}]
    set stages "on $arc X falls [ks::extraction_shift $x_change] and Y follows X [ks::extraction_shift $y_change]"
    if {$difference > 0} {
        return "The extracted cell is [format %.1f $difference]% slower because its netlist adds the wires' resistance and [format %.2f [dict get $extracted wiring_x]] fF of wiring capacitance on X and [format %.2f [dict get $extracted wiring_y]] fF on Y (next to the $load fF load), and $stages."
    }
    return "The extracted cell is [format %.1f [expr {-$difference}]]% faster, $stages, and its devices have [format %.3f [dict get $extracted junction]] um2 of source and drain area off the supply rails against [format %.3f [dict get $schematic junction]] um2 at schematic level."
}

proc ks::extraction_shift {change} {
    return [format "%.1f ps %s" [expr {abs($change)}] [expr {$change < 0 ? "sooner" : "later"}]]
}

# One sentence on a leakage difference over the limit: the clock phase that moved
# more and the source and drain area that can leak
proc ks::extraction_leakage_cause {figures difference} {
    set schematic [dict get $figures schematic]
    set extracted [dict get $figures extracted]
    set low [expr {[dict get $extracted clk_low] - [dict get $schematic clk_low]}]
    set high [expr {[dict get $extracted clk_high] - [dict get $schematic clk_high]}]
    set phase [expr {abs($high) > abs($low) ? "clk_high" : "clk_low"}]
    set label [dict get {clk_low "CLK low" clk_high "CLK high"} $phase]
    set direction [expr {$difference > 0 ? "more" : "less"}]
    return "The extracted cell leaks [format %.1f [expr {abs($difference)}]]% $direction, most of it with $label ([ks::extraction_leakage [dict get $extracted $phase]] pW against [ks::extraction_leakage [dict get $schematic $phase]] pW), and its devices have [format %.3f [dict get $extracted junction]] um2 of source and drain area off the supply rails against [format %.3f [dict get $schematic junction]] um2 at schematic level."
}

# Markdown lines for the datasheet of one cell (BASE_fast or BASE_mixed)
proc ks::extraction_section {results cell} {
    ks::check_extraction $results
    if {![regexp {^(.+)_(fast|mixed)$} $cell -> base kind]} {
        error "$cell is neither a fast nor a mixed domino cell"
    }
    if {$base ne [dict get $results cell]} {
        error "the extraction results are for [dict get $results cell], not $base"
    }
    set figures [dict get $results cells $kind]
    set fast [dict get $results cells fast name]
    set corner [dict get $results corner]

    set lines [list "## Extracted netlist" ""]
    set intro "We simulate the extracted netlist of $cell beside the schematic-level netlist that the Vth assigner scores"
    if {$kind eq "mixed"} {
        append intro " (its variant [dict get $results code])"
    }
    append intro ", on the assigner's own bench in one ngspice run."
    lappend lines "$intro Delays are at $corner with a [dict get $results load_ff] fF load and [dict get $results slew_ns] ns input slews. Leakage is the mean over every input state with CLK low and with CLK high, at $corner. The schematic-level cell has separate supplies for its dynamic stage and its inverter, while the extracted cell has one VPWR, so leakage is the sum of both supplies. An arc is named by its rising input followed by the data inputs held high, so A1_A2 is A1 rising with A2 high." ""

    set header {netlist "worst evaluate arc" "delay (ps)" "mean leakage (pW)"}
    if {$kind eq "mixed"} {
        lappend header "penalty against $fast"
    }
    lappend lines "| [join $header { | }] |" "|[join [lrepeat [llength $header] ---] |]|"
    foreach netlist {schematic extracted} {
        set row [list $netlist [dict get $figures $netlist arc] [format %.1f [dict get $figures $netlist delay]] \
            [ks::extraction_leakage [dict get $figures $netlist leakage]]]
        if {$kind eq "mixed"} {
            lappend row [ks::extraction_percent [dict get $results penalty $netlist]]
        }
        lappend lines "| [join $row { | }] |"
    }
    set delay [ks::extraction_difference [dict get $figures schematic delay] [dict get $figures extracted delay]]
    set leakage [ks::extraction_difference [dict get $figures schematic leakage] [dict get $figures extracted leakage]]
    set row [list difference {} [ks::extraction_percent $delay] [ks::extraction_percent $leakage]]
    if {$kind eq "mixed"} {
        lappend row {}
    }
    lappend lines "| [join $row { | }] |" ""

    set notes {}
    if {$kind eq "mixed"} {
        set allowed [dict get $results penalty_percent]
        set within [lmap netlist {schematic extracted} {expr {[dict get $results penalty $netlist] <= $allowed + 1e-9}}]
        set verdict [dict get {
            {1 1} "both within" {1 0} "so extraction takes it past" {0 1} "so extraction brings it within"
            {0 0} "both over"} $within]
        lappend notes "Against $fast the penalty on the worst arc is [ks::extraction_percent [dict get $results penalty schematic]] at schematic level and [ks::extraction_percent [dict get $results penalty extracted]] after extraction, $verdict the assigner's $allowed%."
    }
    if {[ks::extraction_large $delay]} {
        lappend notes [ks::extraction_delay_cause $figures $delay [dict get $results load_ff]]
    }
    if {[ks::extraction_large $leakage]} {
        lappend notes [ks::extraction_leakage_cause $figures $leakage]
    }
    if {[llength $notes] > 0} {
        lappend lines [join $notes " "] ""
    }
    return $lines
}
