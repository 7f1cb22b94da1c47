* ---- detector.spice : pseudo-differential triode-mode Dickson detector ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt detector rf outp outn vref vbn vbp vdd vss

* Every gate sits on a bias line, never on a drain. The PMOS n-wells sit on
* vref, as in the replica, so vdd is not connected inside. Each ladder node
* carries about 15 fF in all (cap_cmim, two devices and wire), which sets the
* rise time. Coupling capacitors have their bottom plate on rf, so its
* substrate parasitic loads the match and not the ladder.

* ---------------------------------------------------------------- rising ladder, vref to outp
XCR1  rise_src1    rf   cap_cmim w=2.24u l=2.24u            ; 7.5 fF, coupling within the 15 fF node budget
XNR1  vref         vbn rise_src1    vss  sg13_lv_nmos w=2u l=0.5u   ; 2 um, nearer weak inversion at 50 kOhm
XPR1  rise_node1   vbp rise_src1    vref sg13_lv_pmos w=2u l=0.5u   ; 2 um, so vbp stays above vss
XHR1  rise_node1   vss  cap_cmim w=2.24u l=2.24u            ; 7.5 fF, holds the node at RF
XCR2  rise_src2    rf   cap_cmim w=2.24u l=2.24u
XNR2  rise_node1   vbn rise_src2    vss  sg13_lv_nmos w=2u l=0.5u
XPR2  rise_node2   vbp rise_src2    vref sg13_lv_pmos w=2u l=0.5u
XHR2  rise_node2   vss  cap_cmim w=2.24u l=2.24u
XCR3  rise_src3    rf   cap_cmim w=2.24u l=2.24u
XNR3  rise_node2   vbn rise_src3    vss  sg13_lv_nmos w=2u l=0.5u
XPR3  rise_node3   vbp rise_src3    vref sg13_lv_pmos w=2u l=0.5u
XHR3  rise_node3   vss  cap_cmim w=2.24u l=2.24u
XCR4  rise_src4    rf   cap_cmim w=2.24u l=2.24u
XNR4  rise_node3   vbn rise_src4    vss  sg13_lv_nmos w=2u l=0.5u
XPR4  rise_node4   vbp rise_src4    vref sg13_lv_pmos w=2u l=0.5u
XHR4  rise_node4   vss  cap_cmim w=2.24u l=2.24u
XCR5  rise_src5    rf   cap_cmim w=2.24u l=2.24u
XNR5  rise_node4   vbn rise_src5    vss  sg13_lv_nmos w=2u l=0.5u
XPR5  rise_node5   vbp rise_src5    vref sg13_lv_pmos w=2u l=0.5u
XHR5  rise_node5   vss  cap_cmim w=2.24u l=2.24u
XCR6  rise_src6    rf   cap_cmim w=2.24u l=2.24u
XNR6  rise_node5   vbn rise_src6    vss  sg13_lv_nmos w=2u l=0.5u
XPR6  rise_node6   vbp rise_src6    vref sg13_lv_pmos w=2u l=0.5u
XHR6  rise_node6   vss  cap_cmim w=2.24u l=2.24u
XCR7  rise_src7    rf   cap_cmim w=2.24u l=2.24u
XNR7  rise_node6   vbn rise_src7    vss  sg13_lv_nmos w=2u l=0.5u
XPR7  rise_node7   vbp rise_src7    vref sg13_lv_pmos w=2u l=0.5u
XHR7  rise_node7   vss  cap_cmim w=2.24u l=2.24u
XCR8  rise_src8    rf   cap_cmim w=2.24u l=2.24u
XNR8  rise_node7   vbn rise_src8    vss  sg13_lv_nmos w=2u l=0.5u
XPR8  rise_node8   vbp rise_src8    vref sg13_lv_pmos w=2u l=0.5u
XHR8  rise_node8   vss  cap_cmim w=2.24u l=2.24u
XCR9  rise_src9    rf   cap_cmim w=2.24u l=2.24u
XNR9  rise_node8   vbn rise_src9    vss  sg13_lv_nmos w=2u l=0.5u
XPR9  rise_node9   vbp rise_src9    vref sg13_lv_pmos w=2u l=0.5u
XHR9  rise_node9   vss  cap_cmim w=2.24u l=2.24u
XCR10 rise_src10   rf   cap_cmim w=2.24u l=2.24u
XNR10 rise_node9   vbn rise_src10   vss  sg13_lv_nmos w=2u l=0.5u
XPR10 rise_node10  vbp rise_src10   vref sg13_lv_pmos w=2u l=0.5u
XHR10 rise_node10  vss  cap_cmim w=2.24u l=2.24u
XCR11 rise_src11   rf   cap_cmim w=2.24u l=2.24u
XNR11 rise_node10  vbn rise_src11   vss  sg13_lv_nmos w=2u l=0.5u
XPR11 rise_node11  vbp rise_src11   vref sg13_lv_pmos w=2u l=0.5u
XHR11 rise_node11  vss  cap_cmim w=2.24u l=2.24u
XCR12 rise_src12   rf   cap_cmim w=2.24u l=2.24u
XNR12 rise_node11  vbn rise_src12   vss  sg13_lv_nmos w=2u l=0.5u
XPR12 rise_node12  vbp rise_src12   vref sg13_lv_pmos w=2u l=0.5u
XHR12 rise_node12  vss  cap_cmim w=2.24u l=2.24u
XCR13 rise_src13   rf   cap_cmim w=2.24u l=2.24u
XNR13 rise_node12  vbn rise_src13   vss  sg13_lv_nmos w=2u l=0.5u
XPR13 rise_node13  vbp rise_src13   vref sg13_lv_pmos w=2u l=0.5u
XHR13 rise_node13  vss  cap_cmim w=2.24u l=2.24u
XCR14 rise_src14   rf   cap_cmim w=2.24u l=2.24u
XNR14 rise_node13  vbn rise_src14   vss  sg13_lv_nmos w=2u l=0.5u
XPR14 rise_node14  vbp rise_src14   vref sg13_lv_pmos w=2u l=0.5u
XHR14 rise_node14  vss  cap_cmim w=2.24u l=2.24u
XCR15 rise_src15   rf   cap_cmim w=2.24u l=2.24u
XNR15 rise_node14  vbn rise_src15   vss  sg13_lv_nmos w=2u l=0.5u
XPR15 rise_node15  vbp rise_src15   vref sg13_lv_pmos w=2u l=0.5u
XHR15 rise_node15  vss  cap_cmim w=2.24u l=2.24u
XCR16 rise_src16   rf   cap_cmim w=2.24u l=2.24u
XNR16 rise_node15  vbn rise_src16   vss  sg13_lv_nmos w=2u l=0.5u
XPR16 outp         vbp rise_src16   vref sg13_lv_pmos w=2u l=0.5u
XHR16 outp         vss  cap_cmim w=2.24u l=2.24u

* ---------------------------------------------------------------- falling ladder, vref to outn
XCF1  fall_src1    rf   cap_cmim w=2.24u l=2.24u            ; 7.5 fF, coupling within the 15 fF node budget
XNF1  fall_node1   vbn fall_src1    vss  sg13_lv_nmos w=2u l=0.5u   ; 2 um, nearer weak inversion at 50 kOhm
XPF1  vref         vbp fall_src1    vref sg13_lv_pmos w=2u l=0.5u   ; 2 um, so vbp stays above vss
XHF1  fall_node1   vss  cap_cmim w=2.24u l=2.24u            ; 7.5 fF, holds the node at RF
XCF2  fall_src2    rf   cap_cmim w=2.24u l=2.24u
XNF2  fall_node2   vbn fall_src2    vss  sg13_lv_nmos w=2u l=0.5u
XPF2  fall_node1   vbp fall_src2    vref sg13_lv_pmos w=2u l=0.5u
XHF2  fall_node2   vss  cap_cmim w=2.24u l=2.24u
XCF3  fall_src3    rf   cap_cmim w=2.24u l=2.24u
XNF3  fall_node3   vbn fall_src3    vss  sg13_lv_nmos w=2u l=0.5u
XPF3  fall_node2   vbp fall_src3    vref sg13_lv_pmos w=2u l=0.5u
XHF3  fall_node3   vss  cap_cmim w=2.24u l=2.24u
XCF4  fall_src4    rf   cap_cmim w=2.24u l=2.24u
XNF4  fall_node4   vbn fall_src4    vss  sg13_lv_nmos w=2u l=0.5u
XPF4  fall_node3   vbp fall_src4    vref sg13_lv_pmos w=2u l=0.5u
XHF4  fall_node4   vss  cap_cmim w=2.24u l=2.24u
XCF5  fall_src5    rf   cap_cmim w=2.24u l=2.24u
XNF5  fall_node5   vbn fall_src5    vss  sg13_lv_nmos w=2u l=0.5u
XPF5  fall_node4   vbp fall_src5    vref sg13_lv_pmos w=2u l=0.5u
XHF5  fall_node5   vss  cap_cmim w=2.24u l=2.24u
XCF6  fall_src6    rf   cap_cmim w=2.24u l=2.24u
XNF6  fall_node6   vbn fall_src6    vss  sg13_lv_nmos w=2u l=0.5u
XPF6  fall_node5   vbp fall_src6    vref sg13_lv_pmos w=2u l=0.5u
XHF6  fall_node6   vss  cap_cmim w=2.24u l=2.24u
XCF7  fall_src7    rf   cap_cmim w=2.24u l=2.24u
XNF7  fall_node7   vbn fall_src7    vss  sg13_lv_nmos w=2u l=0.5u
XPF7  fall_node6   vbp fall_src7    vref sg13_lv_pmos w=2u l=0.5u
XHF7  fall_node7   vss  cap_cmim w=2.24u l=2.24u
XCF8  fall_src8    rf   cap_cmim w=2.24u l=2.24u
XNF8  fall_node8   vbn fall_src8    vss  sg13_lv_nmos w=2u l=0.5u
XPF8  fall_node7   vbp fall_src8    vref sg13_lv_pmos w=2u l=0.5u
XHF8  fall_node8   vss  cap_cmim w=2.24u l=2.24u
XCF9  fall_src9    rf   cap_cmim w=2.24u l=2.24u
XNF9  fall_node9   vbn fall_src9    vss  sg13_lv_nmos w=2u l=0.5u
XPF9  fall_node8   vbp fall_src9    vref sg13_lv_pmos w=2u l=0.5u
XHF9  fall_node9   vss  cap_cmim w=2.24u l=2.24u
XCF10 fall_src10   rf   cap_cmim w=2.24u l=2.24u
XNF10 fall_node10  vbn fall_src10   vss  sg13_lv_nmos w=2u l=0.5u
XPF10 fall_node9   vbp fall_src10   vref sg13_lv_pmos w=2u l=0.5u
XHF10 fall_node10  vss  cap_cmim w=2.24u l=2.24u
XCF11 fall_src11   rf   cap_cmim w=2.24u l=2.24u
XNF11 fall_node11  vbn fall_src11   vss  sg13_lv_nmos w=2u l=0.5u
XPF11 fall_node10  vbp fall_src11   vref sg13_lv_pmos w=2u l=0.5u
XHF11 fall_node11  vss  cap_cmim w=2.24u l=2.24u
XCF12 fall_src12   rf   cap_cmim w=2.24u l=2.24u
XNF12 fall_node12  vbn fall_src12   vss  sg13_lv_nmos w=2u l=0.5u
XPF12 fall_node11  vbp fall_src12   vref sg13_lv_pmos w=2u l=0.5u
XHF12 fall_node12  vss  cap_cmim w=2.24u l=2.24u
XCF13 fall_src13   rf   cap_cmim w=2.24u l=2.24u
XNF13 fall_node13  vbn fall_src13   vss  sg13_lv_nmos w=2u l=0.5u
XPF13 fall_node12  vbp fall_src13   vref sg13_lv_pmos w=2u l=0.5u
XHF13 fall_node13  vss  cap_cmim w=2.24u l=2.24u
XCF14 fall_src14   rf   cap_cmim w=2.24u l=2.24u
XNF14 fall_node14  vbn fall_src14   vss  sg13_lv_nmos w=2u l=0.5u
XPF14 fall_node13  vbp fall_src14   vref sg13_lv_pmos w=2u l=0.5u
XHF14 fall_node14  vss  cap_cmim w=2.24u l=2.24u
XCF15 fall_src15   rf   cap_cmim w=2.24u l=2.24u
XNF15 fall_node15  vbn fall_src15   vss  sg13_lv_nmos w=2u l=0.5u
XPF15 fall_node14  vbp fall_src15   vref sg13_lv_pmos w=2u l=0.5u
XHF15 fall_node15  vss  cap_cmim w=2.24u l=2.24u
XCF16 fall_src16   rf   cap_cmim w=2.24u l=2.24u
XNF16 outn         vbn fall_src16   vss  sg13_lv_nmos w=2u l=0.5u
XPF16 fall_node15  vbp fall_src16   vref sg13_lv_pmos w=2u l=0.5u
XHF16 outn         vss  cap_cmim w=2.24u l=2.24u

* ---------------------------------------------------------------- wire estimates
Cw_rf rf vss 20f
Cw_rise_src1 rise_src1 vss 1f
Cw_rise_src2 rise_src2 vss 1f
Cw_rise_src3 rise_src3 vss 1f
Cw_rise_src4 rise_src4 vss 1f
Cw_rise_src5 rise_src5 vss 1f
Cw_rise_src6 rise_src6 vss 1f
Cw_rise_src7 rise_src7 vss 1f
Cw_rise_src8 rise_src8 vss 1f
Cw_rise_src9 rise_src9 vss 1f
Cw_rise_src10 rise_src10 vss 1f
Cw_rise_src11 rise_src11 vss 1f
Cw_rise_src12 rise_src12 vss 1f
Cw_rise_src13 rise_src13 vss 1f
Cw_rise_src14 rise_src14 vss 1f
Cw_rise_src15 rise_src15 vss 1f
Cw_rise_src16 rise_src16 vss 1f
Cw_rise_node1 rise_node1 vss 1f
Cw_rise_node2 rise_node2 vss 1f
Cw_rise_node3 rise_node3 vss 1f
Cw_rise_node4 rise_node4 vss 1f
Cw_rise_node5 rise_node5 vss 1f
Cw_rise_node6 rise_node6 vss 1f
Cw_rise_node7 rise_node7 vss 1f
Cw_rise_node8 rise_node8 vss 1f
Cw_rise_node9 rise_node9 vss 1f
Cw_rise_node10 rise_node10 vss 1f
Cw_rise_node11 rise_node11 vss 1f
Cw_rise_node12 rise_node12 vss 1f
Cw_rise_node13 rise_node13 vss 1f
Cw_rise_node14 rise_node14 vss 1f
Cw_rise_node15 rise_node15 vss 1f
Cw_fall_src1 fall_src1 vss 1f
Cw_fall_src2 fall_src2 vss 1f
Cw_fall_src3 fall_src3 vss 1f
Cw_fall_src4 fall_src4 vss 1f
Cw_fall_src5 fall_src5 vss 1f
Cw_fall_src6 fall_src6 vss 1f
Cw_fall_src7 fall_src7 vss 1f
Cw_fall_src8 fall_src8 vss 1f
Cw_fall_src9 fall_src9 vss 1f
Cw_fall_src10 fall_src10 vss 1f
Cw_fall_src11 fall_src11 vss 1f
Cw_fall_src12 fall_src12 vss 1f
Cw_fall_src13 fall_src13 vss 1f
Cw_fall_src14 fall_src14 vss 1f
Cw_fall_src15 fall_src15 vss 1f
Cw_fall_src16 fall_src16 vss 1f
Cw_fall_node1 fall_node1 vss 1f
Cw_fall_node2 fall_node2 vss 1f
Cw_fall_node3 fall_node3 vss 1f
Cw_fall_node4 fall_node4 vss 1f
Cw_fall_node5 fall_node5 vss 1f
Cw_fall_node6 fall_node6 vss 1f
Cw_fall_node7 fall_node7 vss 1f
Cw_fall_node8 fall_node8 vss 1f
Cw_fall_node9 fall_node9 vss 1f
Cw_fall_node10 fall_node10 vss 1f
Cw_fall_node11 fall_node11 vss 1f
Cw_fall_node12 fall_node12 vss 1f
Cw_fall_node13 fall_node13 vss 1f
Cw_fall_node14 fall_node14 vss 1f
Cw_fall_node15 fall_node15 vss 1f
Cw_outp outp vss 2f
Cw_outn outn vss 2f
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 5f

.ends detector
