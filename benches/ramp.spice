* ---- ramp.spice : supply ramp from 0 V, start-up search, quiet slots ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice
.include $ROOT/benches/clockbreak.spice

* ---------------------------------------------------------------- schedule
* vdd rises from 0 V in 10 us with the clock running from the start. rst_n
* is released 3.25 us into the third slot, mid clock-low, and the search is
* then done at 377 us. The eight slots from 380 us on carry no carrier and
* must not fire.
.param t_ramp = 10u
.param t_rst  = 13.25u

* ---------------------------------------------------------------- supplies and reference
Vdd     vdd   0 pwl(0 0 {t_ramp} {vdd})
Iref    vdd   iref 10n

* ---------------------------------------------------------------- clock, through 1 kOhm
* The clock generator runs from the same ramping supply.
Vunit   clkunit 0 pulse(0 1 4.49u 20n 20n 2.48u 5u)
Bclk    clksrc 0 v = v(vdd)*v(clkunit)
Rclk    clksrc clk 1k

* ---------------------------------------------------------------- RF source, 50 Ohm, no carrier
Rsrc    src 0 50
Xmatch  src rf match

* ---------------------------------------------------------------- receiver
Xdut    rf iref clk dout code5 code4 code3 code2 code1 code0 vdd 0 wakerx

* ---------------------------------------------------------------- logic pins
* Threshold code 10. The pins follow the ramping supply.
Vthr5   thr5 0 0
Vthr4   thr4 0 0
Bthr3   thr3 0 v = v(vdd)
Vthr2   thr2 0 0
Bthr1   thr1 0 v = v(vdd)
Vthr0   thr0 0 0
Vrst    rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd_dig})

.control
set num_threads=1
option method=gear

save v(vdd) v(dout) v(done) v(sat) v(clk) v(xdut.a2) v(xdut.ref) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 423u uic

* ---------------------------------------------------------------- judged window
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran done_v find v(done) at=380u
meas tran sat_v  find v(sat)  at=380u
let code = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran code_v find code at=380u

let slot = 0
let quiet_fired = 0
while slot lt 8
  let t_read = 380e-6 + slot*5e-6 + 4.5e-6 + 2.4e-6
  meas tran dout_k find v(dout) at=$&t_read
  let quiet_fired = quiet_fired + (dout_k gt half)
  let slot = slot + 1
end
meas tran a2_end  find v(xdut.a2)  at=419.49u
meas tran ref_end find v(xdut.ref) at=419.49u
let diff_quiet_mv = 1000*(a2_end - ref_end)
let null_code = code_v - 10

echo "code = $&code_v"
echo "null_code = $&null_code"
let sat_flag = sat_v gt half
echo "sat = $&sat_flag"
echo "diff_quiet_mv = $&diff_quiet_mv"
* A saturated search left the comparator untrimmed, so its quiet slots say
* nothing about the start-up.
if done_v gt half
  if sat_flag gt 0
    echo "ramp: the search ended at either end of the trim range"
  else
    echo "quiet_fired = $&quiet_fired"
  end
else
  echo "ramp: search not done before the judged window"
end
.endc

.end
