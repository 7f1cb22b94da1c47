* ---- stab2.spice : loop gains and band edge of bbamp2 ----
* Middlebrook's double injection at each OTA output, one loop at a time. The
* clock is held low, so the switched capacitors stay on their outputs and
* only the bleeds hold the dc point.

.include spice/bias.spice
.include spice/bbamp2.spice
.include spice/strongarm.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd 0 {vdd}
Iref   vdd iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink

* ---------------------------------------------------------------- driving stage
Vsrc   src 0 dc {vdd/2} ac 0
Rsrc   src a1 100k                                       ; bench source impedance, bbamp1 is low in band

* ---------------------------------------------------------------- stage under test, both loops opened
* The bias half of bbamp2 is built from its own subcircuits, so that the
* two OTA outputs can be reached.
Vclk   clkg 0 0
Rclk   clkg clk 1k
XMbias ib_amp2 ib_amp2 vdd vdd sg13_lv_pmos w=1u l=4u   ; the ib diode of bbamp2
Xclk   clk ps psb pd pdb vdd 0                          bbamp2_clock
Xbleed ib_amp2 vcm gn gp vdd 0                          bbamp2_bleedbias

Xnet   a1  nfb xn ps psb pd pdb 0 vdd gn gp vdd 0       bbamp2_net
Xota   vcm xn nota ib_amp2 vdd 0                        bbamp2_ota
Vinj   nfb nota dc 0 ac 0
Iinj   0 nota dc 0 ac 0

Xnetr  vcm rfb xr ps psb pd pdb 0 vdd gn gp vdd 0       bbamp2_netref
Xotar  vcm xr rota ib_amp2 vdd 0                        bbamp2_ota
Vinjr  rfb rota dc 0 ac 0
Iinjr  0 rota dc 0 ac 0

Xcmp   nfb rfb clk dout cxp cxn ib_cmp vdd 0 strongarm       ; next stage, clock held low

* ---------------------------------------------------------------- closed stage for the band edge
* A second copy with its loops closed, on the ib_amp1 line, which carries
* the same 10 nA. A second bias block lost the ss_cold operating point.
Vsig   sig 0 dc {vdd/2} ac 0
Rsig   sig c1 100k
Xamp2  c1 c2 c2r vcm clk 0 ib_amp1 vdd 0 bbamp2
Xcmpc  c2 c2r clk doutc cxpc cxnc ib_cmp vdd 0 strongarm   ; next stage, clock held low

* The bleeds run at a few pA, so the default 1 pS gmin steps fail to find
* the operating point at ss_cold. A smaller gmin lets the stepping converge.
.option method=gear gmin=1e-15
.nodeset v(vcm)={vdd/2} v(xn)={vdd/2} v(nota)={vdd/2} v(nfb)={vdd/2}
+ v(xr)={vdd/2} v(rota)={vdd/2} v(rfb)={vdd/2} v(c2)={vdd/2} v(c2r)={vdd/2}
.control
set num_threads=1
save v(nota) v(nfb) v(rota) v(rfb) v(vcm) v(c2) v(c2r) v(sig) i(vinj) i(vinjr)
op
let offm = abs(v(nota) - v(vcm))
let offr = abs(v(rota) - v(vcm))
let offc = abs(v(c2) - v(vcm))
if offm > 0.05 or offr > 0.05 or offc > 0.05
  echo "stab2: operating point off:" $&v(nota) $&v(rota) $&v(c2) $&v(vcm)
  quit 1
end

* ---------------------------------------------------------------- main loop
alter vinj acmag=1
ac dec 40 100 100meg
let tv = -v(nota)/v(nfb)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 100meg
let iy = -i(vinj)
let ti = (1 - iy)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fc = -1
meas ac fc when tmag=1 fall=1
meas ac ph find tph at=fc
meas ac g0 find tmag at=10k
alter iinj acmag=0
if fc > 0
  let pm = 180 + ph
  let fc_khz = fc/1e3
  echo "pm_deg = $&pm"
  echo "fc_khz = $&fc_khz"
  echo "loop_gain_10k = $&g0"
end

* ---------------------------------------------------------------- replica loop
alter vinjr acmag=1
ac dec 40 100 100meg
let tv = -v(rota)/v(rfb)
alter vinjr acmag=0
alter iinjr acmag=1
ac dec 40 100 100meg
let iy = -i(vinjr)
let ti = (1 - iy)/iy
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fc = -1
meas ac fc when tmag=1 fall=1
meas ac ph find tph at=fc
alter iinjr acmag=0
if fc > 0
  let pm = 180 + ph
  let fc_khz = fc/1e3
  echo "pm_ref_deg = $&pm"
  echo "fc_ref_khz = $&fc_khz"
end

* ---------------------------------------------------------------- closed-loop band
alter vsig acmag=1
ac dec 40 100 10meg
let h = mag(v(c2)/v(sig))
meas ac gmid find h at=20k
let fhi = -1
let edge = gmid/sqrt(2)
meas ac fhi when h=edge cross=last
if fhi > 20k
  let fhi_khz = fhi/1e3
  echo "gain_mid = $&gmid"
  echo "band_edge_khz = $&fhi_khz"
end
.endc
.end
