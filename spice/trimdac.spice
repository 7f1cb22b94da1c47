* ---- trimdac.spice : 6-bit MOS-capacitor offset trim ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt trimdac xp xn code5 code4 code3 code2 code1 code0 vdd vss

* ---------------------------------------------------------------- switch drivers
* bp<k> is low for a set bit and turns the xp units on. bn<k> is the
* buffered bit and turns the xn units on for a clear bit.
XMi0n  bp0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi0p  bp0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb0n  bn0 bp0   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb0p  bn0 bp0   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMi1n  bp1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi1p  bp1 code1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb1n  bn1 bp1   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb1p  bn1 bp1   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMi2n  bp2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi2p  bp2 code2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb2n  bn2 bp2   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb2p  bn2 bp2   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMi3n  bp3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi3p  bp3 code3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb3n  bn3 bp3   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb3p  bn3 bp3   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMi4n  bp4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi4p  bp4 code4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb4n  bn4 bp4   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb4p  bn4 bp4   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMi5n  bp5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMi5p  bp5 code5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum
XMb5n  bn5 bp5   vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static driver, minimum
XMb5p  bn5 bp5   vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static driver, minimum

* ---------------------------------------------------------------- xp units
* Gate on the integrating node, channel on the driver. A unit with its
* channel at vss stays inverted while the node falls from vdd by a
* threshold, and one with its channel at vdd keeps only overlap capacitance.
XCp0   bp0  xp  bp0  vss sg13_lv_nmos w=0.15u l=0.2u m=1   ; unit, short L for a small step
XCp1   bp1  xp  bp1  vss sg13_lv_nmos w=0.15u l=0.2u m=2   ; 2 units
XCp2   bp2  xp  bp2  vss sg13_lv_nmos w=0.15u l=0.2u m=4   ; 4 units
XCp3   bp3  xp  bp3  vss sg13_lv_nmos w=0.15u l=0.2u m=8   ; 8 units
XCp4   bp4  xp  bp4  vss sg13_lv_nmos w=0.15u l=0.2u m=16  ; 16 units
XCp5   bp5  xp  bp5  vss sg13_lv_nmos w=0.15u l=0.2u m=32  ; 32 units

* ---------------------------------------------------------------- xn units
XCn0   bn0  xn  bn0  vss sg13_lv_nmos w=0.15u l=0.2u m=1   ; unit, short L for a small step
XCn1   bn1  xn  bn1  vss sg13_lv_nmos w=0.15u l=0.2u m=2   ; 2 units
XCn2   bn2  xn  bn2  vss sg13_lv_nmos w=0.15u l=0.2u m=4   ; 4 units
XCn3   bn3  xn  bn3  vss sg13_lv_nmos w=0.15u l=0.2u m=8   ; 8 units
XCn4   bn4  xn  bn4  vss sg13_lv_nmos w=0.15u l=0.2u m=16  ; 16 units
XCn5   bn5  xn  bn5  vss sg13_lv_nmos w=0.15u l=0.2u m=32  ; 32 units

* ---------------------------------------------------------------- fixed load
* Equal fixed capacitance on both nodes sets the unit-to-node ratio, and
* so the trip-point step.
XCbp   vss  xp  vss  vss sg13_lv_nmos w=3u    l=0.5u       ; always inverted, sets the step against the input kick
XCbn   vss  xn  vss  vss sg13_lv_nmos w=3u    l=0.5u       ; always inverted, sets the step against the input kick

.ends trimdac
