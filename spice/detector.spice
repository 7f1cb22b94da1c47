* ---- detector.spice : pseudo-differential triode-mode Dickson detector ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt detector rf outp outn vref vbn vbp vdd vss

* Every gate sits on a bias line, never on a drain. The PMOS n-wells sit on
* vref, as in the replica, so vdd is not connected inside. Coupling capacitors
* have their bottom plate on rf, so its substrate parasitic loads the match and
* not the ladder.

* Coupling and hold capacitors are 20 fF. Each stage looks like R_D / 2 in
* series with both capacitors, so at 7.5 fF the chip input was near 12 kOhm
* and the inductor's 12.3 kOhm loss took half the power. At 20 fF the input
* is about 3.5 kOhm and the inductor takes under 30 %, paid for in rise time.

* ---------------------------------------------------------------- rising ladder, vref to outp
XCR1   rise_src1    rf   cap_cmim w=3.6u l=3.6u                ; 20 fF, sets the chip input resistance
XNR1   vref         vbn  rise_src1    vss  sg13_lv_nmos w=4u l=0.5u ; 4 um, nearer weak inversion at 50 kOhm
XPR1   rise_node1   vbp  rise_src1    vref sg13_lv_pmos w=4u l=0.5u ; 4 um, as the NMOS
XHR1   rise_node1   vss  cap_cmim w=3.6u l=3.6u                ; 20 fF, holds the node near RF ground
XCR2   rise_src2    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR2   rise_node1   vbn  rise_src2    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR2   rise_node2   vbp  rise_src2    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR2   rise_node2   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR3   rise_src3    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR3   rise_node2   vbn  rise_src3    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR3   rise_node3   vbp  rise_src3    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR3   rise_node3   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR4   rise_src4    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR4   rise_node3   vbn  rise_src4    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR4   rise_node4   vbp  rise_src4    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR4   rise_node4   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR5   rise_src5    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR5   rise_node4   vbn  rise_src5    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR5   rise_node5   vbp  rise_src5    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR5   rise_node5   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR6   rise_src6    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR6   rise_node5   vbn  rise_src6    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR6   rise_node6   vbp  rise_src6    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR6   rise_node6   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR7   rise_src7    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR7   rise_node6   vbn  rise_src7    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR7   rise_node7   vbp  rise_src7    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR7   rise_node7   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR8   rise_src8    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR8   rise_node7   vbn  rise_src8    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR8   rise_node8   vbp  rise_src8    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR8   rise_node8   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR9   rise_src9    rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR9   rise_node8   vbn  rise_src9    vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR9   rise_node9   vbp  rise_src9    vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR9   rise_node9   vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR10  rise_src10   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR10  rise_node9   vbn  rise_src10   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR10  rise_node10  vbp  rise_src10   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR10  rise_node10  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR11  rise_src11   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR11  rise_node10  vbn  rise_src11   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR11  rise_node11  vbp  rise_src11   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR11  rise_node11  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR12  rise_src12   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR12  rise_node11  vbn  rise_src12   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR12  rise_node12  vbp  rise_src12   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR12  rise_node12  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR13  rise_src13   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR13  rise_node12  vbn  rise_src13   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR13  rise_node13  vbp  rise_src13   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR13  rise_node13  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR14  rise_src14   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR14  rise_node13  vbn  rise_src14   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR14  rise_node14  vbp  rise_src14   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR14  rise_node14  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR15  rise_src15   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR15  rise_node14  vbn  rise_src15   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR15  rise_node15  vbp  rise_src15   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR15  rise_node15  vss  cap_cmim w=3.6u l=3.6u                ; as XHR1
XCR16  rise_src16   rf   cap_cmim w=3.6u l=3.6u                ; as XCR1
XNR16  rise_node15  vbn  rise_src16   vss  sg13_lv_nmos w=4u l=0.5u ; as XNR1
XPR16  outp         vbp  rise_src16   vref sg13_lv_pmos w=4u l=0.5u ; as XPR1
XHR16  outp         vss  cap_cmim w=3.6u l=3.6u                ; as XHR1

* ---------------------------------------------------------------- falling ladder, vref to outn
XCF1   fall_src1    rf   cap_cmim w=3.6u l=3.6u                ; 20 fF, sets the chip input resistance
XNF1   fall_node1   vbn  fall_src1    vss  sg13_lv_nmos w=4u l=0.5u ; 4 um, nearer weak inversion at 50 kOhm
XPF1   vref         vbp  fall_src1    vref sg13_lv_pmos w=4u l=0.5u ; 4 um, as the NMOS
XHF1   fall_node1   vss  cap_cmim w=3.6u l=3.6u                ; 20 fF, holds the node near RF ground
XCF2   fall_src2    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF2   fall_node2   vbn  fall_src2    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF2   fall_node1   vbp  fall_src2    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF2   fall_node2   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF3   fall_src3    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF3   fall_node3   vbn  fall_src3    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF3   fall_node2   vbp  fall_src3    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF3   fall_node3   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF4   fall_src4    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF4   fall_node4   vbn  fall_src4    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF4   fall_node3   vbp  fall_src4    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF4   fall_node4   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF5   fall_src5    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF5   fall_node5   vbn  fall_src5    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF5   fall_node4   vbp  fall_src5    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF5   fall_node5   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF6   fall_src6    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF6   fall_node6   vbn  fall_src6    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF6   fall_node5   vbp  fall_src6    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF6   fall_node6   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF7   fall_src7    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF7   fall_node7   vbn  fall_src7    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF7   fall_node6   vbp  fall_src7    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF7   fall_node7   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF8   fall_src8    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF8   fall_node8   vbn  fall_src8    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF8   fall_node7   vbp  fall_src8    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF8   fall_node8   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF9   fall_src9    rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF9   fall_node9   vbn  fall_src9    vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF9   fall_node8   vbp  fall_src9    vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF9   fall_node9   vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF10  fall_src10   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF10  fall_node10  vbn  fall_src10   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF10  fall_node9   vbp  fall_src10   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF10  fall_node10  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF11  fall_src11   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF11  fall_node11  vbn  fall_src11   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF11  fall_node10  vbp  fall_src11   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF11  fall_node11  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF12  fall_src12   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF12  fall_node12  vbn  fall_src12   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF12  fall_node11  vbp  fall_src12   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF12  fall_node12  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF13  fall_src13   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF13  fall_node13  vbn  fall_src13   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF13  fall_node12  vbp  fall_src13   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF13  fall_node13  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF14  fall_src14   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF14  fall_node14  vbn  fall_src14   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF14  fall_node13  vbp  fall_src14   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF14  fall_node14  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF15  fall_src15   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF15  fall_node15  vbn  fall_src15   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF15  fall_node14  vbp  fall_src15   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF15  fall_node15  vss  cap_cmim w=3.6u l=3.6u                ; as XHF1
XCF16  fall_src16   rf   cap_cmim w=3.6u l=3.6u                ; as XCF1
XNF16  outn         vbn  fall_src16   vss  sg13_lv_nmos w=4u l=0.5u ; as XNF1
XPF16  fall_node15  vbp  fall_src16   vref sg13_lv_pmos w=4u l=0.5u ; as XPF1
XHF16  outn         vss  cap_cmim w=3.6u l=3.6u                ; as XHF1

* ---------------------------------------------------------------- wire estimates
Cw_rf          rf          vss 20f
Cw_rise_src1    rise_src1    vss 1f
Cw_rise_src2    rise_src2    vss 1f
Cw_rise_src3    rise_src3    vss 1f
Cw_rise_src4    rise_src4    vss 1f
Cw_rise_src5    rise_src5    vss 1f
Cw_rise_src6    rise_src6    vss 1f
Cw_rise_src7    rise_src7    vss 1f
Cw_rise_src8    rise_src8    vss 1f
Cw_rise_src9    rise_src9    vss 1f
Cw_rise_src10   rise_src10   vss 1f
Cw_rise_src11   rise_src11   vss 1f
Cw_rise_src12   rise_src12   vss 1f
Cw_rise_src13   rise_src13   vss 1f
Cw_rise_src14   rise_src14   vss 1f
Cw_rise_src15   rise_src15   vss 1f
Cw_rise_src16   rise_src16   vss 1f
Cw_rise_node1   rise_node1   vss 1f
Cw_rise_node2   rise_node2   vss 1f
Cw_rise_node3   rise_node3   vss 1f
Cw_rise_node4   rise_node4   vss 1f
Cw_rise_node5   rise_node5   vss 1f
Cw_rise_node6   rise_node6   vss 1f
Cw_rise_node7   rise_node7   vss 1f
Cw_rise_node8   rise_node8   vss 1f
Cw_rise_node9   rise_node9   vss 1f
Cw_rise_node10  rise_node10  vss 1f
Cw_rise_node11  rise_node11  vss 1f
Cw_rise_node12  rise_node12  vss 1f
Cw_rise_node13  rise_node13  vss 1f
Cw_rise_node14  rise_node14  vss 1f
Cw_rise_node15  rise_node15  vss 1f
Cw_fall_src1    fall_src1    vss 1f
Cw_fall_src2    fall_src2    vss 1f
Cw_fall_src3    fall_src3    vss 1f
Cw_fall_src4    fall_src4    vss 1f
Cw_fall_src5    fall_src5    vss 1f
Cw_fall_src6    fall_src6    vss 1f
Cw_fall_src7    fall_src7    vss 1f
Cw_fall_src8    fall_src8    vss 1f
Cw_fall_src9    fall_src9    vss 1f
Cw_fall_src10   fall_src10   vss 1f
Cw_fall_src11   fall_src11   vss 1f
Cw_fall_src12   fall_src12   vss 1f
Cw_fall_src13   fall_src13   vss 1f
Cw_fall_src14   fall_src14   vss 1f
Cw_fall_src15   fall_src15   vss 1f
Cw_fall_src16   fall_src16   vss 1f
Cw_fall_node1   fall_node1   vss 1f
Cw_fall_node2   fall_node2   vss 1f
Cw_fall_node3   fall_node3   vss 1f
Cw_fall_node4   fall_node4   vss 1f
Cw_fall_node5   fall_node5   vss 1f
Cw_fall_node6   fall_node6   vss 1f
Cw_fall_node7   fall_node7   vss 1f
Cw_fall_node8   fall_node8   vss 1f
Cw_fall_node9   fall_node9   vss 1f
Cw_fall_node10  fall_node10  vss 1f
Cw_fall_node11  fall_node11  vss 1f
Cw_fall_node12  fall_node12  vss 1f
Cw_fall_node13  fall_node13  vss 1f
Cw_fall_node14  fall_node14  vss 1f
Cw_fall_node15  fall_node15  vss 1f
Cw_outp        outp        vss 2f
Cw_outn        outn        vss 2f
Cw_vbn         vbn         vss 5f
Cw_vbp         vbp         vss 5f

.ends detector
