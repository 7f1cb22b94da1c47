* ---- wake.spice : whole receiver from a supply ramp, search, then one mark ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice
.include $ROOT/benches/clockbreak.spice

* ---------------------------------------------------------------- schedule
* vdd rises from 0 V in 10 us with the clock running. Slots are 5 us: clk
* rises 4.5 us into a slot (decision) and falls 2.0 us into the next (the
* logic samples dout and moves the code). rst_n rises 3.25 us into the third
* slot, mid clock-low. With settle_slots of wait the search is done at
* 5 (settle_slots + 11.4) us, and the next slot boundary starts eight quiet
* slots that judge the start-up, then the window of the locked rows: four
* quiet slots, a 20 us mark, four quiet slots.
.param settle_slots = 20
.param t_ramp   = 10u
.param t_rst    = 13.25u
.param t_post   = {5u*(settle_slots + 12)}
.param t_judge  = {t_post + 40u}
.param t_mark   = {t_judge + 20u}
.param t_quiet  = {t_mark + 20u}
.param t_stop   = {t_quiet + 22u}
.param edge     = 50n
.param p_mark   = 1e-7
.param a_mark   = {2*sqrt(2*50*p_mark)}

.csparam settle_slots = {settle_slots}

* ---------------------------------------------------------------- supplies and reference
Vdd     vdd   0 pwl(0 0 {t_ramp} {vdd})
Iref    vdd   iref 10n

* ---------------------------------------------------------------- clock, through 1 kOhm
* The clock and the logic pins follow the ramping supply.
Vunit   clkunit 0 pulse(0 1 4.49u 20n 20n 2.48u 5u)
Bclk    clksrc 0 v = v(vdd)*v(clkunit)
Rclk    clksrc clk 1k

* ---------------------------------------------------------------- RF source, 50 Ohm
Venv    env 0 pwl(0 0 {t_mark} 0 {t_mark+edge} {a_mark} {t_quiet} {a_mark} {t_quiet+edge} 0)
Brf     rfs 0 v = v(env)*sin(2*pi*433.92e6*time)
Rsrc    rfs src 50
Xmatch  src rf match

* ---------------------------------------------------------------- receiver
Xdut    rf iref clk arst dout code5 code4 code3 code2 code1 code0 vdd 0 wakerx

* ---------------------------------------------------------------- logic pins
* Threshold code 10
Vthr5   thr5 0 0
Vthr4   thr4 0 0
Bthr3   thr3 0 v = v(vdd)
Vthr2   thr2 0 0
Bthr1   thr1 0 v = v(vdd)
Vthr0   thr0 0 0
Vrst    rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd_dig})

.control
set num_threads=1

* Trapezoidal integration keeps the match's amplitude (gear damps it), and
* with no maximum step the truncation-error control follows the carrier only
* while it is on.
option method=trap
option reltol=3e-4

save v(vdd) v(dout) v(done) v(sat) v(clk) v(arst) v(xdut.a2) v(xdut.ref) v(xdut.a1)
+ v(xdut.outp) v(xdut.outn) v(xdut.xamp2.rs) v(xdut.xcmp.set) v(xdut.xcmp.reset)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_post  = 5e-6*(settle_slots + 12)
let t_judge = t_post + 40e-6
let t_end   = t_judge + 62e-6
tran 20n $&t_end uic
rusage totaltime

* ---------------------------------------------------------------- search result
let half = v(vdd)[length(v(vdd)) - 1] / 2
let t_before = t_post - 5e-6
meas tran done_early find v(done) at=$&t_before
meas tran done_v find v(done) at=$&t_post
meas tran sat_v  find v(sat)  at=$&t_post
let code = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_v find code at=$&t_post
let null_code = code_v - 10

* ---------------------------------------------------------------- baseband reset release
* bbamp2's reset opens where rs last falls; its delay places that in
* clock-low, after the clk fall at which the logic released arst.
meas tran t_release when v(xdut.xamp2.rs)=$&half fall=last
let t_look = t_release - 5e-6
meas tran t_clkfall when v(clk)=$&half fall=last from=$&t_look to=$&t_release
let release_us = 1e6*(t_release - t_clkfall)

* ---------------------------------------------------------------- drift through the wait
* a2 - ref 10 ns ahead of each decision, from the first decision after the
* release to the first search decision
let diff = v(xdut.a2) - v(xdut.ref)
let t_first = t_post - 30.51e-6
let k = 0
let t_dec = 4.48e-6
while t_dec lt t_release
  let k = k + 1
  let t_dec = 4.48e-6 + k*5e-6
end
let drift_last_mv = 0
let diff_prev = 0
let first = 1
while t_dec le t_first + 1e-9
  meas tran diff_k find diff at=$&t_dec
  if first eq 0
    let drift_last_mv = 1000*abs(diff_k - diff_prev)
  end
  echo "wait decision at $&t_dec s: a2 - ref = $&diff_k V"
  let diff_prev = diff_k
  let first = 0
  let t_dec = t_dec + 5e-6
end

* ---------------------------------------------------------------- trip point
* The search keeps the largest code whose trip lies below a2 - ref at rest,
* so the trip at the null code is within one step below the rest level, and
* the threshold adds ten steps. The steps are bounded by the trim rows
* (at most 1.0 mV, and at least 24 mV over 32 codes): the mark margin takes
* the highest trip and the quiet margin the lowest.
let rest_sum = 0
let k = 0
while k lt 6
  let t_dec = t_first + k*5e-6
  meas tran diff_k find diff at=$&t_dec
  let rest_sum = rest_sum + diff_k
  let k = k + 1
end
let rest_mv = 1000*rest_sum/6
let trip_high_mv = rest_mv + 10*1.0
let trip_low_mv  = rest_mv + 9*0.75

* ---------------------------------------------------------------- decisions
* One comparator decision a slot: set or reset rises once after each clk
* rise, counted over the eight start-up slots and the judged window.
let slot = 0
let decisions = 0
let bad_slots = 0
let set_1 = -1
let set_2 = -1
let reset_1 = -1
let reset_2 = -1
while slot lt 20
  let t_from = t_post + slot*5e-6 + 4.4e-6
  let t_to   = t_from + 4.9e-6
  meas tran set_1 when v(xdut.xcmp.set)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran set_2 when v(xdut.xcmp.set)=$&half rise=2 from=$&t_from to=$&t_to
  meas tran reset_1 when v(xdut.xcmp.reset)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran reset_2 when v(xdut.xcmp.reset)=$&half rise=2 from=$&t_from to=$&t_to
  let count = (set_1 gt 0) + (set_2 gt 0) + (reset_1 gt 0) + (reset_2 gt 0)
  let decisions = decisions + count
  if count ne 1
    let bad_slots = bad_slots + 1
  end
  let set_1 = -1
  let set_2 = -1
  let reset_1 = -1
  let reset_2 = -1
  let slot = slot + 1
end

* ---------------------------------------------------------------- slots read
* dout is read 2.4 us after each decision, just ahead of the falling edge
* where the logic samples it. Slots 0 to 7 follow the search; the judged
* window is slots 8 to 19, with the mark in 12 to 15, judged from 13.
let slot = 0
let startup_fired = 0
let mark_fired = 0
let quiet_fired = 0
while slot lt 20
  let t_read = t_post + slot*5e-6 + 4.5e-6 + 2.4e-6
  meas tran dout_k find v(dout) at=$&t_read
  let fire = dout_k gt half
  if slot lt 8
    let startup_fired = startup_fired + fire
  end
  if slot ge 13 & slot le 15
    let mark_fired = mark_fired + fire
  end
  if (slot ge 8 & slot le 11) | slot ge 16
    let quiet_fired = quiet_fired + fire
  end
  let slot = slot + 1
end

* ---------------------------------------------------------------- margins
* a2 - ref just ahead of the last mark decision and of the first quiet one
let t_last_mark = t_judge + 39.49e-6
let t_first_quiet = t_last_mark + 5e-6
meas tran diff_last  find diff at=$&t_last_mark
meas tran diff_first find diff at=$&t_first_quiet
let det = v(xdut.outp) - v(xdut.outn)
meas tran det_last   find det at=$&t_last_mark
meas tran det_rest   find det at=$&t_judge
let mark_mv = 1000*diff_last - rest_mv
let det_mark_mv = 1000*(det_last - det_rest)
let margin_mark_mv  = 1000*diff_last - trip_high_mv
let margin_quiet_mv = trip_low_mv - 1000*diff_first

* ---------------------------------------------------------------- figures
let sat_flag = sat_v gt half
echo "code = $&code_v"
echo "null_code = $&null_code"
echo "sat = $&sat_flag"
echo "rest_mv = $&rest_mv"
echo "release_us = $&release_us"
echo "drift_mv = $&drift_last_mv"
echo "mark_mv = $&mark_mv"
echo "det_mark_mv = $&det_mark_mv"
if done_early gt half | done_v lt half
  echo "wake: the search did not end in the slot before t_post"
else
  if sat_flag gt 0
    echo "wake: the search ended saturated, so the comparator is not trimmed"
  else
    if bad_slots gt 0
      echo "wake: $&bad_slots slots did not hold exactly one decision"
    else
      echo "decisions = $&decisions"
      echo "margin_mark_mv = $&margin_mark_mv"
      echo "margin_quiet_mv = $&margin_quiet_mv"
      echo "startup_quiet_fired = $&startup_fired"
      echo "mark_fired = $&mark_fired"
      echo "quiet_fired = $&quiet_fired"
    end
  end
end
.endc

.end
