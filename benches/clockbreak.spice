* ---- clockbreak.spice : step bounds at the 200 kHz clock edges ----

* Written by benches/clockbreak.py, do not edit.
*
* The kit's PSP103 has no voltage limiting, so one long step across a clock
* edge or a regeneration sends Newton to absurd voltages. This bench-only
* source puts a breakpoint every 2 ns for 30 ns after each clk edge. The
* clock's rise starts at 4.49 us and its fall at 6.99 us.
Vbkp    bkp 0 pwl(
+ 0 0 4490n 0 4492n 0.001 4494n 0 4496n 0.001 4498n 0 4500n 0.001 4502n 0
+ 4504n 0.001 4506n 0 4508n 0.001 4510n 0 4512n 0.001 4514n 0 4516n 0.001 4518n 0
+ 4520n 0.001 6990n 0 6992n 0.001 6994n 0 6996n 0.001 6998n 0 7000n 0.001 7002n 0
+ 7004n 0.001 7006n 0 7008n 0.001 7010n 0 7012n 0.001 7014n 0 7016n 0.001 7018n 0
+ 7020n 0.001 9490n 0
+ ) r=4490n
Rbkp    bkp 0 1k

* From 30 ns to 1300 ns after each rise, where a decision near the trip
* point regenerates, two 10 MHz sines in quadrature on ideal capacitors bound
* the step through the truncation-error control, without breakpoints:
* after each breakpoint ngspice restarts at a tenth of the gap, so a comb
* costs about four points a gap.
Vstepg  stepg 0 pwl(
+ 0 0 4490n 0 4520n 0 4525n 1 5790n 1 5795n 0 9490n 0
+ ) r=4490n
Bsteps  steps 0 v = v(stepg)*sin(2*pi*10e6*time)
Bstepc  stepc 0 v = v(stepg)*cos(2*pi*10e6*time)
Csteps  steps 0 1n
Cstepc  stepc 0 1n
