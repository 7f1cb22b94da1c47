* ---- trim.spice : trip point against trim code, carry steps ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/bbamp2.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd   0 {vdd}
Vddc    vddc  0 {vdd}
Vdig    vdig  0 {vdd_dig}
Iref    vdd   iref 10n
Xbias   iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias

* The detector and first-stage currents are held at vdd as their consumers
* would hold them.
Vhdet   ib_det  vdd 0
Vhamp1  ib_amp1 vdd 0

* ---------------------------------------------------------------- source and second stage
* Rsrc stands for the output resistance of the first baseband stage, so the
* comparator sees bbamp2's out on inp and its replica ref on inn, as in the
* receiver. Vsig steps once, 4 us ahead of the decision, and bbamp2 carries
* the step to a2 with its clock parked low.
Vsig    sig   vcm pulse(0 0 10n 20n 20n 100u 200u)
Rsrc    sig   a1 1meg
Cw_a1   a1    0 5f
Xamp2   a1 a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2
Cw_a2   a2    0 5f
Cw_ref  ref   0 5f

* ---------------------------------------------------------------- device under test
Xcmp    a2 ref clk dout xp xn ib_cmp vddc 0 strongarm
Xdac    xp xn code5 code4 code3 code2 code1 code0 vddc 0 trimdac
Cload   dout  0 2f                         ; logic flop input

* The SR latch has no preferred state at the operating point, so it starts
* cleared.
.ic v(dout)=0

* ---------------------------------------------------------------- clock and code pins
Vclk    clks  0 pulse(0 {vdd_dig} 3.99u 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
Vc5     code5 0 dc 0
Vc4     code4 0 dc 0
Vc3     code3 0 dc 0
Vc2     code2 0 dc 0
Vc1     code1 0 dc 0
Vc0     code0 0 dc 0

* ---------------------------------------------------------------- step bounds
* The run holds its step to 2 ns. Across the clk rise the minimum inverters
* of the clock buffers switch in a fraction of that, so a breakpoint every
* 2 ns for 30 ns after the rise also cuts the first step after each one.
Vbkp    bkp   0 pwl(
+ 0 0 3990n 0 3992n 0.001 3994n 0 3996n 0.001 3998n 0 4000n 0.001 4002n 0
+ 4004n 0.001 4006n 0 4008n 0.001 4010n 0 4012n 0.001 4014n 0 4016n 0.001 4018n 0
+ 4020n 0.001 4022n 0 )
Rbkp    bkp   0 1k

.control
set num_threads=1
set noinit
option method=gear
option itl4=50

* bbamp2's bleeds run at a few pA, so the default 1 pS gmin steps fail to
* find the operating point at ss_cold. A smaller gmin lets them converge.
option gmin=1e-15
save v(dout) v(vdig) v(vcm) v(vdd) v(a2) v(ref) v(xcmp.op) v(xcmp.on) v(clk)

* Every vector lives in the const plot, because each analysis makes a new
* current plot. Analysis plots are destroyed after use.
setplot const
let vhigh = 0
let vcmop = 0
let vddop = 0
let level = 0
let diff = 0
let opv = 0
let onv = 0
let tdec = 0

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

* ---------------------------------------------------------------- codes measured
* The DAC is binary weighted, so every step between adjacent codes is one
* of six carries. Each carry is measured at its lowest code (0 to 1, 1 to 2,
* 3 to 4, 7 to 8, 15 to 16, 31 to 32) and at its highest (62 to 63, 61 to
* 62, 59 to 60, 55 to 56, 47 to 48), and 2 to 3 and 60 to 61 come with
* them. Code 0 is measured again at the end to show that the bench repeats.
let ncodes = 21
let codes = vector(21)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 47
let codes[12] = 48
let codes[13] = 55
let codes[14] = 56
let codes[15] = 59
let codes[16] = 60
let codes[17] = 61
let codes[18] = 62
let codes[19] = 63
let codes[20] = 0
let trip = vector(21)
let xtrip = vector(21)
let bracket = vector(21)

* ---------------------------------------------------------------- bisection
* x is the source step with its sign turned, so a larger x raises a2 - ref
* and a fire means the trip point lies below x. The trip point is taken as
* a2 - ref just ahead of the clk rise, averaged over the two evaluations
* that close the bracket. x is bisected to 8 uV (about 24 uV at the
* comparator). Each window is centred on the trip point that the mean step
* found so far predicts, and a window that misses it is widened fourfold.
* A code next to the one before it starts from that code's trip plus the
* mean step, in a narrower window.
* The step is held to 2 ns, because a longer one across a regeneration
* can send Newton to absurd voltages (5 ns stopped an evaluation at tt).
let tedge = 3.98e-6
let tread = 5.2e-6
let tstop = 5.25e-6
let resolution = 8e-6
let runs = 0
let slot = 0
while slot < ncodes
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
  else
    let guess = xtrip[0] + 0.3e-3
    let half = 0.6e-3
    if slot > 1
      let slope = (xtrip[slot - 1] - xtrip[0])/codes[slot - 1]
      let guess = xtrip[0] + code*slope
      let half = 0.3e-3
      if code = codes[slot - 1] + 1
        let guess = xtrip[slot - 1] + slope
        let half = 0.06e-3
      end
    end
    if slot = ncodes - 1
      let guess = xtrip[0]
      let half = 0.06e-3
    end
    let lo = guess - half
    let hi = guess + half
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
      alter @vsig[pulse] = [ 0 $&amplitude 10e-9 20e-9 20e-9 100e-6 200e-6 ]
      let level = -1
      tran 2n $&tstop 0 2n
      meas tran dv find v(dout) at=$&tread
      let vdiff = v(a2) - v(ref)
      meas tran dd find vdiff at=$&tedge
      meas tran vop find v(xcmp.op) at=$&tread
      meas tran von find v(xcmp.on) at=$&tread
      let const.level = dv
      let const.diff = dd
      let const.opv = vop
      let const.onv = von
      setplot const
      destroy all
      let runs = runs + 1
      if level < -0.5
        echo "trim: evaluation at code $&code failed"
        quit 1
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
      echo "trim: no trip point within 80 mV of source step at code $&code"
      quit 1
    end
  end
  if loseen = 0
    echo "trim: the bracket at code $&code was never closed from below"
    quit 1
  end
  if hiseen = 0
    echo "trim: the bracket at code $&code was never closed from above"
    quit 1
  end
  let xtrip[slot] = (lo + hi)/2
  let trip[slot] = (dlo + dhi)/2
  let bracket[slot] = abs(dhi - dlo)
  let trip_uv = 1e6*trip[slot]
  echo "trim: code $&code trip $&trip_uv uV after $&runs evaluations"
  let slot = slot + 1
end

* ---------------------------------------------------------------- latch levels
* op and on at the end of the last evaluation, the winner against vss and
* the loser against vdd
let winner = opv
let loser = onv
if onv < opv
  let winner = onv
  let loser = opv
end
let winner_mv = 1000*winner
let loser_mv = 1000*(vddop - loser)

* ---------------------------------------------------------------- figures
* Adjacent measured codes give the steps, and the largest counts.
let steps = vector(13)
let nsteps = 0
let slot = 1
while slot < ncodes - 1
  if codes[slot] = codes[slot - 1] + 1
    let steps[nsteps] = trip[slot] - trip[slot - 1]
    let nsteps = nsteps + 1
  end
  let slot = slot + 1
end
if nsteps <> 13
  echo "trim: $&nsteps adjacent code pairs were found instead of 13, so no step figure"
  quit 1
end
let stepmax = maximum(abs(steps))
let stepmean = (trip[19] - trip[0])/63
let centre = (trip[9] + trip[10])/2
let upper = trip[19] - centre
let lower = centre - trip[0]
let range = upper
if lower < upper
  let range = lower
end
let repeat = trip[20] - trip[0]
let widest = maximum(bracket)

let step_mv = 1000*stepmax
let stepmean_mv = 1000*stepmean
let stepdev_pct = 100*(stepmax/stepmean - 1)
let range_mv = 1000*range
let centre_mv = 1000*centre
let repeat_uv = 1e6*repeat
let bracket_uv = 1e6*widest
echo "repeat_uv = $&repeat_uv"
echo "bracket_uv = $&bracket_uv"
echo "winner_mv = $&winner_mv"
echo "loser_mv = $&loser_mv"

* Figures stand only if code 0 repeats within a tenth of the mean step and
* every bracket is under a tenth of it.
let agree = 1
if abs(repeat) > 0.1*abs(stepmean)
  let agree = 0
  echo "trim: code 0 did not repeat, so no step figure"
end
if widest > 0.1*abs(stepmean)
  let agree = 0
  echo "trim: a trip bracket is wider than a tenth of the mean step, so no step figure"
end
if trip[19] > trip[0]
  if agree = 1
    echo "step_mv = $&step_mv"
    echo "stepdev_pct = $&stepdev_pct"
    echo "stepmean_mv = $&stepmean_mv"
    echo "range_mv = $&range_mv"
    echo "centre_mv = $&centre_mv"
  end
else
  echo "trim: trip(63) is not above trip(0), so the trim sign is reversed"
end
.endc

.end
