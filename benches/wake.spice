* ---- wake.spice : whole receiver, start-up search then one mark ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice
.include $ROOT/benches/clockbreak.spice

* ---------------------------------------------------------------- schedule
* Slots are 5 us. clk rises 4.5 us into a slot (decision) and falls 2.0 us
* into the next (the logic samples dout and moves the code). rst_n rises in
* the middle of a clock-low phase. With 64 settling slots the search is done
* at 372 us, and the judged window starts at the next slot boundary: four
* quiet slots, a 20 us mark, four quiet slots.
.param t_rst    = 8.25u
.param t_judge  = 375u
.param t_mark   = {t_judge + 20u}
.param t_quiet  = {t_mark + 20u}
.param t_stop   = {t_quiet + 22u}
.param edge     = 50n
.param p_mark   = 1e-7
.param a_mark   = {2*sqrt(2*50*p_mark)}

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
Xdut    rf iref clk dout code5 code4 code3 code2 code1 code0 vdd 0 wakerx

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

* Trapezoidal integration keeps the match's amplitude (gear damps it), and
* with no maximum step the truncation-error control follows the carrier only
* while it is on.
option method=trap
option reltol=3e-4

save v(vdd) v(dout) v(done) v(sat) v(clk) v(xdut.a2) v(xdut.ref) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 437u
rusage totaltime

* ---------------------------------------------------------------- search result
let half = v(vdd)[0] / 2
meas tran done_v find v(done) at=375u
meas tran sat_v  find v(sat)  at=375u
let code = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_v find code at=375u
let null_code = code_v - 10

* ---------------------------------------------------------------- trip point
* The comparator sees a2 - ref. At the null code it trips at the rest level
* of a2 - ref during the search (within one step), and the threshold code
* adds ten steps of the nominal 0.86 mV.
let diff = v(xdut.a2) - v(xdut.ref)
let rest_sum = 0
let k = 0
while k lt 6
  let t_dec = 344.49e-6 + k*5e-6
  meas tran diff_k find diff at=$&t_dec
  let rest_sum = rest_sum + diff_k
  let k = k + 1
end
let rest_mv = 1000*rest_sum/6
let trip_mv = rest_mv + 10*0.86

* ---------------------------------------------------------------- judged window
* Decisions fall 4.5 us into slots 0 to 11 of the window. dout is read 2.4 us
* later, just ahead of the falling edge where the logic samples it.
let edge12 = -1
let edge13 = -1
meas tran edge12 when v(clk)=$&half rise=12 from=375u to=435u
meas tran edge13 when v(clk)=$&half rise=13 from=375u to=435u

let slot = 0
let mark_fired = 0
let quiet_fired = 0
while slot lt 12
  let t_read = 375e-6 + slot*5e-6 + 4.5e-6 + 2.4e-6
  meas tran dout_k find v(dout) at=$&t_read
  let fire = dout_k gt half
  if slot ge 5 & slot le 7
    let mark_fired = mark_fired + fire
  end
  if slot lt 4 | slot gt 7
    let quiet_fired = quiet_fired + fire
  end
  let slot = slot + 1
end

* ---------------------------------------------------------------- margins
* a2 - ref just ahead of the last mark decision and of the first quiet one
meas tran diff_last  find diff at=414.49u
meas tran diff_first find diff at=419.49u
let mark_mv = 1000*diff_last - rest_mv
let margin_mark_mv  = 1000*diff_last - trip_mv
let margin_quiet_mv = trip_mv - 1000*diff_first

* ---------------------------------------------------------------- figures
let sat_flag = sat_v gt half
echo "code = $&code_v"
echo "null_code = $&null_code"
echo "sat = $&sat_flag"
echo "rest_mv = $&rest_mv"
if done_v lt half
  echo "wake: the search was not done before the judged window"
else
  if sat_flag gt 0
    echo "wake: the search ended saturated, so the comparator is not trimmed"
  else
    if edge12 gt 0 & edge13 lt 0
      echo "decisions = 12"
      echo "mark_mv = $&mark_mv"
      echo "margin_mark_mv = $&margin_mark_mv"
      echo "margin_quiet_mv = $&margin_quiet_mv"
      echo "mark_fired = $&mark_fired"
      echo "quiet_fired = $&quiet_fired"
    else
      echo "wake: the judged window does not hold exactly 12 decisions"
    end
  end
end
.endc

.end
