#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clockbreak.py : writes benches/clockbreak.spice
# ---------------------------------------------------------------------------
"""Breakpoint source for the clocked whole-receiver benches.

Run from the project root: python3 benches/clockbreak.py
"""

from pathlib import Path

# ---------------------------------------------------------------- clock
PERIOD_NS = 5000
RISE_NS = 4490              # start of the clk rise in the first period
FALL_NS = 6990              # start of the clk fall

# ---------------------------------------------------------------- windows
EDGE_SPAN_NS = 30           # fine span after each clock edge
EDGE_STEP_NS = 2
REGEN_END_NS = 1300         # end of the regeneration span after the rise
REGEN_STEP_NS = 5


def breakpoints():
    times = []
    times += range(RISE_NS, RISE_NS + EDGE_SPAN_NS + 1, EDGE_STEP_NS)
    times += range(RISE_NS + EDGE_SPAN_NS + REGEN_STEP_NS, RISE_NS + REGEN_END_NS + 1, REGEN_STEP_NS)
    times += range(FALL_NS, FALL_NS + EDGE_SPAN_NS + 1, EDGE_STEP_NS)
    return sorted(set(times))


def deck():
    points = ["0 0"]
    for index, time in enumerate(breakpoints()):
        points.append(f"{time}n {0.001 if index % 2 else 0}")
    points.append(f"{RISE_NS + PERIOD_NS}n 0")
    lines = []
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    return "\n".join([
        "* ---- clockbreak.spice : step bounds at the 200 kHz clock edges ----",
        "",
        "* Written by benches/clockbreak.py, do not edit.",
        "*",
        "* The kit's PSP103 has no voltage limiting, so one long step across a clock",
        "* edge or a regeneration sends Newton to absurd voltages. This bench-only",
        f"* source puts a breakpoint every {EDGE_STEP_NS} ns for {EDGE_SPAN_NS} ns after each clk edge, and every",
        f"* {REGEN_STEP_NS} ns up to {REGEN_END_NS} ns after each rise, where a decision near the trip point",
        "* regenerates. The clock's rise starts at 4.49 us and its fall at 6.99 us.",
        "Vbkp    bkp 0 pwl(",
        *lines,
        f"+ ) r={RISE_NS}n",
        "Rbkp    bkp 0 1k",
        "",
    ])


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "clockbreak.spice"
    target.write_text(deck())
