# Every row of the core must hold at least one placed tap

namespace eval block {}

proc block::rows_without_tap {block tap} {
    set boxes {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $tap && [$inst isPlaced]} {
            set box [$inst getBBox]
            lappend boxes [list [$box xMin] [$box yMin] [$box xMax]]
        }
    }
    set missing {}
    foreach row [$block getRows] {
        set box [$row getBBox]
        set found 0
        foreach tap_box $boxes {
            lassign $tap_box x0 y0 x1
            if {$y0 == [$box yMin] && $x0 >= [$box xMin] && $x1 <= [$box xMax]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing [$row getName]
        }
    }
    return $missing
}

proc block::check_taps {block tap} {
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        error "tap check: [$block getName] has no rows"
    }
    if {[[$block getDb] findMaster $tap] eq "NULL"} {
        error "tap check: no master $tap is loaded"
    }
    set missing [block::rows_without_tap $block $tap]
    if {[llength $missing] > 0} {
        error "tap check: [llength $missing] of [llength $rows] rows hold no $tap ([join $missing {, }])"
    }
    puts "tap check: each of [llength $rows] rows holds a $tap"
}
