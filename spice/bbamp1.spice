* ---- bbamp1.spice : first capacitive-feedback baseband stage ----
* Device junction areas are left at as=0, so the kit computes them from w.
* The feedback network and the OTA are separate subcircuits, so that the
* stability bench can open the loop at the OTA output.

.subckt bbamp1 inp inn out vcm ib vdd vss
Xfb   inp inn out xp xn vcm ib vdd vss    bbamp1_fb
Xota  xp  xn  out ib  vdd vss             bbamp1_ota
.ends bbamp1

* ---------------------------------------------------------------- feedback network
* inn faces the feedback side, so out = vcm + (Cin / Cf)(inp - inn).
.subckt bbamp1_fb inp inn out xp xn vcm ib vdd vss
XCinp  inp xp  cap_cmim w=6.25u l=6.25u                ; 60 fF, detector load per side
XCinn  inn xn  cap_cmim w=6.25u l=6.25u                ; 60 fF, detector load per side
XCf    out xn  cap_cmim w=4.47u l=4.47u                ; 30 fF, gain 2
XCref  vcm xp  cap_cmim w=4.47u l=4.47u                ; 30 fF, balances the two input loads

* Bleeds for the operating point
* An NMOS on the far side and a PMOS on the summing side have gates held at
* a replica Vgs from vcm, so whichever device has the far terminal as its
* drain limits the current to a few pA at any swing. Replica and bleeds are
* all narrow long devices, because a short wide replica drifted from the
* bleeds by 5x between tt and ff_hot and moved the high-pass corner to
* 11 kHz. The lv NMOS replica runs near Vgs = 0 at ff_hot, so the NMOS
* bleed is kept long to stay weak there.
XMbn1  out gn  bm1 vss sg13_lv_nmos w=0.15u l=48u      ; bleed, 1/320 of the replica, long for ff_hot
XMbp1  bm1 gp  xn  vdd sg13_lv_pmos w=0.15u l=48u      ; bleed, 1/320 of the replica
XMbn2  vcm gn  bm2 vss sg13_lv_nmos w=0.15u l=48u      ; bleed, 1/320 of the replica, long for ff_hot
XMbp2  bm2 gp  xp  vdd sg13_lv_pmos w=0.15u l=48u      ; bleed, 1/320 of the replica

* Replica current passes through vcm in both directions, so vcm carries only
* the difference between the two mirrors. The PMOS replica sink has its own
* long diode, because a narrow copy of the OTA load line ran at 2.6 nA at
* ff_hot and pulled the bleed down to a 2 kHz corner.
XMrs   gn  ib  vdd vdd sg13_lv_pmos w=0.15u l=20u      ; 0.3 nA from the ib line
XMrn   gn  gn  vcm vss sg13_lv_nmos w=0.15u l=6u m=40  ; replica, 40 narrow units in parallel
XMrp   gp  gp  vcm vdd sg13_lv_pmos w=0.15u l=6u m=40  ; replica, 40 narrow units in parallel
XMrq   gq  ib  vdd vdd sg13_lv_pmos w=0.15u l=20u      ; 0.3 nA for the PMOS replica sink
XMrd   gq  gq  vss vss sg13_lv_nmos w=0.15u l=60u      ; sink diode, long so it saturates at ff_hot
XMrk   gp  gq  vss vss sg13_lv_nmos w=0.15u l=60u      ; 0.3 nA out of the PMOS replica

Cw_xn  xn  vss 2f                                      ; wire estimate
Cw_xp  xp  vss 2f                                      ; wire estimate
.ends bbamp1_fb

* ---------------------------------------------------------------- current-mirror OTA, B = 2
.subckt bbamp1_ota xp xn out ib vdd vss
XMbias ib   ib  vdd vdd sg13_lv_pmos w=1u l=4u         ; holds the 10 nA ib sink
XMtail tail ib  vdd vdd sg13_lv_pmos w=1.25u l=4u      ; 12.5 nA tail, with B = 2 closes the loop above 250 kHz

XM1    nl   xn  tail tail sg13_lv_pmos w=2u l=1u       ; inverting input, weak inversion, own n-well
XM2    d2   xp  tail tail sg13_lv_pmos w=2u l=1u       ; non-inverting input, weak inversion, own n-well

XM3    nl   nl  vss vss sg13_lv_nmos w=1u   l=4u       ; load diode, L=4u keeps DIBL off the mirror ratio
XM4    d2   d2  vss vss sg13_lv_nmos w=1u   l=4u       ; load diode, L=4u keeps DIBL off the mirror ratio
XM5    d5   nl  vss vss sg13_lv_nmos w=2u   l=4u       ; 2x copy of XM3, sets the loop crossover
XM8    out  d2  vss vss sg13_lv_nmos w=2u   l=4u       ; 2x copy of XM4, output sink
XM7    d5   d5  vdd vdd sg13_lv_pmos w=2u   l=2u       ; return diode
XM6    out  d5  vdd vdd sg13_lv_pmos w=2u   l=2u       ; output source, 1:1 with XM7

Cw_out out vss 3f                                      ; wire estimate
.ends bbamp1_ota
