#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clockbreak.py : writes benches/clockbreak.spice
# ---------------------------------------------------------------------------
"""Step bounds for the clocked whole-receiver benches.

Run from the project root: python3 benches/clockbreak.py
"""

from pathlib import Path

# ---------------------------------------------------------------- clock
PERIOD_NS = 5000
RISE_NS = 4490              # start of the clk rise in the first period
FALL_NS = 6990              # start of the clk fall

# ---------------------------------------------------------------- edge windows, breakpoints
EDGE_SPAN_NS = 30           # fine span after each clock edge
EDGE_STEP_NS = 2

# ---------------------------------------------------------------- regeneration window, no breakpoints
# Two sines in quadrature across ideal capacitors hold the truncation-error
# step near 3 ns while they are on. Their frequency sets the step; their
# capacitors carry only the sources' own current.
REGEN_START_NS = 30         # after the rise, where the edge span ends
REGEN_END_NS = 1300         # a decision near the trip point regenerates up to here
GATE_RAMP_NS = 5
STEP_HZ = 10e6


def breakpoints():
    times = []
    times += range(RISE_NS, RISE_NS + EDGE_SPAN_NS + 1, EDGE_STEP_NS)
    times += range(FALL_NS, FALL_NS + EDGE_SPAN_NS + 1, EDGE_STEP_NS)
    return sorted(set(times))


def gate_points():
    on = RISE_NS + REGEN_START_NS
    off = RISE_NS + REGEN_END_NS
    return [(0, 0), (RISE_NS, 0), (on, 0), (on + GATE_RAMP_NS, 1), (off, 1),
            (off + GATE_RAMP_NS, 0), (RISE_NS + PERIOD_NS, 0)]


def wrap(points):
    lines = []
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    return lines


def deck():
    comb = ["0 0"]
    for index, time in enumerate(breakpoints()):
        comb.append(f"{time}n {0.001 if index % 2 else 0}")
    comb.append(f"{RISE_NS + PERIOD_NS}n 0")
    gate = [f"{time}n {level}" if time else "0 0" for time, level in gate_points()]
    return "\n".join([
        "* ---- clockbreak.spice : step bounds at the 200 kHz clock edges ----",
        "",
        "* Written by benches/clockbreak.py, do not edit.",
        "*",
        "* The kit's PSP103 has no voltage limiting, so one long step across a clock",
        "* edge or a regeneration sends Newton to absurd voltages. This bench-only",
        f"* source puts a breakpoint every {EDGE_STEP_NS} ns for {EDGE_SPAN_NS} ns after each clk edge. The",
        "* clock's rise starts at 4.49 us and its fall at 6.99 us.",
        "Vbkp    bkp 0 pwl(",
        *wrap(comb),
        f"+ ) r={RISE_NS}n",
        "Rbkp    bkp 0 1k",
        "",
        f"* From {REGEN_START_NS} ns to {REGEN_END_NS} ns after each rise, where a decision near the trip",
        f"* point regenerates, two {STEP_HZ / 1e6:g} MHz sines in quadrature on ideal capacitors bound",
        "* the step through the truncation-error control, without breakpoints:",
        "* after each breakpoint ngspice restarts at a tenth of the gap, so a comb",
        "* costs about four points a gap.",
        "Vstepg  stepg 0 pwl(",
        *wrap(gate),
        f"+ ) r={RISE_NS}n",
        f"Bsteps  steps 0 v = v(stepg)*sin(2*pi*{STEP_HZ / 1e6:g}e6*time)",
        f"Bstepc  stepc 0 v = v(stepg)*cos(2*pi*{STEP_HZ / 1e6:g}e6*time)",
        "Csteps  steps 0 1n",
        "Cstepc  stepc 0 1n",
        "",
    ])


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "clockbreak.spice"
    target.write_text(deck())
