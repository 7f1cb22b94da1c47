* ---- wake.spice : whole receiver, start-up search then one mark ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice

* ---------------------------------------------------------------- schedule
* Slots are 5 us. clk rises 4.5 us into a slot (decision) and falls 2.0 us
* into the next (the logic samples dout and moves the code). rst_n rises in
* the middle of a clock-low phase. With 64 settling slots the search is done
* at 372 us, and the judged sequence starts at the next slot boundary.
.param t_rst    = 8.25u
.param t_judge  = 375u
.param t_mark   = {t_judge + 20u}
.param t_quiet  = {t_mark + 20u}
.param t_stop   = {t_quiet + 21u}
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
* while it is on. reltol 3e-4 costs 0.6 of the time of 1e-4 and gives about
* 11 % less detector output 2 us into the carrier, which errs against the
* mark. The rise and mds benches keep 1e-4.
option method=trap
option reltol=3e-4

save v(vdd) v(dout) v(done) v(sat) v(clk) v(xdut.a2) v(xdut.vcm) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 440u

* ---------------------------------------------------------------- judged window
* Decisions fall 4.5 us into slots 0 to 11 of the window. dout is read 2.4 us
* later, just ahead of the falling edge where the logic samples it.
let half = v(vdd)[0] / 2
meas tran done_v find v(done) at=375u
meas tran sat_v  find v(sat)  at=375u
let code = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_v find code at=375u

* exactly 12 decisions in the window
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

* margins against the trip point, taken as vcm plus the threshold code times
* the nominal 0.86 mV step
let step_mv = 0.86
meas tran a2_last  find v(xdut.a2) at=414.5u
meas tran vcm_last find v(xdut.vcm) at=414.5u
meas tran a2_first find v(xdut.a2) at=419.5u
meas tran vcm_first find v(xdut.vcm) at=419.5u
let a2_mark_mv = 1000*(a2_last - vcm_last)
let margin_mark_mv  = a2_mark_mv - 10*step_mv
let margin_quiet_mv = 10*step_mv - 1000*(a2_first - vcm_first)

echo "code = $&code_v"
let sat_flag = sat_v gt half
echo "sat = $&sat_flag"
if done_v gt half & edge12 gt 0 & edge13 lt 0
  echo "decisions = 12"
  echo "a2_mark_mv = $&a2_mark_mv"
  echo "margin_mark_mv = $&margin_mark_mv"
  echo "margin_quiet_mv = $&margin_quiet_mv"
  echo "mark_fired = $&mark_fired"
  echo "quiet_fired = $&quiet_fired"
else
  echo "wake: search not done before the judged window, or not 12 decisions in it"
end
.endc

.end
