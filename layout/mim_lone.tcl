# Lone MIM half, drawn and extracted like the bank's

crashbackups stop
drc off
source [file join [file dirname [info script]] extract_c.tcl]
cellname rename (UNNAMED) mim_lone
load mim_lone

# Draw one half as the bank does
set side $::env(MIM_SIDE)
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $side l $side
select clear

# Label both plates
box values 1um 1um 2um 2um
label top c metal4
port make 1
box values -0.5um -0.5um 0um 0um
label bottom c metal3
port make 2

# Extract its capacitance as the bank's extraction does
extract_capacitance mim_lone.spice
puts "mim_lone: extracted a [format %.2f $side] um MIM half"
quit -noprompt
