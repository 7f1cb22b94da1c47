* ---- bbhp.spice : high-pass droop and undershoot of bbamp2 ----
* Two input pulses follow a 200 us settling run. The first, 20 us long, is
* sized for a 0.3 V output plateau and gives the undershoot. The second, a
* run of three marks (60 us), is sized for a 0.1 V peak and gives a2 at the
* last decision of the run (clk rises 4.5 us into each 5 us slot).

.include spice/bias.spice
.include spice/bbamp2.spice
.include spice/strongarm.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd 0 {vdd}
Iref   vdd iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink
XMamp1 ib_amp1 ib_amp1 vdd vdd sg13_lv_pmos w=1u l=4u   ; stands in for the bbamp1 sink

* ---------------------------------------------------------------- clock
Vclk   clkg 0 PULSE(0 {vdd} 4.49u 20n 20n 2.48u 5u)
Rclk   clkg clk 1k

* ---------------------------------------------------------------- input pulses
* Steps below vdd/2 (vcm): 0.1 V for 0.3 V out at a gain of 3, 0.033 V for 0.1 V.
Vstep  src 0 PWL(0 {vdd/2} 200u {vdd/2} 201u {vdd/2-0.1} 220u {vdd/2-0.1} 221u {vdd/2}
+                300u {vdd/2} 301u {vdd/2-0.033} 360u {vdd/2-0.033} 361u {vdd/2})
Rsrc   src in 100k                                       ; bench source impedance
Xamp2  in a2 vcm clk ib_amp2 vdd 0 bbamp2
Xcmp   a2 vcm clk dout cxp cxn ib_cmp vdd 0 strongarm          ; next stage, trim DAC left off

* The bleeds run at a few pA, so the operating point at ss_cold can fall
* back to a transient one. The 200 us of clocked settling ahead of the pulse
* covers it. A smaller gmin found the operating point but stopped the clocked
* transient with a 1e-20 s timestep on iref.
.option method=gear
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2}
.control
set num_threads=1
save v(a2) v(vcm)
tran 20n 360u
let d = v(a2) - v(vcm)
meas tran base avg d from=180u to=199u
meas tran plateau max d from=200u to=222u
meas tran under min d from=220u to=250u
meas tran last find d at=359.5u
meas tran peak3 max d from=300u to=359.9u
if (plateau - base) > 0.05
  let undershoot = 100*(base - under)/(plateau - base)
  let plateau_mv = 1000*(plateau - base)
  let base_mv = 1000*base
  echo "undershoot_pct = $&undershoot"
  echo "plateau_mv = $&plateau_mv"
  echo "offset_mv = $&base_mv"
end
if peak3 > base
  let last_mv = 1000*(last - base)
  let peak3_mv = 1000*(peak3 - base)
  echo "last_decision_mv = $&last_mv"
  echo "run_peak_mv = $&peak3_mv"
end
.endc
.end
