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
* in half. Twelve 10 um devices in series hold the current near 5 nA.
XMvu1  vu1 vcm vdd vdd sg13_lv_pmos w=0.15u l=10u           ; upper stack, narrow and long for 5 nA
XMvu2  vu2  vcm vu1  vdd sg13_lv_pmos w=0.15u l=10u
XMvu3  vu3  vcm vu2  vdd sg13_lv_pmos w=0.15u l=10u
XMvu4  vu4  vcm vu3  vdd sg13_lv_pmos w=0.15u l=10u
XMvu5  vu5  vcm vu4  vdd sg13_lv_pmos w=0.15u l=10u
XMvu6  vu6  vcm vu5  vdd sg13_lv_pmos w=0.15u l=10u
XMvu7  vu7  vcm vu6  vdd sg13_lv_pmos w=0.15u l=10u
XMvu8  vu8  vcm vu7  vdd sg13_lv_pmos w=0.15u l=10u
XMvu9  vu9  vcm vu8  vdd sg13_lv_pmos w=0.15u l=10u
XMvu10 vu10 vcm vu9  vdd sg13_lv_pmos w=0.15u l=10u
XMvu11 vu11 vcm vu10 vdd sg13_lv_pmos w=0.15u l=10u
XMvu12 vcm  vcm vu11 vdd sg13_lv_pmos w=0.15u l=10u
XMvl1  vl1 vss vcm vcm sg13_lv_pmos w=0.15u l=10u           ; lower stack, mirror image of the upper
XMvl2  vl2  vss vl1  vcm sg13_lv_pmos w=0.15u l=10u
XMvl3  vl3  vss vl2  vcm sg13_lv_pmos w=0.15u l=10u
XMvl4  vl4  vss vl3  vcm sg13_lv_pmos w=0.15u l=10u
XMvl5  vl5  vss vl4  vcm sg13_lv_pmos w=0.15u l=10u
XMvl6  vl6  vss vl5  vcm sg13_lv_pmos w=0.15u l=10u
XMvl7  vl7  vss vl6  vcm sg13_lv_pmos w=0.15u l=10u
XMvl8  vl8  vss vl7  vcm sg13_lv_pmos w=0.15u l=10u
XMvl9  vl9  vss vl8  vcm sg13_lv_pmos w=0.15u l=10u
XMvl10 vl10 vss vl9  vcm sg13_lv_pmos w=0.15u l=10u
XMvl11 vl11 vss vl10 vcm sg13_lv_pmos w=0.15u l=10u
XMvl12 vss  vss vl11 vcm sg13_lv_pmos w=0.15u l=10u
XCvcm  vcm vss cap_cmim w=25u l=25u                         ; 0.94 pF decoupling

* ---------------------------------------------------------------- wire estimates
Cw_iref iref vss 5f
Cw_mid  mid  vss 5f
Cw_vcm  vcm  vss 5f

.ends bias
