daybreak_txpa core, all cells at Fc/3

.param fcen=0 s0=0 s1=1 s2=0 s3=1 s4=0 s5=1 s6=0 s7=1
.include bench/core_fixture.spice
.include bench/core_measure.spice
.end
