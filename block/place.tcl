# Placement, then tap_1 in every gap

namespace eval block {
    variable density 0.6
}

global_placement -density $block::density
detailed_placement
check_placement -verbose

# placed, with the taps alone
write_db [file join $block::out placed.odb]
tee -file [file join $block::out placed_area.rpt] -quiet {report_cell_usage -verbose}

# A gap left empty fails the kit's DRC on the cells' well overhangs
filler_placement -prefix FILLER_ $block::fillers
check_placement -verbose

# The fillers came after the first global_connect, so their rails are joined only now
global_connect

# every supply pin on a net
proc block::check_supplies {block} {
    set open 0
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
                incr open
            }
        }
    }
    if {$open > 0} {
        error "block flow: $open supply pins are on no net"
    }
}

block::check_supplies [ord::get_db_block]
