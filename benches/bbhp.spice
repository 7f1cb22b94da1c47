* ---- bbhp.spice : high-pass droop and undershoot of bbamp2 ----
* Two input pulses follow a 200 us settling run. The first, 20 us long, is
* sized for a 0.3 V output plateau and gives the undershoot. The second, a
* run of three marks (60 us), is sized for a 0.1 V peak and gives a2 - ref
* at the last decision of the run (clk rises 4.5 us into each 5 us slot).
* The first pulse's undershoot has not quite decayed by then (about 2 mV at
* tau = 36 us), so that figure is slightly pessimistic.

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

* Breakpoints every 2 ns for 30 ns after each clk edge, on a bench-only
* node, because the kit's PSP103 has no voltage limiting.
Vbkp   bkp 0 pwl(0 0 4490n 0
+ 4492n 1m 4494n 0 4496n 1m 4498n 0 4500n 1m 4502n 0 4504n 1m 4506n 0
+ 4508n 1m 4510n 0 4512n 1m 4514n 0 4516n 1m 4518n 0 4520n 1m 4522n 0
+ 6990n 0
+ 6992n 1m 6994n 0 6996n 1m 6998n 0 7000n 1m 7002n 0 7004n 1m 7006n 0
+ 7008n 1m 7010n 0 7012n 1m 7014n 0 7016n 1m 7018n 0 7020n 1m 7022n 0
+ 9490n 0) r=4490n
Rbkp   bkp 0 1k

* ---------------------------------------------------------------- input pulses
* Steps below vdd/2 (vcm): 0.1 V for 0.3 V out at a gain of 3, 0.033 V for 0.1 V.
Vstep  src 0 PWL(0 {vdd/2} 200u {vdd/2} 201u {vdd/2-0.1} 220u {vdd/2-0.1} 221u {vdd/2}
+                300u {vdd/2} 301u {vdd/2-0.033} 360u {vdd/2-0.033} 361u {vdd/2})
Rsrc   src in 100k                                       ; bench source impedance
Xamp2  in a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2
* The comparator's clock is held low, so it loads a2 and ref with its input
* pair but makes no decisions. Its kicks are common-mode to within a few mV,
* and a 2 ns step across a regeneration in every slot made this bench
* several times slower.
Rclkc  clkc 0 1k
Xcmp   a2 ref clkc dout cxp cxn ib_cmp vdd 0 strongarm       ; next stage, clock held low

* The bleeds run at a few pA, so the default 1 pS gmin steps fail at ss_cold
* and the transient operating point starts vcm far from its rest. A smaller
* gmin finds the operating point.
.option method=gear gmin=1e-15
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}
.control
set num_threads=1
save v(a2) v(ref) v(vcm)
tran 20n 360u 0 50n
let d = v(a2) - v(ref)
let rest = v(a2) - v(vcm)
meas tran base find d at=199.48u
meas tran rest_a2 find rest at=199.48u
meas tran plateau max d from=200u to=222u
meas tran under min d from=220u to=250u
meas tran last find d at=359.48u
meas tran peak3 max d from=300u to=359.9u
if (plateau - base) > 0.05
  let undershoot = 100*(base - under)/(plateau - base)
  let plateau_mv = 1000*(plateau - base)
  let base_mv = 1000*base
  let rest_mv = 1000*rest_a2
  echo "undershoot_pct = $&undershoot"
  echo "plateau_mv = $&plateau_mv"
  echo "offset_mv = $&rest_mv"
  echo "rest_mv = $&base_mv"
end
if peak3 > base
  let last_mv = 1000*(last - base)
  let peak3_mv = 1000*(peak3 - base)
  echo "last_decision_mv = $&last_mv"
  echo "run_peak_mv = $&peak3_mv"
end
rusage totaltime
.endc
.end
