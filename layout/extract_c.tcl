# Capacitance extraction of the loaded top cell

# Write one flat subcircuit, finger by finger, with wiring capacitance only
proc extract_capacitance {netlist} {
    select top cell
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o $netlist
}
