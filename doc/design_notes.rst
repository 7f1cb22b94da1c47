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
0.5 um long, with 20 fF cap_cmim coupling and hold capacitors. The PMOS n-wells
sit on vref. detbias runs one current I_R of 7.5 nA from vdd through the NMOS
replica (its top gives vbn), vref, the PMOS replica (its bottom gives vbp) and
a wide leaky NMOS foot to vss, so both replicas carry the same current and vref
needs no driver. Each replica is a stack of 20 devices (NMOS 1 um by 1.3 um,
PMOS 2 um by 2 um, n-wells on vref). vbn, vbp and vref carry 1 pF of cap_cmim
each. The off-chip L-match is tuned once at tt to the chip input of 3.47 kOhm
in parallel with 359 fF (series 1.059 pF, shunt 77.4 nH at Q = 40). The
start-up path of detbias is given in section 2.5.

1.2 Failures
------------

Each note gives a failure met on the detector, its cause and the fix.

* With 1 um ladder devices and the n-wells on vdd, vbp lies below vss, because
  50 kOhm at zero V_ds needs 0.47 to 0.59 V of V_sg. The n-wells sit on vref
  and the PMOS replica sets vref.
* At I_R = 5 nA, R_D is 65 kOhm (NMOS) and 78 kOhm (PMOS), because in moderate
  inversion g_ds falls short of k I_R / V_t. I_R is 7.5 nA, mirrored 4:3 from
  the 10 nA ib input. A narrow foot lifted vbp to 124 mV at ss_cold, and the
  foot is 40 um by 1 um.
* Stacks of 2.5 um ladder-width units set g_ds R_D to 0.13 to 0.30 over the
  corners, because series units in moderate inversion do not act as one long
  device. Narrow NMOS units and 4 um ladder devices track within 5 % (g_ds R_D
  0.97 to 1.12), and 20-device stacks replace 100-device ones, which were 200
  of the 264 devices simulated.
* 4 um devices with 7.5 fF capacitors give no more output, because the chip
  input rises to 16.3 kOhm. The capacitors are 20 fF and the match is retuned.
* A rise bench with 3 us of carrier that judges the 2.8 to 3.2 us average
  cannot fail (wakerx design review findings, F4). The bench runs 6 us of
  carrier and prints no figure unless the level 1 us before the carrier stops
  lies within 1 % of the step, nor after a failed operating point.
* Halving the step (trtol 1 against 7) moves t90 by 5.0 % at tt and 4.4 % at
  ff_hot, past the 3 % rule, because the output nears its final level slowly.
  The rise bench runs at trtol 1, where halving again moves t90 at tt from
  1.669 to 1.705 us (2.1 %, design-time rise run of 21 December 2026).
* At ff_hot and -56 dBm, vbn rises about 1 mV/us over 10 us of carrier and the
  output falls about 1 %/us after a peak at 4 us (scratch run). The cause is
  open. The mds bench's slope point is held to 3 % settling (0.03 dB).

1.3 Signal level
----------------

The first cut gave about 19 mV at -40 dBm, against 98 mV for an ideal detector
behind a lossless match. 4 um devices sit nearer weak inversion (about
+0.8 dB), 20 fF capacitors hold the hold nodes nearer RF ground, and the chip
input of 3.47 kOhm takes 0.71 of the power instead of 0.49 (+1.6 dB). The
detector theory of the dissertation (sections 2.3 to 2.7 and 4.4) predicts
+2.5 to 3 dB, and the rise bench gave +4.3 dB, paid for with rise margin. The
output common mode is vref (0.372, 0.471 and 0.289 V at tt, ss_cold and
ff_hot), and the output impedance is 1.55 MOhm a side at 1 kHz (scratch .ac at
tt). The table gives the rise bench at trtol 1 in design-time runs of
21 December 2026 (tt through ``signoff sim``, the others in scratch copies of
the same deck).

=========  ============  ========  ============  ========  ============
Corner     Out, -40 dBm  t90       Fall to 10 %  t90       Out, -50 dBm
                         -40 dBm                 -50 dBm
=========  ============  ========  ============  ========  ============
tt         30.97 mV      1.669 us  1.757 us      1.782 us  3.266 mV
ss_cold    33.26 mV      1.677 us  1.813 us      1.840 us  3.562 mV
ff_hot     25.90 mV      1.569 us  1.627 us      1.649 us  2.691 mV
=========  ============  ========  ============  ========  ============

1.4 Slow-detector case
----------------------

A scratch copy of the tree with I_R divided by 4 (g_ds R_D 0.32), run through
the rise bench at tt, prints no t90 (the step settles to 2.9 % against the 1 %
rule) and voids the run in signoff. The first cut's bench would have passed it.

2. Baseband
===========

2.1 Failures
------------

Each note gives a failure met on bias, bbamp1 and bbamp2, its cause and the
fix.

* The bias mirror outputs run 35 % high from the DIBL of 8 um devices in weak
  inversion. The mirrors are cascoded from a stacked reference.
* The vcm divider draws 54 nA, because the lv PMOS threshold is low. It is
  three 40 um devices a side (section 4.2).
* The ib_cmp slope is too flat, because the follower sets its own V_gs. The
  follower is 0.75 of the cascode diode's width.
* bbamp1 draws 70 nA with its 2.5 times mirrors at L = 2 um, and its loop
  crosses at 176 kHz under bbamp2's 108 fF input. The mirrors are 4 um long
  and the output mirrors run at 2 times (304 kHz at tt, 63 nA).
* A single bleed of about 10 TOhm leaves stab2 without an operating point at
  ss_cold, and a four-device series bleed sends it to a false state (vcm
  0.24 V). Both stages bleed through one long NMOS and one long PMOS in series
  with gates on a replica bias from vcm, a few pA at any swing.
* Clock charge through both switches sets a2 43 mV high. A dummy on the
  capacitor node is driven by a late inverted clock.
* A lone NMOS sample switch barely conducts with a2 0.3 V above vcm at 1.08 V
  (undershoot 26.5 % at ss_cold). Transmission gates sit on both sides, with a
  two-phase clock decoded by two NOR gates from one tap chain, in minimum-size
  logic (4.6 nA).
* Csw trades droop against undershoot (29 us droop at 4.2 fF, 32.3 %
  undershoot at tt with 1.95 fF). Csw is 3.6 fF.
* The comparator never fires in the assembled chain (wakerx design review
  findings, F1), because its pair takes its gate charge from a2 at each clk
  rise (a2 falls 47 to 62 mV, vcm 3 to 5 mV). bbamp2 drives inn from ref, a
  replica of its OTA and feedback loop (section 2.4).
* Two bias blocks on one vcm leave stab2 without an operating point at
  ss_cold, so its closed copy runs from the ib_amp1 line of the one block.
* A comparator clock started after 200 us of settling gives the kick bench a
  false rest (+12 to +15 mV), because the kicks belong to the switched
  capacitor's settled state. The comparator is clocked from t = 0.
* At ss_cold bbamp1's bleeds carry less than its input leakage, and the kick
  bench fell back to a transient operating point that a one-slot drift check
  passed. The block benches use gmin 1e-15 and check drift over five slots. In
  the clocked whole-receiver benches gmin 1e-15 stops the transient.
* bbhp with the comparator clocked stops at decisions. There the comparator
  loads a2 and ref with its clock held low.
* The planted stab1 fault left stab1 without an operating point at ss_cold
  (clean-clone CI run of 1bd9d78), because the bench shorted the replica
  output to its own vref source. The replica output has its own node, and the
  fault fails stab1 at 51.8, 52.7 and 50.4 degrees (commit a0e390c).
* At ss devices, 1.32 V and 0 C, bbhp stops with a 6e-20 s timestep, because
  the decoder's minimum inverters switch in picoseconds. A 1 fF wire estimate
  on each decoder node runs it through but takes wake past its time-out, so it
  is not in the design. Open (section 4.6).

2.2 Switched-capacitor undershoot
---------------------------------

The bbhp bench drives bbamp2 alone, loaded by the comparator with its clock
held low, with a 20 us step sized for a 0.3 V plateau, then a 60 us step sized
for a 0.1 V peak (three marks). The table gives the undershoot and a2 - ref at
the last decision of the 60 us run, in design-time ``signoff sim`` runs of
21 December 2026. That figure is about 2 mV low, because the first pulse's
undershoot has not decayed. Row hp_longrun takes it less the 10-code trip
shift that the bench measures at the same corner with the comparator and
trimdac (wakerx design review findings, G4): 9.71, 8.48 and 9.41 mV at tt,
ss_cold and ff_hot, so the margins are 5.60, 8.30 and 3.73 mV (design-time
``signoff sim`` runs of commit e1f2862). The whole-receiver case is the
longrun bench (section 4.3).

=========  ==========  =============  ==============  ==============
Corner     Undershoot  Last decision  a2 - ref, rest  a2 - vcm, rest
=========  ==========  =============  ==============  ==============
tt         43.4 %      15.3 mV        -0.09 mV        -2.03 mV
ss_cold    40.3 %      16.7 mV        +0.01 mV        -0.90 mV
ff_hot     52.0 %      13.3 mV        -0.01 mV        -13.4 mV
=========  ==========  =============  ==============  ==============

2.3 High-pass corners of the bleeds
-----------------------------------

Bleed replicas that did not match the bleeds in W and L set high-pass corners
of 9 to 11 kHz at ff_hot. With replicas of 40 bleed units and 48 um bleed
devices, bbamp1's 45-degree point is 94 to 494 Hz over the corners, and the
chain's phase at 20 kHz is -11 to -12 degrees (per-stage .ac scratch runs).

2.4 Replica output stage
------------------------

bbamp2 holds two copies of its OTA and feedback loop (36 fF Cf, switched
capacitor, bleed and a 40 fF load), sharing one ib diode, one clock decoder and
one bleed bias. The main copy's 108 fF input capacitor takes a1, and the
replica's sits on vcm, so ref rests where a2 rests and takes the same kick. a1
floats for tens of ns after a kick and is held by bbamp1 within a microsecond,
so the replica's input capacitor lies between the two. With 108 fF a2 - ref at
the decision is 2.96 mV off at tt, with 22 fF 4.02 mV, and with 50 fF 0.81 mV.
The replica adds 18.6 nA at tt. The table gives the kick bench (bbamp1 through
1.6 MOhm a side, bbamp2, strongarm, trimdac at code 32, clocked) and stab2, in
design-time ``signoff sim`` runs of 21 December 2026.

=========  ========  ========  ==========  ========  ==========  =========
Corner     a2 - ref  Kick at   Systematic  CM kick   Phase       Band edge
           at rest   decision  offset                margin,
                                                     main, ref
=========  ========  ========  ==========  ========  ==========  =========
tt         -0.28 mV  -0.53 mV  0.81 mV     -27.2 mV  87.7, 84.3  125.8 kHz
ss_cold    -0.34 mV  -2.34 mV  2.68 mV     -14.9 mV  87.8, 84.6  130.5 kHz
ff_hot     -0.20 mV  +1.23 mV  1.03 mV     -41.0 mV  92.1, 88.9  104.0 kHz
=========  ========  ========  ==========  ========  ==========  =========

2.5 Start-up
------------

trim_search drives a baseband reset output, arst. It is asserted through reset
and the first 4 slots of the settling wait (20 slots in the tree), and like
every output of the logic it moves on the clk fall. While arst is asserted,
bbamp2 closes a transmission gate across Cf of its main and its replica loop.
The release must fall in clock-low. A release on the clk fall freezes a1's
edge disturbance on Cf (-2.8 mV at the first decision), and a release in
clock-high freezes the comparator kick (+12.3 mV), both in scratch decks
outside the tree. A current-starved delay in bbamp2 therefore releases the
gate 0.8 to 2.0 us after the fall. A copy of bbamp2's ib line charges a 16 fF
cap_cmim with 10 nA from 0 V once arst falls, and inverters switch as it
crosses about vdd / 2.

detbias carries two switched mirror copies of its input, which charge vbn and
vref with a few tens of nA while arst is asserted. Each is limited by its
mirror, so a line stops at the level that its stack sets for that current and
relaxes to the I_R level after the release. I_R (7.5 nA) alone fills the bias
lines and the ladder in about 310 us at ss_cold, and the ladder's PMOS turn on
only once vref - vbp reaches about 0.34 V, at about 262 us. In a scratch trace
of the supply-ramp start at ss_cold, a2 - ref then jumped from -11.5 to
+144 mV and decayed with bbamp2's high-pass into the search of a 48-slot wait
(section 4.2).

The wake bench starts from a supply ramp and prints the release instant
against the clk fall (row reset_release) and the change of a2 - ref over the
last slot of the wait (row settle_drift). The wait must end once a2 - ref
moves less than 0.1 mV a slot and the null equals that of a start from the
operating point within one code, plus 4 slots of margin. The tree does not
meet that criterion, so SETTLE_SLOTS stays at 20 and row settle_drift is on
the open list. The table gives the design-time ``signoff sim`` runs of wake
on commit a80fb63 (the circuits and timing of the tree) and scratch decks
made from them that start from the operating point with the same logic.

=========  =======  ==================  ==============  =========  ================
Corner     Release  Drift, last slot    Null from ramp  Null, op   Largest a2 - ref
=========  =======  ==================  ==============  =========  ================
tt         0.89 us  0.20 mV             32              41         +3.5 mV
ss_cold    0.92 us  2.2 mV              48              44         +107 mV
ff_hot     0.82 us  0.36 mV             36              40         +3.6 mV
=========  =======  ==================  ==============  =========  ================

The failures met on the start-up, each with its cause and its status:

* At ss_cold the ladder turns on after the release, so a2 - ref jumps to
  +107 mV at 49.5 us and is still 16.5 mV high at the first search decision.
  The charge path fills the lines in about 40 us at ss_cold, and the release
  comes at 43 us. A reset held for 8 slots with a 40-slot wait was tried
  (commit 3904b45); its ff_hot run stopped with a 2.5e-20 s timestep at
  250.009 us, inside the search, so it was not kept.
* At tt and ff_hot the charge currents lift vref to about 0.51 V against its
  0.37 and 0.29 V, because the mirrors keep charging once the lines are at
  level. The lines then relax for about 100 us, and bbamp1 turns about 1.5 %
  of that common-mode step into a1 (a1 moved 3 mV and a2 - ref 2.7 mV while
  vref fell 0.2 V at tt, scratch deck). A stop set by the level of vref was tried in scratch decks
  of detbias and the detector alone. A PMOS sense from vref to a diode
  loaded vref with 15 nA and held it 70 mV low while arst was asserted, and
  an NMOS sense of two gate-source drops tripped at half of vref at ff_hot
  and above it at ss_cold. Neither is built.
* Started from the operating point with arst asserted, the charge path lifts
  settled lines in the same way. With the charge path held off and an 8-slot
  reset, the null from the operating point is 41 at tt and ff_hot, but at
  ss_cold a2 - ref swings between +9 and -20 mV with a period of about 200 us
  after the release and the null is 25 (scratch decks). The cause is not
  known.
* The release comes 0.82 us after the fall at ff_hot, inside the 0.8 to
  2.0 us window by 25 ns. A 20 fF delay capacitor was tried only with the
  8-slot reset, whose runs did not finish, so the tree keeps 16 fF.

3. Comparator and trim
======================

3.1 Failures
------------

Each note gives a failure met on strongarm and trimdac, its cause and the fix
or its status.

* The trim step is 2.4 mV with a corner ratio of 1.32, because the pair sits in
  moderate inversion. The pair is long and narrow (0.22 by 22 um) in strong
  inversion, with small units and a fixed MOS capacitor (ratio 1.10).
* The centre offset is +12 mV at ff_hot, because the pair's gate charge kicks
  back through the 300 kOhm source. The tail is 50 nA and the integrating
  nodes about 40 fF.
* The SR latch has no preferred state at the operating point, so benches that
  start from one start dout low with .ic.
* The latch gate conducts while the winner crawls through mid-rail (330 nA).
  Clock-cleared dynamic detectors ahead of the latch bring it to 56 nA, and a
  10 nA sink on each keeps the loser half from leaking high at ff_hot.
* A pull-down on xp and xn acting before regeneration ends gives erratic steps
  (0.56 to 1.43 mV). It is removed.
* Precharged to vdd, cs lets the tail drain xp, xn and cs to 0 V after the
  decision, and the precharge then kicks vcm by 32 mV. The tail switch is
  gated by NOR(clkn, set, reset), so the tail stops once the latch has
  decided, and cs is not precharged (vcm kick 6.3 mV at tt).
* The winner parks at 0.72 to 0.74 V at tt and 0.51 V at ss_cold at the end of
  evaluation (wakerx design review findings, F7), because the NOR stops the
  tail while the latch still regenerates. trim prints winner_mv and loser_mv.
  Three designs that finish the winner to vss fail, so the tail stop stays and
  the finding is open.

  1. Tail left on. The winner reaches 14 mV at tt but 112 mV at ff_hot.
  2. Latched stop with pull-downs and a 10 nA keeper. The winner comes within
     0.5 mV for 31 nW more, but with the loser at vdd XMnp joins the winner to
     xp, a2 - vcm falls 117 to 142 mV and the run stops.
  3. Switches between the cross-coupled sources (sp, sn) and xp, xn, with
     weak pull-downs on the outputs. With the lower pull-down device switched,
     always on or 8 um long, trim stops with a 2.5e-21 s timestep at decisions
     at ss_cold and ff_hot (commits e29fce2, 1de40db, f848140 and cf9427a),
     with the SR latch first in nanprobe. The cause is open.
* Referred to a2 - ref, the step is 1.13, 0.98 and 1.07 mV at tt, ss_cold and
  ff_hot, against 0.84 to 0.89 mV from an ideal source, because the forming
  channel shares charge with a2 and ref. The DAC's fixed load is 3 um wide.
* A 20 to 50 ns maximum step moves single decisions by up to 4 mV. The
  comparator benches take a 2 ns maximum step and breakpoints every 2 ns for
  30 ns after the rise.

3.2 Numerical failures
----------------------

Clocked transients stop now and then with a timestep of 1e-21 to 1e-19 s. The
kit's PSP103 has no voltage limiting, so a step that is long against a fast
event (a clock edge, a regeneration, a precharge) lets Newton run nodes to tens
of volts, and ngspice retries the shorter step from the failed iterate instead
of the last accepted point, until a NaN follows. The node named in the message
(iref) is only the first node of the matrix.

Every clocked bench bounds its step across each clock edge. The long benches
include benches/clockbreak.spice, with a breakpoint every 2 ns for 30 ns after
each clk rise and fall. From 30 ns to 1300 ns after each rise, where a decision
near the trip regenerates, two 10 MHz sines in quadrature on ideal 1 nF
capacitors, gated over that span, hold the step near 3 ns through the
truncation-error control (commit af3c0d1, in place of a 5 ns comb). Two gaps
remain, and they stop offset samples (section 3.5).

* ngspice drops the first breakpoint of each repeat of a PWL source, and the
  sources repeat from the clk rise, so the step leaving the rise is 10 ns long
  (en1 at 40.9 V in nanprobe). Repeating from 4 us restores it.
* The minimum inverter chains of the clocks switch in tens of ps, 8.4 to
  15.3 ns after an edge starts, and a 0.12 ns step into such an edge sent
  bbamp2's ps to 16 V. Breakpoints every 0.5 ns over those spans cover them.

Both fixes were taken back from the shared source, because with them wake at
tt stopped inside the 5 ns comb of that time (commit b3de935). Wire estimates
of 0.5 to 1 fF on the decoder and comparator logic nodes took wake past its
time-out (clean-clone CI run of c88ef78), so the blocks carry those of commit
a0e390c.

3.3 Mismatch of the trim DAC
----------------------------

The DAC units are written with ``m=2^k``, and the kit draws the mismatch once
per instance, so the 32 units of the top bit share one draw (about 0.9 LSB
sigma against 0.16 LSB). One instance per unit would add about 115 devices to
every clocked run, so the offset samples overstate the DAC's mismatch.

3.4 Trim bench
--------------

The trim bench drives the comparator from bbamp2's out and ref, with trimdac
as the load. Each evaluation starts from the operating point with the clock
parked low, steps the source 4 us ahead of the clk rise, and reads the
decision. The trip point is a2 - ref just ahead of the rise, bisected to 8 uV
at the source, because in one clocked transient a2 - ref moves by millivolts
while the pair integrates. Each of the six carries is measured at its lowest
code (0 to 1 up to 31 to 32) and at its highest (62 to 63 down to 47 to 48),
because the higher bits can change a carry's step (wakerx design review
findings, G3), and trim prints the largest step over both ends. Code 63 gives
the range. In design-time ``signoff sim`` runs of the bench of commit 340cf14
the largest step is 0.985 mV at tt (62 to 63), 0.862 mV at ss_cold (61 to 62)
and 0.945 mV at ff_hot (59 to 60), against 0.973, 0.841 and 0.933 mV over the
lowest ends alone. The range is 30.08, 26.25 and 28.92 mV.

3.5 Offset bench
----------------

The offset bench runs bbamp2 with its replica, strongarm, trimdac and the
product's logic image through d_cosim for one mismatch sample: the start-up
reset and the 20-slot wait, the search, and six decisions that bisect the
source voltage to read the trip at the null code in terms of a2 - ref. It
prints the null and whether it leaves 8 codes to either end and room for the
threshold code (row offset_null), a2 - ref at each search decision against
the last slot of the wait, and the largest of those moves (drift_mv). The
step bounds are a copy of those of section 3.2 that repeat from 4 us and hold
the sines while a decision is still open. Each decision leaves an
outcome-dependent offset on a2, so readout steps sized from a model of a2
alternate (a bracket of 1.4 to 1.9 mV at ss_cold), and the source voltage is
bisected instead (0.38 to 0.80 mV). Lighter step bounds than those of section
3.2 stop samples or move a null by one code.

The table sums up the 30-slot bench (commits 9fe0c14, c23b20d and 096dab1,
generated decks with the seed set by hand, design-time runs of 21 December
2026). Every sample that ran to the end met 1.5 mV. Five tt samples of an
earlier version gave a null sigma of about 5.7 codes (5 mV) against the 3 mV
budget of wakerx architecture (section 4.4), a figure that the DAC's m= units
make pessimistic.

=========  =====================  ==========  ====================
Corner     Samples with a figure  Nulls       Largest residual
=========  =====================  ==========  ====================
tt         1 to 8                 23 to 41    1.46 mV (3, c23b20d)
ss_cold    1 to 13                21 to 42    1.13 mV (9, 9fe0c14)
ff_hot     1 to 7                 21 to 46    1.09 mV (7, 096dab1)
=========  =====================  ==========  ====================

3.5.1 Attempts at the offset row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After 10 settling slots a2 - ref still drifts 2 to 6 mV over the search at
ss_cold (time constant about 38 us), and the gaps of section 3.2 stop samples
with a timestep near 1e-19 s. The row stays on the open list with its best
figure. The attempts are these.

1. 10 settling slots (the bench of commit a0e390c). In the clean-clone CI run
   of 1bd9d78, 13 of 60 samples stopped, and ss_cold left up to 2.12 mV.
2. 30 settling slots with the rise breakpoint restored and 0.5 ns breakpoints
   across the clock chains (commit 9fe0c14). ss_cold sample 8 had no
   operating point, and on commit c23b20d samples 11 and 12 quit in the
   readout, still regenerating when the source stepped.
3. gmin 1e-15 with the open-decision hold, which keeps the drive until just
   ahead of the clock fall, and a readout comb (commit 096dab1). The
   clean-clone CI run of c88ef78 finished 18 samples, all within 1.5 mV (0.37
   to 1.46 mV), and stopped tt sample 7 at a second-search decision.
4. The step bound without breakpoints of section 3.2. In the clean-clone CI
   run of af3c0d1, 46 of 60 samples gave a figure, at most 1.43 mV at tt (18
   of 20), 2.13 mV at ss_cold (11 of 20, 3 over 1.5 mV) and 1.20 mV at ff_hot
   (17 of 20), nulls 19 to 52. Eight samples stopped with a 1.25e-19 s
   timestep, six of them at the start of a clk rise, which fits the first gap
   of section 3.2. ss_cold sample 8 found no initial point, three samples
   decided after the next readout step, and two left a bracket wider than
   1 mV. With both step-bound sources repeating from 4 us, the eight stopped
   samples ran through in scratch decks outside the tree. The ss_cold drift
   stays (2.1 and 6.1 mV over the search in samples 1 and 2).
5. The start-up reset (section 3.5.2).

3.5.2 Fifth attempt
~~~~~~~~~~~~~~~~~~~

The fifth attempt is the start-up reset of section 2.5 with the offset bench
of this tree. In 34 design-time samples with the seed set by hand (10 at tt,
12 at ss_cold, 12 at ff_hot) every sample gave a figure, and every residual
met 1.5 mV, at most 1.25 mV (tt sample 6). Every null lay inside the window
(21 to 47). The drift over the search is at most 0.48, 0.38 and 0.33 mV at tt,
ss_cold and ff_hot, and 0.40, 0.19 and 0.32 mV with the mismatch switched
off, so most of it is systematic. It comes mostly at the first code step and
at the last two decisions. With the codes forced, the same code held for 8
slots with opposite outcomes moved a2 - ref by at most 0.04 mV, while a code
step of 3 codes moved it 0.10 mV and a step to code 0 moved it 0.2 to
0.3 mV, so the outcome-dependent part of wakerx design review findings, G2,
is small in this tree and the code steps are what remains.

In the clean-clone CI run of e73421e, with the seeds of the sign-off (20
samples a corner), 59 of 60 samples gave a figure. tt sample 11 leaves
1.91 mV (bracket 0.44 mV, drift 0.52 mV over the search), and tt sample 9
stops with a 1.25e-19 s timestep at 125 us (section 3.2). Both repeat when
their decks run again. The other residuals are at most 1.25, 1.15 and
1.13 mV at tt, ss_cold and ff_hot, and the nulls lie in 14 to 47. The cause
of the tt sample 11 residual is not traced.

The null's standard deviation over the design-time samples is 5.4 mV at tt,
4.5 mV at ss_cold and 7.1 mV at ff_hot, and over the CI samples 4.9, 5.0
and 8.1 codes, against the 3 mV of wakerx architecture (section 4.4). The
spread of the rest level of a2 - ref, which is bbamp2's main loop against
its replica with its switches, is 2.0 to 2.1 mV, so the comparator and the
DAC carry 4.7 to 6.9 mV. With mismatch in one block only, tt samples 1
and 2 moved the null by -3 and +1 codes (comparator), +4 and -1 (OTAs), +2
and -4 (switched-capacitor switches) and 0 and 0 (DAC), too few samples
for a sigma a block. Halving the comparator's share would take a pair of
about 0.88 by 22 um and latch devices of about 2 by 1 um, which was
not simulated. Row offset_spread judges the spread in codes and is on the
open list.

4. Whole receiver
=================

4.1 Integration
---------------

spice/wakerx.spice wires the blocks with the ports of wakerx architecture
(section 3). Detector outn drives bbamp1's inp so that the carrier raises a2,
and arst from the logic drives bbamp2 and detbias.

4.2 Failures
------------

Each note gives a failure met on the whole receiver, its cause and the fix or
its status.

* The -40 dBm mark gives only about 27 mV at a2, because the detector gives
  19 mV and G1 G2 is 1.4. bbamp1 has gain 2 (Cf 30 fF, tail 12.5 nA to keep
  its loop above 250 kHz) and bbamp2 gain 3 (Cin 108 fF).
* a2 rests 190 mV above vcm with the comparator as load, because the pair
  takes its gate charge from a2 as the switched capacitor stops sampling. The
  tail stop of section 3.1 and the replica of section 2.4 mend it. A series
  resistor at bbamp2's output puts the kick on inp alone and is not used.
* Transients stop on iref and the vcm divider at clock edges, because a 1 uV
  voltage tolerance is tight on nodes that carry a few nA. Every bench sets
  vntol 10 uV, and the mirror gate lines carry 35 fF MOS capacitors.
* ``>`` in a control ``let`` is an output redirection in ngspice. Control
  expressions use ``gt`` and ``lt``.
* With a 48-slot wait and no start-up path, the supply-ramp search at ss_cold
  ends at code 63 with sat (``signoff sim`` of the ramp bench on commit 901ef34
  with scratch changes), because the detector bias lines are late (section
  2.5). The start-up reset and the charge path of detbias are built, and the
  runs from the ramp are open.

4.3 Whole-receiver runs
-----------------------

The wake bench ramps vdd from 0 V in 10 us with the clock running, releases
rst_n mid clock-low and lets the logic wait and search. Eight quiet slots after
the search judge the start-up (row ramp_quiet), then the judged window holds
four quiet slots, a 20 us mark at -40 dBm and four quiet slots. The trip is the
rest of a2 - ref during the search plus the threshold, with the steps bounded
by the trim rows, so the mark margin takes the highest trip that they allow
and the quiet margin the lowest. The margin rows ask for 9 mV, about three
standard deviations of the 2.15 to 2.95 mV rms at the comparator (mds bench).
The bench counts set and reset rises in every judged slot and prints the
detector's step at the last mark decision (det_mark_mv). The table gives the
clean-clone CI run of commit e1f2862, whose wake runs equal the design-time
runs of section 2.5. Every one of the 20 judged slots held exactly one
decision at every corner.

=========  ====  ===========  ===========  ============  ======  ========  =========
Corner     Null  Mark slots   Quiet slots  Start-up      Mark    Margin,   Margin,
                 fired        fired        slots fired   (mV)    mark      quiet
=========  ====  ===========  ===========  ============  ======  ========  =========
tt         32    3 of 3       0 of 8       0 of 8        93.0    83.0 mV   44.3 mV
ss_cold    48    3 of 3       0 of 8       0 of 8        92.4    82.4 mV   57.3 mV
ff_hot     36    3 of 3       0 of 8       0 of 8        65.3    55.3 mV   38.5 mV
=========  ====  ===========  ===========  ============  ======  ========  =========

The third of the mark that the whole receiver seemed to lose at ff_hot
(wakerx design review findings, G5) is mostly the bench. At the last mark
decision the detector gives 28.1, 30.3 and 21.6 mV at tt, ss_cold and ff_hot
in wake, against 31.0, 33.3 and 24.4 mV settled in the rise bench (design-time
``signoff sim`` runs of commit e1f2862), so the wake bench's integration at
reltol 3e-4 costs 9 to 11 % of the detector output, as section 4.4 found on
2 us of carrier. a2 - ref is 3.3, 3.0 and 3.0 times the detector step there,
the ratio that bbamp1 and bbamp2 alone give for a 26 mV step (78.7 mV), so
the assembled receiver loses nothing in the baseband. The earlier 53.3 mV
came from the run that started at the operating point, and this run gives
69.6 mV (65.3 mV above its rest level). The difference between the two runs
was not traced. The loss errs against the
mark, and a reltol of 1e-4 under the carrier would about double the run, so
the bench is kept.

The earlier wake bench started from an operating point with a 64-slot wait and
a nominal 0.86 mV step. In design-time runs on the circuits of commit a258c61
it found nulls of 31, 32 and 31 at tt, ss_cold and ff_hot, fired in all three
mark slots and in no quiet slot, and gave margins of 85.5, 99.9 and 44.7 mV
(mark) and 46.3, 50.1 and 39.6 mV (quiet) in 34 to 36 CPU-minutes a corner. At
ff_hot a2 - ref at the last mark decision was 53.3 mV.

The longrun bench (``make longrun``) judges a 60 us run of carrier at
-40 dBm, the longest that the receiver decodes, between four quiet slots on
each side. Its eleven judged run decisions must fire and none of the eight
quiet ones may. A 10 us scratch run at tt on commit 889684d decoded, with
margins of 125.6 mV (last run decision) and 15.7 mV (first quiet decision).
The 60 us runs on commit 889684d were stopped 42 to 46 us into the carrier,
and a whole run would cost about 165 to 190 CPU-minutes a corner, so the case
is open.

4.4 Integration of the RF benches
---------------------------------

Gear integration damps the match and is not used under carrier. With
trapezoidal integration and no maximum step, 2 us of carrier on the whole
receiver at tt gave 18.6 mV at the detector at reltol 1e-4 (423 CPU-seconds),
18.7 mV with a 115 ps maximum step, 16.5 mV at reltol 3e-4 (265 s) and 2.6 mV
with gear at reltol 1e-3 (scratch runs). The wake bench runs at reltol 3e-4,
11 % low, which errs against the mark, and the rise and mds benches at 1e-4.

4.5 Sensitivity bench
---------------------

The mds bench runs the detector at -50 and -56 dBm, the chain's .ac gain and
.noise of a2 - ref with the clock parked, and the comparator's .noise at its
balanced clock-high point over 1/(2 t_int). .noise cannot see the kT/C noise of
bbamp2's switched capacitor with the clock parked, so the estimate leaves it
out (about 0.24 mV rms at a2 by kT/2Cf with Cf = 36 fF, against 2.15 to 2.95 mV
rms in all). A noise table by block is open (wakerx design review findings,
G6).

4.6 Crossings
-------------

The crossings break the pairings of the locked corners: slow devices at 1.32 V
and fast devices at 1.08 V, each at 0 C and 70 C, and slow devices with fast
passives (res and cap bcs, 1.08 V, 0 C) or fast devices with slow passives
(wcs, 1.32 V, 70 C), named as in the table. ``make crossings`` runs each
block's shortest bench there, outside CI. The table gives the design-time runs
of 21 December 2026 (sign, stab1, stab2 and bbhp on commit 6f567bf, bbhp at
ss_hv_cold, mds and rise on 25ab30a, kick and trim on a67ffe7).

==================================  ==========  =========  ==========  =========  ==========  ===========
Figure (limit)                      ss_hv_cold  ss_hv_hot  ff_lv_cold  ff_lv_hot  ss_rc_bcs   ff_rc_wcs
==================================  ==========  =========  ==========  =========  ==========  ===========
sign.phase_deg (-45 to 45)          -14.8       -18.7      -13.6       -17.6      -13.1       -19.8
stab1.pm_deg (at least 60)          95.3        95.4       97.2        102.6      94.0        103.7
stab2.pm_deg (at least 60)          87.7        88.0       88.0        92.9       87.5        91.7
stab2.pm_ref_deg (at least 60)      84.5        84.8       84.4        89.9       84.1        88.9
stab2.band_edge_khz (100 to 150)    131.6       107.4      135.4       98.3 miss  151.3 miss  92.2 miss
bbhp.undershoot_pct (at least 35)   40.4        42.8       46.0        52.4       41.8        49.4
bbhp.last_decision_mv (at least 9)  16.2        16.5       13.8        13.3       15.1        15.0
mds.mds_dbm (at most -50)           -53.78      -52.74     -53.39      -51.63     -53.22      -51.70
rise.t90_us (at most 5)             1.669       1.859      1.545       1.581      1.483       1.764
rise.fall_us (at most 3)            1.806       1.924      1.645       1.638      1.613       1.826
rise.gds_ratio (0.8 to 1.25)        1.090       1.023      1.099       1.105      1.084       1.117
rise.gds_ratio_p (0.8 to 1.25)      1.047       0.969      0.981       0.965      1.042       0.974
kick.sys_offset_mv (at most 4)      3.57        2.24       0.55        0.63       none        0.44
trim.step_mv (at most 1.0)          0.912       stopped    0.973       0.986      1.024 miss  0.772
trim.range_mv (at least 24)         28.5        stopped    30.3        30.9       31.8        23.997 miss
trim.dnl_pct (at most 5)            0.52        stopped    1.00        -0.11      1.03        0.79
==================================  ==========  =========  ==========  =========  ==========  ===========

The misses are open.

* bbamp2's band edge leaves its window at three crossings. The OTA runs in
  weak inversion on a fixed current, so gm falls as 1/T, and the MIM
  capacitance moves the rest (ss_rc_bcs gives 151.3 kHz against 130.5 kHz at
  ss_cold). The locked corners pair the two effects so that they partly
  cancel. A bias current that rises with temperature is not tried.
* bbhp stops at ss_hv_cold (section 2.1), and its figures above come from the
  version with the decoder's wire estimates. trim stops at ss_hv_hot 9.3 ns
  after a clk rise begins, with a minimum decoder NMOS first in nanprobe (gate
  at -6.7 V), the same decoder stop.
* kick at ss_rc_bcs prints no figure, because a2 - ref moves from 2.77 to
  3.62 mV over its five rest slots, past the bench's 0.5 mV bound.
* The trim step at ss_rc_bcs and the range at ff_rc_wcs miss at crossings that
  differ from a locked corner only in the passives. The cause is not analysed.

mds keeps 1.6 dB of margin at its worst crossing (ff_lv_hot).

4.7 Step control of the wake run
--------------------------------

In the quiet part of the wake run the step is set by the clock-edge bounds. A
5 ns breakpoint comb cost about four points a gap, because ngspice restarts at
a tenth of the gap. The gated sines of section 3.2 take 44 % fewer points but
3.0 iterations a point against 2.3, and save about 4 minutes of a 34 to
36 minute run at tt (two side-by-side runs on commit a67ffe7 with a scratch
change). In ``signoff sim`` runs at every corner they kept the nulls of CI and
margins within 0.7 mV. The offset bench integrates with gear, and there they
save nothing. Under the carrier wake keeps trtol 1, because a looser trtol
moves the mark by more than the 3 % that the bench may lose. trtol 7 left
76.6 mV of mark margin at tt against 85.5 mV (commit a67ffe7 with a pause in
the bench), and trtol 3 moved a2 at the last mark decision by -3.0, -22 and
+6.8 % at tt, ss_cold and ff_hot (``signoff sim`` on commit 901ef34 with a
pause in the bench).

5. Bench cost
=============

The table gives the wall time of each bench in the clean-clone run of
``bash .ci/run`` on commit af3c0d1 of 21 December 2026, which ended SIGNOFF
OPEN after 94.3 minutes on 8 cores, with nothing else on the machine. The
runs held 672 run-minutes, 252 of them offset, 198 wake and 59 ramp. The
clean-clone run of 1bd9d78, with the same circuits, took 50.0 minutes and 358
run-minutes.

==================  ==========  ==========  ==========
Bench               tt          ss_cold     ff_hot
==================  ==========  ==========  ==========
wake                68.3 min    65.3 min    64.5 min
rise                21.7 min    22.1 min    22.0 min
ramp                19.4 min    19.2 min    20.4 min
trim                17.2 min    17.8 min    16.9 min
mds, two cores      7.8 min     8.5 min     7.1 min
offset, 20 samples  88.8 min    78.0 min    84.9 min
power               6.4 min
kick                3.8 min     3.7 min     3.5 min
bbhp                1.1 min     1.6 min     1.4 min
stab1, stab2, sign  under 10 s  under 10 s  under 10 s
==================  ==========  ==========  ==========

wakerx architecture (section 4.5) targets under 45 minutes on 8 cores and at
most 250 run-minutes, against the specification's aim of 30 minutes. wake
costs 34 to 36 CPU-minutes a corner when run alone (commit a258c61). The ramp
runs, queued after the locked rows, started 73 minutes in and left a tail of
17 minutes on three to five cores. The tree now runs the supply-ramp case
inside wake, and the ramp bench has left CI. The clean-clone CI run of
commit e1f2862 (22 December 2026) ended SIGNOFF OPEN in 90.2 minutes on 8
cores and about 706 run-minutes: wake 71.8, 68.1 and 69.2 minutes at tt,
ss_cold and ff_hot, rise about 24 and trim 22 to 28 minutes a corner, so
the budget is not met.
The clean-clone CI run of commit 37f1f1f ended SIGNOFF OPEN in 45.0
minutes on 8 cores and about 353 run-minutes (each run folder's file
times): wake 34.5 to 36.2 minutes a corner, offset 137 run-minutes, rise
40 and trim 37. The wall time meets the aim on this machine, and the
run-minutes still miss 250.

The time-outs are about three times the wall times of the run of 1bd9d78 or
more (wake 180 minutes, rise and trim 60, power and mds 30, kick and offset
20, the short benches 10), because the machine is shared and wake at tt needed
more than 75 minutes with five other runs beside it. A time-out guards against
a run that hangs, and no row's limit moves with it.
