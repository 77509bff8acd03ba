#!/usr/bin/env python3
"""Edges of a clock written by ngspice's wrdata: cycle count and duty cycle in a window,
and the time after which every period stays within a tolerance of the final one."""

import argparse
import os
import sys


def read_wave(path):
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: expected time and value")
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    # ngspice writes a breakpoint twice at the same time, so only a step back fails
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return times, values


def rising_edges(times, values, level):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, level):
    inverted = [-value for value in values]
    return rising_edges(times, inverted, -level)


def duty_cycle(rises, falls, start, stop):
    # high time over period, summed over the whole cycles that start in the window
    rises = [edge for edge in rises if start <= edge < stop]
    if len(rises) < 2:
        raise ValueError("fewer than two rising edges in the window")
    high = 0.0
    for earlier, later in zip(rises, rises[1:]):
        fall = next((edge for edge in falls if earlier < edge < later), None)
        if fall is None:
            raise ValueError(f"no falling edge between the rising edges at {earlier:.4e} and {later:.4e} s")
        high += fall - earlier
    return high / (rises[-1] - rises[0])


def count_cycles(edges, start, stop):
    return sum(1 for edge in edges if start <= edge < stop)


def settle_time(edges, tolerance, final_periods):
    # final period from the last periods; the clock has settled at the edge after
    # which no period leaves the band
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < 2 * final_periods:
        raise ValueError(f"only {len(periods)} periods, too few to judge settling")
    tail = sorted(periods[-final_periods:])
    final = tail[len(tail) // 2]
    if any(abs(period - final) > tolerance * final for period in periods[-final_periods:]):
        raise ValueError("the last periods are not steady, so the run ends before the clock settles")
    settled = 0
    for index, period in enumerate(periods):
        if abs(period - final) > tolerance * final:
            settled = index + 1
    return edges[settled], final


def threshold(text):
    if text != "half-vdd":
        return float(text)
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise ValueError("half-vdd needs SIGNOFF_VDD")
    return float(supply) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("--level", required=True, help="threshold in volts, or half-vdd")
    parser.add_argument("--prefix", default="")
    sub = parser.add_subparsers(dest="mode", required=True)
    cycles = sub.add_parser("cycles")
    cycles.add_argument("--start", type=float, required=True)
    cycles.add_argument("--stop", type=float, required=True)
    settle = sub.add_parser("settle")
    settle.add_argument("--tolerance", type=float, default=0.01)
    settle.add_argument("--final", type=int, default=32)
    args = parser.parse_args(argv)

    path = args.wave
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    times, values = read_wave(path)
    edges = rising_edges(times, values, threshold(args.level))
    if args.mode == "cycles":
        if args.stop > times[-1] or args.start < times[0]:
            raise ValueError("count window lies outside the simulated time")
        print(f"{args.prefix}cycles = {count_cycles(edges, args.start, args.stop)}")
        falls = falling_edges(times, values, threshold(args.level))
        duty = duty_cycle(edges, falls, args.start, args.stop)
        print(f"{args.prefix}duty_pct = {100 * duty:.2f}")
    else:
        when, final = settle_time(edges, args.tolerance, args.final)
        print(f"{args.prefix}clock_us = {when * 1e6:.3f}")
        print(f"{args.prefix}period_ns = {final * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"clock_edges: {error}", file=sys.stderr)
        sys.exit(1)
