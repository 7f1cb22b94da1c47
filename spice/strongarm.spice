* ---- strongarm.spice : clocked comparator with SR output latch ----
* Device junction areas are left at as=0, so the kit computes them from w.

.subckt strongarm inp inn clk dout xp xn ib vdd vss

* ---------------------------------------------------------------- tail bias
XMib    ib    ib    vdd   vdd sg13_lv_pmos w=0.5u  l=4u         ; holds ib, weak inversion at 10 nA
XMmir   nbias ib    vdd   vdd sg13_lv_pmos w=0.5u  l=4u         ; 1:1 copy of ib into the NMOS diode
XMnd    nbias nbias vss   vss sg13_lv_nmos w=0.3u  l=1u         ; tail reference unit
XMtail  sink  nbias vss   vss sg13_lv_nmos w=0.3u  l=1u  m=5    ; five units, 50 nA at 27 C

* Both bias gates are held by MOS capacitors, so the clock and decision
* edges that couple in through the mirror drains are filtered before they
* reach the bias block.
XCib    vdd   ib    vdd   vdd sg13_lv_pmos w=2u    l=2u         ; about 60 fF on ib
XCnb    vss   nbias vss   vss sg13_lv_nmos w=2u    l=2u         ; about 60 fF on nbias

* ---------------------------------------------------------------- clock buffer
* The first stage has long channels, because the pin edge is 20 ns long
* and a minimum inverter would conduct from rail to rail through most of it.
XMck1n  clkn  clk   vss   vss sg13_lv_nmos w=0.15u l=1u         ; long L limits crowbar current
XMck1p  clkn  clk   vdd   vdd sg13_lv_pmos w=0.3u  l=1u         ; long L limits crowbar current
XMck2n  clki  clkn  vss   vss sg13_lv_nmos w=0.3u  l=0.13u      ; drives switch and precharge gates
XMck2p  clki  clkn  vdd   vdd sg13_lv_pmos w=0.6u  l=0.13u      ; drives switch and precharge gates

* ---------------------------------------------------------------- input pair and switch
XMsw    cs    en    sink  vss sg13_lv_nmos w=0.5u  l=0.13u      ; tail switch, triode when on
XMinp   xp    inp   cs    vss sg13_lv_nmos w=0.22u l=22u        ; 4.8 um^2 for offset, long for strong inversion
XMinn   xn    inn   cs    vss sg13_lv_nmos w=0.22u l=22u        ; 4.8 um^2 for offset, long for strong inversion

* ---------------------------------------------------------------- regenerative core
XMnp    on    op    xp    vss sg13_lv_nmos w=0.5u  l=0.5u       ; cross-coupled NMOS, L above min for matching
XMnn    op    on    xn    vss sg13_lv_nmos w=0.5u  l=0.5u       ; cross-coupled NMOS, L above min for matching
XMpp    on    op    vdd   vdd sg13_lv_pmos w=0.5u  l=0.5u       ; cross-coupled PMOS
XMpn    op    on    vdd   vdd sg13_lv_pmos w=0.5u  l=0.5u       ; cross-coupled PMOS

* ---------------------------------------------------------------- precharge
XMrxp   xp    clki  vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum, 2.5 us to reset
XMrxn   xn    clki  vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum, 2.5 us to reset
XMrop   on    clki  vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum, 2.5 us to reset
XMron   op    clki  vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum, 2.5 us to reset

* cs has no precharge device. Once the tail stops, the pair holds cs just
* below vcm as a follower, so the next evaluation moves only the pair's
* inversion charge. With cs pulled to vdd, and drained to vss after each
* decision, the pair moved vcm by 32 mV a slot.

* ---------------------------------------------------------------- output detectors
* set and reset are held low while the clock is low and float low during
* evaluation. A static inverter here would conduct for the microsecond the
* winning output takes to fall through mid-rail at the tail current. Both
* detectors look the same to on and op whatever the latch holds. Nothing
* may feed back from the detectors into the core: a pull-down on xp or xn
* driven from set or reset acted before regeneration had finished and made
* the trim steps erratic (0.56 to 1.43 mV).
XMbpp   set   on    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; rises once on falls a threshold
XMbpn   set   clkn  vss   vss sg13_lv_nmos w=0.15u l=0.13u      ; clears set during precharge
XMbnp   reset op    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; rises once op falls a threshold
XMbnn   reset clkn  vss   vss sg13_lv_nmos w=0.15u l=0.13u      ; clears reset during precharge

* Each detector node also sinks one tail unit of current. Left floating,
* the losing detector charged from PMOS leakage at ff_hot, and the half-high
* latch input then drew 4 uA. A cross-coupled clamp in its place let the
* detectors race and put a 1.19 mV step into the trim at ff_hot.
XMls    set   nbias vss   vss sg13_lv_nmos w=0.3u  l=1u         ; tail unit, 10 nA against leakage
XMlr    reset nbias vss   vss sg13_lv_nmos w=0.3u  l=1u         ; tail unit, 10 nA against leakage

* ---------------------------------------------------------------- tail enable
* The tail stops once set or reset rises. Left on, it drains xp, xn and cs
* to vss after the decision, and the pair, then deep in triode, pulled its
* gate charge from inp and inn.
XMen1p  en1   clkn  vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMen2p  en2   set   en1   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMen3p  en    reset en2   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMen1n  en    clkn  vss   vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum logic
XMen2n  en    set   vss   vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum logic
XMen3n  en    reset vss   vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum logic

* ---------------------------------------------------------------- SR latch
* set rises when inp wins. Both inputs are low through precharge, so the
* latch holds dout through the clock-low phase.
XMs1n   dout  reset vss   vss sg13_lv_nmos w=0.3u  l=0.13u      ; minimum logic
XMs2n   dout  doutb vss   vss sg13_lv_nmos w=0.3u  l=0.13u      ; minimum logic
XMs1p   sp1   reset vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMs2p   dout  doutb sp1   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMr1n   doutb set   vss   vss sg13_lv_nmos w=0.3u  l=0.13u      ; minimum logic
XMr2n   doutb dout  vss   vss sg13_lv_nmos w=0.3u  l=0.13u      ; minimum logic
XMr1p   rp1   set   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic
XMr2p   doutb dout  rp1   vdd sg13_lv_pmos w=0.3u  l=0.13u      ; minimum logic

* ---------------------------------------------------------------- wire estimates
Cw_xp   xp    vss 2f
Cw_xn   xn    vss 2f
Cw_on   on    vss 1f
Cw_op   op    vss 1f
Cw_set  set   vss 1f
Cw_rst  reset vss 1f
Cw_clki clki  vss 2f
Cw_en   en    vss 1f
Cw_dout dout  vss 2f

.ends strongarm
