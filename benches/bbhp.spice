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
.include spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd 0 {vdd}
Vdig   vdig 0 {vdd_dig}
Iref   vdd iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink
XMamp1 ib_amp1 ib_amp1 vdd vdd sg13_lv_pmos w=1u l=4u   ; stands in for the bbamp1 sink

* ---------------------------------------------------------------- clock
Vclk   clkg 0 PULSE(0 {vdd} 4.49u 20n 20n 2.48u 5u)
Rclk   clkg clk 1k

* Breakpoints every 2 ns for 30 ns after each clk edge, on a bench-only
* node, because the kit's PSP103 has no voltage limiting. The pattern
* repeats from 4 us, because a PWL repeat drops its first breakpoint, which
* must not be the start of the rise.
Vbkp   bkp 0 pwl(0 0 4000n 0 4490n 0
+ 4492n 1m 4494n 0 4496n 1m 4498n 0 4500n 1m 4502n 0 4504n 1m 4506n 0
+ 4508n 1m 4510n 0 4512n 1m 4514n 0 4516n 1m 4518n 0 4520n 1m 4522n 0
+ 6990n 0
+ 6992n 1m 6994n 0 6996n 1m 6998n 0 7000n 1m 7002n 0 7004n 1m 7006n 0
+ 7008n 1m 7010n 0 7012n 1m 7014n 0 7016n 1m 7018n 0 7020n 1m 7022n 0
+ 9000n 0) r=4000n
Rbkp   bkp 0 1k

* ---------------------------------------------------------------- input pulses
* Steps below vdd/2 (vcm): 0.1 V for 0.3 V out at a gain of 3, 0.033 V for 0.1 V.
* Vtrip stays at 0 V in the long run and steps the source in the threshold
* search. Its step waits 1 s in the long run, so it adds no breakpoints
* there.
Vstep  src0 0 PWL(0 {vdd/2} 200u {vdd/2} 201u {vdd/2-0.1} 220u {vdd/2-0.1} 221u {vdd/2}
+                300u {vdd/2} 301u {vdd/2-0.033} 360u {vdd/2-0.033} 361u {vdd/2})
Vtrip  src src0 pulse(0 0 1 20n 20n 100u 200u)
Rsrc   src in 100k                                       ; bench source impedance
Xamp2  in a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2

* ---------------------------------------------------------------- comparator and trim DAC
* The comparator's clock is held low in the long run, so it loads a2 and
* ref with its input pair but makes no decisions. Its kicks are common-mode
* to within a few mV, and a 2 ns step across a regeneration in every slot
* made this bench several times slower. The threshold search moves the
* first clkc rise from 1 s to the first clk rise.
Vclkc  clkcs 0 pulse(0 {vdd_dig} 1 20n 20n 2.48u 5u)
Rclkc  clkcs clkc 1k
Xcmp   a2 ref clkc dout cxp cxn ib_cmp vdd 0 strongarm
Xdac   cxp cxn code5 code4 code3 code2 code1 code0 vdd 0 trimdac
Cload  dout 0 2f                                         ; logic flop input
Vc5    code5 0 dc 0
Vc4    code4 0 dc 0
Vc3    code3 0 dc 0
Vc2    code2 0 dc 0
Vc1    code1 0 dc 0
Vc0    code0 0 dc 0

* The SR latch has no preferred state at the operating point, so it starts
* cleared.
.ic v(dout)=0

* The bleeds run at a few pA, so the default 1 pS gmin steps fail at ss_cold
* and the transient operating point starts vcm far from its rest. A smaller
* gmin finds the operating point.
.option method=gear gmin=1e-15
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}
.control
set num_threads=1
set noinit
save v(a2) v(ref) v(vcm) v(vdig) v(dout)

* Every vector of the figures lives in the const plot, because each
* analysis makes a new current plot. A measure that fails leaves its
* sentinel of 1e9 in place.
setplot const
let unset = 1e9
let vhigh = unset
let base = unset
let rest_a2 = unset
let plateau = unset
let under = unset
let last = unset
let peak3 = unset
let level = 0
let diff = 0

* ---------------------------------------------------------------- long run
tran 20n 360u 0 50n
let d = v(a2) - v(ref)
let rest = v(a2) - v(vcm)
meas tran m_base find d at=199.48u
meas tran m_rest find rest at=199.48u
meas tran m_plateau max d from=200u to=222u
meas tran m_under min d from=220u to=250u
meas tran m_last find d at=359.48u
meas tran m_peak3 max d from=300u to=359.9u
let const.vhigh = v(vdig)[0]
let const.base = m_base
let const.rest_a2 = m_rest
let const.plateau = m_plateau
let const.under = m_under
let const.last = m_last
let const.peak3 = m_peak3
setplot const
destroy all

let plateau_ok = 0
if base < unset
  if under < unset
    if plateau < unset
      if rest_a2 < unset
        if (plateau - base) > 0.05
          let plateau_ok = 1
          let undershoot = 100*(base - under)/(plateau - base)
          let plateau_mv = 1000*(plateau - base)
          let base_mv = 1000*base
          let rest_mv = 1000*rest_a2
          echo "undershoot_pct = $&undershoot"
          echo "plateau_mv = $&plateau_mv"
          echo "offset_mv = $&rest_mv"
          echo "rest_mv = $&base_mv"
        end
      end
    end
  end
end
if plateau_ok = 0
  echo "bbhp: the long run gave no plateau above 50 mV, so no undershoot"
end
let longrun = 0
if base < unset
  if last < unset
    if peak3 < unset
      if peak3 > base
        let longrun = 1
        let last_mv = 1000*(last - base)
        let peak3_mv = 1000*(peak3 - base)
        echo "last_decision_mv = $&last_mv"
        echo "run_peak_mv = $&peak3_mv"
      end
    end
  end
end
if longrun = 0
  echo "bbhp: the long run gave no a2 - ref at its last decision, so no margin"
end
if vhigh > 2
  echo "bbhp: no logic level from the long run, so no threshold"
  let longrun = 0
end

* ---------------------------------------------------------------- threshold search
* The receiver's threshold code is its null code plus 10, and its search
* ends at a null near the centre code, so the trip point is bisected at
* codes 32 and 42 and their shift is the threshold. Each evaluation is one
* decision at the first clk rise, 4.49 us after Vtrip steps the source.
* x is that step with its sign turned, so a larger x raises a2 - ref, and
* it is bisected to 8 uV (about 24 uV at the comparator). The trip point is
* a2 - ref just ahead of the clk rise, averaged over the two evaluations
* that close the bracket. The window at code 42 lies 2 to 5 mV of source
* step above code 32's trip point (the gain is near 2.7), and a window that
* misses the trip point is widened fourfold.
* The step is held to 2 ns, because a longer one across a regeneration can
* send Newton to absurd voltages (a bound near 3 ns from sines in
* quadrature stopped an evaluation at ss_cold).
let ncodes = 2
let codes = vector(2)
let codes[0] = 32
let codes[1] = 42
let trip = vector(2)
let xtrip = vector(2)
let bracket = vector(2)
let tedge = 4.48e-6
let tread = 5.69e-6
let tstop = 5.75e-6
let resolution = 8e-6
let runs = 0
let failed = 0
if longrun = 1
  option itl4=50
  alter @vclkc[pulse] = [ 0 $&vhigh 4.49e-6 20e-9 20e-9 2.48e-6 5e-6 ]
end
let slot = 0
while slot < ncodes
  if longrun = 0
    break
  end
  let code = codes[slot]
  let rest = code
  let bit = 5
  while bit >= 0
    let weight = 2^bit
    if rest >= weight
      alter vc$&bit dc = $&vhigh
      let rest = rest - weight
    else
      alter vc$&bit dc = 0
    end
    let bit = bit - 1
  end

  if slot = 0
    let lo = -20e-3
    let hi = 20e-3
  end
  if slot = 1
    let lo = xtrip[0] + 2e-3
    let hi = xtrip[0] + 5e-3
  end
  let widen = 1.2e-3
  let dlo = 0
  let dhi = 0
  let loseen = 0
  let hiseen = 0
  let searching = 1
  while searching = 1
    let edgelo = lo
    let edgehi = hi
    while hi - lo > resolution
      let x = (lo + hi)/2
      let amplitude = -x
      alter @vtrip[pulse] = [ 0 $&amplitude 10e-9 20e-9 20e-9 100e-6 200e-6 ]
      let level = -1
      tran 2n $&tstop 0 2n
      meas tran dv find v(dout) at=$&tread
      let vdiff = v(a2) - v(ref)
      meas tran dd find vdiff at=$&tedge
      let const.level = dv
      let const.diff = dd
      setplot const
      destroy all
      let runs = runs + 1
      if level < -0.5
        echo "bbhp: evaluation at code $&code failed, so no threshold"
        let failed = 1
        break
      end
      if level > vhigh/2
        let hi = x
        let dhi = diff
        let hiseen = 1
      else
        let lo = x
        let dlo = diff
        let loseen = 1
      end
    end
    let searching = 0
    if failed = 0
      if lo = edgelo
        let searching = 1
        let lo = edgelo - widen
        let hi = edgelo
      end
      if hi = edgehi
        let searching = 1
        let hi = edgehi + widen
        let lo = edgehi
      end
      let widen = 4*widen
      if abs(lo) > 0.08
        echo "bbhp: no trip point within 80 mV of source step at code $&code, so no threshold"
        let failed = 1
        let searching = 0
      end
    end
  end
  if failed = 1
    break
  end
  if loseen = 0
    echo "bbhp: the bracket at code $&code was never closed from below, so no threshold"
    let failed = 1
    break
  end
  if hiseen = 0
    echo "bbhp: the bracket at code $&code was never closed from above, so no threshold"
    let failed = 1
    break
  end
  let xtrip[slot] = (lo + hi)/2
  let trip[slot] = (dlo + dhi)/2
  let bracket[slot] = abs(dhi - dlo)
  let trip_uv = 1e6*trip[slot]
  echo "bbhp: code $&code trip $&trip_uv uV after $&runs evaluations"
  let slot = slot + 1
end

* ---------------------------------------------------------------- margin
* The threshold stands only if both brackets are under a tenth of a step
* and the shift is positive.
if longrun = 1
  if failed = 0
    let threshold = trip[1] - trip[0]
    let widest = maximum(bracket)
    if threshold > 0
      if widest < 0.01*threshold
        let threshold_mv = 1000*threshold
        let margin_mv = last_mv - threshold_mv
        echo "threshold_mv = $&threshold_mv"
        echo "longrun_margin_mv = $&margin_mv"
      else
        echo "bbhp: a trip bracket is wider than a tenth of a step, so no threshold"
      end
    else
      echo "bbhp: trip(42) is not above trip(32), so no threshold"
    end
  end
end
.endc
.end
