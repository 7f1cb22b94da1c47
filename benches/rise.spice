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
Xdetb   ib_det vref vbn vbp 0 vdd 0 detbias
Xdet    rf outp outn vref vbn vbp vdd 0 detector
* bbamp1 loads the ladders as in the receiver, and bbamp2's 108 fF input
* capacitor loads bbamp1.
Xamp1   outn outp a1 vcm ib_amp1 vdd 0 bbamp1
XCa1    a1 0 cap_cmim w=8.49u l=8.49u

* ---------------------------------------------------------------- RF source
* A -50 dBm step from 0.2 to 6.25 us, then a -40 dBm step from 9.2 to 15.25 us,
* each with 50 ns envelope edges, and 4 us of quiet for the fall. The -50 dBm
* step comes first, so that it starts from the operating point and its own
* small fall has died out before the -40 dBm step. The open-circuit amplitude
* is 2 sqrt(2 R P) behind 50 Ohm: 2.000 mV at -50 dBm and 6.325 mV at -40 dBm.
Venv    env 0 pwl(0 0  0.2u 0  0.25u 2.000m  6.25u 2.000m  6.3u 0
+                 9.2u 0  9.25u 6.325m  15.25u 6.325m  15.3u 0)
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
if v(vref) gt 0.2
  if v(vref) lt 0.8
    if v(vbn) gt v(vref) + 0.1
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
* truncation-error control follows the carrier and takes steps of tens of ns
* without it.
* trtol is 1, not the default 7. The output approaches its final level slowly,
* so a 1 % error in that level moves t90 by about 5 %. From trtol 7 to 1 t90
* moved by 5.0 % at tt, and from 1 to 0.5 by 2.1 %, for about twice the CPU.
option method=trap
option trtol=1
save v(vf2)
tran 20n 19.25u

* Levels are means over 40 whole carrier periods, so the ripple cancels.
* A step counts as settled when its mean 1 us before the carrier stops is
* within 1 % of the step of its final mean.
let t_delay  = 20n
let t_window = 40/433.92e6
let t50      = 0.225u
let t50_end  = 6.25u
let t40      = 9.225u
let t40_end  = 15.25u
let settle   = 0.01
let t50_from  = t50_end - t_window
let t50_early = t50_end - 1u
let t50_efrom = t50_early - t_window
let t40_from  = t40_end - t_window
let t40_early = t40_end - 1u
let t40_efrom = t40_early - t_window

* ---------------------------------------------------------------- -50 dBm step
meas tran base50  avg v(vf2) from=0.05u to=0.2u
meas tran fin50   avg v(vf2) from=$&t50_from  to=$&t50_end
meas tran early50 avg v(vf2) from=$&t50_efrom to=$&t50_early
let v50   = fin50 - base50
let th90b = base50 + 0.9*v50
let x90b  = -1
meas tran x90b when v(vf2)=$&th90b rise=1 from=0.2u to=$&t50_end

* ---------------------------------------------------------------- -40 dBm step
meas tran base40  avg v(vf2) from=8.9u to=9.2u
meas tran fin40   avg v(vf2) from=$&t40_from  to=$&t40_end
meas tran early40 avg v(vf2) from=$&t40_efrom to=$&t40_early
let v40  = fin40 - base40
let th90 = base40 + 0.9*v40
let th10 = base40 + 0.1*v40
let x90  = -1
let x10  = -1
meas tran x90 when v(vf2)=$&th90 rise=1 from=9.2u   to=$&t40_end
meas tran x10 when v(vf2)=$&th10 fall=1 from=$&t40_end to=19.25u

* ---------------------------------------------------------------- settling checks
let ok40 = 0
let ok50 = 0
if v40 gt 0
  let settle_pct = 100*abs(fin40 - early40)/v40
  echo "settle_pct = $&settle_pct"
  if settle_pct lt 100*settle
    let ok40 = 1
  else
    echo "the -40 dBm step has not settled: no rise figures"
  end
  if abs(base40 - base50) gt settle*v40
    let ok40 = 0
    echo "the output did not return to its quiet level before the -40 dBm step"
  end
end
if v50 gt 0
  let settle50_pct = 100*abs(fin50 - early50)/v50
  echo "settle50_pct = $&settle50_pct"
  if settle50_pct lt 100*settle
    let ok50 = 1
  else
    echo "the -50 dBm step has not settled: no -50 dBm figures"
  end
end

* ---------------------------------------------------------------- figures
if ok40 = 1
  let vout_mv = 1000*v40
  echo "vout_mv = $&vout_mv"
  if x90 gt 0
    let t90_us = 1e6*(x90 - t40 - t_delay)
    echo "t90_us = $&t90_us"
  end
  if x10 gt 0
    let fall_us = 1e6*(x10 - t40_end - 25n - t_delay)
    echo "fall_us = $&fall_us"
  end
end
if ok50 = 1
  if x90b gt 0
    let t90_50_us = 1e6*(x90b - t50 - t_delay)
    let vout50_mv = 1000*v50
    echo "t90_50_us = $&t90_50_us"
    echo "vout50_mv = $&vout50_mv"
  end
end
.endc

.end
