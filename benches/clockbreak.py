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

# ngspice drops the first breakpoint of each repeat of a PWL source, so the
# source repeats from a quiet time ahead of the rise, where a throwaway
# point takes the loss.
REPEAT_NS = 4000
THROWAWAY_NS = 4200

# ---------------------------------------------------------------- windows
EDGE_SPAN_NS = 30           # fine span after each clock edge
EDGE_STEP_NS = 2
REGEN_END_NS = 1300         # end of the regeneration span after the rise
REGEN_STEP_NS = 5

# The minimum inverter chains of the bbamp2 and comparator clocks switch 8 to
# 12 ns after the rise starts and 13 to 16 ns after the fall starts, with
# edges of tens of picoseconds, at every corner.
CHAIN_RISE_NS = (7, 13)
CHAIN_FALL_NS = (11, 17)
CHAIN_STEP_PS = 500


def span(start_ns, end_ns, step_ps):
    return range(1000 * start_ns, 1000 * end_ns + 1, step_ps)


def breakpoints():
    """Breakpoint times in ps within one clock period."""
    times = []
    times += span(RISE_NS, RISE_NS + EDGE_SPAN_NS, 1000 * EDGE_STEP_NS)
    times += span(RISE_NS + EDGE_SPAN_NS + REGEN_STEP_NS, RISE_NS + REGEN_END_NS, 1000 * REGEN_STEP_NS)
    times += span(FALL_NS, FALL_NS + EDGE_SPAN_NS, 1000 * EDGE_STEP_NS)
    times += span(RISE_NS + CHAIN_RISE_NS[0], RISE_NS + CHAIN_RISE_NS[1], CHAIN_STEP_PS)
    times += span(FALL_NS + CHAIN_FALL_NS[0], FALL_NS + CHAIN_FALL_NS[1], CHAIN_STEP_PS)
    return sorted(set(times))


def deck():
    points = ["0 0", f"{REPEAT_NS}n 0", f"{THROWAWAY_NS}n 0.001"]
    for index, time in enumerate(breakpoints()):
        points.append(f"{time / 1000:g}n {0.001 if index % 2 else 0}")
    points.append(f"{REPEAT_NS + PERIOD_NS}n 0")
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
        f"* regenerates, and every {CHAIN_STEP_PS / 1000:g} ns across the edges of the clock inverter chains",
        f"* ({CHAIN_RISE_NS[0]} to {CHAIN_RISE_NS[1]} ns after the rise, {CHAIN_FALL_NS[0]} to {CHAIN_FALL_NS[1]} ns after the fall).",
        "* The clock's rise starts at 4.49 us and its fall at 6.99 us.",
        "* The source repeats from 4 us, because ngspice drops the first breakpoint",
        "* of each repeat, and the point at 4.2 us takes that loss.",
        "Vbkp    bkp 0 pwl(",
        *lines,
        f"+ ) r={REPEAT_NS}n",
        "Rbkp    bkp 0 1k",
        "",
    ])


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "clockbreak.spice"
    target.write_text(deck())
