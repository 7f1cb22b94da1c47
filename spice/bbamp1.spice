* ---- bbamp1.spice : first capacitive-feedback baseband stage ----
* Device junction areas are left at as=0, so the kit computes them from w.
* The feedback network and the OTA are separate subcircuits, so that the
* stability bench can open the loop at the OTA output.

.subckt bbamp1 inp inn out vcm ib vdd vss
Xfb   inp inn out xp xn vcm vss bbamp1_fb
Xota  xp  xn  out ib  vdd vss   bbamp1_ota
.ends bbamp1

* ---------------------------------------------------------------- feedback network
* inn faces the feedback side, so out = vcm + (Cin / Cf)(inp - inn).
.subckt bbamp1_fb inp inn out xp xn vcm vss
XCinp  inp xp  cap_cmim w=6.25u l=6.25u                ; 60 fF, detector load per side
XCinn  inn xn  cap_cmim w=6.25u l=6.25u                ; 60 fF, detector load per side
XCf    out xn  cap_cmim w=4.47u l=4.47u                ; 30 fF, gain 2
XCref  vcm xp  cap_cmim w=4.47u l=4.47u                ; 30 fF, balances the two input loads

* Back-to-back PMOS with each gate on its outer source: far above 10 GOhm for
* the small swing here, so the high-pass corner sits well below the band.
XMprn1 prn  xn  xn  xn  sg13_lv_pmos w=0.15u l=1u      ; pseudo-resistor, xn side
XMprn2 prn  out out out sg13_lv_pmos w=0.15u l=1u      ; pseudo-resistor, out side
XMprp1 prp  xp  xp  xp  sg13_lv_pmos w=0.15u l=1u      ; pseudo-resistor, xp side
XMprp2 prp  vcm vcm vcm sg13_lv_pmos w=0.15u l=1u      ; pseudo-resistor, vcm side

Cw_xn  xn  vss 2f                                      ; wire estimate
Cw_xp  xp  vss 2f                                      ; wire estimate
.ends bbamp1_fb

* ---------------------------------------------------------------- current-mirror OTA, B = 1.5
.subckt bbamp1_ota xp xn out ib vdd vss
XMbias ib   ib  vdd vdd sg13_lv_pmos w=1u l=4u         ; holds the 10 nA ib sink
XMtail tail ib  vdd vdd sg13_lv_pmos w=1.25u l=4u      ; 12.5 nA tail, keeps the loop above 250 kHz at gain 2

XM1    d1   xn  tail tail sg13_lv_pmos w=2u l=1u       ; inverting input, weak inversion, own n-well
XM2    d2   xp  tail tail sg13_lv_pmos w=2u l=1u       ; non-inverting input, weak inversion, own n-well

XM3    d1   d1  vss vss sg13_lv_nmos w=1u   l=4u       ; load diode, L=4u keeps DIBL off the mirror ratio
XM4    d2   d2  vss vss sg13_lv_nmos w=1u   l=4u       ; load diode, L=4u keeps DIBL off the mirror ratio
XM5    d5   d1  vss vss sg13_lv_nmos w=1.5u l=4u       ; 1.5x copy of XM3, 55 nA budget
XM8    out  d2  vss vss sg13_lv_nmos w=1.5u l=4u       ; 1.5x copy of XM4, output sink
XM7    d5   d5  vdd vdd sg13_lv_pmos w=2u   l=2u       ; return diode
XM6    out  d5  vdd vdd sg13_lv_pmos w=2u   l=2u       ; output source, 1:1 with XM7

Cw_out out vss 3f                                      ; wire estimate
.ends bbamp1_ota
