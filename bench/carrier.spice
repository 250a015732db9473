* Carrier from two 50 ohm sources

* Each leg is a 915 MHz trapezoid with 100 ps edges, written as a clipped
* triangle, vpk*max(-1, min(1, (tc/200p)*(2/pi)*asin(sin(wt)))), rather than a
* repeating PWL: the wave is the same, but a PWL's corners are breakpoints, and
* each restarts the simulator's step at a tenth of its size. Each leg starts at
* its mean, so the AC-coupled gates start at their trip points.
.param tc=1.092896e-9 vpk=0.3 tedge=100p
binp sp 0 v = {vpk}*max(-1, min(1, {tc/(2*tedge)}*0.636619772*asin(sin(6.283185307*time/{tc}))))
binn sn 0 v = {-vpk}*max(-1, min(1, {tc/(2*tedge)}*0.636619772*asin(sin(6.283185307*time/{tc}))))
rinp sp rf_inp 50
rinn sn rf_inn 50
