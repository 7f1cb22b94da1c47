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
* stays at zero through both searches and is stepped only to read the trip
* point after the first.
Vsig    sig   vcm dc 0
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
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}

* ---------------------------------------------------------------- schedule
* clk rises at 4.49 us + 5k (decision k) and falls 2.5 us later, where the
* logic samples dout. rst_n is released in the middle of the clock-low
* phase after the settling slots, and the one-slot logic image is done ten
* falling edges later. Six slots then read the trip point at the null code.
* A second search, with the datasheet threshold of 10 codes on the pins,
* follows one slot of reset.
.param settle   = 10
.param nread    = 6
.param t_rel    = {3.24u + 5u*settle}
.param t_search = {4.49u + 5u*settle}
.param t_rst2   = {3.24u + 5u*(settle + 11 + nread)}
.param t_rel2   = {t_rst2 + 5u}

Vclk    clks  0 pulse(0 {vdd_dig} 4.49u 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
Vrst    rst_n 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vdd_dig} {t_rst2} {vdd_dig} {t_rst2+20n} 0
+                {t_rel2} 0 {t_rel2+20n} {vdd_dig})
Vthr5   thr5  0 0
Vthr4   thr4  0 0
Vthr3   thr3  0 pwl(0 0 {t_rst2+1u} 0 {t_rst2+1.02u} {vdd_dig})
Vthr2   thr2  0 0
Vthr1   thr1  0 pwl(0 0 {t_rst2+1u} 0 {t_rst2+1.02u} {vdd_dig})
Vthr0   thr0  0 0

* ---------------------------------------------------------------- search logic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search_nowait"]
aadc [thr5 thr4 thr3 thr2 thr1 thr0 dout rst_n clk] [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] inbridge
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
.include $ROOT/benches/clockbreak.spice

* The tail enable falls 0.3 to 0.75 us after the rise over the corners, so a
* breakpoint every 20 ns from 0.25 to 0.85 us keeps the step short across
* each decision of the searches and the readout. The settling slots go
* without it to save time.
* Points from: python3 -c "print(' '.join('%dn %s' % (250 + 20*k, '0.001' if k % 2 else '0') for k in range(31)))"
Vdec    dec   0 pwl(0 0 250n 0 270n 0.001 290n 0 310n 0.001 330n 0 350n 0.001 370n 0
+ 390n 0.001 410n 0 430n 0.001 450n 0 470n 0.001 490n 0 510n 0.001 530n 0
+ 550n 0.001 570n 0 590n 0.001 610n 0 630n 0.001 650n 0 670n 0.001 690n 0
+ 710n 0.001 730n 0 750n 0.001 770n 0 790n 0.001 810n 0 830n 0.001 850n 0
+ 5000n 0) td={t_search} r=0
Rdec    dec   0 1k

.control
set num_threads=1
set noinit
option method=gear
option itl4=50

save v(a2) v(ref) v(vdd) v(dout) v(done) v(sat) v(xcmp.en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ---------------------------------------------------------------- start-up search
* settle, nread and the times below must follow the schedule parameters.
let period = 5e-6
let lead = 3.4e-6
let settle = 10
let nread = 6
let first = 4.49e-6 + (settle + 11)*period
let tstop = 3.24e-6 + (settle + 12 + nread)*period + 55e-6
let tfirst = first - lead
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
let word = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
meas tran code find word at=$&tfirst
meas tran satlevel find v(sat) at=$&tfirst

* The search read the six decisions ahead of the edge where done rose. Each
* decision sees the mean differential a2 - ref from its clock edge until the
* tail enable falls. The rest level of the search is the mean over the six,
* and its drift over the search shows whether the second stage had settled.
let diff = v(a2) - v(ref)
let seen = vector(6)
let k = 0
while k < 6
  let trise = 4.49e-6 + period*floor((tdone - 4.49e-6)/period) - period*k
  meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&trise
  let tsettled = trise + 20e-9
  meas tran dk avg diff from=$&tsettled to=$&tlatch
  let seen[k] = dk
  let k = k + 1
end
let rest = mean(seen)
let drift = seen[0] - seen[5]

* ---------------------------------------------------------------- trip point at the null code
* The readout bisects the source voltage and keeps the bracket in terms of
* the differential each decision saw. The source is stepped 1.6 us after
* each rise, once the decision has latched, and held. The second decision
* steps 1 mV towards the trip point and gives the gain. Steps sized from a
* model of a2 oscillated at ss_cold, because each decision leaves an
* offset on a2 that depends on its outcome and decays before the next one.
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
  let tlatch = 0
  meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&tfrom
  if tlatch < tfrom
    echo "offset: no decision in the trip readout"
    quit 1
  end
  let diff = v(a2) - v(ref)
  let tsettled = tfrom + 20e-9
  meas tran dnow avg diff from=$&tsettled to=$&tlatch
  if tlatch > tnext - 0.1e-6
    echo "offset: the decision came after the next step"
    quit 1
  end
  let tread = tnext - 0.05e-6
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
alter vsig dc = 0
delete all
resume
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "offset: the transient stopped at $&tlast s"
  quit 1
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

* ---------------------------------------------------------------- second search, threshold on the pins
* The second search finds its own null, which may differ from the first by
* a code when the trip point lies near a code boundary. Its null is the code
* held over its last decision, less one unless that decision fired.
let tend = tstop - 1e-6
meas tran done2 find v(done) at=$&tend
if done2 < half
  echo "offset: the second search did not finish"
  quit 1
end
meas tran tdone2 when v(done)=$&half rise=2
let word = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let tbefore = tdone2 - 0.5e-6
meas tran code_last find word at=$&tbefore
meas tran fired_last find v(dout) at=$&tbefore
meas tran code_thr find word at=$&tend
meas tran sat2 find v(sat) at=$&tend
let null2 = code_last - 1
if fired_last > half
  let null2 = code_last
end

* ---------------------------------------------------------------- figures
* The residual is taken at the far edge of the bracket from the rest level.
let residual_mv = 1000*max(abs(lo - rest), abs(hi - rest))
let bracket_uv = 1e6*abs(hi - lo)
let rest_mv = 1000*rest
let drift_uv = 1e6*abs(drift)
let satflag = 0
if satlevel > half
  let satflag = 1
end
echo "code = $&code"
echo "sat = $&satflag"
echo "bracket_uv = $&bracket_uv"
if abs(hi - lo) > 1e-3
  echo "offset: the trip bracket is wider than 1 mV, so no residual figure"
  quit 1
end
echo "residual_mv = $&residual_mv"
echo "rest_mv = $&rest_mv"
echo "drift_uv = $&drift_uv"

* the threshold adds to the null of its own search, clipped at 63 with sat
let thr_expected = 10
if null2 + 10 > 63
  let thr_expected = 63 - null2
end
let thr_added = code_thr - null2
let null_shift = null2 - code
echo "thr_added = $&thr_added"
echo "null_shift = $&null_shift"
if thr_added ne thr_expected
  echo "offset: the threshold code was not added to the null"
  quit 1
end
if null2 + 10 > 63
  if sat2 < half
    echo "offset: the clipped threshold did not raise sat"
    quit 1
  end
end
.endc

.end
