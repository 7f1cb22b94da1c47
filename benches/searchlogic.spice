* ---- searchlogic.spice : start-up search logic through d_cosim ----

* The RTL runs in Icarus. Bench nodes: clk, dout, rst_n and thr5..thr0 in,
* code5..code0, done, sat and arst out. d_cosim maps the first listed node to the
* most significant bit of each vector.
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search"]
.model inbridge  adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=1n fall_delay=1n
.model outbridge dac_bridge out_low=0 out_high={vdd_dig} t_rise=20n t_fall=20n

Ain     [thr5 thr4 thr3 thr2 thr1 thr0 dout rst_n clk] [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] inbridge
Alogic  [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] [d_arst d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trimlogic
Aout    [d_arst d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [arst sat done code5 code4 code3 code2 code1 code0] outbridge
