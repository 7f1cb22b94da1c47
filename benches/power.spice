* ---- power.spice : analog supply power over a quiet, clocked window ----

.include $ROOT/spice/wakerx.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/searchlogic.spice
.include $ROOT/benches/clockbreak.spice

* ---------------------------------------------------------------- schedule
* rst_n rises in the middle of a clock-low phase. The start-up reset ends
* at 37 us and the search starts at 122 us, so the window from 40 us to
* 120 us is quiet and clocked with the code held. It spans exactly 16 clock
* periods.
.param t_rst    = 8.25u

* ---------------------------------------------------------------- supplies and reference
Vdd     vdd   0 {vdd}
Iref    vdd   iref 10n

* ---------------------------------------------------------------- clock, through 1 kOhm
Vclk    clksrc 0 pulse(0 {vdd} 4.49u 20n 20n 2.48u 5u)
Rclk    clksrc clk 1k

* ---------------------------------------------------------------- RF source, 50 Ohm, no carrier
Rsrc    src 0 50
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
option method=gear

* The bench reference is drawn from vdd, so its current is in i(Vdd).
save i(Vdd) v(vdd)
tran 20n 121u
meas tran i_mean avg i(Vdd) from=40u to=120u
meas tran v_mean avg v(vdd) from=40u to=120u
let analog_nw = -1e9 * i_mean * v_mean
echo "analog_nw = $&analog_nw"
.endc

.end
