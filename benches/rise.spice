* ---- rise.spice : detector rise and fall at 433.92 MHz ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/detbias.spice
.include $ROOT/spice/detector.spice
.include $ROOT/spice/bbamp1.spice
.include $ROOT/benches/match.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd  0 {vdd}
Iref    vdd  iref 10n
Xbias   iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias

* Currents without a consumer here are held at vdd, as their blocks would hold them.
Vhamp2  ib_amp2 vdd 0
Vhcmp   ib_cmp  vdd 0

* ---------------------------------------------------------------- detector and its load
Xdetb   ib_det vref vbn vbp vdd 0 detbias
Xdet    rf outp outn vref vbn vbp vdd 0 detector
* bbamp1 loads the ladders as in the receiver, and bbamp2's 108 fF input
* capacitor loads bbamp1.
Xamp1   outn outp a1 vcm ib_amp1 vdd 0 bbamp1
XCa1    a1 0 cap_cmim w=8.49u l=8.49u

* ---------------------------------------------------------------- RF source
* A -40 dBm step from 0.2 to 3.2 us, then a -50 dBm step from 5.7 to 8.7 us,
* each with 50 ns envelope edges. The open-circuit amplitude is 2 sqrt(2 R P)
* behind 50 Ohm: 6.325 mV at -40 dBm and 2.000 mV at -50 dBm.
Venv    env 0 pwl(0 0  0.2u 0  0.25u 6.325m  3.2u 6.325m  3.25u 0
+                 5.7u 0  5.75u 2.000m  8.7u 2.000m  8.75u 0)
Brf     rfs 0 v = v(env)*sin(2*pi*433.92e6*time)
Rsrc    rfs src 50
Xmatch  src rf match

* ---------------------------------------------------------------- measurement filter
* The probe reads outp - outn without loading them. Two 10 ns poles take the
* carrier ripple down about 57 dB, and their 20 ns delay is subtracted below.
Bprobe  vdiff 0 v = v(outp) - v(outn)
Rprobe1 vdiff vf1 1k
Cprobe1 vf1   0   10p
Rprobe2 vf1   vf2 1k
Cprobe2 vf2   0   10p

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
* bbamp1's bleeds run at a few pA, so the default 1 pS gmin steps fail to
* find the operating point at ss_cold. A smaller gmin lets them converge.
option gmin=1e-15
* ngspice can return a failed op with its vectors in place, so the bias lines
* are checked before anything is measured. Nothing is printed otherwise.
op
let op_ok = 0
if v(vref) > 0.2
  if v(vref) < 0.8
    if v(vbn) > v(vref) + 0.1
      let op_ok = 1
    end
  end
end
if op_ok = 0
  echo "operating point out of range: vref $&v(vref) V, vbn $&v(vbn) V"
  quit 1
end
let rd          = 50k
let gds_ratio   = @n.xdet.xnr1.nsg13_lv_nmos[gds]*rd
let gds_ratio_p = @n.xdet.xpr1.nsg13_lv_pmos[gds]*rd
echo "gds_ratio = $&gds_ratio"
echo "gds_ratio_p = $&gds_ratio_p"
echo "vref_v = $&v(vref)"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"

* ---------------------------------------------------------------- transient
* Trapezoidal integration, no maximum step. Gear damps the high-Q match by a
* third at 20 points a carrier period, while trap keeps its amplitude. The
* truncation-error control then takes about 22 points a period under carrier
* (reltol = 1e-4) and steps of tens of ns without it.
option method=trap
save v(vf2)
tran 20n 8.75u

let t_delay = 20n
let t40     = 0.225u
let t40_off = 3.225u
let t50     = 5.725u

* ---------------------------------------------------------------- -40 dBm step
meas tran base40 avg v(vf2) from=0.05u to=0.2u
meas tran fin40  avg v(vf2) from=2.8u  to=3.2u
let v40  = fin40 - base40
let th90 = base40 + 0.9*v40
let th10 = base40 + 0.1*v40
let x90  = -1
let x10  = -1
meas tran x90 when v(vf2)=$&th90 rise=1 from=0.2u  to=3.2u
meas tran x10 when v(vf2)=$&th10 fall=1 from=3.2u  to=5.7u

* ---------------------------------------------------------------- -50 dBm step
meas tran base50 avg v(vf2) from=5.4u  to=5.7u
meas tran fin50  avg v(vf2) from=8.3u  to=8.7u
let v50   = fin50 - base50
let th90b = base50 + 0.9*v50
let x90b  = -1
meas tran x90b when v(vf2)=$&th90b rise=1 from=5.7u to=8.7u

* ---------------------------------------------------------------- figures
if v40 > 0
  let vout_mv = 1000*v40
  echo "vout_mv = $&vout_mv"
end
if x90 > 0
  let t90_us = 1e6*(x90 - t40 - t_delay)
  echo "t90_us = $&t90_us"
end
if x10 > 0
  let fall_us = 1e6*(x10 - t40_off - t_delay)
  echo "fall_us = $&fall_us"
end
if x90b > 0
  let t90_50_us = 1e6*(x90b - t50 - t_delay)
  let vout50_mv = 1000*v50
  echo "t90_50_us = $&t90_50_us"
  echo "vout50_mv = $&vout50_mv"
end
rusage totaltime
.endc

.end
