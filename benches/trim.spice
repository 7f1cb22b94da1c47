* ---- trim.spice : trip point of every trim code ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd   0 {vdd}
Vddc    vddc  0 {vdd}
Vdig    vdig  0 {vdd_dig}
Iref    vdd   iref 10n
Xbias   iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias

* The other block currents are held at vdd as their consumers would hold them.
Vhdet   ib_det  vdd 0
Vhamp1  ib_amp1 vdd 0
Vhamp2  ib_amp2 vdd 0

* ---------------------------------------------------------------- device under test
Xcmp    inp vcm clk dout xp xn ib_cmp vddc 0 strongarm
Xdac    xp xn code5 code4 code3 code2 code1 code0 vddc 0 trimdac
Cload   dout  0 2f                         ; logic flop input

* The SR latch has no preferred state at the operating point, so it starts
* cleared.
.ic v(dout)=0

* ---------------------------------------------------------------- stimulus
* Rsrc stands for the output resistance of the second baseband stage.
Vdiff   inps  vcm dc 0 ac 1
Rsrc    inps  inp 300k
Vclk    clks  0 pulse(0 {vdd_dig} 20n 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
Vc5     code5 0 dc 0
Vc4     code4 0 dc 0
Vc3     code3 0 dc 0
Vc2     code2 0 dc 0
Vc1     code1 0 dc 0
Vc0     code0 0 dc 0

.control
set num_threads=1
set noinit
option method=gear
option itl4=50

* Truncation error is held tighter than the default (trtol 7). At the
* default, ss_cold evaluations stopped at a 1e-20 s timestep on iref and
* on ib_cmp at the decision edge.
option trtol=1
save v(dout) v(vdig) v(vcm) v(vdd) v(clk) i(vddc) i(vdiff)

* Every vector lives in the const plot, because each analysis makes a new
* current plot. Analysis plots are destroyed after use.
setplot const
let vhigh = 0
let vcmop = 0
let vddop = 0
let cin = 0
let level = 0
let tdec = 0
let ivddc = 0

* ---------------------------------------------------------------- operating point
op
let const.vhigh = v(vdig)
let const.vcmop = v(vcm)
let const.vddop = v(vdd)
setplot const
destroy all
if vcmop < 0.4*vddop
  echo "trim: vcm at the operating point is out of range"
  quit 1
end
if vcmop > 0.6*vddop
  echo "trim: vcm at the operating point is out of range"
  quit 1
end

* ---------------------------------------------------------------- input capacitance, clock low
ac lin 1 100k 100k
let const.cin = abs(imag(i(vdiff)))/(2*pi*100e3)
setplot const
destroy all

* ---------------------------------------------------------------- bisection settings
* The transient maximum step is 10 ns. At 20 ns the trip point moved by
* 43 uV and at 5 ns by under 10 uV. Each code starts from a window
* extrapolated from the two codes below it, and the window is widened when
* the trip point falls outside it.
let tread = 1.5e-6
let resolution = 15e-6
let halfwidth = 30e-6
let trip = vector(64)
let runs = 0
let code = 0

* ---------------------------------------------------------------- code sweep
while code < 64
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

  if code = 0
    let lo = -80e-3
    let hi = 80e-3
  else
    if code = 1
      let guess = trip[0] + 0.86e-3
      let lo = guess - 0.4e-3
      let hi = guess + 0.4e-3
    else
      let guess = 2*trip[code - 1] - trip[code - 2]
      let lo = guess - halfwidth
      let hi = guess + halfwidth
    end
  end

  let widen = 4*halfwidth
  let loknown = 0
  let hiknown = 0
  let searching = 1
  while searching = 1
    let edgelo = lo
    let edgehi = hi
    while hi - lo > resolution
      let mid = (lo + hi)/2
      alter vdiff dc = $&mid
      let level = -1
      tran 1n $&tread 0 10n
      meas tran dv find v(dout) at=$&tread
      let const.level = dv
      setplot const
      destroy all
      let runs = runs + 1
      if level < -0.5
        echo "trim: evaluation at code $&code failed"
        quit 1
      end
      if level > vhigh/2
        let hi = mid
      else
        let lo = mid
      end
    end
    let searching = 0
    if lo = edgelo
      if loknown = 0
        let searching = 1
        let lo = edgelo - widen
        let hiknown = 1
      end
    end
    if hi = edgehi
      if hiknown = 0
        let searching = 1
        let hi = edgehi + widen
        let loknown = 1
      end
    end
    let widen = 4*widen
    if abs(lo) > 0.2
      echo "trim: no trip point within 200 mV at code $&code"
      quit 1
    end
  end
  let trip[code] = (lo + hi)/2
  let trip_uv = 1e6*trip[code]
  echo "trim: code $&code trip $&trip_uv uV after $&runs evaluations"
  let code = code + 1
end

* ---------------------------------------------------------------- decision time and clocked current
* One full clock period at the centre code with 1 mV of overdrive.
alter vc5 dc = $&vhigh
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
let drive = trip[32] + 1e-3
alter vdiff dc = $&drive
let half = vhigh/2
tran 1n 5.03u 0 10n
meas tran tclk when v(clk)=$&half rise=1
meas tran tout when v(dout)=$&half rise=1
meas tran iavg avg i(vddc) from=30n to=5.03u
let const.tdec = tout - tclk
let const.ivddc = -iavg
setplot const
destroy all

* ---------------------------------------------------------------- figures
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = trip[k + 1] - trip[k]
  let k = k + 1
end
let stepmax = maximum(abs(steps))
let stepmean = (trip[63] - trip[0])/63
let centre = (trip[31] + trip[32])/2
let upper = trip[63] - centre
let lower = centre - trip[0]
let range = upper
if lower < upper
  let range = lower
end
let step_mv = 1000*stepmax
let stepmean_mv = 1000*stepmean
let stepdev_pct = 100*(stepmax/stepmean - 1)
let range_mv = 1000*range
let centre_mv = 1000*centre
let cin_ff = 1e15*cin
let tdec_ns = 1e9*tdec
let iclk_na = 1e9*ivddc
if trip[63] > trip[0]
  echo "step_mv = $&step_mv"
  echo "stepmean_mv = $&stepmean_mv"
  echo "stepdev_pct = $&stepdev_pct"
  echo "range_mv = $&range_mv"
  echo "centre_mv = $&centre_mv"
else
  echo "trim: trip(63) is not above trip(0), so the trim sign is reversed"
end
if cin > 0
  echo "cin_ff = $&cin_ff"
end
if tdec > 0
  echo "decision_ns = $&tdec_ns"
end
if ivddc > 0
  echo "iclk_na = $&iclk_na"
end
.endc

.end
