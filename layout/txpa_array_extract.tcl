# txpa_array capacitance extraction

crashbackups stop
drc off
source [file join [file dirname [info script]] extract_c.tcl]

# Read the bank as written
gds read $::env(LAYOUT_GDS)
load txpa_array
extract_capacitance txpa_array_flat.spice
puts "txpa_array: extracted"
quit -noprompt
