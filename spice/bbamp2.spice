* ---- bbamp2.spice : band-pass baseband stage with replica output ----
* Device junction areas are left at as=0, so the kit computes them from w.
* The networks and the OTAs are separate subcircuits, so that the stability
* bench can open either loop at its OTA output.

.subckt bbamp2 in out ref vcm clk rst ib vdd vss
XMbias ib   ib  vdd vdd sg13_lv_pmos w=1u l=4u         ; holds the 10 nA ib sink, gate line of both tails
Xclk   clk  ps  psb pd  pdb vdd vss                     bbamp2_clock
Xbleed ib   vcm gn  gp  vdd vss                         bbamp2_bleedbias
Xrst   rst  rs  rsb ib  vdd vss                         bbamp2_rstdelay

* Signal path
Xnet   in   out xn  ps  psb pd  pdb rs rsb gn gp vdd vss bbamp2_net
Xota   vcm  xn  out ib  vdd vss                         bbamp2_ota

* Replica
* ref rests where out rests and takes the same comparator kick, so inn can
* follow inp. Its input side has an impedance like that of a1 at the kick's
* time scale, so that both loops recover at the same rate.
Xnetr  vcm  ref xr  ps  psb pd  pdb rs rsb gn gp vdd vss bbamp2_netref
Xotar  vcm  xr  ref ib  vdd vss                         bbamp2_ota
.ends bbamp2

* ---------------------------------------------------------------- input capacitors
* Inverting stage, out = vcm - (Cin / Cf) in within the band.
.subckt bbamp2_net in out xn ps psb pd pdb rs rsb gn gp vdd vss
XCin   in  xn  cap_cmim w=8.49u l=8.49u                ; 108 fF, gain 3, load on bbamp1
Xloop  out xn  ps psb pd pdb rs rsb gn gp vdd vss       bbamp2_loop
.ends bbamp2_net

* The main summing node sees Cin in series with a1, which floats for the
* first tens of ns after a kick (about 22 fF) and is held by bbamp1 within
* a microsecond (108 fF). The replica's Cin goes to vcm at a value between
* the two, chosen in the kick bench so that both outputs have recovered
* alike by the decision, 0.5 to 0.9 us after the clk rise.
.subckt bbamp2_netref in out xn ps psb pd pdb rs rsb gn gp vdd vss
XCin   in  xn  cap_cmim w=5.77u l=5.77u                ; 50 fF, matches the main loop's recovery at the decision
Xloop  out xn  ps psb pd pdb rs rsb gn gp vdd vss       bbamp2_loop
.ends bbamp2_netref

* ---------------------------------------------------------------- feedback and load
.subckt bbamp2_loop out xn ps psb pd pdb rs rsb gn gp vdd vss
XCf    out xn  cap_cmim w=4.9u  l=4.9u                 ; 36 fF feedback, sets tau with Csw
XCl    out vss cap_cmim w=5.16u l=5.16u                ; 40 fF load, upper band edge near 120 kHz, divides the kick

* Switched-capacitor high-pass
* Csw moves (out - xn) Csw once a period, so tau = Cf / (f Csw), about 36 us.
* Csw samples out while clk is low and is dumped into xn while clk is high.
XMsn   out ps  cs  vss sg13_lv_nmos w=0.15u l=0.3u     ; sample gate, NMOS half, L above min for leakage at ff_hot
XMsp   out psb cs  vdd sg13_lv_pmos w=0.15u l=0.3u     ; sample gate, PMOS half for out high at 1.08 V
XMdn   xn  pd  cs  vss sg13_lv_nmos w=0.15u l=0.3u     ; dump gate, NMOS half, L above min for leakage at ff_hot
XMdp   xn  pdb cs  vdd sg13_lv_pmos w=0.15u l=0.3u     ; dump gate, PMOS half
XCsw   cs  vss cap_cmim w=1.55u l=1.55u                ; 3.6 fF, about 5 fF with the switch junctions

* Start-up reset
* Shorts Cf while the detector bias comes up, so that the loop does not
* carry that step into the search.
XMresn out rs  xn  vss sg13_lv_nmos w=0.15u l=0.3u     ; reset gate, sized as the sample gates for leakage
XMresp out rsb xn  vdd sg13_lv_pmos w=0.15u l=0.3u     ; reset gate, PMOS half

* Bleed for the operating point
* Gives xn a dc path of tens of GOhm while the clock is stopped. The gates
* sit at a replica Vgs from vcm, so whichever device has the far terminal
* as its drain limits the current to a few pA at any swing.
XMbn   out gn  bm  vss sg13_lv_nmos w=0.15u l=48u      ; bleed, 1/320 of the replica, long for ff_hot
XMbp   bm  gp  xn  vdd sg13_lv_pmos w=0.15u l=48u      ; bleed, 1/320 of the replica

Cw_xn  xn  vss 2f                                      ; wire estimate
Cw_cs  cs  vss 0.5f                                    ; wire estimate
.ends bbamp2_loop

* ---------------------------------------------------------------- bleed bias
* Replica current passes through vcm in both directions, so vcm carries only
* the difference between the two mirrors. The PMOS replica sink has its own
* long diode, because a narrow copy of the OTA mirror line runs several
* times high at ff_hot. Both bleed pairs share these gate lines.
.subckt bbamp2_bleedbias ib vcm gn gp vdd vss
XMrs   gn  ib  vdd vdd sg13_lv_pmos w=0.15u l=20u      ; 0.3 nA from the ib line
XMrn   gn  gn  vcm vss sg13_lv_nmos w=0.15u l=6u m=40  ; replica, 40 narrow units in parallel
XMrp   gp  gp  vcm vdd sg13_lv_pmos w=0.15u l=6u m=40  ; replica, 40 narrow units in parallel
XMrq   gq  ib  vdd vdd sg13_lv_pmos w=0.15u l=20u      ; 0.3 nA for the PMOS replica sink
XMrd   gq  gq  vss vss sg13_lv_nmos w=0.15u l=60u      ; sink diode, long so it saturates at ff_hot
XMrk   gp  gq  vss vss sg13_lv_nmos w=0.15u l=60u      ; 0.3 nA out of the PMOS replica
.ends bbamp2_bleedbias

* ---------------------------------------------------------------- reset release delay
* The logic moves on the clk fall, where a1 still carries the edge, and a
* release there freezes that disturbance on Cf. The release is delayed into
* the middle of clock-low: a copy of the ib line charges Cd from 0 V once
* rst falls, and the inverters switch when Cd crosses about vdd / 2.
.subckt bbamp2_rstdelay rst rs rsb ib vdd vss
XMdc   dm  ib  vdd vdd sg13_lv_pmos w=1u l=4u          ; 10 nA charge current, copy of XMbias
XMds   dx  rst dm  vdd sg13_lv_pmos w=0.15u l=0.5u     ; starts the charge when rst falls
XMdr   dx  rst vss vss sg13_lv_nmos w=0.3u l=0.13u     ; empties Cd at once when rst rises
XCd    dx  vss cap_cmim w=3.3u l=3.3u                  ; 16 fF, 0.8 to 0.9 us to vdd / 2 with the gate loads
XMi1p  dy  dx  vdd vdd sg13_lv_pmos w=0.15u l=1u       ; long L, little crowbar on the slow ramp
XMi1n  dy  dx  vss vss sg13_lv_nmos w=0.15u l=1u       ; long L, little crowbar on the slow ramp
XMi2p  rsb dy  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMi2n  rsb dy  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMi3p  rs  rsb vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMi3n  rs  rsb vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
Cw_dx  dx  vss 1f                                      ; wire estimate
.ends bbamp2_rstdelay

* ---------------------------------------------------------------- two-phase clock
* Both gates are decoded from taps of one inverter chain, four inverter
* delays apart, so they never overlap (complements included) and the logic
* has no loop for the operating point to settle.
.subckt bbamp2_clock clk ps psb pd pdb vdd vss
XMi1p  ckb clk vdd vdd sg13_lv_pmos w=0.15u l=2u       ; long L, little crowbar on the 20 ns pin edge
XMi1n  ckb clk vss vss sg13_lv_nmos w=0.15u l=2u       ; long L, little crowbar on the 20 ns pin edge
XMi2p  ck  ckb i2p vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMi2n  ck  ckb i2n vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMi2s  i2p vss vdd vdd sg13_lv_pmos w=0.15u l=1u       ; caps crowbar on the slow ckb edge
XMi2t  i2n vdd vss vss sg13_lv_nmos w=0.15u l=2u       ; caps crowbar on the slow ckb edge
XMt1p  t1  ck  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMt1n  t1  ck  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMt2p  t2  t1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMt2n  t2  t1  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMt3p  t3  t2  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMt3n  t3  t2  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMt4p  t4  t3  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMt4n  t4  t3  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMt5p  t5  t4  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMt5n  t5  t4  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic

* ps = nor(ck, t4) while clk is low, pd = nor(t1, t5) while clk is high
XMo1p  o1  ck  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMo2p  ps  t4  o1  vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMo1n  ps  ck  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMo2n  ps  t4  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMo3p  o3  t1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMo4p  pd  t5  o3  vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMo3n  pd  t1  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMo4n  pd  t5  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMc1p  psb ps  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMc1n  psb ps  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic
XMc3p  pdb pd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum logic
XMc3n  pdb pd  vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum logic

Cw_ck  ck  vss 1f                                      ; wire estimate
.ends bbamp2_clock

* ---------------------------------------------------------------- OTA
* PMOS pair on a cascoded NMOS mirror. The cascode holds the mirror output at
* the drain voltage of its diode, to avoid a systematic offset. The tail
* copies the ib diode of the top level 2:1.
.subckt bbamp2_ota xp xn out ib vdd vss
XMtail tail ib  vdd vdd sg13_lv_pmos w=2u l=4u         ; 20 nA tail, 2:1 with XMbias

XM1    d1   xp  tail tail sg13_lv_pmos w=2u l=5u       ; non-inverting input, 10 um^2 for offset
XM2    out  xn  tail tail sg13_lv_pmos w=2u l=5u       ; inverting input, 10 um^2 for offset

XM3c   d1   d1  nb  vss sg13_lv_nmos w=1u l=2u         ; cascode diode
XM3    nb   nb  vss vss sg13_lv_nmos w=2u l=6u         ; 12 um^2 for offset
XM4c   out  d1  m4  vss sg13_lv_nmos w=1u l=2u         ; output cascode
XM4    m4   nb  vss vss sg13_lv_nmos w=2u l=6u         ; 12 um^2 for offset

Cw_out out vss 3f                                      ; wire estimate
.ends bbamp2_ota
