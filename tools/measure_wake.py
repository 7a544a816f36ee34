#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError


def quiet_mask(time, clk, blank):
    # The comparator fires at every clk rise even in reset, and its kickback is no part of the
    # bias settling, so samples within blank seconds after each rising clk edge are left out.
    keep = np.ones(time.size, dtype=bool)
    if clk is None or blank <= 0:
        return keep
    for edge in rawfile.crossings(time, clk, clk.max() / 2, rising=True):
        keep &= ~((time >= edge) & (time <= edge + blank))
    return keep


def measure(raw, enable="en", outputs=("vo",), band=1e-3, tail=10e-6, clock=None, blank=0.0,
            start_time=None, figure="wake_us"):
    if raw.time is None:
        raise MeasurementError(f"{raw.path}: not a transient record")
    time = raw.time

    # Start instant
    if start_time is None:
        en = raw.signal(enable)
        high = en[-1]
        if high <= 0:
            raise MeasurementError(f"{enable} is not high at the end of the record")
        edges = rawfile.crossings(time, en, high / 2, rising=True)
        if edges.size == 0:
            raise MeasurementError(f"{enable} never rises through {high / 2:.4g} V")
        start = float(edges[0])
    else:
        start = start_time
        if not time[0] <= start <= time[-1]:
            raise MeasurementError(f"start {start * 1e6:.4g} us lies outside the record")

    # The reference is the last quiet sample, so a short record would hide a slow drift
    if time[-1] - start < tail:
        raise MeasurementError(
            f"record ends {(time[-1] - start) * 1e6:.4g} us after the start, "
            f"{tail * 1e6:.4g} us needed")
    keep = quiet_mask(time, raw.signal(clock) if clock else None, blank) & (time > start)
    if not keep.any():
        raise MeasurementError("no quiet sample after the start")

    # Last exit from the band after the start, worst output
    worst = 0.0
    for output in outputs:
        values = raw.signal(output)
        reference = values[keep][-1]
        window_time = np.concatenate(([start], time[keep]))
        window_values = np.concatenate(([rawfile.sample(time, values, start)], values[keep]))
        exit_time = rawfile.last_exit(window_time, window_values, reference, band)
        if exit_time is not None:
            worst = max(worst, exit_time - start)
    return [(figure, worst * 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wake time from the enable edge (or a given start) to the last exit of the "
                    "outputs from a band around their final values.")
    parser.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/wake.raw)")
    parser.add_argument("--en", default="en", help="enable signal (default en)")
    parser.add_argument("--out", action="append",
                        help="output to time, may be repeated (default vo)")
    parser.add_argument("--band-mv", type=float, default=1.0, help="half band in mV (default 1)")
    parser.add_argument("--tail-us", type=float, default=10.0,
                        help="least record length after the start in us (default 10)")
    parser.add_argument("--clk", help="clock whose rising edges start a blanking window")
    parser.add_argument("--blank-ns", type=float, default=0.0,
                        help="blanking after each rising clk edge in ns (default 0)")
    parser.add_argument("--start-us", type=float,
                        help="start instant in us, in place of the en edge")
    parser.add_argument("--figure", default="wake_us", help="name of the printed figure")
    args = parser.parse_args(argv)
    if args.blank_ns > 0 and not args.clk:
        parser.error("--blank-ns needs --clk")

    try:
        path = args.raw or rawfile.run_folder_file("wake.raw")
        start = None if args.start_us is None else args.start_us * 1e-6
        figures = measure(rawfile.read(path), args.en, args.out or ["vo"], args.band_mv * 1e-3,
                          args.tail_us * 1e-6, args.clk, args.blank_ns * 1e-9, start, args.figure)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_wake: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
