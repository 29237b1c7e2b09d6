# Place and route a block of our cells: openroad -exit block/flow.tcl (run by make block)

source [file join [file dirname [file normalize [info script]]] settings.tcl]
block::settings
set_thread_count 1

foreach step {read floorplan taps pdn place route write} {
    source [file join $block::root block $step.tcl]
}
