* ---- wakerx.spice : whole receiver, analog blocks wired together ----

.subckt wakerx rf iref clk arst dout code5 code4 code3 code2 code1 code0 vdd vss

* ---------------------------------------------------------------- bias
Xbias    iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd vss bias
Xdetbias ib_det vref vbn vbp arst vdd vss detbias

* ---------------------------------------------------------------- detector
Xdet     rf outp outn vref vbn vbp vdd vss detector

* ---------------------------------------------------------------- baseband
* bbamp1 gives vcm + G1 (inp - inn) and bbamp2 inverts, so outn goes to the
* inp side. The carrier then lowers a1 and raises a2. ref is bbamp2's
* replica output, which rests with a2 and takes the same comparator kick.
Xamp1    outn outp a1 vcm ib_amp1 vdd vss bbamp1
Xamp2    a1 a2 ref vcm clk arst ib_amp2 vdd vss bbamp2

* ---------------------------------------------------------------- comparator and trim
Xcmp     a2 ref clk dout xp xn ib_cmp vdd vss strongarm
Xdac     xp xn code5 code4 code3 code2 code1 code0 vdd vss trimdac

* ---------------------------------------------------------------- wire estimates
* Block-to-block routes of 50 to 200 um on Metal2 and Metal3.
Cw_outp  outp  vss 3f
Cw_outn  outn  vss 3f
Cw_a1    a1    vss 5f
Cw_a2    a2    vss 5f
Cw_ref   ref   vss 5f
Cw_vcm   vcm   vss 10f
Cw_vref  vref  vss 5f
Cw_vbn   vbn   vss 5f
Cw_vbp   vbp   vss 5f
Cw_clk   clk   vss 10f
Cw_dout  dout  vss 3f
Cw_ib1   ib_det  vss 3f
Cw_ib2   ib_amp1 vss 3f
Cw_ib3   ib_amp2 vss 3f
Cw_ib4   ib_cmp  vss 3f

.ends wakerx
