* ---- longrun.spice : whole receiver, start-up search then a three-mark run ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice
.include $ROOT/benches/clockbreak.spice

* ---------------------------------------------------------------- schedule
* Slots are 5 us, timed as in the wake bench but from the operating point.
* The search is done at 5 (settle_slots + 10.4) us, and the judged window
* starts at the next slot boundary: four quiet slots, 60 us of carrier
* (three marks, the longest run decoded), four quiet slots.
.param settle_slots = 20
.param t_rst    = 8.25u
.param t_judge  = {5u*(settle_slots + 11)}
.param n_before = 4
.param n_run    = 12
.param n_after  = 4
.param t_mark   = {t_judge + n_before*5u}
.param t_quiet  = {t_mark + n_run*5u}
.param t_stop   = {t_quiet + n_after*5u + 2u}
.param edge     = 50n
.param p_mark   = 1e-7
.param a_mark   = {2*sqrt(2*50*p_mark)}

.csparam t_judge  = {t_judge}
.csparam n_before = {n_before}
.csparam n_run    = {n_run}
.csparam n_after  = {n_after}
.csparam t_stop   = {t_stop}

* ---------------------------------------------------------------- supplies and reference
Vdd     vdd   0 {vdd}
Iref    vdd   iref 10n

* ---------------------------------------------------------------- clock, through 1 kOhm
Vclk    clksrc 0 pulse(0 {vdd} 4.49u 20n 20n 2.48u 5u)
Rclk    clksrc clk 1k

* ---------------------------------------------------------------- RF source, 50 Ohm
Venv    env 0 pwl(0 0 {t_mark} 0 {t_mark+edge} {a_mark} {t_quiet} {a_mark} {t_quiet+edge} 0)
Brf     rfs 0 v = v(env)*sin(2*pi*433.92e6*time)
Rsrc    rfs src 50
Xmatch  src rf match

* ---------------------------------------------------------------- receiver
Xdut    rf iref clk arst dout code5 code4 code3 code2 code1 code0 vdd 0 wakerx

* The comparator's SR latch has no preferred state at the operating point,
* so it starts cleared.
.ic v(dout)=0

* ---------------------------------------------------------------- logic pins
* Threshold code 10, rst_n released mid clock-low.
Vthr5   thr5 0 0
Vthr4   thr4 0 0
Vthr3   thr3 0 {vdd_dig}
Vthr2   thr2 0 0
Vthr1   thr1 0 {vdd_dig}
Vthr0   thr0 0 0
Vrst    rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd_dig})


.control
set num_threads=1

* Trapezoidal integration keeps the match's amplitude (gear damps it).
option method=trap
option reltol=3e-4

save v(vdd) v(dout) v(done) v(sat) v(clk) v(xdut.a2) v(xdut.ref) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n $&t_stop
rusage totaltime

* A stopped transient leaves a partial waveform that the measures below
* would read without complaint.
let t_last = time[length(time) - 1]
if t_last lt t_stop - 1e-9
  echo "longrun: the transient stopped at $&t_last s"
  quit 1
end

* ---------------------------------------------------------------- search result
let half = v(vdd)[0] / 2
meas tran done_v find v(done) at=$&t_judge
meas tran sat_v  find v(sat)  at=$&t_judge
let code = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_v find code at=$&t_judge
let null_code = code_v - 10

* ---------------------------------------------------------------- trip point
* At the null code the comparator trips at the rest level of a2 - ref during
* the search (within one step), and the threshold code adds ten steps of the
* nominal 0.86 mV.
let diff = v(xdut.a2) - v(xdut.ref)
let rest_sum = 0
let k = 0
while k lt 6
  let t_dec = t_judge - 30.51e-6 + k*5e-6
  meas tran diff_k find diff at=$&t_dec
  let rest_sum = rest_sum + diff_k
  let k = k + 1
end
let rest_mv = 1000*rest_sum/6
let trip_mv = rest_mv + 10*0.86

* ---------------------------------------------------------------- judged window
* Decisions fall 4.5 us into each slot, and dout is read 2.4 us later, just
* ahead of the falling edge where the logic samples it. The first decision
* after the leading edge comes 4.5 us into the carrier and is not judged.
let n_slots = n_before + n_run + n_after
let first_run = n_before + 1
let after_run = n_before + n_run
let t_end = t_judge + n_slots*5e-6
let edge_last = -1
let edge_next = -1
let rise_next = n_slots + 1
meas tran edge_last when v(clk)=$&half rise=$&n_slots from=$&t_judge to=$&t_end
meas tran edge_next when v(clk)=$&half rise=$&rise_next from=$&t_judge to=$&t_end

let slot = 0
let run_fired = 0
let quiet_fired = 0
while slot lt n_slots
  let t_read = t_judge + slot*5e-6 + 4.5e-6 + 2.4e-6
  meas tran dout_k find v(dout) at=$&t_read
  let fire = dout_k gt half
  if slot ge first_run & slot lt after_run
    let run_fired = run_fired + fire
  end
  if slot lt n_before | slot ge after_run
    let quiet_fired = quiet_fired + fire
  end
  let slot = slot + 1
end
let run_judged = after_run - first_run
let quiet_judged = n_before + n_after

* ---------------------------------------------------------------- margins
* a2 - ref just ahead of the last decision in the run and of the first quiet
* one after it
let t_last_run = t_judge + (after_run - 1)*5e-6 + 4.49e-6
let t_first_quiet = t_last_run + 5e-6
meas tran diff_last  find diff at=$&t_last_run
meas tran diff_first find diff at=$&t_first_quiet
let last_mv = 1000*diff_last - rest_mv
let margin_last_mv  = 1000*diff_last - trip_mv
let margin_quiet_mv = trip_mv - 1000*diff_first

* ---------------------------------------------------------------- figures
* A search that is not done or ended saturated leaves the comparator
* untrimmed, so the run gives no figure and fails.
let sat_flag = sat_v gt half
if done_v lt half
  echo "longrun: the search was not done before the judged window (code $&code_v)"
  quit 1
end
if sat_flag gt 0
  echo "longrun: the search ended saturated at code $&code_v"
  quit 1
end
if edge_last lt 0 | edge_next gt 0
  echo "longrun: the judged window does not hold exactly $&n_slots decisions"
  quit 1
end
echo "code = $&code_v"
echo "null_code = $&null_code"
echo "sat = $&sat_flag"
echo "rest_mv = $&rest_mv"
echo "decisions = $&n_slots"
echo "run_judged = $&run_judged"
echo "quiet_judged = $&quiet_judged"
echo "last_mv = $&last_mv"
echo "margin_last_mv = $&margin_last_mv"
echo "margin_quiet_mv = $&margin_quiet_mv"
echo "run_fired = $&run_fired"
echo "quiet_fired = $&quiet_fired"
.endc

.end
