* ---- detbias.spice : replica bias lines for the TMD detector ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt detbias ib vref vbn vbp rst vdd vss

* ---------------------------------------------------------------- input and I_R mirror
* One I_R runs through both replicas in series (vdd, NMOS stack, vref, PMOS
* stack, vss), so the two stacks carry the same current and vref needs no
* driver of its own.
XMin1  ib   ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; four units hold the 10 nA ib sink
XMin2  ib   ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; as XMin1
XMin3  ib   ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; as XMin1
XMin4  ib   ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; as XMin1
XMir1  vbn  ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; three units give I_R = 7.5 nA
XMir2  vbn  ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; as XMir1
XMir3  vbn  ib  vdd  vdd sg13_lv_pmos w=2u l=4u      ; as XMir1

* ---------------------------------------------------------------- NMOS replica, vref up to vbn
* Twenty series units stand in for one long device. They are 1.3 um long and
* narrow, not ladder-sized, because units of 2.5 um and longer drifted from
* the 0.5 um ladder device by up to 2 times over the corners, while these
* keep g_ds R_D within 5 % of its tt value.
XNS1   vbn   vbn ns1   vss  sg13_lv_nmos w=1u l=1.3u    ; sets R_D near 50 kOhm on a 4 um ladder NMOS
XNS2   ns1   vbn ns2   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS3   ns2   vbn ns3   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS4   ns3   vbn ns4   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS5   ns4   vbn ns5   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS6   ns5   vbn ns6   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS7   ns6   vbn ns7   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS8   ns7   vbn ns8   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS9   ns8   vbn ns9   vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS10  ns9   vbn ns10  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS11  ns10  vbn ns11  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS12  ns11  vbn ns12  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS13  ns12  vbn ns13  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS14  ns13  vbn ns14  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS15  ns14  vbn ns15  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS16  ns15  vbn ns16  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS17  ns16  vbn ns17  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS18  ns17  vbn ns18  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS19  ns18  vbn ns19  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1
XNS20  ns19  vbn vref  vss  sg13_lv_nmos w=1u l=1.3u    ; as XNS1

* ---------------------------------------------------------------- PMOS replica, vref down to vbp
* The n-wells sit on vref, as in the ladder. With the wells on vdd the body
* effect would push vbp below vss.
XPS1   vref  vbp ps1   vref sg13_lv_pmos w=2u l=2u      ; sets R_D near 50 kOhm on a 4 um ladder PMOS
XPS2   ps1   vbp ps2   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS3   ps2   vbp ps3   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS4   ps3   vbp ps4   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS5   ps4   vbp ps5   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS6   ps5   vbp ps6   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS7   ps6   vbp ps7   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS8   ps7   vbp ps8   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS9   ps8   vbp ps9   vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS10  ps9   vbp ps10  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS11  ps10  vbp ps11  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS12  ps11  vbp ps12  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS13  ps12  vbp ps13  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS14  ps13  vbp ps14  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS15  ps14  vbp ps15  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS16  ps15  vbp ps16  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS17  ps16  vbp ps17  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS18  ps17  vbp ps18  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS19  ps18  vbp ps19  vref sg13_lv_pmos w=2u l=2u      ; as XPS1
XPS20  ps19  vbp vbp   vref sg13_lv_pmos w=2u l=2u      ; as XPS1

* ---------------------------------------------------------------- start-up
* I_R alone fills the decoupling and the ladder in about 300 us at ss_cold,
* and the ladder's PMOS conduct only once vref - vbp reaches about 0.34 V.
* While the logic holds rst, two mirror copies of a few tens of nA charge
* vbn and vref. Each is limited by its mirror, so the lines stop at the
* level that the stacks set for that current, and relax to the I_R level
* once rst falls.
XMsu1  su   ib   vdd vdd sg13_lv_pmos w=20u l=0.5u     ; vbn charge current, short L for headroom at 1.08 V
XMsu2  vbn  rstb su  vdd sg13_lv_pmos w=2u  l=0.5u     ; vbn charge switch
XMsv1  sv   ib   vdd vdd sg13_lv_pmos w=8u  l=0.5u     ; vref charge current, turns the ladder on within 30 us at ss_cold
XMsv2  vref rstb sv  vdd sg13_lv_pmos w=2u  l=0.5u     ; vref charge switch
XMrp   rstb rst  vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; rst inverter
XMrn   rstb rst  vss vss sg13_lv_nmos w=0.15u l=0.5u   ; rst inverter
Cw_su  su   vss 2f                                     ; wire estimate
Cw_sv  sv   vss 2f                                     ; wire estimate

* ---------------------------------------------------------------- foot
XMfoot  vbp  vbp vss  vss  sg13_lv_nmos w=40u l=1u     ; wide and leaky, lifts vbp by 40 mV at most

* ---------------------------------------------------------------- decoupling
XCvbn   vbn  vss cap_cmim w=26u l=26u                 ; 1 pF, RF ground for the NMOS gates
XCvbp   vbp  vss cap_cmim w=26u l=26u                 ; 1 pF, RF ground for the PMOS gates
XCvref  vref vss cap_cmim w=26u l=26u                 ; 1 pF, RF ground for the ladder ends

* ---------------------------------------------------------------- wire estimates
Cw_ib   ib   vss 3f
Cw_vbn  vbn  vss 10f
Cw_vbp  vbp  vss 10f
Cw_vref vref vss 10f

.ends detbias
