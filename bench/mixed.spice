daybreak_txpa core, positions 0 and 1 at Fc, 2 and 3 at Fc/3

.param fcen=1 s0=1 s1=0 s2=1 s3=0 s4=0 s5=1 s6=0 s7=1
.include bench/core_fixture.spice
.include bench/core_measure.spice
.end
