# Sequencer synthesis to sky130_fd_sc_hd

yosys -import
set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_slang rtl/txpa_seq.sv --top txpa_seq
hierarchy -check -top txpa_seq
synth -top txpa_seq -flatten
dfflibmap -liberty $liberty

# Map for area
# Every transistor of this netlist is evaluated at every time step of the
# whole-circuit runs, so area recovery matters more than depth here.
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* \
  -script {+strash;dch,-f;map,-a;topo}

opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/seq/txpa_seq.v
