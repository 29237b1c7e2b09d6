# Write the template as one "key value..." line per key, for the Python checks

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check/template_dump.tcl TEMPLATE OUT"
    exit 2
}
lassign $argv template_path out_path
source [file join [file dirname [file dirname [file normalize [info script]]]] gen table.tcl]
set template [ks::read_template $template_path]

set handle [open $out_path w]
dict for {key value} $template {
    puts $handle "$key $value"
}
close $handle
