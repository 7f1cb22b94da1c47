* ---- clockbreak.spice : step bounds at the 200 kHz clock edges ----

* The kit's PSP103 has no voltage limiting, so one long step across a clock
* edge or a regeneration sends Newton to absurd voltages. This bench-only
* source puts a breakpoint every 2 ns for 30 ns after each clk edge of a
* clock whose rise starts at 4.49 us and whose fall starts at 6.99 us.
Vbkp    bkp 0 pwl(0 0 4490n 0 4492n 0.001 4494n 0 4496n 0.001 4498n 0 4500n 0.001
+ 4502n 0 4504n 0.001 4506n 0 4508n 0.001 4510n 0 4512n 0.001 4514n 0 4516n 0.001
+ 4518n 0 4520n 0.001 6990n 0 6992n 0.001 6994n 0 6996n 0.001 6998n 0 7000n 0.001
+ 7002n 0 7004n 0.001 7006n 0 7008n 0.001 7010n 0 7012n 0.001 7014n 0 7016n 0.001
+ 7018n 0 7020n 0.001 9490n 0) r=4490n
Rbkp    bkp 0 1k
