* ---- detbias.spice : replica bias lines for the TMD detector ----
* Device junction areas are left at as=0, so the kit computes them from w.

* ---------------------------------------------------------------- ten replica units
* Each unit is one ladder transistor. Ten of these blocks in series make the
* k = 100 stack, which behaves as one device 100 times longer.
.subckt detbias_nstack10 top gate bottom vss
XM1  top  gate n1     vss sg13_lv_nmos w=2u l=0.5u   ; same size as a ladder NMOS
XM2  n1   gate n2     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM3  n2   gate n3     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM4  n3   gate n4     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM5  n4   gate n5     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM6  n5   gate n6     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM7  n6   gate n7     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM8  n7   gate n8     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM9  n8   gate n9     vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
XM10 n9   gate bottom vss sg13_lv_nmos w=2u l=0.5u   ; as XM1
.ends detbias_nstack10

.subckt detbias_pstack10 top gate bottom well
XM1  bottom gate n1  well sg13_lv_pmos w=2u l=0.5u   ; same size as a ladder PMOS
XM2  n1     gate n2  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM3  n2     gate n3  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM4  n3     gate n4  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM5  n4     gate n5  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM6  n5     gate n6  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM7  n6     gate n7  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM8  n7     gate n8  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM9  n8     gate n9  well sg13_lv_pmos w=2u l=0.5u   ; as XM1
XM10 n9     gate top well sg13_lv_pmos w=2u l=0.5u   ; as XM1
.ends detbias_pstack10

* ---------------------------------------------------------------- detbias
.subckt detbias ib vref vbn vbp vdd vss

* ---------------------------------------------------------------- input and I_R mirror
* One I_R runs through both replicas in series (vdd, NMOS stack, vref, PMOS
* stack, vss), so the two stacks carry the same current and vref needs no
* driver of its own.
XMin1 ib   ib vdd vdd sg13_lv_pmos w=2u l=4u          ; four units hold the 10 nA ib sink
XMin2 ib   ib vdd vdd sg13_lv_pmos w=2u l=4u   ; as XMin1
XMin3 ib   ib vdd vdd sg13_lv_pmos w=2u l=4u   ; as XMin1
XMin4 ib   ib vdd vdd sg13_lv_pmos w=2u l=4u   ; as XMin1
XMir1 vbn  ib vdd vdd sg13_lv_pmos w=2u l=4u          ; three units give I_R = 7.5 nA
XMir2 vbn  ib vdd vdd sg13_lv_pmos w=2u l=4u   ; as XMir1
XMir3 vbn  ib vdd vdd sg13_lv_pmos w=2u l=4u   ; as XMir1

* ---------------------------------------------------------------- NMOS replica, vref up to vbn
XNS1  vbn  vbn ns1  vss detbias_nstack10   ; ten units of the k = 100 NMOS replica
XNS2  ns1  vbn ns2  vss detbias_nstack10   ; as XNS1
XNS3  ns2  vbn ns3  vss detbias_nstack10   ; as XNS1
XNS4  ns3  vbn ns4  vss detbias_nstack10   ; as XNS1
XNS5  ns4  vbn ns5  vss detbias_nstack10   ; as XNS1
XNS6  ns5  vbn ns6  vss detbias_nstack10   ; as XNS1
XNS7  ns6  vbn ns7  vss detbias_nstack10   ; as XNS1
XNS8  ns7  vbn ns8  vss detbias_nstack10   ; as XNS1
XNS9  ns8  vbn ns9  vss detbias_nstack10   ; as XNS1
XNS10 ns9  vbn vref vss detbias_nstack10   ; as XNS1

* ---------------------------------------------------------------- PMOS replica, vref down to vbp
* The n-wells sit on vref, as in the ladder. With the wells on vdd the body
* effect would push vbp below vss.
XPS1  vref vbp ps1  vref detbias_pstack10   ; ten units of the k = 100 PMOS replica
XPS2  ps1  vbp ps2  vref detbias_pstack10   ; as XPS1
XPS3  ps2  vbp ps3  vref detbias_pstack10   ; as XPS1
XPS4  ps3  vbp ps4  vref detbias_pstack10   ; as XPS1
XPS5  ps4  vbp ps5  vref detbias_pstack10   ; as XPS1
XPS6  ps5  vbp ps6  vref detbias_pstack10   ; as XPS1
XPS7  ps6  vbp ps7  vref detbias_pstack10   ; as XPS1
XPS8  ps7  vbp ps8  vref detbias_pstack10   ; as XPS1
XPS9  ps8  vbp ps9  vref detbias_pstack10   ; as XPS1
XPS10 ps9  vbp vbp  vref detbias_pstack10   ; as XPS1

* ---------------------------------------------------------------- foot
XMfoot vbp vbp vss vss sg13_lv_nmos w=40u l=1u        ; wide and leaky, lifts vbp by 40 mV at most

* ---------------------------------------------------------------- decoupling
XCvbn  vbn  vss cap_cmim w=26u l=26u                  ; 1 pF, RF ground for the NMOS gates
XCvbp  vbp  vss cap_cmim w=26u l=26u                  ; 1 pF, RF ground for the PMOS gates
XCvref vref vss cap_cmim w=26u l=26u                  ; 1 pF, RF ground for the ladder ends

* ---------------------------------------------------------------- wire estimates
Cw_ib   ib   vss 3f
Cw_vbn  vbn  vss 10f
Cw_vbp  vbp  vss 10f
Cw_vref vref vss 10f

.ends detbias
