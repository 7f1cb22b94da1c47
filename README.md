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

RESULTS_TABLE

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
