daybreak_txpa core, all cells at Fc

.param fcen=1 s0=1 s1=0 s2=1 s3=0 s4=1 s5=0 s6=1 s7=0
.include bench/core_fixture.spice
.include bench/core_measure.spice
.end
