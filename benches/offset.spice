* ---- offset.spice : residual offset after the start-up search ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/bbamp2.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd   0 {vdd}
Vddc    vddc  0 {vdd}
Iref    vdd   iref 10n
Xbias   iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias

* The detector and first-stage currents are held at vdd as their consumers
* would hold them.
Vhdet   ib_det  vdd 0
Vhamp1  ib_amp1 vdd 0

* ---------------------------------------------------------------- source and second stage
* Rsrc stands for the output resistance of the first baseband stage. Vsig
* stays at zero through the search and is stepped only to read the trip
* point after it.
Vsig    sig   vcm dc 0
Rsrc    sig   a1 1meg
Cw_a1   a1    0 5f
Xamp2   a1 a2 ref vcm clk arst ib_amp2 vdd 0 bbamp2
Cw_a2   a2    0 5f
Cw_ref  ref   0 5f

* ---------------------------------------------------------------- device under test
Xcmp    a2 ref clk dout xp xn ib_cmp vddc 0 strongarm
Xdac    xp xn code5 code4 code3 code2 code1 code0 vddc 0 trimdac
Cload   dout  0 2f                         ; logic flop input

* The SR latch has no preferred state at the operating point, so it starts
* cleared.
.ic v(dout)=0
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}

* ---------------------------------------------------------------- schedule
* clk rises at 4.49 us + 5k (decision k) and falls 2.5 us later, where the
* logic samples dout. rst_n is released ahead of the first fall, and the
* logic then runs the product's start-up: arst through the reset slots and
* the settling wait, so that the six search decisions fall on rises
* settle + 3 to settle + 8. The next six slots read the trip point at the
* null code. settle must equal SETTLE_SLOTS of rtl/trim_search.sv.
.param settle = 20

Vclk    clks  0 pulse(0 {vdd_dig} 4.49u 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
Vrst    rst_n 0 pwl(0 0 1u 0 1.02u {vdd_dig})
Vthr    thr   0 0

* ---------------------------------------------------------------- search logic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search"]
aadc [thr thr thr thr thr thr dout rst_n clk] [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] inbridge
.model inbridge adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=1n fall_delay=1n
alogic [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] [d_arst d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trimlogic
adac [d_arst d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [arst sat done logic5 logic4 logic3 logic2 logic1 logic0] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd_dig} t_rise=20n t_fall=20n

* ---------------------------------------------------------------- code pins
Rlog5   logic5 code5 1k                    ; routing from the logic
Rlog4   logic4 code4 1k
Rlog3   logic3 code3 1k
Rlog2   logic2 code2 1k
Rlog1   logic1 code1 1k
Rlog0   logic0 code0 1k

* ---------------------------------------------------------------- step bounds
* The sources of benches/clockbreak.spice, with two changes. They repeat
* from 4 us, because ngspice drops the first point of each PWL repeat and
* the shared copy repeats from the rise start, where the step then ran 10 ns
* long and stopped samples with a 1e-19 s timestep. Points every 0.5 ns
* cover the edges of the clock chains in bbamp2 and the comparator, 7 to
* 13 ns after the rise starts and 11 to 17 ns after the fall starts.
Vbkp    bkp   0 pwl(
+ 0 0 4000n 0 4490n 0 4492n 0.001 4494n 0 4496n 0.001 4497n 0 4497.5n 0.001
+ 4498n 0 4498.5n 0.001 4499n 0 4499.5n 0.001 4500n 0 4500.5n 0.001 4501n 0 4501.5n 0.001
+ 4502n 0 4502.5n 0.001 4503n 0 4504n 0.001 4506n 0 4508n 0.001 4510n 0 4512n 0.001
+ 4514n 0 4516n 0.001 4518n 0 4520n 0.001 6990n 0 6992n 0.001 6994n 0 6996n 0.001
+ 6998n 0 7000n 0.001 7001n 0 7001.5n 0.001 7002n 0 7002.5n 0.001 7003n 0 7003.5n 0.001
+ 7004n 0 7004.5n 0.001 7005n 0 7005.5n 0.001 7006n 0 7006.5n 0.001 7007n 0 7008n 0.001
+ 7010n 0 7012n 0.001 7014n 0 7016n 0.001 7018n 0 7020n 0.001 9000n 0
+ ) r=4000n
Rbkp    bkp   0 1k

* From 30 to 1300 ns after each rise, two 10 MHz sines in quadrature on
* ideal capacitors hold the step near 3 ns through the truncation-error
* control. They are needed in the waiting slots too: without them there,
* ss_cold sample 1 stopped with a 1e-19 s timestep 0.85 us after a rise.
Vstepg  stepg 0 pwl(
+ 0 0 4000n 0 4520n 0 4525n 1 5790n 1 5795n 0 9000n 0
+ ) r=4000n

* A decision still open at 1.3 us keeps the sines on until set or reset
* rises, at most until 2.45 us after the rise. Near its trip point ss_cold
* sample 12 still regenerated 1.38 us after the rise and stopped there with
* a 1e-19 s timestep.
Vstepx  stepx 0 pwl(
+ 0 0 4000n 0 5790n 0 5795n 1 6940n 1 6945n 0 9000n 0
+ ) r=4000n
Bstepo  stepo 0 v = max(v(stepg), v(stepx)*max(0, 1 - 2*(v(xcmp.set) + v(xcmp.reset))/v(vdd)))
Bsteps  steps 0 v = v(stepo)*sin(2*pi*10e6*time)
Bstepc  stepc 0 v = v(stepo)*cos(2*pi*10e6*time)
Csteps  steps 0 1n
Cstepc  stepc 0 1n

.control
set num_threads=1
set noinit
option method=gear
option itl4=50
* The bleeds run at a few pA, so the default gmin steps fail to find the
* operating point at ss_cold.
option gmin=1e-15

save v(a2) v(ref) v(vdd) v(dout) v(done) v(sat) v(xcmp.en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ---------------------------------------------------------------- wait and search
* settle and the times below must follow the schedule parameters.
let period = 5e-6
let lead = 2.6e-6
let settle = 20
let nread = 6
let first = 4.49e-6 + (settle + 9)*period
let tstop = first + (nread - 1)*period + 2.5e-6
let tfirst = first - 2.2e-6
stop when time > $&tfirst
tran 100n $&tstop 0 100n
let tlast = time[length(time) - 1]
if tlast < tfirst
  echo "offset: the transient stopped at $&tlast s"
  quit 1
end

let vhigh = v(vdd)[0]
let half = vhigh/2
let tdone = 0
meas tran tdone when v(done)=$&half rise=1
if tdone < 1e-9
  echo "offset: the search did not finish"
  quit 1
end
if tdone > tfirst
  echo "offset: the search finished too late for the trip readout"
  quit 1
end
if tdone < tfirst - period
  echo "offset: the search finished early, so settle does not match the logic"
  quit 1
end
let word = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
meas tran code find word at=$&tfirst
meas tran satlevel find v(sat) at=$&tfirst

* ---------------------------------------------------------------- a2 - ref at each decision
* Each decision sees the mean of a2 - ref from its clock rise until the tail
* enable falls. The last slot of the wait is the reference, and the drift is
* the largest move from it over the six search decisions.
let diff = v(a2) - v(ref)
let seen = vector(7)
let fires = vector(7)
let tsearch = 4.49e-6 + period*floor((tdone - 4.49e-6)/period) - 5*period
let k = 0
while k < 7
  let trise = tsearch + (k - 1)*period
  let tlatch = 0
  meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&trise
  if tlatch < trise
    echo "offset: no decision in the slot from $&trise s"
    quit 1
  end
  let tsettled = trise + 20e-9
  meas tran dk avg diff from=$&tsettled to=$&tlatch
  let tfall = trise + 2.45e-6
  meas tran fk find v(dout) at=$&tfall
  let seen[k] = dk
  let fires[k] = fk gt half
  let k = k + 1
end
let rest = mean(seen[1,6])
let drift = vecmax(abs(seen[1,6] - seen[0]))

let k = 0
while k < 7
  let trise = 1e6*(tsearch + (k - 1)*period)
  let level = 1000*seen[k]
  let move = 1000*(seen[k] - seen[0])
  let fk = fires[k]
  if k = 0
    echo "offset: end of wait at $&trise us, dout $&fk, a2 - ref $&level mV"
  else
    echo "offset: decision $&k at $&trise us, dout $&fk, a2 - ref $&level mV, $&move mV from the wait"
  end
  let k = k + 1
end

* ---------------------------------------------------------------- trip point at the null code
* The readout bisects the source voltage and keeps the bracket in terms of
* the differential each decision saw. The source is stepped 2.4 us after
* each rise, just ahead of the clk fall, so that a decision near the trip
* point can regenerate for as long as the logic would allow it. The second
* decision steps 1 mV towards the trip point and gives the gain. A decision
* still open at the step is taken as the trip point itself, with a zero
* bracket, and its failed tlatch measure is expected.
let drive = 0
let gain = 0
let dfirst = 0
let dfired = 0
let dquiet = 0
let fknown = 0
let qknown = 0
let lo = 0
let hi = 0
let loknown = 0
let hiknown = 0
let count = 0
while count < nread
  if count = 1
    let drive = -1e-3
    if fknown = 1
      let drive = 1e-3
    end
  end
  if count > 1
    if fknown = 0
      let drive = dquiet + 1e-3/gain
    else
      if qknown = 0
        let drive = dfired - 1e-3/gain
      else
        let drive = (dfired + dquiet)/2
      end
    end
  end
  alter vsig dc = $&drive
  let tnext = first + (count + 1)*period - lead
  delete all
  stop when time > $&tnext
  resume
  let tlast = time[length(time) - 1]
  if tlast < tnext
    echo "offset: the transient stopped at $&tlast s"
    quit 1
  end

  let tfrom = first + count*period
  let tsettled = tfrom + 20e-9
  let tread = tnext - 0.05e-6
  let tlatch = 0
  meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&tfrom
  if tlatch < tfrom
    let tlatch = tread
  end
  let diff = v(a2) - v(ref)
  meas tran dnow avg diff from=$&tsettled to=$&tlatch
  if tlatch >= tread
    echo "offset: readout decision $&count still open at the step, taken as the trip point"
    let lo = dnow
    let hi = dnow
    let loknown = 1
    let hiknown = 1
    break
  end
  meas tran fired find v(dout) at=$&tread
  if count = 0
    let dfirst = dnow
  end
  if count = 1
    let gain = (dnow - dfirst)/drive
    if gain > -0.5
      echo "offset: the source does not reach the comparator"
      quit 1
    end
  end
  if fired > half
    let dfired = drive
    let fknown = 1
    if hiknown = 0
      let hi = dnow
    end
    if dnow < hi
      let hi = dnow
    end
    let hiknown = 1
  else
    let dquiet = drive
    let qknown = 1
    if loknown = 0
      let lo = dnow
    end
    if dnow > lo
      let lo = dnow
    end
    let loknown = 1
  end
  let count = count + 1
end
rusage totaltime

if loknown = 0
  echo "offset: the trip point lies above the readout"
  quit 1
end
if hiknown = 0
  echo "offset: the trip point lies below the readout"
  quit 1
end
* Decisions that overlap by less than 0.3 mV are taken as noise around the
* trip point, and the overlap is printed as the uncertainty.
if lo - hi > 0.3e-3
  echo "offset: the decisions are not monotonic in the input"
  quit 1
end

* ---------------------------------------------------------------- figures
* The residual is taken at the far edge of the bracket from the rest level.
* The null must leave room for the threshold code of 10 below 63 and stay
* 8 codes from code 0.
let residual_mv = 1000*max(abs(lo - rest), abs(hi - rest))
let bracket_uv = 1e6*abs(hi - lo)
let rest_mv = 1000*rest
let drift_mv = 1000*drift
let satflag = satlevel gt half
let null_in_window = (code + 10 le 63) and (code ge 8)
echo "null = $&code"
echo "null_in_window = $&null_in_window"
if null_in_window = 0
  echo "offset: the null leaves no room for the threshold code"
end
echo "sat = $&satflag"
echo "bracket_uv = $&bracket_uv"
echo "rest_mv = $&rest_mv"
echo "drift_mv = $&drift_mv"
if abs(hi - lo) > 1e-3
  echo "offset: the trip bracket is wider than 1 mV, so no residual figure"
  quit 1
end
echo "residual_mv = $&residual_mv"
.endc

.end
