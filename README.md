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
                                     ^ vref vbn vbp        (x G1)        (band-pass,     ^ inn = vcm     |        |
                                  detbias                                 switched-cap)  xp/xn           |     code[5:0]
                         iref --> bias --> block currents, vcm          clk 200 kHz --> bbamp2, strongarm, logic
                                                                                       trimdac <--------------+
```

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | mirrors the 10 nA reference into the block currents, makes vcm and a comparator tail current that falls with temperature |
| detbias | spice/detbias.spice | series-stack replicas of 100 ladder units set vbn, vbp and vref |
| detector | spice/detector.spice | two 16-stage TMD ladders (64 transistors) with cap_cmim coupling |
| bbamp1 | spice/bbamp1.spice | capacitive-feedback OTA, differential in, single-ended out |
| bbamp2 | spice/bbamp2.spice | band-pass stage with a switched-capacitor high-pass clocked by clk |
| strongarm | spice/strongarm.spice | StrongARM comparator with a current-limited tail and SR latch |
| trimdac | spice/trimdac.spice | 6-bit binary-weighted MOS-capacitor trim on the integrating nodes |
| trim_search | rtl/trim_search.sv | reset synchroniser, settling wait, start-up binary search, threshold adder |

spice/wakerx.spice wires the blocks together. The off-chip L-match is a bench
part (benches/match.spice).

## 2. Results

The table below gives every locked row, with the worst figure over the
corners that the row covers. All figures are schematic: the detector is not
drawn yet, so the rows that the specification sets on the extracted
detector (rise, mds) are judged on the schematic here. The figures come from
the run of `bash .ci/run` on a clean clone of commit b43575d on 2026-12-20 (the CI run). Rows not met are on the open list in signoff/pending with their
reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| rise.t90_us | at most 5 us (stretch 2 us) | 1.04 | 1.05 | 1.00 | met, stretch met |
| wake.mark_fired (tt row and every-corner row) | at least 3 | no value | no value | no value | open: the tt transient stops at 79.5 us with a 1e-20 s timestep, and the ss_cold and ff_hot runs pass an hour |
| wake.quiet_fired (tt row and every-corner row) | 0 | no value | no value | no value | open, as above |
| mds.mds_dbm | at most -50 dBm (stretch -58) | -50.1 | -50.4 | -49.0 | open at ff_hot |
| power.analog_nw | at most 300 nW at tt | 220 | | | met |
| trim.step_mv | at most 1.0 mV | no value | 0.84 | 0.87 | open: the tt run stops at code 30 with a 1e-20 s timestep |
| trim.range_mv | at least 24 mV | no value | 25.6 | 26.5 | open, as above |
| offset.residual_mv, 20 samples a corner | at most 1.5 mV | 0.9 (sample 8 void) | 0.9 | 0.9 (sample 4 void) | open: two of 60 samples stop with a 1e-20 s timestep |
| stab1.pm_deg | at least 60 deg | 113.4 | 116.3 | 111.3 | met |
| stab2.pm_deg | at least 60 deg | 84.2 | 84.4 | 91.8 | met |
| model.rise_error_pct | at most 15 % | | | | open: the model is not built |
| logic.failures | 0 | | | | open: the logic bench is not built |
| flow.violations, flow.slack_slow_ns, flow.slack_fast_ns | 0, at least 0, at least 0 | | | | open: the flow is not built |

The project's own rows cover the design review's cases and are given in the
table below, from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| bbhp.undershoot_pct (design review R2) | at least 35 % | 42.0 | 39.3 | 52.0 | met |
| trim.stepdev_pct (R7) | at most 5 % | no value | 3.3 | 3.1 | open, as trim |
| ramp.quiet_fired (start-up after a supply ramp) | 0 | 0 | 0 | 0 | open: the search saturated at null 0 at every corner, so the bench now withholds the figure |

The whole-receiver run is the open item that matters most. Clocked
transients of the comparator now and then stop with a 1e-20 s timestep,
which ngspice's debug output traces to a NaN inside the PSP model at a clock
edge (design notes, section 3.2). The same event voids the tt trim run and
two offset samples. Where the benches run through, the blocks meet their
rows.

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
| tests/ | pytest for the measurement code and the logic |
| signoff/ | wakerx.toml, the locked limits, the open list |
| doc/ | design review table and design notes |
