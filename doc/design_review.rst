.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the receiver plan and their tests
.. ---------------------------------------------------------------------------

==================================
wakerx design review findings
==================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. Each finding below gives the failing
case, its severity, the fix taken in the design, and the test or run that
covers it. Figures come from the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first quiet slot after a mark fires, because the comparator
       decides 2.5 us after the carrier stops while the detector and an
       80 kHz low-pass still hold most of the step.
     - high
     - The decision edge sits 4.5 us into each slot. bbamp1 closes its loop
       far above 250 kHz and the band-pass reaches past 100 kHz. The
       -40 dBm mark sits at 0.1 to 0.2 V at the comparator against a
       threshold of 10 codes.
     - ``wake`` prints ``margin_mark_mv`` and ``margin_quiet_mv`` at every
       corner.
   * - R2
     - A pseudo-resistor or biased triode high-pass saturates above a few
       V_t, so no undershoot pulls a2 down after the mark and the first
       quiet decision fires.
     - high
     - bbamp2's high-pass is a switched capacitor clocked by clk.
     - ``bbhp`` (bbamp2 alone, 0.3 V, 20 us pulse) prints the undershoot as a
       share of the plateau at each corner.
   * - R3
     - The sign of the chain is undefined. With natural wiring the mark
       pulls the comparator input down.
     - high
     - outp rises and outn falls. outn drives bbamp1's inp, bbamp1 is
       non-inverting and bbamp2 inverts, so the carrier raises a2 above
       vcm. dout = 1 is a fire, xp sits under inp, and a higher code raises
       the trip point.
     - ``trim`` prints nothing unless trip(63) > trip(0). ``wake`` prints
       ``a2_mark_mv``. ``sign`` prints the phase from the detector outputs
       to the comparator inputs at 20 kHz.
   * - R4
     - The first-cut ladder window gave small-signal rise times of 1.3 to
       3.5 us and large-signal ones past 5 us.
     - high
     - R_D = 50 kOhm, C_n at most 15 fF, C_L at most 100 fF. Large-signal
       rise and fall are simulated.
     - ``rise`` prints t90 at -40 dBm and -50 dBm and the fall at every
       corner.
   * - R5
     - A one-unit replica needs wide ladder devices or 40 to 80 nA per
       replica.
     - high
     - Each replica is a series stack of 100 ladder-sized units at about
       5 nA.
     - ``rise`` prints ``gds_ratio``, the ladder device's g_ds at zero V_ds
       times R_D. ``power`` holds the total.
   * - R6
     - One 115 ps maximum step over the whole wake run is 115 CPU-minutes a
       corner.
     - high
     - The fine step follows the carrier only (truncation-error control,
       no global maximum step). Faults aim at short benches.
     - Each bench's CPU time is recorded in the design notes.
   * - R7
     - At constant current I/g_m of the comparator pair grows 1.19 to 1.25
       times from 0 to 70 C and leaves under 7 % of the step window.
     - medium
     - bias makes a comparator tail current that falls about 25 % from 0 to
       70 C. The DAC units stay in strong inversion.
     - ``trim`` at the three corners.
   * - R8
     - A 6-bit sum wraps 50 + 20 to 6 and every quiet slot fires with no
       flag.
     - medium
     - The sum is formed in 7 bits, clips at 63 and raises sat.
     - The Icarus bench ``tb/trim_search_tb.sv`` checks null 50 plus
       threshold 20 gives 63 with sat. ``offset`` prints the search result.
   * - R9
     - rst_n released on the falling edge where dout is sampled, so the
       simulator's event order picks the start slot.
     - medium
     - A two-flop reset synchroniser. The bench releases rst_n mid
       clock-low and judges only after done.
     - ``tb/trim_search_tb.sv`` sweeps the release over +-100 ns around a
       rising edge. ``wake`` checks that the search ends in the slot before
       the judged slots and counts one comparator decision (a set or reset
       rise) in each of them.
   * - C1
     - The only trim search runs before bbamp2's high-pass and the bias
       lines have settled, keeps a null taken from a drifting a2, and every
       quiet slot fires once a2 settles.
     - high
     - trim_search waits 20 slots (100 us) after reset before the first
       trial. Through the first 4 it holds a reset across bbamp2's Cf in
       both loops and a charge path on the detector bias lines (G1, S1, S2,
       design notes section 2.5).
     - ``wake`` ramps the supply from 0 V with the clock running, runs the
       search and judges 8 quiet slots after it (row ``ramp_quiet``).
   * - C2
     - A run of four or more marks drops below the threshold within the
       run, because the 5 kHz high-pass decays by 32 us.
     - medium
     - The longest run of carrier the receiver decodes is 3 marks (60 us).
       The high-pass corner is 4 kHz (40 us), which keeps the last decision
       of a 60 us run above threshold at the smallest mark and still gives
       more than 35 % undershoot after a single mark.
     - ``bbhp`` prints a2 at the last decision of a 60 us run less the
       10-code trip shift measured at that corner (row ``hp_longrun``). The whole-receiver case is ``make longrun``, whose
       runs have not finished yet (open list).

2. Review of the first cut
==========================

The first landed circuit was read as netlists and waveforms, its short
benches were rerun, and four questions were worked in scratch decks: the
comparator driven by the real chain, the cause of the stopped transients,
the CPU of the whole-receiver run, and the detector output against the
detector theory of the dissertation (sections 2.3 to 2.7 and 4.4). The
table gives each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The comparator never fires in the assembled chain. At each clk rise
       the input pair takes its gate charge from a2, which drops 47 to
       62 mV while vcm drops 3 to 5 mV, so the comparator sits about 35 mV
       off and the search ends at code 0 with sat.
     - high
     - bbamp2 carries a replica of its OTA and feedback loop whose output
       ref drives inn, so the kick and a2's rest shift are common-mode.
       The replica's input capacitor (50 fF to vcm) matches the recovery
       of the main loop, whose input capacitor sees a1.
     - ``kick`` prints the rest difference and the differential kick at
       the decision at every corner. ``trim`` and ``offset`` drive the
       comparator from bbamp2's out and ref and load it with trimdac.
       ``offset`` and ``wake`` print the null code.
   * - F2
     - Clocked transients stop with a 1e-20 s timestep (trim at tt,
       offset samples, wake at tt at 79.5 us).
     - high
     - The step is bounded across every clock edge: breakpoints every 2 ns
       for 30 ns after each edge and gated quadrature sines through each
       regeneration (benches/clockbreak.spice) in the long benches, a 2 ns
       maximum step in the short comparator transients. Design notes
       section 3.2 gives the cause.
     - ``trim``, ``ramp`` and ``wake`` at every corner run through in the
       CI run of af3c0d1. ``offset`` samples still stop now and then, most
       at the start of a clk rise (design notes section 3.5, open list).
   * - F3
     - wake costs 86 CPU-minutes a corner at tt and over an hour at the
       other corners.
     - high
     - Replica stacks of about 20 longer devices in detbias, breakpoints
       only at the clock edges, no global maximum step. wake costs 34 to
       36 CPU-minutes a corner alone, but 65 to 68 minutes in the loaded
       CI run of af3c0d1, past the 60 that the plan allows, and the whole
       run took 94.3 minutes. The cuts tried (the step bound without
       breakpoints, kept; 48 settling slots and trtol 3 under the carrier,
       not kept) are in design notes sections 4.2 and 4.7, and the budget
       is on the open list.
     - The cost table of the final CI run in the design notes.
   * - F4
     - rise cannot fail, because its carrier lasts 3 us and its final
       value is an average over 2.8 to 3.2 us.
     - high
     - About 6 us of carrier at each power, and no figure unless the last
       microsecond moves by under 1 % of the step.
     - ``rise`` at every corner, and a patched run with I_R divided by 4,
       recorded in design notes section 1.4.
   * - F5
     - wake prints its figures whenever done is high, even with sat set,
       and takes its margins from vcm and a nominal step.
     - high
     - No figure unless done is high and sat is low. The trip point is
       taken from the rest of a2 - ref during the search plus the
       threshold code, and the margins have rows.
     - ``wake`` at every corner, rows ``wake_margin_mark`` and
       ``wake_margin_quiet``.
   * - F6
     - The detector gives 19 mV at -40 dBm, and mds is -49.0 dBm at
       ff_hot.
     - medium
     - Detector levers of the plan's detector section, paid for by the
       rise margin, and a baseband band edge near 100 kHz.
     - ``mds`` at every corner with at least 1 dB of margin.
   * - F7
     - The comparator tail stops before regeneration has ended, so op
       parks at mid-rail and the latch is set from half-swing nodes.
     - medium
     - Not repaired. Three ways of finishing the winner to vss failed
       (design notes section 3.1), so the tail stop stays as it is and the
       finding is on the open list.
     - ``trim`` prints the levels of op and on at the end of evaluation
       (winner_mv and loser_mv).
   * - F8
     - The DAC units written with m= share one mismatch draw a bit.
     - medium
     - Kept, because one instance a unit adds about 115 devices to every
       clocked run. The offset figure is pessimistic for the DAC's
       mismatch, as the design notes and the datasheet say.
     - ``offset`` on 20 seeds at every corner.
   * - F9
     - The reset test swept the release around a rising clock edge, but
       the flops run on the falling edge.
     - medium
     - The release is swept over plus and minus 100 ns around a falling
       edge as well.
     - tb/trim_search_tb.sv, run by pytest.
   * - F10
     - The R1 margins, the R3 phase and the R5 g_ds ratio had no rows,
       and the README quoted figures from void runs.
     - medium
     - Rows for each, and no figure from a void run in any document.
     - ``signoff run``, rows ``wake_margin_*``, ``sign_phase`` and
       ``gds_ratio``.

3. Review of the revised plan
=============================

The corrected plan was reviewed once more against the specification, with
arithmetic and ``signoff validate``. Each finding below is fixed in the plan
or in the work that followed, and the last column names what shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 29 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The CPU table summed to 407 CPU-minutes, not 330, and left out the
       faults and the detector's own configuration.
     - high
     - The table is itemised at about 400 CPU-minutes, 50 to 60 minutes
       on 8 cores. The threshold case runs inside each offset sample.
     - Design notes section 5 gives the cost table of the CI run of
       af3c0d1 and the totals of the run of 1bd9d78. The detector's own
       configuration waits for its layout, so its cost is not measured
       yet.
   * - P2
     - One instance per DAC unit adds 115 devices and takes wake past its
       40 CPU-minutes.
     - high
     - The DAC keeps m= with a stated pessimistic offset figure (F8).
     - wake's CPU a corner in the cost table, and design notes section 3.3.
   * - P3
     - The null window leaves 16.4 mV of total offset at the step floor,
       and the systematic part had no budget.
     - high
     - Systematic offset at most 4 mV at every corner and random sigma at
       most 3 mV. The trim range is measured from the centre code.
     - Row ``kick_offset`` for the systematic part, the null codes that
       ``offset`` prints for 20 samples a corner for the random part
       (design notes section 3.5), and ``trim`` for the range from the
       centre code.
   * - P4
     - A circuit fault in the detector could not move a figure of the
       model once the detector is simulated from its layout.
     - medium
     - The circuit fault goes into a schematic block that the model reads.
     - Not built. The fault waits for the model and stays on the open
       list.
   * - P5
     - A row still unmet after three attempts can stand at a release only
       with a mark in the locked file.
     - medium
     - The three attempts go in the design notes and the row stays on the
       open list.
     - The open list, whose reason names the design notes section that
       records the attempts (section 3.5.1 for the offset row).

4. Review of the replica output stage
=====================================

The plan was changed for F1: bbamp2 gained the port ref, the output of a
replica of its OTA and feedback loop, and the comparator's inn moved from
vcm to ref. The changed plan was reviewed independently, against the
specification and the plan alone, with arithmetic and small numpy models and
no SPICE. The table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - With 50 fF on the replica's input the replica loop closes at about
       166 kHz against 100 kHz for the main loop, so the model left +2.3 to
       +4.7 mV of differential kick at the decision, most of the 4 mV
       systematic budget.
     - high
     - Kept at 50 fF, because the kick bench measures the whole chain:
       0.81 mV at tt, 2.68 mV at ss_cold and 1.03 mV at ff_hot, against
       2.96 mV with 108 fF and 4.02 mV with 22 fF at tt. A sweep of 70
       and 90 fF was not run.
     - ``kick`` at every corner, row ``kick_offset``.
   * - Q2
     - The replica amplifier had no stability row.
     - medium
     - stab2 opens the replica loop as well.
     - Row ``stab2_ref`` (84.1 to 89.9 degrees over the corners and the
       crossings, design notes sections 2.4 and 4.6).
   * - Q3
     - The random-offset budget left out the replica OTA and the
       mismatch of the two switched capacitors' charge injection, about
       3.7 mV sigma in all against 3 mV.
     - medium
     - Judged on the mismatch samples rather than by hand.
     - ``offset`` on 20 seeds at every corner prints the null of each
       sample.
   * - Q4
     - A trim bench that runs bbamp2 for every code costs far more than
       the plan's 5 CPU-minutes a corner, and the offset bench's
       settling wait costs more than 1.5 minutes a sample.
     - medium
     - The trim and offset benches are sized to their measured cost.
     - The cost table in the design notes.
   * - Q5
     - With a 0.2 V mark and a detector fall of 4 us, a2 - ref at the
       first quiet decision reaches 13.9 mV, above the trip. The fall is
       budgeted at tt only.
     - medium
     - The rise bench prints the fall at every corner, and the wake
       bench prints the margin at the first quiet decision.
     - ``rise`` (``fall_us``) and ``wake`` (``margin_quiet_mv``) at every
       corner.
   * - Q6
     - The replica's own noise appears at inn, and .noise cannot see the
       switched capacitor's kT/C noise with the clock parked.
     - low
     - The mds bench takes the chain noise as that of a2 - ref with the
       replica in place. The kT/C term is not in the estimate.
     - ``mds``. The missing kT/C term is stated in design notes section
       4.5.
   * - Q7
     - An offset bench that drives bbamp2 from a source unlike bbamp1
       can see a different systematic offset from the receiver.
     - low
     - The systematic offset is judged in the kick bench, which drives
       bbamp2 through bbamp1.
     - ``kick``.

5. Review of the corner work
============================

The corner work up to commit 56894a2 was reviewed independently from its
netlists, benches and open list, and three questions were worked in scratch
decks outside the tree: how fast the baseband settles from the operating
point and whether a start-up reset shortens the wait, what the benches can and
cannot fail on, and how the second detector compares with the detector theory
of the dissertation. A rerun of the whole-receiver bench at tt, ss_cold and
ff_hot fired as recorded. a2 and ref each move 14 to 24 mV with a 30 us time
constant, but their difference, which the comparator sees, settles far
sooner. The table gives each finding, the fix in the tree and the test or run
that covers it. A row whose outcome is not known yet is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A 64-slot settling wait (320 us) sets much of the CPU of every clocked
       run, although from the operating point a2 - ref drifts under 0.1 mV a
       slot after 8 to 13 slots (time constant 28 to 32 us, the charge on
       bbamp2's Cf in both loops). From a supply ramp, 48 slots are not
       enough at ss_cold. A reset across Cf released on the clk fall freezes
       a1's edge disturbance (-2.8 mV at the first decision), and one
       released in clock-high freezes the kick (+12.3 mV).
     - high
     - trim_search asserts arst through reset and the first 4 slots of a
       20-slot wait. bbamp2 closes a transmission gate across Cf of both
       loops while it is asserted, and a current-starved delay releases it
       0.8 to 2.0 us after the clk fall, in clock-low (design notes section
       2.5).
     - ``wake`` starts from a supply ramp at every corner with the
       product's wait and prints the reset release instant (row
       ``reset_release``), the drift over the last slot of the wait (row
       ``settle_drift``) and the null. Open.
   * - G2
     - a2 - ref depends on the comparator's recent decisions. From the
       operating point at ss_cold it settles at +0.90 mV while dout stays 1
       and at -0.73 mV after dout flips, because the kick differs with the
       outcome and the switched capacitor keeps it for about 30 us. The
       search then chases an input that moves with its own decisions, a
       likely cause of the residuals up to 2.13 mV at ss_cold.
     - high
     - The kick is made independent of the outcome, or kept off a2 and ref,
       and what is left is measured.
     - ``offset`` prints the drift of a2 - ref at each search decision and
       the null of every sample. Open.
   * - G3
     - trim measures each carry only at its lowest code. A scratch run at tt
       gave 0.971 mV from 62 to 63 and 0.962 mV from 47 to 48 against the
       printed 0.964 mV, and the ss_rc_bcs crossing already gives 1.024 mV,
       so the bench can pass a DAC that fails the step row.
     - medium
     - Each carry is measured at its highest code as well (62 to 63, 61 to
       62, 59 to 60, 55 to 56, 47 to 48).
     - ``trim`` at every corner prints the largest step over both ends of
       every carry. Open.
   * - G4
     - wake judged its margins against rest plus 10 times a nominal
       0.86 mV, while the mean step at tt is 0.959 mV, and counted decisions
       from the bench's clock edges, so its decision count could not fail.
       The 9 mV limit of ``hp_longrun`` sits below the 10-code threshold
       that the row names.
     - medium
     - ``wake`` takes its trip from the search's own result, with the steps
       bounded by the trim rows, and counts comparator decisions (set and
       reset rises) in each judged slot. ``bbhp`` judges ``hp_longrun`` as a
       margin over the 10-code threshold measured at that corner.
     - ``wake`` and ``bbhp`` at every corner. Open.
   * - G5
     - At ff_hot the whole receiver gave 53.3 mV of a2 - ref at the last
       mark decision (design notes section 4.3), while bbamp1 and bbamp2 fed
       the detector's 26 mV step for 60 us give 78.7 mV. A third of the mark
       is lost either in the bench (trapezoidal integration at trtol 1 and
       reltol 3e-4 under the carrier) or in the assembled receiver (RF on
       vcm or the bias lines, detector loading).
     - medium
     - ``wake`` prints the detector's output step at the last mark decision
       (``det_mark_mv``). The bench is tightened if it loses the mark, and
       the circuit is mended if the receiver does.
     - ``det_mark_mv`` from ``wake`` against the rise bench at ff_hot, in
       the design notes. Open.
   * - G6
     - mds is set by the baseband, not the detector. The detector theory of
       the dissertation matches the second detector within 2 % in output
       resistance and noise (with the kit's PMOS excess white noise, 1.88
       times 4kT g_ds). The detector alone would reach -60.5, -61.2 and
       -59.6 dBm at 10 dB SNR, and the chain reaches -53.2, -53.9 and
       -51.3 dBm, because the detector supplies about 4 % of the noise
       power at a2 - ref. The estimate leaves out the switched capacitor's
       kT/C noise.
     - low
     - For the -58 dBm stretch, about 10 to 15 dB less baseband noise at the
       comparator or a noise band that much narrower (the equivalent noise
       band is 135 to 167 kHz). The kT/C term is stated in design notes
       section 4.5.
     - ``mds``, with a noise table by block in the design notes. Open.
   * - G7
     - The clean-clone CI run of af3c0d1 took 94.3 minutes on 8 cores (672
       run-minutes, offset 252, wake 198, ramp 59) and that of 1bd9d78 took
       50 minutes, before the extracted detector, the model and the flow
       are added.
     - high
     - The short wait of G1, and wake started from the supply ramp so that
       it carries the ramp row and the ramp bench leaves CI. The offset
       bench moves to the short wait.
     - The cost table of the final clean-clone CI run in design notes
       section 5, against the target of wakerx architecture (section 4.5).
       Open.

6. Review of the start-up reset
===============================

The start-up reset that followed from G1 was reviewed independently before
it was built, by arithmetic on the clock schedule, the RTL and the recorded
figures. A scratch trace of the ss_cold supply-ramp start made afterwards
confirmed S2 and named the late node. The table gives each finding, the fix
in the tree and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The logic moves only on the clk fall and its output follows about
       21 ns later, so a reset that it drives releases on the fall, which
       G1 measured as worse than no reset. A delay in the bridge or in
       SystemVerilog would be ideal, and the flow cannot build it.
     - high
     - A current-starved delay of kit devices in bbamp2, fed from its ib
       line (10 nA into a 16 fF cap_cmim, then inverters), releases the
       reset 0.8 to 2.0 us after the fall (design notes section 2.5).
     - ``wake`` from a supply ramp at every corner prints the release
       instant against the clk fall (row ``reset_release``) and the null.
       Open.
   * - S2
     - With 48 slots the ss_cold ramp run fired in all six search decisions
       and ended at code 63, so a2 - ref was at least about 27 mV off at
       294.5 us, while the charge on Cf has decayed to under 1 mV by then.
       The trace shows I_R (7.5 nA) filling the bias lines and the ladder in
       about 310 us, the ladder's PMOS turning on at about 262 us, and a2 -
       ref jumping from -11.5 to +144 mV.
     - high
     - detbias charges vbn and vref through two switched mirror copies of a
       few tens of nA while arst is asserted (design notes section 2.5). The
       wait is judged by row ``settle_drift`` (a2 - ref moves at most 0.1 mV
       over the last slot of the wait). bbamp2's bleed bias lines gn and gp,
       still slewing at 350 us at ss_cold in the trace, have no start-up
       path.
     - ``wake`` from a supply ramp at every corner prints the release
       instant, the drift over the last slot of the wait and the null.
       Open.
   * - S3
     - The wait is not most of the CPU of the largest benches. The quiet
       part of wake is about 10 of 31 CPU-minutes, and the offset bench
       already waits 10 slots. With a 10-slot wait and the ramp bench gone,
       a quiet day still sums to about 280 run-minutes, past the 250 of
       wakerx architecture (section 4.5).
     - high
     - Each bench's CPU is measured alone, and the carrier is the next cut
       (the matrix solver compared side by side, fewer points a period only
       where the bench's accuracy check allows).
     - The cost table of the final clean-clone CI run in design notes
       section 5. Open.
   * - S4
     - With mismatch the chain settles several times slower than in the
       nominal runs of G1. ss_cold samples 1 and 2 of the 10-slot offset
       bench drifted 2.1 and 6.1 mV over the search, and sample 2's null
       moved from 42 to 52 between the 30-slot and the 10-slot bench.
       Main and replica rest levels differ randomly and rebuild with a
       32 us time constant after any reset.
     - medium
     - The wait also keeps the offset bench's drift, from the end of the
       wait to the last search decision, under 0.2 mV on every sample.
     - ``offset`` prints the drift of a2 - ref at each search decision and
       the null of every sample. Open.
   * - S5
     - The random offset is about twice the 3 mV sigma of wakerx
       architecture (section 4.4). The null spread of the 30-slot bench was
       6.2 mV at tt and 6.6 mV at ss_cold, so with the null at 33 and a
       ceiling of 53 the window holds about 2.6 sigma, and about 0.5 % of
       parts would clip with sat.
     - medium
     - The offset bench prints the null's standard deviation in mV per
       corner, the design notes give a mismatch breakdown by block, and the
       largest contributor is reduced until sigma is at most 3 mV, or the
       miss is listed with its figure.
     - ``offset`` prints the drift of a2 - ref at each search decision and
       the null of every sample. Open.
   * - S6
     - The README gave operating-point nulls (31, 32, 31) and an unscoped
       offset residual.
     - low
     - It gives the supply-ramp nulls 32, 48 and 36 and scopes the residual
       to the operating-point offset bench.
     - README section 2, open list.

7. Status
=========

The runs named above are in the tree. Their figures come from the
clean-clone CI run named in the README and from the design-time runs of
21 December 2026 given in the design notes. R1 holds in ``wake`` at every
corner, with rows on both margins. R2 holds in ``bbhp`` at every corner.
R3 holds in ``sign`` and in ``trim`` (trip(63) above trip(0)) at every
corner. R4 and R5 hold in ``rise`` at every corner. R7 holds in ``trim``
at every corner, and the crossings are recorded in design notes section
4.6. R8 and R9 hold in the Icarus bench and in ``offset`` (the threshold
code added to the null in every sample that ran), and R9's whole-receiver
checks held in the earlier ``wake`` bench (done before the judged window,
12 decisions in it).

F1, F4 to F6, F9 and F10 are repaired and covered as listed. F3 is repaired
for a machine running wake alone but not for the loaded CI run, which took
94.3 minutes on commit af3c0d1. F2 is repaired for every bench but offset,
whose samples still stop now and then. F7 is not repaired: three ways of
finishing the winner to vss failed and are recorded in design notes section
3.1, and the finding is on the open list. F8 is kept by choice. Q1 to Q7 and
P1 to P5 are covered as listed, except P4, which waits for the model. C2 (a
run of three marks) held on bbamp2 alone at every corner against the
earlier 9 mV row (15.3, 16.7 and 13.3 mV), and ``hp_longrun`` now judges it
against the trip shift measured at each corner (G4), whose figures are open.
The whole-receiver case is built as ``make longrun`` but its runs have not
finished, so it is on the open list.

C1, G1, S1 and S2 are built as the start-up reset of design notes section
2.5 and are judged in ``wake`` from a supply ramp (rows ``ramp_quiet``,
``reset_release`` and ``settle_drift``), whose runs of the tree have no
figures yet, so they are open. G2 to G7, S3, S4 and S5 are open.
