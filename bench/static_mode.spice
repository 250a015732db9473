* Static mode lines for the macro bench fixture
* The deck sets m0 to m7.
vmode0 mode0 0 {m0*vdd}
vmode1 mode1 0 {m1*vdd}
vmode2 mode2 0 {m2*vdd}
vmode3 mode3 0 {m3*vdd}
vmode4 mode4 0 {m4*vdd}
vmode5 mode5 0 {m5*vdd}
vmode6 mode6 0 {m6*vdd}
vmode7 mode7 0 {m7*vdd}
