* ---- offset.spice : residual offset after the start-up search ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd   0 {vdd}
Vddc    vddc  0 {vdd}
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
* No carrier, so the input sits at vcm through the search. Rsrc stands for
* the output resistance of the second baseband stage. The logic image here
* waits one slot instead of 64, since no baseband stage has to settle, and
* done rises at 64.5 us. From 65 us the input steps by 0.2 mV a slot from
* -3.0 mV, changing 0.5 us into each clock-low phase, and the trip point is
* read from the decisions. The search and the staircase run in one
* transient, because a second transient restarts the co-simulated logic.
.param vstep=0.2m vstart=-3.0m
Vdiff   inps  vcm pwl(0 0 65u 0 65.02u {vstart}
+ 70u {vstart+0*vstep} 70.02u {vstart+1*vstep}
+ 75u {vstart+1*vstep} 75.02u {vstart+2*vstep}
+ 80u {vstart+2*vstep} 80.02u {vstart+3*vstep}
+ 85u {vstart+3*vstep} 85.02u {vstart+4*vstep}
+ 90u {vstart+4*vstep} 90.02u {vstart+5*vstep}
+ 95u {vstart+5*vstep} 95.02u {vstart+6*vstep}
+ 100u {vstart+6*vstep} 100.02u {vstart+7*vstep}
+ 105u {vstart+7*vstep} 105.02u {vstart+8*vstep}
+ 110u {vstart+8*vstep} 110.02u {vstart+9*vstep}
+ 115u {vstart+9*vstep} 115.02u {vstart+10*vstep}
+ 120u {vstart+10*vstep} 120.02u {vstart+11*vstep}
+ 125u {vstart+11*vstep} 125.02u {vstart+12*vstep}
+ 130u {vstart+12*vstep} 130.02u {vstart+13*vstep}
+ 135u {vstart+13*vstep} 135.02u {vstart+14*vstep}
+ 140u {vstart+14*vstep} 140.02u {vstart+15*vstep}
+ 145u {vstart+15*vstep} 145.02u {vstart+16*vstep}
+ 150u {vstart+16*vstep} 150.02u {vstart+17*vstep}
+ 155u {vstart+17*vstep} 155.02u {vstart+18*vstep}
+ 160u {vstart+18*vstep} 160.02u {vstart+19*vstep}
+ 165u {vstart+19*vstep} 165.02u {vstart+20*vstep}
+ 170u {vstart+20*vstep} 170.02u {vstart+21*vstep}
+ 175u {vstart+21*vstep} 175.02u {vstart+22*vstep}
+ 180u {vstart+22*vstep} 180.02u {vstart+23*vstep}
+ 185u {vstart+23*vstep} 185.02u {vstart+24*vstep}
+ 190u {vstart+24*vstep} 190.02u {vstart+25*vstep}
+ 195u {vstart+25*vstep} 195.02u {vstart+26*vstep}
+ 200u {vstart+26*vstep} 200.02u {vstart+27*vstep}
+ 205u {vstart+27*vstep} 205.02u {vstart+28*vstep}
+ 210u {vstart+28*vstep} 210.02u {vstart+29*vstep}
+ 215u {vstart+29*vstep} 215.02u {vstart+30*vstep}
+ 220u {vstart+30*vstep} 220.02u 0)
Rsrc    inps  inp 300k
Vclk    clks  0 pulse(0 {vdd_dig} 2u 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
* A second search at 225.75 us, with the datasheet threshold of 10 codes on
* the pins and the input back at zero, must end at the first null plus 10.
Vrst    rst_n 0 pwl(0 0 15.74u 0 15.76u {vdd_dig} 220.74u {vdd_dig} 220.76u 0 225.74u 0 225.76u {vdd_dig})
Vthr5   thr5  0 0
Vthr4   thr4  0 0
Vthr3   thr3  0 pwl(0 0 223u 0 223.02u {vdd_dig})
Vthr2   thr2  0 0
Vthr1   thr1  0 pwl(0 0 223u 0 223.02u {vdd_dig})
Vthr0   thr0  0 0

* ---------------------------------------------------------------- search logic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search_nowait"]
aadc [thr5 thr4 thr3 thr2 thr1 thr0 dout rst_n clk] [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] inbridge
.model inbridge adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=1n fall_delay=1n
alogic [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] [d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trimlogic
adac [d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [sat done logic5 logic4 logic3 logic2 logic1 logic0] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd_dig} t_rise=20n t_fall=20n

* ---------------------------------------------------------------- code pins
Rlog5   logic5 code5 1k                    ; routing from the logic
Rlog4   logic4 code4 1k
Rlog3   logic3 code3 1k
Rlog2   logic2 code2 1k
Rlog1   logic1 code1 1k
Rlog0   logic0 code0 1k

.control
set num_threads=1
set noinit
option method=gear
option itl4=50

save v(dout) v(done) v(sat) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

* Every vector lives in the const plot, because the analysis makes a new
* current plot.
setplot const
let vhigh = 0
let done = 0
let sat = 0
let code = -1
let codeend = -2
let done2 = 0
let code_thr = -1
let decision = vector(31)

* ---------------------------------------------------------------- start-up search and staircase
* The step limit is 10 ns, as in the trim bench. At 25 and 50 ns single
* decisions moved by up to 4 mV.
tran 10n 277u 0 10n
meas tran donelevel find v(done) at=64.9u
meas tran satlevel find v(sat) at=64.9u
meas tran b5 find v(code5) at=64.9u
meas tran b4 find v(code4) at=64.9u
meas tran b3 find v(code3) at=64.9u
meas tran b2 find v(code2) at=64.9u
meas tran b1 find v(code1) at=64.9u
meas tran b0 find v(code0) at=64.9u
meas tran e5 find v(code5) at=219u
meas tran e4 find v(code4) at=219u
meas tran e3 find v(code3) at=219u
meas tran e2 find v(code2) at=219u
meas tran e1 find v(code1) at=219u
meas tran e0 find v(code0) at=219u
meas tran donelevel2 find v(done) at=276u
meas tran t5 find v(code5) at=276u
meas tran t4 find v(code4) at=276u
meas tran t3 find v(code3) at=276u
meas tran t2 find v(code2) at=276u
meas tran t1 find v(code1) at=276u
meas tran t0 find v(code0) at=276u
let const.vhigh = v(vdd)[0]
let const.done = donelevel
let const.sat = satlevel
let half = v(vdd)[0]/2
let const.code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let const.codeend = 32*(e5 gt half) + 16*(e4 gt half) + 8*(e3 gt half) + 4*(e2 gt half) + 2*(e1 gt half) + (e0 gt half)
let const.done2 = donelevel2
let const.code_thr = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)

* Decision of step k, sampled just before the falling edge that ends its slot.
let k = 0
while k < 31
  let tk = 69.45e-6 + 5e-6*k
  meas tran dk find v(dout) at=$&tk
  let const.decision[k] = dk
  let k = k + 1
end
setplot const
destroy all
if done < vhigh/2
  echo "offset: the search did not finish"
  quit 1
end
if code < 0
  echo "offset: the search code could not be read"
  quit 1
end
if codeend ne code
  echo "offset: the code moved after done"
  quit 1
end
if done2 < vhigh/2
  echo "offset: the second search, with the threshold, did not finish"
  quit 1
end

* ---------------------------------------------------------------- trip point
* The trip point lies between the last step that did not fire and the
* first that did. Every step above the first fire must fire as well.
let first = -1
let k = 0
while k < 31
  if decision[k] > vhigh/2
    if first < 0
      let first = k
    end
  else
    if first >= 0
      echo "offset: decisions are not monotonic in the input"
      quit 1
    end
  end
  let k = k + 1
end
if first < 1
  echo "offset: the trip point is outside the staircase"
  quit 1
end
let trip = -3.0e-3 + 0.2e-3*(first - 0.5)

* ---------------------------------------------------------------- figures
let residual_mv = 1000*abs(trip)
let satflag = 0
if sat > vhigh/2
  let satflag = 1
end
echo "code = $&code"
echo "done = 1"
echo "sat = $&satflag"
echo "residual_mv = $&residual_mv"

* the threshold adds to the null, clipped at 63
let thr_added = code_thr - code
let thr_expected = 10
if code + 10 > 63
  let thr_expected = 63 - code
end
echo "thr_added = $&thr_added"
if thr_added ne thr_expected
  echo "offset: the threshold code was not added to the null"
  quit 1
end
.endc

.end
