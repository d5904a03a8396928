#!/usr/bin/env python3
# Made-up model runs
import math
import os

here = os.path.dirname(os.path.abspath(__file__))
supply = 1.8
states = ["A1&!A2&B1", "!A1&!A2&!B1"]
dpoly = [-5.5, -4.125, 0.0, 5.5]
dactive = [-22.5, 0.0, 22.5]
draws = [0.8, -1.1, 0.3, 1.7, -0.6]
anchor_draws = [1.2, -0.7, 0.1, -1.5, 0.4]


def log10_watts(state, temp, poly, active, sample):
    base = -9.0 if state == states[0] else -10.2
    shift = -0.09 * poly + 0.004 * active + 0.012 * (temp - 125.0) + 0.002 * poly * poly
    spread = 0.08 + 0.004 * abs(poly) + 0.0004 * (temp - 125.0)
    return base + shift + (spread * draws[sample - 1] if sample else 0.0)


# The anchor has its own level, slope, spread and draws, so every figure differs from the grid centre
def anchor_log10_watts(state, temp, poly, active, sample):
    base = -8.6 if state == states[0] else -9.3
    shift = 0.015 * (temp - 125.0)
    spread = 0.11 + 0.0006 * (temp - 125.0)
    return base + shift + (spread * anchor_draws[sample - 1] if sample else 0.0)


def write_run(folder, temps, numbering, points, formula):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "grid.tsv"), "w") as grid:
        grid.write("grid\tdpoly_nm\tdactive_nm\n")
        for index, (p, a) in zip(numbering, points):
            grid.write(f"{index}\t{p:g}\t{a:g}\n")
    lines = 0
    with open(os.path.join(folder, "OMBER_LEAK.tsv"), "w") as table:
        table.write("grid\tsample\tsupply\ttemp\tstate\ti_vpwr\ti_vpb\ti_vgnd\ti_vnb\n")
        for index, (p, a) in zip(numbering, points):
            for sample in range(len(draws) + 1):
                for temp in temps:
                    for state in states:
                        watts = 10 ** formula(state, temp, p, a, sample)
                        current = watts / supply
                        table.write(f"{index}\t{sample}\t{supply:g}\t{temp:g}\t{state}\t{-0.9 * current:.9e}\t"
                                    f"{-0.1 * current:.9e}\t{0.95 * current:.9e}\t{0.05 * current:.9e}\n")
                        lines += 1
    print(f"wrote {lines} result lines in {folder}")


# Split the grid runs by temperature, numbering the grid differently in each
grid = [(p, a) for p in dpoly for a in dactive]
write_run(os.path.join(here, "runs", "low"), [125.0, 137.5], list(range(12)), grid, log10_watts)
write_run(os.path.join(here, "runs", "high"), [150.0], list(range(11, -1, -1)), grid, log10_watts)

# Write the anchor at the grid centre only
write_run(os.path.join(here, "anchor"), [125.0, 137.5, 150.0], [0], [(0.0, 0.0)], anchor_log10_watts)
