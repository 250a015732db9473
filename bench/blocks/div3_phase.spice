* div3_phase: Fc/3 phase spacing and driver enable timing

.param tc=1.092896e-9
.param tedge=40p
.param tenable=4.2n
.param tdisable=11.4n

* clocks with real edges, both low before the first edge
vclk ck 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tc/2-tedge} {tc})
vclkb ckb 0 PULSE(0 {vdd} {1n+tc/2} {tedge} {tedge} {tc/2-tedge} {tc})
rclk ck clk 50
rclkb ckb clkb 50
cwclk clk 0 20f
cwclkb clkb 0 20f

* supply, resets released, fc on
vsup vdd 0 {vdd}

* drv_en from the sequencer, asynchronous to the carrier
vdrv drv 0 PWL(0 0 {tenable} 0 {tenable+100p} {vdd} {tdisable} {vdd} {tdisable+100p} 0)
rdrv drv drv_en 200

xdiv vdd 0 clk clkb vdd vdd vdd vdd drv_en fc ph0 ph1 ph2 en0 en1 en2 txpa_div3

* start with the reset synchronisers released
* The ring corrects itself within two periods. A ring state set by .ic alone
* leaves the TSPC inner nodes disagreeing with it, and one phase then stays low
* for a few periods.
.ic v(xdiv.s_sa)={vdd} v(xdiv.s_sb)=0 v(xdiv.s_sc)={vdd} v(xdiv.s_sd)=0 v(xdiv.sf)=0

* mux input loads and wire: four ph and enable inputs a bank, twelve fc inputs
xlp0 vdd 0 ph0 lp0 inv_load wn=4 wp=8
xlp1 vdd 0 ph1 lp1 inv_load wn=4 wp=8
xlp2 vdd 0 ph2 lp2 inv_load wn=4 wp=8
xlfc vdd 0 fc lfc inv_load wn=12 wp=24
xle0 vdd 0 en0 le0 inv_load wn=8 wp=6
xle1 vdd 0 en1 le1 inv_load wn=8 wp=6
xle2 vdd 0 en2 le2 inv_load wn=8 wp=6
cwp0 ph0 0 20f
cwp1 ph1 0 20f
cwp2 ph2 0 20f
cwfc fc 0 30f
cwe0 en0 0 20f
cwe1 en1 0 20f
cwe2 en2 0 20f

.subckt inv_load vdd vss in out wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.control
set num_threads=1
save v(vdd) v(drv_en) v(fc) v(ph0) v(ph1) v(ph2) v(en0) v(en1) v(en2)

* Cap the step at 7 ps: every phase step then lies within 0.025 ps of a 2 ps run
* (0.02 ps at 5 ps), for about two fifths of its CPU time.
tran 7p 12.4n

let vs = v(vdd)[0]
let vh = vs/2
let vlo = 0.1*vs
let vhi = 0.9*vs
let tcar = 1.092896e-9

* chain the rising and then the falling edges ph0, ph1, ph2, ph0 from 4.5 ns
echo "measuring phase steps"
let worst = 0
foreach dir rise fall
  meas tran e0 when v(ph0)=vh $dir=1 from=4.5n
  meas tran e1 when v(ph1)=vh $dir=1 from=$&e0
  meas tran e2 when v(ph2)=vh $dir=1 from=$&e1
  meas tran e3 when v(ph0)=vh $dir=1 from=$&e2
  if (e0 < 4.5e-9) or (e1 <= e0) or (e2 <= e1) or (e3 <= e2)
    echo "phase_step_ps = failed: missing $dir edge"
    quit 1
  end
  let d01 = (e1 - e0 - tcar)*1e12
  let d12 = (e2 - e1 - tcar)*1e12
  let d20 = (e3 - e2 - tcar)*1e12
  echo "step01_ps_$dir = $&d01"
  echo "step12_ps_$dir = $&d12"
  echo "step20_ps_$dir = $&d20"
  foreach d $&d01 $&d12 $&d20
    if abs($d) > worst
      let worst = abs($d)
    end
  end
end
echo "phase_step_ps = $&worst"

* enable edges against fc and ph_k at the mux inputs
echo "measuring enable edges"
meas tran tdrvr when v(drv_en)=vh rise=1
meas tran tdrvf when v(drv_en)=vh fall=1
let early = 1e6
let late = 1e6
let slow = 0
foreach k 0 1 2
  meas tran ten10 when v(en{$k})=vlo rise=1
  meas tran ten90 when v(en{$k})=vhi rise=1
  if (ten10 < tdrvr) or (ten90 < ten10)
    echo "en_early_ps = failed: en$k never rises"
    quit 1
  end

  * the ph_k and fc falls before the enable, and the next fc rise (ph_k rises a period later)
  let twin = ten10 - tcar
  meas tran tphf when v(ph{$k})=vlo fall=1 from=$&twin
  meas tran tfcf when v(fc)=vlo fall=1 from=$&twin
  meas tran tfcr when v(fc)=vlo rise=1 from=$&ten10
  if (tphf < twin) or (tphf > ten10) or (tfcf < twin) or (tfcf > ten10)
    echo "en_early_ps = failed: en$k rises while fc or ph$k is high"
    quit 1
  end
  let mearly = ten10 - tphf
  if tfcf > tphf
    let mearly = ten10 - tfcf
  end
  let mlate = tfcr - ten90
  let mearly = mearly*1e12
  let mlate = mlate*1e12
  echo "early_ps_en$k = $&mearly"
  echo "late_ps_en$k = $&mlate"
  if mearly < early
    let early = mearly
  end
  if mlate < late
    let late = mlate
  end

end

* enable fall: en0 must fall on the next fall of ph0, while fc is low
* The three banks' synchronisers are the same circuit, so bank 0 stands for
* all of them, and the run ends once it has fallen.
meas tran tenf90 when v(en0)=vhi fall=1 from=$&tdrvf
meas tran tenf10 when v(en0)=vlo fall=1 from=$&tdrvf
let twin = tenf90 - tcar
meas tran tfcf when v(fc)=vlo fall=1 from=$&twin
meas tran tfcr when v(fc)=vlo rise=1 from=$&tenf10
if (tenf90 < tdrvf) or (tenf10 < tenf90) or (tfcf > tenf90)
  echo "en_fall_ps = failed: en0 does not fall after drv_en while fc is low"
  quit 1
end
let fearly = (tenf90 - tfcf)*1e12
let flate = (tfcr - tenf10)*1e12
let slow = (tenf10 - tdrvf)*1e12
echo "fall_early_ps_en0 = $&fearly"
echo "fall_late_ps_en0 = $&flate"
echo "en_early_ps = $&early"
echo "en_late_ps = $&late"
echo "en_fall_ps = $&slow"
.endc
.end
