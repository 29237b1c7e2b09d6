# Final database and DEF, and the reports of the figures page

write_db [file join $block::out final.odb]
write_def [file join $block::out final.def]

tee -file [file join $block::out final_area.rpt] -quiet {report_cell_usage -verbose}
tee -file [file join $block::out wire_length.rpt] -quiet {report_wire_length -net * -detailed_route -summary}

# DRT's own count, which the page holds against the entries of drt.rpt
set violations 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr violations [$category getMarkerCount]
}
set handle [open [file join $block::out route.rpt] w]
puts $handle "detailed-route violations: $violations"
close $handle
