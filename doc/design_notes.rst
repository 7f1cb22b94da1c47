.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures, checks and run costs of wakerx
.. ---------------------------------------------------------------------------

=====================
wakerx design notes
=====================

1. Detector and its bias
========================

1.1 As built
------------

Each ladder is 16 TMD stages of one NMOS and one PMOS, both 4 um wide and
0.5 um long, with 20 fF cap_cmim coupling and hold capacitors. The PMOS
n-wells sit on vref. detbias runs one current I_R of 7.5 nA from vdd through
the NMOS replica (its top gives vbn), vref, the PMOS replica (its bottom
gives vbp) and a wide leaky NMOS foot to vss, so both replicas carry the
same current and vref needs no driver. Each replica is a stack of 20
devices (NMOS 1 um by 1.3 um, PMOS 2 um by 2 um, n-wells on vref). vbn, vbp
and vref carry 1 pF of cap_cmim each. The off-chip L-match is tuned once at
tt to the chip input of 3.47 kOhm in parallel with 359 fF (series 1.059 pF,
shunt 77.4 nH at Q = 40).

1.2 Failures met
----------------

The table lists each design failure met on the detector, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vbp came out below vss with 1 um ladder devices
     - 50 kOhm at zero V_ds needs 0.47 to 0.59 V from PMOS source to gate
       with the wells on vdd
     - n-wells on vref, 2 um devices, vref set by the PMOS replica
   * - R_D was 65 kOhm (NMOS) and 78 kOhm (PMOS) at I_R = 5 nA
     - the devices sit in moderate inversion, where g_ds at zero V_ds falls
       short of k I_R / V_t
     - I_R = 7.5 nA, mirrored 4:3 from the 10 nA ib input
   * - the foot lifted vbp to 124 mV at ss_cold and left 80 mV for the I_R
       mirror
     - foot too narrow
     - foot 40 um by 1 um
   * - the RF amplitude drooped and the output sagged in the first
       transients
     - gear integration damps the match (14.9 mV against 35.1 mV from .ac)
     - trapezoidal integration for every RF bench
   * - the rise bench ran past 15 CPU-minutes
     - the two replica stacks are 200 of the 264 devices simulated
     - carrier windows of 3 us each, ``minutes`` raised
   * - rise printed figures from a failed operating point at ss_cold
     - bbamp1 and bias had no converging .op at ss_cold
     - the bench checks vref and vbn after the .op and quits on a miss
   * - replica stacks of 20 ladder-width units 2.5 um long set g_ds R_D
       to 0.20, 0.13 and 0.30 at tt, ss_cold and ff_hot, and 5 to 15 um
       units drifted 0.47 to 1.8 times their tt value over the corners
     - the stack sits in moderate inversion (V_gs - V_th about -27 mV),
       where series units do not act as one long device
     - narrow NMOS units (1 um by 1.3 um) and 4 um ladder devices, which
       track within 5 % (g_ds R_D 1.07 to 1.12 for the NMOS, 0.97 to 1.04
       for the PMOS)
   * - 4 um ladder devices with 7.5 fF capacitors gave no more output
     - the chip input rose to 16.3 kOhm and the inductor took more of the
       power
     - 20 fF coupling and hold capacitors, with the match retuned
   * - rise could not fail (F4): its carrier lasted 3 us and its final
       value was the 2.8 to 3.2 us average
     - the bench judged the rise against a level it had not reached
     - 6 us of carrier at each power, and no figure unless the level 1 us
       before the carrier stops is within 1 % of the step
   * - t90 moved 5.0 % at tt and 4.4 % at ff_hot when the step was halved
       (trtol 7 against 1), past the 3 % rule
     - the output approaches its final level slowly, so a 1 % level error
       moves t90 by about 5 %
     - trtol 1 in the rise bench, where halving again (trtol 0.5) moved
       t90 by 2.1 %
   * - the bench's CPU line printed nothing
     - ``rusage totaltime`` is silent in ngspice 45
     - CPU is read from the process

1.3 Signal level
----------------

The first cut gave about 19 mV differential at -40 dBm, against 98 mV for
an ideal detector behind a lossless match. The devices rectified in
moderate inversion, the 7.5 fF coupling passed a third of the rf swing to
the ladder, and the chip input of 12.4 kOhm beside the inductor's 12.3 kOhm
parallel loss gave half the power away. The rise margin paid for three
levers. 4 um devices sit nearer weak inversion (about +0.8 dB alone), 20 fF
coupling and hold capacitors hold the hold nodes closer to RF ground (their
RF swing fell from 0.62 to 0.43 of the source swing), and the lower chip
input of 3.47 kOhm takes 0.71 of the power instead of 0.49 (+1.6 dB). The
detector theory of the dissertation (sections 2.3 to 2.7 and 4.4) predicted
about +2.5 to 3 dB, and the rise bench gave +4.3 dB. Rise stayed under the
2 us stretch, so the trade went to sensitivity. 40 fF hold capacitors gave
about 0.4 dB more but a slower tail and were not taken.

The table gives the detector figures from the rise bench with trtol 1, in
design-time runs of 21 December 2026 (tt through ``signoff sim``, ss_cold
and ff_hot in scratch copies of the same deck and header).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at -40 dBm
     - t90 at -40 dBm
     - Fall to 10 %
     - t90 at -50 dBm
     - Output at -50 dBm
   * - tt
     - 30.97 mV
     - 1.669 us
     - 1.757 us
     - 1.782 us
     - 3.266 mV
   * - ss_cold
     - 33.26 mV
     - 1.677 us
     - 1.813 us
     - 1.840 us
     - 3.562 mV
   * - ff_hot
     - 25.90 mV
     - 1.569 us
     - 1.627 us
     - 1.649 us
     - 2.691 mV

The detector's output common mode is vref (0.372 V at tt, 0.471 V at
ss_cold, 0.289 V at ff_hot), and it moves by under 1 mV under carrier. Its
output impedance at the operating point is 1.55 MOhm a side at 1 kHz and
1.41 MOhm at 100 kHz (scratch .ac at tt, 1.51 and 1.54 MOhm at ss_cold and
ff_hot at 1 kHz).

At ff_hot in a scratch run at -56 dBm, vbn rose about 1 mV/us and vref
about 0.35 mV/us over 10 us of carrier, and the output fell about 1 %/us
after a peak at 4 us. The cause is not found. The mds bench's slope point
is therefore held to 3 % settling instead of 1 %, which moves the estimate
by 0.03 dB.

1.4 Step halving
----------------

In the first cut, halving the step (trtol 1 against 7) moved t90 by 0.17 %.
The redesigned detector approaches its final level more slowly, and the
same halving moved t90 from 1.757 to 1.669 us at tt (5.0 %) and by 4.4 % at
ff_hot. The rise bench therefore runs at trtol 1, and halving once more
(trtol 0.5) moved t90 at tt to 1.705 us (2.1 %, 779 s of CPU), inside the
3 % bound.

1.5 Slow-detector case
----------------------

A scratch copy of the tree with the I_R mirror at w = 0.5 um (I_R divided
by 4, g_ds R_D 0.32) was run through the rise bench at tt with trtol 7. It
printed no t90 ("the -40 dBm step has not settled: no rise figures", settle
2.9 % against the 1 % rule, and the -50 dBm step 3.7 %), and its failed
measure voids the run in signoff. The first cut's bench would have printed
about 3.5 us and passed.

2. Baseband
===========

2.1 Failures met
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - bias mirror outputs 35 % high
     - DIBL of 8 um devices in weak inversion
     - cascoded mirrors from a stacked reference
   * - the vcm divider drew 54 nA
     - the lv PMOS threshold is low
     - twelve long devices in series in each half
   * - the ib_cmp slope was too flat
     - the follower current sets its own V_gs
     - follower width 0.75 of the cascode diode
   * - no .op for the whole chain
     - bbamp2 switch pins in the wrong order
     - pins corrected
   * - bbamp2's summing node had no dc path with the clock stopped
     - switched capacitor only
     - a pseudo-resistor bleed far above the switched-capacitor resistance
   * - a2 sat 43 mV high
     - clock charge through both switches onto the switched capacitor
     - a dummy on the capacitor node driven by a late inverted clock
   * - droop too fast (29 us)
     - Csw 4.2 fF
     - Csw 3 fF (40 us)

   * - stab2 had no operating point at ss_cold
     - the first bleed was about 10 TOhm there, so xn had no real dc path
     - a bleed of one NMOS and one PMOS in series with gates on a replica
       bias from vcm, a few pA at any swing
   * - undershoot of 26.5 % at ss_cold (at least 35 % wanted)
     - the lone NMOS sample switch barely conducted with a2 0.3 V above vcm
       at 1.08 V
     - transmission gates on both sides, driven by a loop-free two-phase
       clock decoder
   * - the first two-phase clock let the switches overlap
     - slow internal edges
     - non-overlap from one tap chain decoded by two NOR gates
   * - the clock logic drew 10 nA
     - a 10 fF delay capacitor and long-channel gates
     - minimum-size logic, 4.6 nA
   * - bbamp1 drew 70 nA
     - at L = 2 um the 2.5 times mirrors ran at about 5.4
     - mirror ratio 1.5 at L = 4 um, 44 nA

   * - a four-device series bleed sent the ss_cold operating point to a
       false state (vcm 0.24 V)
     - the stack's inner nodes had no defined level
     - single long bleed devices
   * - bbamp1's loop crossed at 176 kHz after the gain change
     - bbamp2's 108 fF input capacitor loads bbamp1's output
     - output mirrors at 2 times, 304 kHz at tt, at 63 nA instead of the
       55 nA planned
   * - a gmin of 1e-15 found the ss_cold operating point of the clocked
       benches but stopped their transients with a 1e-20 s timestep
     - the NaN event of section 3.2
     - gmin 1e-15 only in the benches without a clock (rise, stab1, stab2,
       sign and the mds decks that hold bbamp1)
   * - the comparator never fired in the assembled chain (F1)
     - its input pair took its gate charge from a2 at each clk rise, a2
       fell 47 to 62 mV while vcm fell 3 to 5 mV
     - bbamp2 drives inn from ref, a replica of its OTA and feedback loop
       with a 50 fF input capacitor on vcm, and a 40 fF load on out and ref
       divides the kick (section 2.4)
   * - with the replica's input capacitor at 108 fF straight on vcm, a2 -
       ref at the decision was 2.96 mV off at tt, and 4.02 mV at 22 fF
     - the main stage's input capacitor sees a1, which floats for tens of
       ns after a kick and is held by bbamp1 within a microsecond, so the
       two loops recovered at different rates
     - 50 fF, between the two, 0.81 mV at tt in the kick bench
   * - stab2 had no operating point at ss_cold (vcm 0.25 V) once a second
       bias block fed the closed copy
     - two bias blocks on one vcm
     - the closed copy runs from the ib_amp1 line of the one bias block
   * - kick stopped with a 1e-20 s timestep at 50.3 us at tt with a 10 ns
       maximum step
     - a long step across a regeneration (section 3.2)
     - breakpoints every 2 ns for 1.6 us after each clk rise in that bench
   * - a comparator clock started after 200 us of settling gave a false
       rest (+12 to +15 mV)
     - the comparator's kicks are part of the switched capacitor's settled
       state
     - the comparator is clocked from t = 0 in the kick bench
   * - kick at ss_cold fell back to a transient operating point with vcm
       near 0.3 V, and a one-slot drift check passed it
     - bbamp1's bleeds carry less than its input leakage at 0 C
     - gmin 1e-15 there, and the drift checked over five slots
   * - the first cut's bbhp undershoot was inflated by the comparator kick
     - its minimum of a2 - vcm caught the 47 to 62 mV kick; as a2 - ref
       the undershoot was 32.3 % at tt with the 1.95 fF switched capacitor
     - Csw 3.6 fF (43.4 % at tt)
   * - bbhp stopped with a 1e-20 s timestep at decisions even with 2 ns
       windows, and took 296 s at tt with a decision in every slot
     - regenerations outside the 30 ns windows
     - the comparator loads a2 and ref in bbhp with its clock held low
   * - bbhp stopped with a 6e-20 s timestep at 287 us at the crossing of
       ss devices at 1.32 V and 0 C, inside the 2 ns windows of a clock
       edge
     - nanprobe showed the outputs of the clock decoder's minimum
       inverters at -6 to +7 V in Newton (10917 evaluations above 5 V,
       428 above 50 V), because those nodes carried only device
       capacitance and switch in picoseconds
     - a 1 fF wire estimate on every decoder node made the run go through
       (475 evaluations above 5 V, none above 50 V), but it slowed the wake
       bench to beyond its 75-minute limit and was taken out (section 3.2). Open, on the
       list of crossings

2.2 Switched-capacitor undershoot
---------------------------------

The R2 run drives bbamp2 alone, loaded by the comparator with its clock
held low, with an input step sized for a 0.3 V plateau for 20 us after
200 us of clocked settling, and then with a 60 us step sized for a 0.1 V
peak (a run of three marks). It reads a2 - ref. The table gives the
undershoot as a share of the plateau, and a2 - ref at the last decision of
the 60 us run, from the bbhp bench in design-time ``signoff sim`` runs of
21 December 2026. The first cut's figures (42, 39 and 52 %) read a2 - vcm
and caught the comparator kick, so they were too high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot (at least 35 %)
     - Last decision of the 60 us run
     - a2 - ref at rest
     - a2 - vcm at rest
   * - tt
     - 43.4 %
     - 15.3 mV
     - -0.09 mV
     - -2.03 mV
   * - ss_cold
     - 40.3 %
     - 16.7 mV
     - +0.01 mV
     - -0.90 mV
   * - ff_hot
     - 52.0 %
     - 13.3 mV
     - -0.01 mV
     - -13.4 mV

The last decision of a three-mark run is above the 9 mV threshold at every
corner on bbamp2 alone. The figure is about 2 mV low, because the first
pulse's undershoot has not decayed by then. The whole-receiver case is the
longrun bench of section 4.3, which has no figures yet.

2.3 High-pass corners of the bleeds
-----------------------------------

The bleeds of both stages first set high-pass corners of 9 to 11 kHz at
ff_hot in per-stage .ac scratch runs, because the replica devices did not match the bleed devices in W and
L, the PMOS replica's sink ran at 2.6 nA instead of 0.3 nA at 70 C, and the
NMOS replica sat only 2 to 4 mV above vcm there. In the same scratch runs, with replicas of 40 bleed
units and 48 um bleed devices, bbamp1's 45-degree point is 149 Hz at tt,
94 Hz at ss_cold and 494 Hz at ff_hot, and the phase of the chain at 20 kHz
is -11 to -12 degrees at every corner, from the two closed loops.

2.4 Replica output stage
------------------------

bbamp2 holds two copies of its OTA and feedback loop (36 fF feedback
capacitor, switched capacitor, bleed and a 40 fF load), sharing one ib
diode, one two-phase clock decoder and one bleed bias. The main copy's
108 fF input capacitor takes a1, and the replica's 50 fF input capacitor
sits on vcm, so ref rests where a2 rests and takes the same kick from the
comparator. The replica adds 18.6 nA at tt (scratch clocked run, bbamp2 on
its own supply: 52.8 nA against 34.2 nA before). The table gives the kick
bench (bbamp1 through 1.6 MOhm a side, bbamp2, strongarm, trimdac at code
32, clocked) and stab2, in design-time ``signoff sim`` runs of 21 December
2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - a2 - ref at rest
     - Differential kick at the decision
     - Systematic offset (at most 4 mV)
     - Common-mode kick
     - Phase margin, main and replica
     - Upper band edge
   * - tt
     - -0.28 mV
     - -0.53 mV
     - 0.81 mV
     - -27.2 mV
     - 87.7, 84.3 deg
     - 125.8 kHz
   * - ss_cold
     - -0.34 mV
     - -2.34 mV
     - 2.68 mV
     - -14.9 mV
     - 87.8, 84.6 deg
     - 130.5 kHz
   * - ff_hot
     - -0.20 mV
     - +1.23 mV
     - 1.03 mV
     - -41.0 mV
     - 92.1, 88.9 deg
     - 104.0 kHz

3. Comparator and trim
======================

3.1 Failures met
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - step 2.4 mV with a corner ratio of 1.32
     - input pair in moderate inversion, large DAC units
     - long narrow pair (0.22 by 22 um) in strong inversion, small units and
       a fixed MOS capacitor, ratio 1.10
   * - centre offset of +12 mV at ff_hot
     - the pair's gate charge kicks back through the 300 kOhm source
     - 50 nA tail and about 40 fF integrating nodes
   * - latch undefined at the operating point
     - the SR latch has no preferred state
     - the benches start dout low with .ic
   * - single decisions moved by up to 4 mV
     - 20 to 50 ns maximum step
     - 10 ns in the comparator benches (5 ns moved the trip by under 10 uV)
   * - 330 nA mean supply current
     - the latch gate conducted while the winning output crawled through
       mid-rail at the tail current
     - clock-cleared dynamic detectors ahead of the latch, 56 nA
   * - erratic trim steps, 0.56 to 1.43 mV
     - a pull-down on xp and xn acted before regeneration ended
     - removed
   * - decisions depended on history
     - the pair's common source floated in precharge
     - precharged to vdd
   * - 4.3 uA at ff_hot
     - leakage charged the losing detector half high
     - a 10 nA sink on each detector
   * - the offset bench was voided by signoff
     - a second transient restarts the co-simulated logic
     - the search and the input staircase run in one transient

   * - vcm kicked by 32 mV at each evaluation, and a2 rested 140 to 290 mV
       above vcm in the bbamp2 bench with the comparator as load
     - after the decision the tail kept draining xp, xn and cs to 0 V, the
       pair went into deep triode, and the precharge then swung it back
       from 0 V to vdd
     - the tail switch is gated by NOR(clkn, set, reset), so the tail stops
       once the latch has decided, and cs is no longer precharged (vcm kick
       6.3 mV at tt)
   * - with the tail stopped early, op parks near 0.8 V and reset near
       0.57 V, and the SR latch flips slowly
     - the NOR stops the tail while the latch is still regenerating
     - open. The tail stop has to act after regeneration (hysteresis or a
       latch on the enable)
   * - the offset bench printed a threshold step of 12 codes
     - the staircase's last value stayed on the input during the second
       search
     - the input returns to zero before the second search
   * - the trim bench reported failed evaluations with trapezoidal
       integration
     - dout settled a few uV below 0 V
     - the check tests for a level under -0.5 V
   * - the winning output parked at 0.72 to 0.74 V at the end of
       evaluation at tt and 0.51 V at ss_cold (F7), while set and reset
       reached 1.198 V
     - the tail stops once the latch has decided, and the winner then
       floats
     - open. A tail left on for the whole evaluation pulled the winner to
       14 mV at tt but 112 mV at ff_hot. A latched stop with pull-downs
       and a 10 nA keeper pulled it within 0.5 mV at every corner for
       31 nW more, but with bbamp2 as the source a2 - vcm fell 117 to
       142 mV a microsecond after the clk rise and the run stopped: with
       the loser at vdd, XMnp joins the winner to xp, so a winner at vss
       drains xp, cs and the input pair into deep triode, the first-cut
       kick again. Isolating the core from xp and xn is listed in the
       rows below. The trim bench prints winner_mv and loser_mv.
   * - with NMOS switches between the cross-coupled NMOS sources (sp, sn)
       and xp, xn, opened by NOR(set, reset), sp and sn came back from
       precharge only to about 1.05 V at tt, 12 mV apart after one
       decision (scratch single-evaluation transient)
     - an NMOS switch stops passing charge a threshold below vdd
     - a precharge device on sp and on sn
   * - with the switches and a 0.15 by 2 um pull-down on each output,
       gated by its own detector, the trim bench at ff_hot read no fire at
       code 0 up to a2 - ref = 54 mV and then stopped with a 2.5e-21 s
       step (commit e29fce2). At tt it met every trim row, with the winner
       within 15 uV of vss and the loser within 3 uV of vdd, and the kick
       bench gave 2.32, 3.60 and 0.20 mV at tt, ss_cold and ff_hot.
     - the long pull-down leaks about 3 nA at ff_hot with its gate at
       vss, which took op and on down together before the input had been
       integrated, so the latch decided from its own asymmetry
     - a minimum-length device on top of each pull-down (0.25 nA)
   * - a foot that pulled sp and sn to vss once the switches were open
       gave trim steps of 1.92 mV at ss_cold and 1.46 mV at ff_hot
       (commit 7fdb726, runs stopped after codes 1 and 2)
     - the footed latch regenerates in tens of picoseconds, and across the
       bench's 2 ns step the solution landed in the wrong state. A scratch
       evaluation at ss_cold decided for reset with 50 ps steps and for
       set with 2 ns.
     - rejected in favour of weak pull-downs on the outputs
   * - with the pull-downs made of a minimum-length switched device over a
       0.15 by 2 um device, the trim bench stopped with a 2.5e-21 s step
       at a decision, at ss_cold and at ff_hot, whether the lower device
       was switched (commit 1de40db, at code 0) or always on (commit
       f848140, at code 1)
     - probably the winner's fall in a few nanoseconds, which switches set
       and reset fast against the 2 ns step. nanprobe, on a scratch
       evaluation that repeated the ss_cold stop, showed the SR latch and
       the tail enable above 5 V first.
     - the lower device lengthened to 8 um, so the winner falls in about
       15 ns at ss_cold
   * - with the 8 um pull-downs (commit cf9427a), the trim bench stopped
       with a 2.5e-21 s step at a decision, at ff_hot in the 16th
       evaluation and at ss_cold in the repeat of code 0. The ss_cold trip
       lines up to code 63 give steps of 0.77 to 0.78 mV and a range of
       24.6 mV, against 26.3 mV before, because sp and sn add to the
       capacitance of xp and xn. The kick bench gave 0.86 mV at ff_hot.
     - not found. In a rejected iterate 97 ns before the stop, nanprobe
       showed xp at -8.2 V and cs at 6.5 V around the isolation switch, and
       the first non-finite values came from the SR latch.
     - open, so the switches and pull-downs are not in the design
   * - a trim bench that bisected the trip point in one clocked transient
       did not converge in 10 decisions a code at 59 of 64 codes, and
       cost about 90 CPU-minutes a corner
     - a2 - ref moves by millivolts while the pair integrates, and the
       kick's recovery differs after a fire and after a miss
     - each evaluation starts from the operating point with the clock
       parked low, a source step 4 us ahead of the clk rise, and the trip
       point read as a2 - ref just ahead of the rise
   * - referred to a2 - ref ahead of the rise, the step came out 1.13 mV
       at tt, 0.98 mV at ss_cold and 1.07 mV at ff_hot, against 0.84 to
       0.89 mV with an ideal source
     - when the input pair's channel forms it shares charge with the
       capacitance of a2 and ref, so the comparator sees a fifth less of
       the differential than bbamp2 delivers
     - the DAC's fixed load raised from 2 um to 3 um wide on each side
   * - evaluations stopped with a 6e-21 s timestep with a 5 ns maximum
       step (841 ns after the clk rise, a regeneration) and with a 2 ns
       maximum step (at the clk rise, where nanprobe showed a minimum
       inverter's input at -6.2 V)
     - a step that is long against the edge of a minimum inverter chain,
       or against a regeneration
     - a 2 ns maximum step and breakpoints every 2 ns for 30 ns after the
       clk rise

3.2 Numerical failures
----------------------

Clocked transients stopped now and then with a 1e-20 s timestep (the first
cut's trim run at tt at code 30, offset samples 8 at tt and 4 at ff_hot, and
the wake run at tt at 79.5 us). The cause is numerical, not a NaN inside the
model. The kit's PSP103 has no voltage limiting, so nothing bounds a
device's voltage change between Newton iterations. A step that is long
against a fast event (the clock buffer crossing its trip point, a latch
regenerating, a precharge) lets Newton run nodes to tens of volts, and
ngspice then retries the shorter step from the failed iterate instead of the
last accepted point. The voltages grow to 1e15 V and a NaN follows. The
first NaN came from the vcm divider, and the node named in the message (iref)
is only the first node of the matrix. The earlier reading of a chaotic NaN
inside the model on iref was wrong.

Every clocked bench now bounds its step across each clock edge. The short
comparator transients take a 2 ns maximum step across the decision. The
long benches include benches/clockbreak.spice, a bench-only source that
puts an ngspice breakpoint every 2 ns for 30 ns after each clk rise and
fall, which costs far fewer points than a global 2 ns bound (about four
times the points). Through the regeneration, from 30 ns to 1300 ns after
each rise, it holds the step near 3 ns without breakpoints: two 10 MHz
sines in quadrature, each across an ideal 1 nF capacitor and gated on over
that span, whose truncation-error control bounds the step (section 4.7).
Up to commit 901ef34 that span carried a breakpoint every 5 ns. Offset
samples stopped now and then with either (section 3.5).

Two gaps in that comb stopped offset samples. ngspice drops the first
breakpoint of each repeat of a PWL source, and the source repeated from the
clk rise, so from the second slot on the step leaving the rise was 10 ns
long (tt sample 5 stopped at 9.49 us, with the comparator's en1 at 40.9 V
in nanprobe). Repeating the source from 4 us, where a throwaway point
takes the loss, restores it. The minimum inverter chains of the bbamp2 and comparator
clocks switch in tens of picoseconds, 8.4 to 11.7 ns after the rise starts
and 12.8 to 15.3 ns after the fall starts at tt, ss_cold and ff_hot (offset
runs through the second slot), and a 0.12 ns step into
such an edge sent bbamp2's ps to 16 V (tt sample 5 stopped at 22.0 us).
Breakpoints every 0.5 ns from 7 to 13 ns after the rise and from 11 to
17 ns after the fall cover those edges. Both changes were made to the
shared source and taken back: with them, wake at tt on the blocks of
a0e390c stopped with a 2.5e-20 s timestep at 375.22 us, 0.73 us after a clk
rise, inside the 5 ns comb (commit b3de935). benches/clockbreak.spice and
the benches that include it are therefore those of commit a0e390c, whose
CI run they passed, and the offset bench with the changes of section 3.5
stays in the history as an attempt. With a 1 ns comb nanprobe still
counted 4 evaluations above 5 V over the first 60 us of that sample, and
with 0.5 ns none.

Wire estimates of 0.5 to 1 fF on the decoder nodes of bbamp2 and on the
comparator's logic nodes (clkn, en1, en2, sp1, rp1) were tried as well and
taken out again. In the clean-clone CI run of commit c88ef78 the wake runs
then ran past their 75-minute limit at every corner, against 39 to 42
minutes in the CI run of 1bd9d78, probably because the truncation-error
control then resolves every decoder edge, and trim at ss_cold stopped at code 3 with a
2.5e-21 s timestep, where nanprobe showed the SR latch's minimum devices
(dout and doutb) first. The blocks carry the wire estimates of commit
a0e390c again. With them, on commit ee54776, trim met every row at every corner
with the figures of its earlier runs (step 0.964, 0.843 and 0.926 mV, range
30.1, 26.3 and 29.0 mV at tt, ss_cold and ff_hot), and offset samples 3 at
tt, 11 and 12 at ss_cold and 7 at tt left 1.35, 0.48, 0.81 and 1.15 mV, and none stopped.

3.3 Mismatch of the trim DAC
----------------------------

The DAC units are written with ``m=2^k``, and the kit draws the width and
length mismatch once per instance, not per unit. All 32 units of the top bit
then share one draw, about 0.9 LSB sigma against 0.16 LSB for 32
independent units. The units are kept that way, because one instance per
unit adds about 115 devices to every clocked run (the wake bench would pass
its 40 CPU-minutes). The offset samples therefore overstate the DAC's part of
the mismatch, so the offset figure is pessimistic there.

3.4 Trim bench
--------------

The trim bench drives the comparator as the receiver does: bbamp2's out on
inp and its replica ref on inn, bbamp2's input capacitor fed from a source
through 1 MOhm, and trimdac as the load. Each evaluation starts from the
operating point with the clock parked low, steps the source 4 us ahead of
the clk rise, and reads the decision 1.2 us after it. The trip point is
a2 - ref just ahead of the rise, bisected to 8 uV at the source (about
24 uV at the comparator). The DAC is binary weighted, so every step between
adjacent codes is one of six carries (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to
16 and 31 to 32). Each is measured at its lowest code, which assumes that
the higher bits do not change a carry's step. Code 63 gives the range, and
code 0 is measured again at the end. An earlier version predicted every
step from the six bit weights alone, but at ss_cold the weights missed the
measured codes 31 and 63 by 137 and 185 uV (a fifth of a step), so the
carries are measured directly.

3.5 Offset bench
----------------

The bench in the tree is that of commit a0e390c, with 10 settling slots,
because the later versions below were not run through a whole CI run. The
rest of this section describes the later bench and its runs.

The offset bench runs bbamp2 with its replica, strongarm, trimdac and the
start-up logic through d_cosim for one mismatch sample: 30 settling slots,
the search, six decisions that bisect the source voltage to read the trip
point at the null code in terms of a2 - ref, and a second search with the
threshold code 10 on the pins, which must end at its own null plus 10. The
logic waits 64 slots in silicon and one in the bench's image. After 10
slots a2 - ref still drifted 2 to 6 mV over the search at ss_cold, and
after 30 it drifts by less than 1 mV (table of runs below).

The later bench bounded its step with a version of
benches/clockbreak.spice that restored the lost point and added the chain
comb (section 3.2), and it was taken back with that version. The runs in the table below carried the same breakpoints in a
bench-only source of their own, because the shared source then lacked the
restored point after the rise and the comb across the clock chains. The
20 ns comb that the search slots had was dropped, because its points lie on
the 5 ns points of clockbreak.spice.

A sample takes about 1.5 times the Newton iterations of the 10-slot bench
(233,353 against 153,463 at ss_cold sample 1, hand runs of 21 December
2026, and 233,332 to 241,926 over the runs listed below), which scales the
106 CPU-seconds of the 10-slot bench on a quiet machine to 160 to 170. The
table gives the bench's failures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the first rebuilt bench cost about 300 CPU-seconds a sample
     - a breakpoint every 2 ns from 0.2 to 1.6 us after every clk rise, in
       a hand-typed list
     - the shared breakpoints of benches/clockbreak.spice (5 ns through
       the regeneration), about 106 CPU-seconds on a quiet machine and up
       to 200 under load
   * - lighter step bounds stopped samples with a 1e-20 s timestep (a
       100 ns maximum step at a second-search decision, a 20 ns comb at
       settling decisions in five samples)
     - late regenerations near the trip point outside the fine windows
     - the 5 ns comb through every regeneration
   * - lighter bounds at the clock edges moved a null by one code
     - the step control changes the answer, not only the cost
     - rejected
   * - the ss_cold readout bracket stayed 1.4 to 1.9 mV wide, with 10 or
       30 settling slots
     - each decision leaves an outcome-dependent offset on a2, and
       steps sized from a model of a2 overshot and alternated
     - the source voltage is bisected, 0.38 to 0.80 mV at ss_cold
   * - ss_cold samples 1 and 2 left 1.95 and 1.92 mV
     - a2 - ref still drifts 2 to 6 mV over the search after 10 slots
       (time constant about 38 us)
     - 30 settling slots (table of runs below)
   * - a stopped transient still printed code, bracket and residual
     - the figures were read from the part that had run
     - the bench quits when the transient stops early
   * - 13 of the 60 samples of the CI run of commit 1bd9d78 stopped with
       a timestep near 1e-19 s, the first at tt sample 5 at 9.49 us, the
       start of the second clk rise
     - ngspice drops the first breakpoint after each repeat of a PWL
       source, and the source of clockbreak.spice repeats from the rise
       start, so from the second slot on the step leaving it was 10 ns
       long. nanprobe showed en1, the inner node of the comparator's
       tail-enable NOR, at 40.9 V and bbamp2's switch phase ps at -5.2 V
       in that step. Only tt sample 5 was traced, and the other 12 were
       not rerun on that bench
     - a bench-only source restored the breakpoint 2 ns after each rise,
       and a version of clockbreak.spice that repeated from 4 us was
       tried and taken back (section 3.2)
   * - with that breakpoint back, tt sample 5 stopped at 22.0044 us,
       14.4 ns after a clk fall
     - a 0.12 ns step into the edge of bbamp2's clock chain, with ps at
       15.9 V and pdb at -8.7 V in nanprobe. The chain's inner nodes carry
       only device capacitance, and their edges take a few tens of ps
     - 0.5 ns breakpoints across the chain edges, in the bench's own
       source and then in the version of clockbreak.spice that was taken
       back. Over the first
       60 us of tt sample 5 there were no evaluations above 5 V with
       0.2 or 0.5 ns spacing and 4 with 1 ns, against 1,882 up to the
       stop with the rise breakpoint alone
   * - ss_cold sample 8 ended at the start with no figure (the search did
       not finish)
     - the operating point failed. At ss_cold gmin and source stepping
       failed in every sample run here, and ngspice fell back to a
       transient operating point, which failed for sample 8. An op
       without the .ic on dout ended with vcm at 0.25 V in sample 1 and
       0.26 V in sample 8 (0.60 V at tt sample 1). Whether the transient
       operating points of the samples that ran start in that state was
       not checked
     - gmin 1e-15, as in the bbhp and kick benches, because the bleeds
       run at a few pA. Dynamic gmin stepping then completes and sample 8
       starts with vcm at 0.540 V and a2 - ref at 4.6 mV (operating point
       alone, commit c23b20d)
   * - ss_cold samples 11 and 12 quit in the trip readout (no decision,
       and a decision after the next step)
     - near the trip point the comparator at ss_cold still regenerated
       when the source stepped, 1.6 us after the clk rise
     - a decision still open at the step holds the drive until just ahead
       of the clock fall, where the logic samples dout, and one still open
       there is taken as the trip point with a zero bracket. The bench
       prints a line for each such decision

The table lists every run of the bench of commit 9fe0c14 (17cff4f changed
only its comments), made on 21 December 2026 from the deck that ``signoff
sim`` generates, with the seed set by hand to the sample number as ``signoff
sim`` sets it. Two ran at a time on a machine
shared with other simulations (load average about 5 on 8 cores), so the CPU
seconds are well above a quiet machine's. Every sample with an operating point
ran to the end of its transient, and its null was at least 8 codes from either
end with sat low. Samples not listed were not run on this bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Null code
     - Residual (mV)
     - Threshold added
     - Drift over the search (mV)
     - CPU (s)
   * - tt
     - 1
     - 33
     - 1.07
     - 10
     - 0.00
     - 469
   * - tt
     - 2
     - 41
     - 0.73
     - 10
     - 0.27
     - 328
   * - tt
     - 3
     - 31
     - 1.35
     - 10
     - 0.15
     - 294
   * - tt
     - 4
     - 33
     - 1.06
     - 10
     - 0.02
     - 431
   * - tt
     - 5
     - 23
     - 0.62
     - 10
     - 0.36
     - 399
   * - ss_cold
     - 1
     - 34
     - 0.72
     - 10
     - 0.19
     - 411
   * - ss_cold
     - 2
     - 42
     - 0.93
     - 10
     - 0.66
     - 394
   * - ss_cold
     - 3
     - 30
     - 0.54
     - 10
     - 0.10
     - 440
   * - ss_cold
     - 4
     - 34
     - 0.65
     - 10
     - 0.21
     - 493
   * - ss_cold
     - 5
     - 21
     - 0.84
     - 10
     - 0.18
     - 337
   * - ss_cold
     - 6
     - 37
     - 0.39
     - 10
     - 0.18
     - 315
   * - ss_cold
     - 7
     - 39
     - 0.73
     - 10
     - 0.27
     - 340
   * - ss_cold
     - 8
     - no operating point (no figures)
     -
     -
     -
     - 6
   * - ss_cold
     - 9
     - 21
     - 1.13
     - 10
     - 0.03
     - 307
   * - ff_hot
     - 1
     - 32
     - 0.40
     - 10
     - 0.06
     - 417
   * - ff_hot
     - 2
     - 40
     - 1.06
     - 10
     - 0.30
     - 481
   * - ff_hot
     - 3
     - 34
     - 1.08
     - 10
     - 0.41
     - 364
   * - ff_hot
     - 4
     - 31
     - 0.90
     - 10
     - 0.08
     - 343

The samples in the next table ran later, on the bench with clockbreak.spice
alone and gmin 1e-15 (commit c23b20d), on that bench with the open-decision
hold, or on that bench with the readout comb as well (commit
096dab1), two or three at a time from the generated deck with the seed set by
hand. None printed an open decision. On commit c23b20d, ss_cold samples 11
and 12 quit in the readout, and with the hold alone sample 11 stopped with a
timestep too small 1.55 us after a readout rise, which led to the readout
comb. Samples 1, 2, 4 and 5 at tt, 1 to 7 and 9 at ss_cold and 1 to 4 at
ff_hot ran only on commit 9fe0c14 (table above), and samples 9 to 20 at tt,
14 to 20 at ss_cold and 8 to 20 at ff_hot were not run at design time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Null code
     - Residual (mV)
     - Threshold added
     - Bench
   * - tt
     - 3
     - 31
     - 1.46
     - 10
     - c23b20d
   * - tt
     - 6
     - 39
     - 0.43
     - 10
     - c23b20d
   * - tt
     - 7
     - 39
     - 1.13
     - 10
     - c23b20d
   * - tt
     - 8
     - 28
     - 0.44
     - 10
     - 096dab1
   * - ss_cold
     - 8
     - 27
     - 0.30
     - 10
     - c23b20d
   * - ss_cold
     - 10
     - 26
     - 0.91
     - 10
     - c23b20d
   * - ss_cold
     - 11
     - 26
     - 0.49
     - 10
     - 096dab1
   * - ss_cold
     - 12
     - 22
     - 0.83
     - 10
     - c23b20d with the open-decision hold
   * - ss_cold
     - 13
     - 36
     - 0.64
     - 10
     - c23b20d
   * - ff_hot
     - 5
     - 21
     - 0.97
     - 10
     - c23b20d
   * - ff_hot
     - 6
     - 46
     - 0.54
     - 10
     - c23b20d
   * - ff_hot
     - 7
     - 44
     - 1.09
     - 10
     - 096dab1

The clean-clone CI run of commit c88ef78, which carried the wire estimates
of section 3.2 and was stopped after 76 minutes, finished 18 samples (tt 1
to 6, 8 to 17 and 20, and ss_cold 1). Every one met the limit, with nulls
of 23 to 41 and residuals of 0.37 to 1.46 mV (tt sample 3), at 480 to 960
CPU-seconds a sample on the loaded machine. tt sample 7 stopped with a
1.25e-19 s timestep at 270.16 us, 0.67 us after a clk rise of the second
search, inside the 5 ns comb. tt samples 18 and 19 were suspended for
several minutes while the run went on, passed the bench's 20-minute limit,
and say nothing about the bench.

Three attempts at the row are recorded above: 10 settling slots (the CI run
of commit 1bd9d78, 13 of 60 samples stopped and ss_cold left up to
2.12 mV), 30 slots with the 0.5 ns comb (commit 9fe0c14, sample 8 at
ss_cold without an operating point and samples 11 and 12 quitting in the
readout on commit c23b20d), and gmin 1e-15 with the open-decision hold and
the readout comb (commit 096dab1, tt sample 7 stopping in the second
search). The row stays on the open list with its best figure. A decision
that regenerates for more than a microsecond near the trip point is what
stops the runs, in the readout and the searches alike, so a step bound that
follows the tail enable instead of a fixed comb is the next thing to try.

A fourth attempt replaced the 5 ns comb, in the generated decks of the CI
run of commit a6b2a85, by a step bound without breakpoints: two 10 MHz
sines in quadrature, each across an ideal 1 nF capacitor and gated on from
30 ns to 1300 ns after every clk rise, so that the truncation-error control
of those capacitors holds the step near 2 to 4.5 ns while the circuit keeps
second-order integration. The 2 ns breakpoints across the clock edges
stayed. Run by hand on 21 December 2026 (scratch decks, not in the tree),
every sample that had stopped with a 1.25e-19 s timestep in that CI run ran
through: tt 5 and 9 (nulls 22 and 23, 0.67 and 1.43 mV), ss_cold 5 and 13
(19 and 40, 1.12 and 1.78 mV) and ff_hot 11 and 13 (32 and 30, 0.68 and
1.09 mV). Samples 1 at each corner gave the nulls of the CI run and
residuals within 5 uV of it (1.239, 1.943 and 0.532 mV), and ss_cold
sample 11 quit again with its decision after the next step. A sample cost
240 to 295 CPU-seconds with eight runs on the machine, about what the comb
cost. After commit 901ef34 that step bound is the shared one of
benches/clockbreak.spice (section 3.2), and ``signoff sim`` runs of the tree
on 21 December 2026 ran samples 1 and 2 at ss_cold (1.946 and 1.923 mV,
nulls 36 and 52 with second-search shifts of -2 and -11 codes) and at
ff_hot (0.537 and 0.669 mV) through. It does not mend ss_cold, where a2 -
ref still drifts (2.1 to 6.1 mV over the search in those two samples), so
the row stays open.

The clean-clone CI run of commit af3c0d1, the first with that step bound in
the tree, gave figures for 46 of the 60 samples: at most 1.43 mV at tt (18
of 20), 2.13 mV at ss_cold (11 of 20, 3 over 1.5 mV) and 1.20 mV at ff_hot
(17 of 20), with nulls of 19 to 52. Eight samples stopped with a
1.25e-19 s timestep, more than the six of the run of a6b2a85, and not the
same ones: tt 5 and 9, ss_cold 5, 12 and 13 and ff_hot 11 exactly at the
start of a clk rise (69.49 to 139.49 us), and ff_hot 7 and 20 about
0.48 us after one. tt 5 and 9, ss_cold 5 and 13 and ff_hot 11 had run
through by hand with a version of the source that repeated from 0 and so
put a breakpoint 0.51 us after each rise. The stops at the rise start fit
the gap of section 3.2, where ngspice drops the first breakpoint of each
repeat of a PWL source and both sources repeat from the rise start; that
was not traced with nanprobe in these samples. ss_cold sample 8 found no
initial point, samples 11, 14 and 19 decided after the next step of the
readout, and samples 16 and 18 left a bracket wider than 1 mV.

The eight stopped samples were then run by hand from the decks of that CI
run, with both sources of benches/clockbreak.spice repeating from 4 us
instead of the rise start, so that a throwaway point at 4 us takes the
dropped breakpoint and the one at the rise start stays (scratch decks of
21 December 2026, eight runs side by side, not in the tree). All eight ran
through: tt 5 and 9 (nulls 22 and 23, 0.676 and 1.433 mV), ss_cold 5 and
13 (19 and 40, 1.123 and 1.777 mV), ff_hot 7, 11 and 20 (44, 32 and 41,
0.891, 0.681 and 0.402 mV), and ss_cold 12 ran to the end but left a
bracket wider than 1 mV. The figures of tt 5 and 9, ss_cold 5 and 13 and
ff_hot 11 agree with those of the earlier hand runs above to the 0.01 mV
given there. The same repeat
from 4 us, together with 0.5 ns breakpoints across the clock chains, once
stopped wake at tt inside the 5 ns comb (section 3.2), so the change needs
the wake, ramp and power runs and a whole CI run before it goes into the
shared source.

Five tt samples of an earlier version gave a null sigma of about 5.7 codes
(5 mV), against the 3 mV budget, with the DAC's m= units making that figure
pessimistic.

4. Whole receiver
=================

4.1 Integration
---------------

spice/wakerx.spice wires the blocks as the plan's ports give them, with
detector outn on bbamp1's inp so that the carrier raises a2. The benches
``wake``, ``power`` and ``ramp`` drive it with the bench reference, the
1 kOhm clock and the start-up logic through d_cosim.

4.2 Failures met
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the -40 dBm mark gave only about 27 mV at a2
     - the detector gives 19 mV, not 90 mV, and G1 G2 was 1.4
     - bbamp1 gain 2 (Cf 30 fF, tail 12.5 nA to keep its loop above
       250 kHz) and bbamp2 gain 3 (Cin 108 fF), G1 G2 about 5.2 at 20 kHz
   * - a2 rested 190 mV above vcm with the comparator as load
     - the comparator's input pair took its gate charge from a2 at the clk
       rise, the instant bbamp2's switched capacitor stopped sampling, and
       the high-pass loop settled on the kicked level
     - the pair's common source is no longer precharged to vdd and the tail
       stops once the latch has decided, so the pair moves only its
       inversion charge (a2 then rests within 1 mV of vcm)
   * - a series resistor at bbamp2's output, tried against that kick, left
       the comparator's inp far weaker than inn
     - the kick then landed on inp alone
     - removed
   * - the operating point of the chain failed at ss_cold
     - bbamp1's diode pseudo-resistors reached 10 TOhm
     - replica-biased bleeds as in bbamp2
   * - transients stopped with a 1e-20 s timestep on iref and the vcm
       divider at clock edges
     - Newton's voltage tolerance of 1 uV on nodes that carry a few nA
     - vntol 10 uV in every bench (reltol 1e-4 of the node voltage, about
       60 uV, still governs), 35 fF MOS capacitors on the mirror gate lines
       and a vcm divider of three 40 um devices a side instead of twelve
       10 um ones
   * - the whole-receiver operating point failed with the logic attached
     - the comparator's SR latch sat at mid-rail and toggled the bridge
       during the Newton iterations
     - the benches start dout low with .ic
   * - the first judged-window scripts printed no figure
     - ``>`` in a control ``let`` is an output redirection in ngspice
     - ``gt`` and ``lt`` in every control expression
   * - with the settling wait cut from 64 to 48 slots (240 us), the least
       that the plan's cost section allows, the supply-ramp search at
       ss_cold ended at code 63 with sat (``signoff sim`` of ``ramp`` on
       21 December 2026, commit 901ef34 with the wait, the bench times and
       the step bound of section 3.2 changed; nulls 31 at tt and 35 at
       ff_hot against 32 and 34 in CI)
     - the wait: with 64 slots and the same step bound the ramp runs gave
       the nulls of CI (32, 33 and 34) and no quiet slot fired. Not traced
       further (a2 was not plotted); the plan's 48 slots count only
       bbamp2's own high-pass from an operating point, and this start is
       from 0 V at the slowest corner
     - the wait stays at 64 slots, and wake and ramp keep their 80 us

4.3 Whole-receiver runs
-----------------------

The first cut's wake run stopped at tt at 79.5 us with a 1e-20 s timestep,
and its supply-ramp run ended its search at null 0 with sat at every corner
(F1). With the replica output stage on inn, a scratch wake run at tt on the
working tree of 21 December 2026 at 01:48 (first-cut detector, 100-device
replica stacks, the first version of the replica) ended its search at null
31 without sat and fired in all three judged mark slots and in no quiet
slot, with margins of 57.6 mV (mark) and 22.5 mV (first quiet slot). It
took 51 CPU-minutes.

The table gives the ``signoff sim`` wake runs of commit 754ef6f (20-device
replica stacks, the redesigned detector, breakpoints for 30 ns after each
clk edge only). The trip point is the rest of a2 - ref during the search
plus ten steps of the nominal 0.86 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Null code
     - a2 - ref at rest
     - Mark at the last mark decision
     - Margin, mark
     - Margin, first quiet slot
     - Fired, mark and quiet
     - CPU
   * - tt
     - 31
     - -0.35 mV
     - 93.9 mV
     - 85.3 mV
     - 46.0 mV
     - 3 and 0
     - 32 min
   * - ss_cold
     - 32
     - +0.29 mV
     - 109.0 mV
     - 100.4 mV
     - 50.4 mV
     - 3 and 0
     - 32 min
   * - ff_hot
     - stopped
     -
     -
     -
     -
     -
     -

At ff_hot that run stopped with a 2.5e-20 s timestep at 229.9 us, 456 ns
after a clk rise in the settling wait. With the code at 32 and no input,
every decision of the wait lies near the trip point, so its regeneration
comes late and slowly, outside the 30 ns windows. benches/clockbreak.py now
writes a breakpoint every 5 ns from 30 ns to 1.3 us after each rise as well.
With it, the ff_hot run on the working tree of 03:32 (the circuits of
commit a258c61) went through: null 31 without sat, a2 - ref at rest
-0.31 mV, 53.3 mV at the last mark decision, margins of 44.7 mV (mark) and
39.6 mV (first quiet slot), three mark slots fired and no quiet slot, in
about 36 CPU-minutes. On commit a258c61 (the raised DAC load and the
wider step windows) the tt and ss_cold runs gave null 31 and 32, a2 - ref
at rest -0.52 and +0.06 mV, margins of 85.5 and 99.9 mV (mark) and 46.3
and 50.1 mV (first quiet slot), three mark slots fired and no quiet slot,
in 36 and 34 CPU-minutes.

The margin rows ask for 9 mV, ten trim steps, at the last mark decision and
at the first quiet decision. The total noise at the comparator is 2.15 to
2.95 mV rms over the corners (mds bench, chain and comparator), so 9 mV is
about three standard deviations, the same distance that a steady quiet slot
keeps from the trip point at the datasheet threshold. A slot next to the
mark is then no likelier to err than any other.

The power bench gave 235.2 nW at tt on commit 754ef6f (20 to 120 us, 20
clock periods, rst_n released and the logic in its settling wait), with the
replica output stage. The first cut gave 220 nW.

The longrun bench of the design-time configuration (``make longrun``) runs
the receiver as wake does, but its judged window holds four quiet slots, a
60 us run of carrier at -40 dBm and four quiet slots after it. The run is
three marks long, the longest run that the receiver decodes, and a2 has
decayed furthest under bbamp2's 4 kHz high-pass at its last decision. The
first decision of the run comes 4.5 us after the leading edge and is not
judged, as in wake, so the other eleven must fire and none of the eight
quiet decisions may. The margins are taken against the same trip point as in
wake, at the last decision of the run (59.5 us into the carrier) and at the
first quiet decision after it. No row judges them. A run that stops early,
whose search is not done or ends saturated, or whose window does not hold
exactly 20 decisions prints no figure and fails.

A scratch copy of the bench with a 10 us run instead of 60 us, at tt on
commit 889684d, ended its search at null 31 without sat and fired in its
one judged run decision and in none of its eight quiet ones. It gave
134.2 mV above rest 9.5 us into the carrier, margins of 125.6 mV (last
decision of the run) and 15.7 mV (first quiet decision), and took 45
CPU-minutes with all eight cores of the machine busy.

The 60 us runs at tt, ss_cold and ff_hot (``signoff sim`` on commit
889684d, one thread each) were stopped before they finished, so the case
has no figures yet and stays on the open list. After 121 to 123
CPU-minutes they had reached 437.4 us (tt), 438.7 us (ss_cold) and
441.0 us (ff_hot) of 477 us, 42 to 46 us into the carrier. Under carrier
they took 1.9 to 2.8 CPU-minutes a microsecond, depending on the load of
the machine, so a whole run costs about 165 to 190 CPU-minutes a corner.
Holding the code at the null found by the search would drop the
co-simulated logic and let the carrier run at the default trtol, about
0.6 times the points, but that version was not built.

4.4 Integration and step control of the RF benches
--------------------------------------------------

Gear integration damps the match and must not be used under carrier.
Trapezoidal integration with no maximum step lets the truncation-error
control follow the carrier, about 22 points a period at reltol 1e-4 and 20 ns
steps without it. A 2 us window of carrier on the whole receiver at tt gave
the detector outputs below 3 us into the run, with the CPU time of each
setting (``wkcost`` scratch runs, not in the tree):

.. list-table::
   :header-rows: 1

   * - Setting
     - outp - outn after 2 us of carrier
     - CPU
   * - trap, reltol 1e-4
     - 18.6 mV
     - 423 s
   * - trap, reltol 1e-4, 115 ps maximum step
     - 18.7 mV
     - 477 s
   * - trap, reltol 3e-4
     - 16.5 mV
     - 265 s
   * - trap, reltol 1e-3
     - 10.2 mV
     - 153 s
   * - gear, reltol 1e-3
     - 2.6 mV
     - 128 s

The wake bench runs at reltol 3e-4 (11 % low 2 us into the carrier, which
errs against the mark), the rise and mds benches at 1e-4.


4.5 Sensitivity bench
---------------------

The mds command bench runs the detector at -50 and -56 dBm (10 and 5 us of
carrier), the chain's .ac gain and .noise with the clock parked, and the
comparator's .noise at its balanced clock-high point over 1/(2 t_int), with
t_int from a short comparator transient. Its failures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - detector output too low in the first draft
     - gear integration damps the match
     - trapezoidal integration with no maximum step
   * - averages carried carrier ripple
     - windows were not whole carrier periods
     - the mean over exactly 40 periods, with a printed settling figure
   * - gain printed twice and refused
     - ``meas`` prints its own name as a figure
     - the measure has another name than the figure
   * - the comparator integral ended up to 11 % short
     - a decade sweep ends at the last grid point below the stop frequency
     - the grid is placed so that its last point is 1/(2 t_int)
   * - a failed deck was reported under the name of the deck stopped
       because of it
     - the runner kept the last reason
     - the first reason is kept
   * - a good operating point counted as failed
     - a "singular matrix" warning during gmin stepping, before source
       stepping converged
     - a failed operating point is judged by the fall-back to a transient
       one and by the bias range checks instead
   * - no operating point at ss_cold
     - bbamp1's bleeds carry less current than its input leakage at 0 C
     - gmin 1e-15 in the decks that hold bbamp1

4.6 Crossings
-------------

The locked corners pair slow devices with a low, cold supply and fast
devices with a high, hot one, and each with the passives of the same side.
The crossings of ``verify/wakerx-verify.toml`` break those pairings: slow
devices at 1.32 V and fast devices at 1.08 V, each at 0 C and 70 C, and
slow devices with fast passives (res and cap bcs, 1.08 V, 0 C) or fast
devices with slow passives (wcs, 1.32 V, 70 C). ``make crossings`` runs each
block's shortest bench there, outside CI: sign (bias), stab1 (bbamp1),
stab2 and bbhp (bbamp2), kick (strongarm), trim (trimdac and strongarm),
mds (detector) and rise (detbias and detector). The table gives the figures
of the design-time runs of 21 December 2026. sign, stab1, stab2 and bbhp ran
on commit 6f567bf, whose blocks are those of the design, except bbhp at
ss_hv_cold, which ran on commit 25ab30a with the decoder's wire estimates.
mds and rise ran on commit 25ab30a, whose estimates do not touch them. kick
and trim ran later, on commit a67ffe7 (blocks of a0e390c), in ``signoff
sim`` runs of the same configuration on 21 December 2026.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hv_cold
     - ss_hv_hot
     - ff_lv_cold
     - ff_lv_hot
     - ss_rc_bcs
     - ff_rc_wcs
   * - sign.phase_deg (-45 to 45)
     - -14.8
     - -18.7
     - -13.6
     - -17.6
     - -13.1
     - -19.8
   * - stab1.pm_deg (at least 60)
     - 95.3
     - 95.4
     - 97.2
     - 102.6
     - 94.0
     - 103.7
   * - stab2.pm_deg (at least 60)
     - 87.7
     - 88.0
     - 88.0
     - 92.9
     - 87.5
     - 91.7
   * - stab2.pm_ref_deg (at least 60)
     - 84.5
     - 84.8
     - 84.4
     - 89.9
     - 84.1
     - 88.9
   * - stab2.band_edge_khz (100 to 150)
     - 131.6
     - 107.4
     - 135.4
     - 98.3 (missed)
     - 151.3 (missed)
     - 92.2 (missed)
   * - bbhp.undershoot_pct (at least 35)
     - 40.4
     - 42.8
     - 46.0
     - 52.4
     - 41.8
     - 49.4
   * - bbhp.last_decision_mv (at least 9)
     - 16.2
     - 16.5
     - 13.8
     - 13.3
     - 15.1
     - 15.0
   * - mds.mds_dbm (at most -50)
     - -53.78
     - -52.74
     - -53.39
     - -51.63
     - -53.22
     - -51.70
   * - rise.t90_us (at most 5, stretch 2)
     - 1.669
     - 1.859
     - 1.545
     - 1.581
     - 1.483
     - 1.764
   * - rise.fall_us (at most 3)
     - 1.806
     - 1.924
     - 1.645
     - 1.638
     - 1.613
     - 1.826
   * - rise.gds_ratio (0.8 to 1.25)
     - 1.090
     - 1.023
     - 1.099
     - 1.105
     - 1.084
     - 1.117
   * - rise.gds_ratio_p (0.8 to 1.25)
     - 1.047
     - 0.969
     - 0.981
     - 0.965
     - 1.042
     - 0.974
   * - kick.sys_offset_mv (at most 4)
     - 3.57
     - 2.24
     - 0.55
     - 0.63
     - no figure
     - 0.44
   * - trim.step_mv (at most 1.0)
     - 0.912
     - stopped
     - 0.973
     - 0.986
     - 1.024 (missed)
     - 0.772
   * - trim.range_mv (at least 24)
     - 28.5
     - stopped
     - 30.3
     - 30.9
     - 31.8
     - 23.997 (missed)
   * - trim.dnl_pct (at most 5)
     - 0.52
     - stopped
     - 1.00
     - -0.11
     - 1.03
     - 0.79

Three things were found. bbhp stopped at ss_hv_cold with a 6e-20 s
timestep, because the clock decoder's minimum inverters switched in
picoseconds (section 2.1). Wire estimates on the decoder made it run through
(the figure above is from that version), but they were taken out again
because of their cost, so the stop is open. The first rise run at
ss_hv_cold ran past the bench's 20-minute limit on the loaded machine, and
a rerun with twice the limit (``patience`` in the design-time
configuration) met every row. The band edge of bbamp2 left its window at
three crossings, 92.2 kHz at fast devices with slow capacitors and 70 C and
151.3 kHz at slow devices with fast capacitors and 0 C. The edge is gm over
the load capacitance, the OTA runs in weak inversion on a current fixed
against the reference, so gm falls as 1/T, and the MIM capacitance moves
the other part (ss_rc_bcs against ss_cold, which differ only in the
passives, gives 151.3 against 130.5 kHz). The locked corners pair the two
effects so that they partly cancel. A bias current that rises with
temperature would hold the edge, but it was not tried, so the three
crossings stay on the open list. mds keeps 1.6 dB of margin at its worst
crossing (ff_lv_hot).

The comparator and the DAC added four more. kick at ss_rc_bcs printed no
figure: a2 - ref moved from 2.77 to 3.62 mV over the five rest slots, more
than the bench's 0.5 mV settling bound, so bbamp2 had not settled at slow
devices with fast passives and 0 C, as it barely settles at ss_cold in
the offset bench (section 3.5). trim at ss_hv_hot stopped with a
2.5e-21 s timestep at 3.9993 us, 9.3 ns after a clk rise began, in one of
its bisection transients. A rerun of the generated deck under nanprobe
stopped at code 15, at the same point of the slot, and showed first a minimum NMOS
(0.15 um by 0.13 um, source and bulk on vss) with its gate at -6.7 V, as
the clock chains' minimum inverters switch (section 3.2), with 7503
evaluations above 5 V in all, so it is the decoder stop of bbhp at
ss_hv_cold again. The trim step at ss_rc_bcs (1.024 mV) and the range at ff_rc_wcs
(23.997 mV) miss their limits at the two crossings that differ from a
locked corner only in the passives (0.843 mV and 26.3 mV at ss_cold, 0.926
mV and 29.0 mV at ff_hot); the input-referred step is a ratio of the DAC's
MOS capacitance to the capacitance of the nodes it shares charge with,
some of them MIM capacitors of bbamp2, but the cause was not analysed
further. None of the four was mended, and all are on the open list. Every
other figure holds.

4.7 Where the wake run spends its time
--------------------------------------

The wake bench and three variants of it ran at tt on 21 December 2026
(commit a67ffe7 with a scratch change to the bench, not in the tree), each pausing
at 390.5 us, 4.5 us before the mark, with ``stop when`` and going on with
``resume``, so that ``rusage`` splits the run. ngspice reads ``xtrtol``
again at ``resume``, but not ``reltol``: a scratch deck with a d_cosim
bridge took the same points after ``option reltol`` was changed at the
pause. The machine was shared (about 30 % steal) with five other runs, so
the seconds below are high against the iterations.

.. list-table::
   :header-rows: 1

   * - Variant
     - 0 to 390.5 us (search, quiet)
     - 390.5 to 437 us (mark, quiet tail)
   * - trtol 1 throughout, reltol 3e-4 (the bench)
     - 119,136 points, 279,560 iterations, 1557 s
     - past the 75-minute limit
   * - trtol 7 from the pause (``xtrtol``)
     - as above, 1568 s
     - 135,378 points, 522,592 iterations, 2588 s
   * - trtol 7 up to the pause, 1 after it
     - 114,180 points, 251,597 iterations, 1095 s
     - stopped by hand
   * - reltol 1e-4, trtol 7 from the pause
     - 126,558 points, 320,078 iterations, 1826 s
     - past the 75-minute limit

Two things follow. The quiet part is set by the breakpoints, not by the
truncation control: trtol 7 there saves 4 % of the points. After each
breakpoint ngspice drops to first order and cuts the next step to a tenth
of the gap to the next one, so each 5 ns gap of the comb costs about four
points, about 1130 a slot and 88,000 of the 119,000. A step bound that does
not use breakpoints was expected to cut that part about three times, and
the runs below measured less. Under carrier, trtol 7 at reltol 3e-4 ran through (null 31, 3 mark
slots fired, none of 8 quiet) but left 76.6 mV of mark margin against
85.5 mV with trtol 1 (commit a258c61), about 9 % less at the last mark
decision, more than the 3 % that the bench may lose, so the bench keeps
trtol 1 throughout. A possible cause, not checked: trapezoidal integration
moves a resonance down by about (omega h)^2 / 12, 1.7 % at the 14 points a
period of that run, and the match steps 50 Ohm up to 3.47 kOhm (a loaded Q
near 8), so the detector's input would lose a few per cent of amplitude
and its square-law output about twice as much. The wake bench is therefore
unchanged, and its time-out went from 75 to 180 minutes (section 5).

The step bound without breakpoints was then tried on the whole run. The
5 ns comb from 30 ns to 1300 ns after each rise was replaced by two 10 MHz
sines in quadrature, each across an ideal 1 nF capacitor and gated on over
that span, whose truncation-error control holds the step between about 2.3
and 4.5 ns (a scratch deck of the source alone gave 3.26 ns on average,
against about 4.6 points for each 5 ns gap of the comb). The 2 ns
breakpoints across the clock edges stayed. ``signoff sim`` runs of
21 December 2026 (commit a67ffe7 with the scratch change, not in the tree)
ran through at every corner with the nulls of the CI run and margins
within 0.7 mV of it. The table gives them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Null
     - Mark margin
     - Quiet margin
     - Wall time
   * - tt
     - 31
     - 85.4 mV (85.5 in CI)
     - 46.3 mV (46.3)
     - 61.9 min
   * - ss_cold
     - 32
     - 100.6 mV (99.9)
     - 50.3 mV (50.1)
     - 61.0 min
   * - ff_hot
     - 31
     - 44.9 mV (44.7)
     - 39.7 mV (39.6)
     - 58.3 min

The runs shared the machine with four to seven others, so their times say
little. Two more runs at tt, side by side with nothing else, stopped at
390.5 us and counted the search and quiet part. With the comb it took
119,135 points, 279,558 iterations and 914 s, and with the step bound
67,175 points, 204,641 iterations and 679 s. The step bound takes 44 % fewer
points but more iterations a point (3.0 against 2.3), so it saves about a
quarter of that part, about 4 minutes of a 34 to 36 minute run. The
carrier is the rest of the run, so the step bound alone does not bring
wake and CI inside their budgets on the slower machine.
The same source in place of the comb ran the offset samples that had
stopped through (section 3.5), and it became the shared step bound after
commit 901ef34 (section 3.2).

With that step bound in place, trtol 3 under the carrier was tried: the
wake bench paused at 390.5 us, set ``xtrtol`` to 3 and resumed
(``signoff sim`` of 21 December 2026, commit 901ef34 with the step bound of
section 3.2 and the pause in the bench, six runs on the machine). The runs
went through and kept the nulls (31, 32 and 31), 3 mark slots fired and no
quiet slot, and each took about 40 minutes against about 60 with trtol 1.
But a2 at the last mark decision moved far more than the 3 % that the bench
may lose, and not the same way at every corner, so the bench keeps trtol 1
throughout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mark at a2, trtol 1 (runs of section 4.7 above)
     - Mark at a2, trtol 3 under the carrier
     - Mark margin, trtol 3
     - Quiet margin, trtol 3
   * - tt
     - 94.0 mV
     - 91.2 mV (-3.0 %)
     - 82.6 mV
     - 46.0 mV
   * - ss_cold
     - 109.2 mV
     - 85.0 mV (-22 %)
     - 76.4 mV
     - 47.3 mV
   * - ff_hot
     - 53.5 mV
     - 57.1 mV (+6.8 %)
     - 48.5 mV
     - 39.1 mV

The trtol 1 marks are the printed margins plus the 8.6 mV of the threshold
code. A longer run of the same carrier with a tighter reltol, to show
which of the two is nearer the truth, was not made.

The offset bench was then measured the same way, on 21 December 2026, with
tt sample 1 of the deck that ``signoff sim`` generates (commit 901ef34 and
scratch changes to the deck, one or two runs on the machine). The bench
integrates with gear, and there the step bound saves nothing.

.. list-table::
   :header-rows: 1

   * - Step bound from 30 to 1300 ns after each rise
     - Accepted points
     - Rejected points
     - Iterations
     - CPU
     - Residual
   * - 5 ns breakpoints (the bench up to 901ef34)
     - 58,648
     - 3,555
     - 155,137
     - 279 s
     - 1.245 mV
   * - the gated 10 MHz sines
     - 53,773
     - 17,882
     - 175,000
     - 280 s
     - 1.238 mV
   * - the sines gated by the comparator's tail enable in place of a
       fixed span, without the 20 ns comb of the search slots
     - 64,310
     - 18,242
     - 230,807
     - 386 s
     - 1.236 mV
   * - the gated sines with trapezoidal integration
     - stopped at 159.49 us, at a clk rise
     -
     -
     -
     -

With the comb, 76 % of the accepted points lie from 30 to 1300 ns after a
rise and 20 % in the 2 ns windows at the clock edges, about 1,480 a slot
in every slot, settling slots included. The sines trade points for
rejections under gear: the source alone, without the circuit, has a quarter
of its points rejected with either method, and 40 % more points under gear
than under trapezoidal integration. The tail enable does not serve as a
gate, because it stays part-way high through the rest of the clock-high
phase and falls with the clock, so its edges cost more points than the
span saves. The offset bench therefore keeps its cost and gains only the samples that
no longer stop. That cost depends on the machine as much as on the bench:
1.8 ms an iteration on that day, against 0.69 ms for a sample of the same
10-slot bench on a quiet machine on an earlier day (ss_cold sample 1,
153,463 iterations in 106 s).

5. Bench cost
=============

The table gives the wall time of each bench run in the clean-clone run of
``bash .ci/run`` on commit af3c0d1 on 21 December 2026, which ended SIGNOFF
OPEN after 94.3 minutes on 8 cores (5646 s in the spec check). The benches
ran side by side on all 8 cores with nothing else on the machine, so a
run's CPU time is at most its wall time, and the runs held 672
run-minutes in all (the mds bench runs two decks at once, so it held two
cores for its time). The clean-clone run of commit a6b2a85, with the same
circuits and the 5 ns comb in place of the step bound of section 3.2, took
90.4 minutes and about 640 run-minutes, with one to three scratch runs
beside it. The earlier clean-clone run of commit 1bd9d78, again with the
same circuits, took 50.0 minutes and 358 run-minutes, with wake at 39.4 to
42.0 minutes, rise at 13.1 to 13.6 and offset at 2.0 to 2.1 a sample, so
the machine ran these three benches 1.5 to 2.2 times slower on 21 December
(wake 1.5 to 1.7, rise 1.6 to 1.7, offset 1.9 to 2.2 on the mean sample).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - wake
     - 68.3 min
     - 65.3 min
     - 64.5 min
   * - rise
     - 21.7 min
     - 22.1 min
     - 22.0 min
   * - ramp
     - 19.4 min
     - 19.2 min
     - 20.4 min
   * - trim
     - 17.2 min
     - 17.8 min
     - 16.9 min
   * - mds
     - 7.8 min
     - 8.5 min
     - 7.1 min
   * - offset, 20 samples
     - 88.8 min (5.5 at most)
     - 78.0 min (5.4 at most)
     - 84.9 min (5.4 at most)
   * - power
     - 6.4 min
     -
     -
   * - kick
     - 3.8 min
     - 3.7 min
     - 3.5 min
   * - bbhp
     - 1.1 min
     - 1.6 min
     - 1.4 min
   * - stab1, stab2, sign
     - under 10 s
     - under 10 s
     - under 10 s

The offset bench held 252 of the 672 run-minutes and wake 198. signoff
queues the runs in the order of the rows, the locked rows first, so the
three ramp runs, whose row is the project's own, started only 73 minutes
into the run, as the last offset samples ran, and after the last of those
ended at 77 minutes the run went on for 17 minutes on three to five
cores. The wall times come from the run folders' log
files (first and last write).

The run misses both budgets of the plan's cost section on that day. The
whole run took 94.3 minutes against 75, and wake ran 65 to 68 minutes a
corner in the loaded run against at most 60 CPU-minutes (34 to 36
CPU-minutes when run alone, design-time runs of commit a258c61). Section
4.7 shows where the wake run spends its points and the cuts tried: the
step bound without breakpoints (kept; it saved 1 to 3 minutes a wake run
in CI against the run of a6b2a85), a settling wait of 48 slots (the
ss_cold supply-ramp search then ended saturated, section 4.2) and trtol 3
under the carrier (a2 at the last mark decision moved by up to 22 %). The
cuts left are in the offset bench, which takes more than a third of the
run, and in the tail: the supply-ramp case could run inside the wake
bench, whose runs start first, starting it from a supply ramp instead of
an operating point, which would save the three ramp runs (59 run-minutes)
and most of that tail.

Two scratch runs of the wake deck of that CI run were made at each corner
after it (21 December 2026, six runs side by side, about 70 minutes each,
not in the tree). With both step-bound sources repeating from 4 us, as in
section 3.5, wake ran through with the CI nulls (31, 32 and 31) and
margins of 85.4, 100.6 and 44.9 mV (mark) and 46.2, 50.3 and 39.7 mV
(quiet), within 0.2 mV of the CI run. Started from a supply ramp (vdd from
0 V in 10 us with uic, the clock, rst_n and threshold pins as in the ramp
bench, trapezoidal integration, the judged window 5 us later), wake ran
through with the ramp bench's nulls (32, 33 and 34), fired in all 3 mark
slots and in none of the 8 quiet ones, with margins of 84.8, 103.5 and
52.7 mV (mark) and 46.4, 53.0 and 41.7 mV (quiet). A wake bench that
starts from the supply ramp and judges 8 quiet slots ahead of the mark
would therefore cover the ramp row as well; it was not built.

The CI run of commit 1bd9d78 ended SIGNOFF FAIL on one item: the planted stab1 fault
left stab1 at ss_cold without an operating point instead of failing it,
because the bench shorted bbamp2's new replica output to its own vref
source and its operating point fell into the false state with vcm near
0.25 V. Commit a0e390c moves the replica output to its own node and gives
the operating point a starting guess, and the fault then fails stab1 at
51.8, 52.7 and 50.4 degrees.

A second clean-clone run of ``bash .ci/run``, on commit c88ef78, was
stopped after 76 minutes with its verdict still open. With the wire
estimates of section 3.2 in bbamp2 and the comparator, the wake runs ran
past their 75-minute limit at every corner, trim at ss_cold stopped at code
3, and the offset bench of 30 settling slots took 480 to 960 CPU-seconds a
sample on the loaded machine, about 9 hours of CPU for its 60 samples if it
had run to the end. The whole run would have needed far more than 75 minutes
on 8 cores. The estimates, the shared breakpoints and the 30-slot offset
bench were taken back, so the tree runs the benches of commit a0e390c. An
offset bench that settles at ss_cold needs a cheaper settling wait (fewer
slots once a start-up reset of bbamp2's feedback capacitor allows it) to fit
a CI run of 75 minutes.

The project's CI run of commit a67ffe7, whose circuits and benches are
those of a0e390c, took 6620 s against 2975 s for a0e390c and ended
SIGNOFF FAIL on a row outside the open list. The part of its output on
record gives only the verdict, the faults check and the open list, not the
row. With the same circuits and benches, a run 2.2 times slower would
have taken rise (limit 20 minutes, 13.6 in the run of 1bd9d78), mds (12,
6.1) and wake (75, 42.0) past their time-outs, so time-outs are the likely
cause, though the record does not show it. On 21 December 2026 the
project's machine showed about 30 % steal, and wake at tt ran past 75
minutes with five other runs beside it (section 4.7). The time-outs are
now about three times the wall times of the run of 1bd9d78 or more: wake 180
minutes, rise, trim and ramp 60, power and mds 30, kick and offset 20,
and the short benches 10. A time-out is the guard against a run that
hangs, and none of the limits of the rows moved. In the run of a6b2a85
rise took 22.6 minutes, past its old limit of 20.
