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
       rising edge. ``wake`` checks done before the first judged slot and
       counts 12 decisions in the judged window.
   * - C1
     - The only trim search runs before bbamp2's high-pass and the bias
       lines have settled, keeps a null taken from a drifting a2, and every
       quiet slot fires once a2 settles.
     - high
     - trim_search waits 64 slots (320 us) after reset before the first
       trial, longer than 6 time constants of the 40 us high-pass and the
       charging of the bias lines.
     - ``ramp`` ramps the supply from 0 V with the clock running, runs the
       search and judges 8 quiet slots after done.
   * - C2
     - A run of four or more marks drops below the threshold within the
       run, because the 5 kHz high-pass decays by 32 us.
     - medium
     - The longest run of carrier the receiver decodes is 3 marks (60 us).
       The high-pass corner is 4 kHz (40 us), which keeps the last decision
       of a 60 us run above threshold at the smallest mark and still gives
       more than 35 % undershoot after a single mark.
     - ``bbhp`` prints a2 at the last decision of a 60 us run (row
       ``hp_longrun``). The whole-receiver case is ``make longrun``, whose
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
       ``offset``, ``ramp`` and ``wake`` print the null code.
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
     - ``rise`` at every corner, and a patched run with R_D four times too
       high, recorded in the design notes.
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
     - The cost table of the CI run of 1bd9d78 in the design notes, section
       5. The later CI run of c88ef78 was stopped after 76 minutes and
       has no cost table.
       The detector's own configuration waits for its layout, so its cost
       is not measured yet.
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
     - The three attempts go in the design notes and the row stays in
       signoff/pending.
     - signoff/pending, whose reason names the design notes section that
       records the attempts.

4. Review of the replica output stage
=====================================

The plan was changed for F1: bbamp2 gained the port ref, the output of a
replica of its OTA and feedback loop, and the comparator's inn moved from
vcm to ref. The changed plan was reviewed by a reviewer who had no part in
it and read only the specification and the plan, with arithmetic and small
numpy models and no SPICE. The table gives each finding and what was done.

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
     - Row ``stab2_ref`` (84 to 89 degrees in the runs of section 4 of
       the design notes).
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
     - ``mds``. The missing kT/C term is stated in the design notes.
   * - Q7
     - An offset bench that drives bbamp2 from a source unlike bbamp1
       can see a different systematic offset from the receiver.
     - low
     - The systematic offset is judged in the kick bench, which drives
       bbamp2 through bbamp1.
     - ``kick``.

5. Status
=========

The runs named above are in the tree. Their figures come from the
clean-clone CI run named in the README and from the design-time runs of
21 December 2026 given in the design notes. R1 holds in ``wake`` at every
corner, with rows on both margins. R2 holds in ``bbhp`` at every corner.
R3 holds in ``sign`` and in ``trim`` (trip(63) above trip(0)) at every
corner. R4 and R5 hold in ``rise`` at every corner. R7 holds in ``trim``
at every corner, and the crossings are recorded in design notes section
4.6. R8 and R9 hold in the Icarus bench and in ``offset`` (the threshold
code added to the null in every sample that ran), and R9's whole-receiver checks
hold in ``wake`` (done before the judged window, 12 decisions in it).

F1, F4 to F6, F9 and F10 are repaired and covered as listed. F3 is
repaired for a machine running wake alone but not for the loaded CI run,
which took 94.3 minutes on commit af3c0d1. F2 is
repaired for every bench but offset, whose samples still stop now and then. F7 is not
repaired: three ways of finishing the winner to vss failed and are recorded
in design notes section 3.1, and the finding is on the open list. F8 is
kept by choice. Q1 to Q7 and P1 to P5 are covered as listed, except P4,
which waits for the model. C1 (start-up after a supply ramp) is judged by
``ramp``. C2 (a run of three marks) holds on bbamp2 alone at every corner
(row ``hp_longrun``), and the whole-receiver case is built as ``make
longrun`` but its runs have not finished, so it is on the open list.
