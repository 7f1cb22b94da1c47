# wakerx

wakerx is a 433.92 MHz on-off-keyed wake-up receiver IP for the IHP SG13G2
process, built from sg13_lv devices for a 1.08 to 1.32 V supply and 0 to
70 C. It turns a 50 kbps wake-up burst into one comparator decision per 5 us
slot from at most 300 nW. Its detector is a triode-mode Dickson (TMD) ladder
whose gates sit on replica-set bias lines, so the detector's channel
resistance, rise time and noise are set by a bias current and a stack length
instead of a threshold voltage.

## 1. Block diagram

```
rf_in --[50 ohm]--[L-match]--rf--> detector --outp/outn--> bbamp1 --a1--> bbamp2 --a2--> strongarm --dout--> trim_search
                                     ^ vref vbn vbp        (x G1)        (band-pass,  --ref--> (inn)  ^ xp/xn |        |
                                  detbias                                 switched-cap,        trimdac <--------- code[5:0]
                         iref --> bias --> block currents, vcm            replica out)  clk 200 kHz --> bbamp2, strongarm, logic
```

The table lists the blocks.

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | mirrors the 10 nA reference into the block currents, makes vcm and a comparator tail current that falls with temperature |
| detbias | spice/detbias.spice | 20-device series replicas set vbn, vbp and vref, with a start-up charge path switched by arst |
| detector | spice/detector.spice | two 16-stage TMD ladders (64 transistors, 4 um by 0.5 um) with 20 fF cap_cmim coupling |
| bbamp1 | spice/bbamp1.spice | capacitive-feedback OTA, differential in, single-ended out, gain 2 |
| bbamp2 | spice/bbamp2.spice | band-pass stage, gain 2.85, switched-capacitor high-pass, a replica output ref for the comparator's inn, and a start-up reset of Cf released in clock-low |
| strongarm | spice/strongarm.spice | StrongARM comparator with a current-limited tail and SR latch |
| trimdac | spice/trimdac.spice | 6-bit binary-weighted MOS-capacitor trim on the integrating nodes |
| trim_search | rtl/trim_search.sv | reset synchroniser, baseband reset output arst, 20-slot settling wait, start-up binary search, threshold adder |

spice/wakerx.spice wires the blocks together. The off-chip L-match is a bench
part (benches/match.spice), tuned once at tt with an inductor Q of 40.

## 2. Results

All figures are schematic: the detector is not drawn yet, so the rows that
the specification sets on the extracted detector (rise, mds) are judged on
the schematic here. Unless a row says otherwise, they come from the
clean-clone run of `bash .ci/run` on commit af3c0d1 of 21 December 2026,
which ended SIGNOFF OPEN in 94.3 minutes on 8 cores. Its circuits are those
of the earlier clean-clone runs of commits 1bd9d78, a0e390c and a6b2a85,
and its benches differ only in the step bound through each regeneration
(design notes section 3.2). Every figure equals that of the run of
a6b2a85 except the wake margins, which moved by at most 0.5 mV, and the
offset samples.
Rows not met are on the open list in signoff/pending with their reasons.
The table gives the locked rows.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| wake.mark_fired (tt row and every-corner row) | at least 3 | 3 | 3 | 3 | wake, CI af3c0d1 | met |
| wake.quiet_fired (tt row and every-corner row) | 0 | 0 | 0 | 0 | wake, CI af3c0d1 | met |
| rise.t90_us | at most 5 us (stretch 2 us) | 1.669 | 1.677 | 1.569 | rise, CI af3c0d1 | met, stretch met |
| mds.mds_dbm | at most -50 dBm (stretch -58) | -53.16 | -53.94 | -51.33 | mds, CI af3c0d1 | met, stretch not met |
| power.analog_nw | at most 300 nW at tt | 235.1 | | | power, CI af3c0d1 | met |
| trim.step_mv | at most 1.0 mV | 0.964 | 0.843 | 0.926 | trim, CI af3c0d1 | met |
| trim.range_mv | at least 24 mV | 30.1 | 26.3 | 29.0 | trim, CI af3c0d1 | met |
| offset.residual_mv, 20 samples a corner | at most 1.5 mV | 1.91 (19 of 20 samples; 18 at most 1.25) | at most 1.15 | at most 1.13 | offset, CI e73421e | open: tt sample 11 misses, and tt sample 9 stops with a 1.25e-19 s timestep (design notes section 3.5.2). The samples start from the operating point without the detector. After a supply ramp at ss_cold the search ends while a2 - ref still settles, so the residual after power-up is not shown there. The null's spread (row offset_spread, 4.9 to 8.1 codes sigma) misses 3 codes |
| stab1.pm_deg | at least 60 deg | 96.1 | 98.3 | 99.9 | stab1, CI af3c0d1 | met |
| stab2.pm_deg | at least 60 deg | 87.7 | 87.8 | 92.1 | stab2, CI af3c0d1 | met |
| model.rise_error_pct | at most 15 % | | | | | open: the model is not built |
| logic.failures | 0 | | | | | open: the logic bench is not built |
| flow.violations, flow.slack_slow_ns, flow.slack_fast_ns | 0, at least 0, at least 0 | | | | | open: the flow is not built |

The project's own rows cover the design review's cases. The table gives
them from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| wake.margin_mark_mv (R1) | at least 9 mV | 85.4 | 100.4 | 44.9 | wake, CI af3c0d1 | met |
| wake.margin_quiet_mv (R1) | at least 9 mV | 46.0 | 50.3 | 39.6 | wake, CI af3c0d1 | met |
| sign.phase_deg (R3) | -45 to 45 deg | -15.9 | -15.3 | -16.8 | sign, CI af3c0d1 | met |
| rise.gds_ratio, rise.gds_ratio_p (R5) | 0.8 to 1.25 | 1.074, 0.994 | 1.084, 1.042 | 1.117, 0.974 | rise, CI af3c0d1 | met |
| rise.fall_us (review Q5) | at most 3 us | 1.757 | 1.813 | 1.627 | rise, CI af3c0d1 | met |
| bbhp.undershoot_pct (R2) | at least 35 % | 43.4 | 40.3 | 52.0 | bbhp, CI af3c0d1 | met |
| bbhp.last_decision_mv (three marks) | at least 9 mV | 15.3 | 16.7 | 13.3 | bbhp, CI af3c0d1 | met |
| longrun (three marks, whole receiver) | every run decision fires, no quiet one | | | | make longrun | open: the runs were stopped before they finished |
| kick.sys_offset_mv (F1) | at most 4 mV | 1.74 | 3.30 | 0.82 | kick, CI af3c0d1 | met |
| stab2.pm_ref_deg (replica loop) | at least 60 deg | 84.3 | 84.6 | 88.9 | stab2, CI af3c0d1 | met |
| stab2.band_edge_khz | 100 to 150 kHz | 125.8 | 130.5 | 104.0 | stab2, CI af3c0d1 | met |
| trim.stepdev_pct (R7) | at most 5 % | 0.45 | 0.61 | 0.14 | trim, CI af3c0d1 | met |
| wake.startup_quiet_fired (start-up after a supply ramp) | 0 | 0 (null 32) | 0 (null 48) | 0 (null 36) | wake, CI e1f2862 | met |

After a supply ramp the whole receiver found its null at codes 32 (tt), 48
(ss_cold) and 36 (ff_hot) in the clean-clone CI run of e1f2862, and fired in
every judged mark slot and in no quiet slot. At ss_cold the search runs
while a2 - ref is still settling after the ladder turns on (open list,
settle_drift), so its null sits 12 to 16 codes above the others.

The blocks' shortest benches at the crossings of supply, temperature,
devices and passives are in design notes section 4.6. bbamp2's band edge
leaves its window at three of them, and the comparator and the DAC miss
or stop at four (open list).

## 3. Use

The project needs these tools on the machine: ngspice 45 with the XSPICE
d_cosim model and Icarus Verilog's ivlng library, Icarus Verilog, the IHP
SG13G2 kit under $PDK_ROOT, Python 3 with pip, and `signoff`, the project's
sign-off tool. Only a run of `signoff run` whose last line is `SIGNOFF PASS`
is signed off. A last line of `SIGNOFF OPEN` means that every failing item is
on the open list in signoff/pending.

Two commands do all the set-up on a fresh machine:

    make wake     # the whole-receiver bench at the typical corner
    make test     # pytest, then signoff run on every configuration, then the open list

CI runs `bash .ci/run`, which installs what the project uses and calls
`make test`.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and wakerx.spice |
| benches/ | ngspice decks, the mds command bench and its arithmetic, the L-match |
| rtl/ | trim_search and its d_cosim wrapper |
| tb/ | Icarus bench of trim_search |
| tests/ | pytest for the measurement code and the logic, planted faults |
| signoff/ | wakerx.toml, the locked limits, the open list |
| doc/ | design review table and design notes |
