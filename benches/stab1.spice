* ---- stab1.spice : loop gain and phase margin of bbamp1 ----
* Middlebrook's double injection at the OTA output. Vinj sits in series
* between the OTA and its feedback network, Iinj drives the OTA side.

.include spice/bias.spice
.include spice/bbamp1.spice
.include spice/bbamp2.spice
.include spice/strongarm.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd 0 {vdd}
Iref   vdd iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink

* ---------------------------------------------------------------- detector source impedance
* 32 R_D of the detector ladder on each side, as a bench resistor.
Vref   ref  0 0.45
Rdetp  ref  outp 1.6meg
Rdetn  ref  outn 1.6meg

* ---------------------------------------------------------------- stage under test, loop opened
Xfb    outn outp nfb xp xn vcm ib_amp1 vdd 0 bbamp1_fb
Xota   xp xn nota ib_amp1 vdd 0 bbamp1_ota
Vinj   nfb nota dc 0 ac 1
Iinj   0 nota dc 0 ac 0

* ---------------------------------------------------------------- next stage as load, clock held low
Vclk   clkg 0 0
Rclk   clkg clk 1k
Xamp2  nfb a2 a2ref vcm clk 0 ib_amp2 vdd 0 bbamp2
Xcmp   a2 a2ref clk dout cxp cxn ib_cmp vdd 0 strongarm          ; comparator on a2, clock held low

* The bleeds run at a few pA, so the default 1 pS gmin steps fail to find
* the operating point at ss_cold. A smaller gmin lets the stepping converge.
.option method=gear gmin=1e-15

* At ss_cold the operating point also has a false state with vcm near
* 0.25 V, so the solver starts from the real one.
.nodeset v(vcm)={vdd/2} v(nota)={vdd/2} v(nfb)={vdd/2} v(a2)={vdd/2} v(a2ref)={vdd/2}
.control
set num_threads=1
save v(nota) v(nfb) v(vcm) i(vinj)
op
if abs(v(nota) - v(vcm)) > 0.1
  echo "stab1: operating point off, out - vcm =" $&v(nota) $&v(vcm)
  quit 1
end
ac dec 40 100 100meg
let tv = -v(nota)/v(nfb)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 100meg
let iy = -i(vinj)
let ti = (1 - iy)/iy
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac ph find tph at=fc
meas ac g0 find tmag at=1k
if fc > 0
  let pm = 180 + ph
  let fc_khz = fc/1e3
  echo "pm_deg = $&pm"
  echo "fc_khz = $&fc_khz"
  echo "loop_gain_1k = $&g0"
end
.endc
.end
