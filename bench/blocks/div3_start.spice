* div3_start: divider start from illegal ring states

.param tc=1.092896e-9
.param tedge=40p

* clocks with real edges, both low before the first edge
vclk ck 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tc/2-tedge} {tc})
vclkb ckb 0 PULSE(0 {vdd} {1n+tc/2} {tedge} {tedge} {tc/2-tedge} {tc})
rclka ck clka 50
rclkba ckb clkba 50
rclkb ck clkb 50
rclkbb ckb clkbb 50
cwclka clka 0 20f
cwclkba clkba 0 20f
cwclkb clkb 0 20f
cwclkbb clkbb 0 20f

* supply and controls, resets released, fc and drivers on
vsup vdd 0 {vdd}

* ring started from 000 (xa) and from 110 (xb)
xa vdd 0 clka clkba vdd vdd vdd vdd vdd fca pha0 pha1 pha2 ena0 ena1 ena2 txpa_div3
xb vdd 0 clkb clkbb vdd vdd vdd vdd vdd fcb phb0 phb1 phb2 enb0 enb1 enb2 txpa_div3
.ic v(xa.s0)=0 v(xa.s1)=0 v(xa.s2)=0 v(xb.s0)={vdd} v(xb.s1)={vdd} v(xb.s2)=0
.ic v(xa.sr0)=0 v(xa.sr1)=0 v(xa.sr2)=0 v(xb.sr0)=0 v(xb.sr1)=0 v(xb.sr2)=0
.ic v(xa.s_sa)=0 v(xa.s_sb)=0 v(xa.s_sc)=0 v(xa.s_sd)=0 v(xa.sf)=0
.ic v(xb.s_sa)=0 v(xb.s_sb)=0 v(xb.s_sc)=0 v(xb.s_sd)=0 v(xb.sf)=0

* mux input loads and wire
xla0 vdd 0 pha0 la0 inv_load wn=4 wp=8
xla1 vdd 0 pha1 la1 inv_load wn=4 wp=8
xla2 vdd 0 pha2 la2 inv_load wn=4 wp=8
xlaf vdd 0 fca laf inv_load wn=12 wp=24
xlb0 vdd 0 phb0 lb0 inv_load wn=4 wp=8
xlb1 vdd 0 phb1 lb1 inv_load wn=4 wp=8
xlb2 vdd 0 phb2 lb2 inv_load wn=4 wp=8
xlbf vdd 0 fcb lbf inv_load wn=12 wp=24
cwa0 pha0 0 20f
cwa1 pha1 0 20f
cwa2 pha2 0 20f
cwaf fca 0 30f
cwb0 phb0 0 20f
cwb1 phb1 0 20f
cwb2 phb2 0 20f
cwbf fcb 0 30f
cwea0 ena0 0 20f
cwea1 ena1 0 20f
cwea2 ena2 0 20f
cweb0 enb0 0 20f
cweb1 enb1 0 20f
cweb2 enb2 0 20f

.subckt inv_load vdd vss in out wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.control
set num_threads=1
save v(vdd) v(clka) v(clkba) v(xa.s0) v(xa.s1) v(xa.s2) v(xb.s0) v(xb.s1) v(xb.s2) v(pha0) v(pha1) v(pha2) v(fca)
tran 2p 18n

let vs = v(vdd)[0]
let vh = vs/2
meas tran tfirst when v(clka)=vh rise=1
if tfirst < 0
  echo "periods_000 = failed: no clock edge"
  quit 1
end
let tcar = 1.092896e-9

* read the ring state after each clk edge
let which = 0
foreach inst xa xb
  let first = -1
  let n = 1
  let p0 = -1
  let p1 = -1
  let p2 = -1
  repeat 12
    let tsample = tfirst + (n - 1)*tcar + 0.6*tcar
    meas tran b0 find v({$inst}.s0) at=$&tsample
    meas tran b1 find v({$inst}.s1) at=$&tsample
    meas tran b2 find v({$inst}.s2) at=$&tsample
    let q0 = b0 gt vh
    let q1 = b1 gt vh
    let q2 = b2 gt vh
    let onehot = (q0 + q1 + q2) eq 1
    let follows = (q1 eq p0) and (q2 eq p1) and (q0 eq p2)
    echo "$inst edge $&n state $&q0$&q1$&q2"
    if onehot = 0
      let first = -1
    else
      if first lt 0
        let first = n
      else
        if follows = 0
          let first = -1
        end
      end
    end
    let p0 = q0
    let p1 = q1
    let p2 = q2
    let n = n + 1
  end
  if first lt 0
    echo "periods_$inst = failed: no one-hot sequence"
    quit 1
  end
  if which = 0
    let periods_000 = first
  else
    let periods_110 = first
  end
  let which = which + 1
end
echo "periods_000 = $&periods_000"
echo "periods_110 = $&periods_110"

* duty, bank step and fc alignment after settling
let tref = tfirst + 9*tcar
meas tran r0 when v(pha0)=vh rise=1 from=$&tref
let tref1 = r0 - 0.5*tcar
meas tran r1 when v(pha1)=vh rise=1 from=$&tref1
meas tran r2 when v(pha2)=vh rise=1 from=$&tref1
meas tran f0 when v(pha0)=vh fall=1 from=$&tref1
meas tran rf when v(fca)=vh rise=1 from=$&tref1
let tref2 = f0 - 0.5*tcar
meas tran ff when v(fca)=vh fall=1 from=$&tref2
if (r1 lt r0) or (r2 lt r1) or (f0 lt r0) or (rf gt f0) or (ff lt tref2)
  echo "duty_pct = failed: phase edges out of order"
  quit 1
end
let duty0 = 100*(f0 - r0)/(3*tcar)
let step01 = (r1 - r0)*1e12
let step12 = (r2 - r1)*1e12
let fc_rise = (rf - r0)*1e12
let fc_fall = (ff - f0)*1e12
echo "duty_pct = $&duty0"
echo "step01_ps = $&step01"
echo "step12_ps = $&step12"
echo "fc_rise_ps = $&fc_rise"
echo "fc_fall_ps = $&fc_fall"
.endc
.end
