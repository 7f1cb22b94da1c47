* ---- bias.spice : block currents, comparator tail and vcm ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt bias iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd vss

* ---------------------------------------------------------------- reference stack
XMref_cas iref  iref mid   vss sg13_lv_nmos w=1u    l=8u    ; cascode diode, sets the cascode gate line
XMref     mid   mid  vss   vss sg13_lv_nmos w=2u    l=8u    ; weak inversion at 10 nA, 16 um^2 for matching

* ---------------------------------------------------------------- 10 nA sinks
XMdet_cas ib_det  iref det_s  vss sg13_lv_nmos w=1u l=8u    ; copy of the cascode diode
XMdet     det_s   mid  vss    vss sg13_lv_nmos w=2u l=8u    ; 1:1 with XMref
XMamp1_cas ib_amp1 iref amp1_s vss sg13_lv_nmos w=1u l=8u   ; copy of the cascode diode
XMamp1    amp1_s  mid  vss    vss sg13_lv_nmos w=2u l=8u    ; 1:1 with XMref
XMamp2_cas ib_amp2 iref amp2_s vss sg13_lv_nmos w=1u l=8u   ; copy of the cascode diode
XMamp2    amp2_s  mid  vss    vss sg13_lv_nmos w=2u l=8u    ; 1:1 with XMref

* ---------------------------------------------------------------- comparator tail
* The follower puts the weak-inversion Vgs of XMref (about -1.5 mV/K) across
* XRcmp, so the sink falls about 25 % from 0 to 70 C. The width ratio to
* XMref_cas trims the slope against the -2300 ppm/K of rhigh.
XMcmp     ib_cmp  iref cmp_s  vss sg13_lv_nmos w=0.75u l=8u ; 0.75 of XMref_cas sets the slope
XRcmp     cmp_s   vss  vss    rhigh w=0.5u l=3930u          ; 12.7 MOhm, 10 nA at 27 C

* ---------------------------------------------------------------- vcm divider
* Two matched stacks, each in its own n-well with bulk at its top, split vdd
* in half. Three 40 um devices in series hold the current near 5 nA. Their
* gate area also loads the inner nodes, which as twelve 10 um devices held
* under 1 fF each and stopped transients with a 1e-20 s timestep.
XMvu1  vu1 vcm vdd vdd sg13_lv_pmos w=0.15u l=40u           ; upper stack, narrow and long for 5 nA
XMvu2  vu2 vcm vu1 vdd sg13_lv_pmos w=0.15u l=40u   ; as XMvu1
XMvu3  vcm vcm vu2 vdd sg13_lv_pmos w=0.15u l=40u   ; as XMvu1
XMvl1  vl1 vss vcm vcm sg13_lv_pmos w=0.15u l=40u           ; lower stack, mirror image of the upper
XMvl2  vl2 vss vl1 vcm sg13_lv_pmos w=0.15u l=40u   ; as XMvl1
XMvl3  vss vss vl2 vcm sg13_lv_pmos w=0.15u l=40u   ; as XMvl1
XCvcm  vcm vss cap_cmim w=25u l=25u                         ; 0.94 pF decoupling

* ---------------------------------------------------------------- gate line decoupling
* The mirror gate lines carry 10 nA. Edges from the consumers' ib pins
* couple in through the cascodes, and without capacitance of their own these
* nodes stopped comparator transients with a 1e-20 s timestep.
XCiref vss iref vss vss sg13_lv_nmos w=2u l=2u              ; about 35 fF on the cascode line
XCmid  vss mid  vss vss sg13_lv_nmos w=2u l=2u              ; about 35 fF on the mirror line

* ---------------------------------------------------------------- wire estimates
Cw_iref iref vss 5f
Cw_mid  mid  vss 5f
Cw_vcm  vcm  vss 5f

.ends bias
