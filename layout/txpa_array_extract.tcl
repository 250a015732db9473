# txpa_array capacitance extraction

crashbackups stop
drc off

# Read the bank as written
gds read $::env(LAYOUT_GDS)
load txpa_array
select top cell

# Extract wiring capacitance only
extract no resistance
extract all

# Write one flat subcircuit, finger by finger
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o txpa_array_flat.spice
puts "txpa_array: extracted"
quit -noprompt
