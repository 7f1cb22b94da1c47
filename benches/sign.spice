* ---- sign.spice : chain sign from detector outputs to comparator ----
* The clock is held low, so bbamp2's switched capacitor stays on out (sample
* gate on, dump gate off) and only the bleed sets its high-pass corner,
* far below 20 kHz.

.include spice/bias.spice
.include spice/bbamp1.spice
.include spice/bbamp2.spice
.include spice/strongarm.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd 0 {vdd}
Iref   vdd iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink

* ---------------------------------------------------------------- detector outputs
* Differential source at vref, 32 R_D of the ladder on each side as a bench
* resistor (the detector's output impedance).
Vsp    srcp 0 dc 0.45 ac 0.5
Vsn    srcn 0 dc 0.45 ac 0.5 180
Rdetp  srcp outp 1.6meg
Rdetn  srcn outn 1.6meg

* ---------------------------------------------------------------- chain as wired in the receiver
Vclk   clkg 0 0
Rclk   clkg clk 1k
Xamp1  outn outp a1 vcm ib_amp1 vdd 0 bbamp1
Xamp2  a1 a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2
Xcmp   a2 ref clk dout cxp cxn ib_cmp vdd 0 strongarm

* The bleeds run at a few pA, so the default 1 pS gmin steps fail to find
* the operating point at ss_cold. A smaller gmin lets the stepping converge.
.option method=gear gmin=1e-15

* At ss_cold the operating point also has a false state with vcm near
* 0.25 V, so the solver starts from the real one.
.nodeset v(vcm)={vdd/2} v(a1)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}
.control
set num_threads=1
save v(outp) v(outn) v(a2) v(ref) v(vcm)
op
if abs(v(a2) - v(vcm)) > 0.05
  echo "sign: operating point off, a2 - vcm =" $&v(a2) $&v(vcm)
  quit 1
end
ac dec 20 100 1meg
let h = (v(a2) - v(ref))/(v(outp) - v(outn))
let hmag = mag(h)
let hph = 180/pi*cph(h)
meas ac gain find hmag at=20k
meas ac phase find hph at=20k
if gain > 0
  echo "phase_deg = $&phase"
  echo "gain = $&gain"
end
.endc
.end
