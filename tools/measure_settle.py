#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError


def _edge_in(edges, begin, end, label, clock_edge):
    found = edges[(edges >= begin) & (edges < end)]
    if found.size != 1:
        raise MeasurementError(
            f"{found.size} {label} edges around the clk rising edge at {clock_edge * 1e6:.4f} us")
    return float(found[0])


def measure(raw, start=2e-6, tolerance=1e-3):
    if raw.time is None:
        raise MeasurementError(f"{raw.path}: not a transient record")
    time = raw.time
    clk, vo, cclk, oe, az = (raw.signal(name) for name in ("clk", "vo", "cclk", "oe", "az"))

    half = clk.max() / 2
    if half <= 0:
        raise MeasurementError("clk never goes high")
    clk_fall = rawfile.crossings(time, clk, half, rising=False)
    clk_rise = rawfile.crossings(time, clk, half, rising=True)
    cclk_rise = rawfile.crossings(time, cclk, half, rising=True)
    cclk_fall = rawfile.crossings(time, cclk, half, rising=False)
    oe_fall = rawfile.crossings(time, oe, half, rising=False)
    az_rise = rawfile.crossings(time, az, half, rising=True)

    # Phi2 windows
    # A packet is the change of vo between the ends of two windows in a row. vo itself starts each window from the self-bias point, where S_az left it,
    # so its jump within a window is the integrator state and not the packet.
    settle, steps = [], []
    previous_end = None
    for index, begin in enumerate(clk_fall):
        later_rise = clk_rise[clk_rise > begin]
        later_cclk = cclk_rise[cclk_rise > begin]
        next_fall = clk_fall[index + 1] if index + 1 < clk_fall.size else None
        if later_rise.size == 0 or later_cclk.size == 0:
            if next_fall is None:
                break
            raise MeasurementError(f"phi2 window at {begin * 1e6:.4f} us has no clk or cclk rise")
        if next_fall is not None and later_cclk[0] > next_fall:
            raise MeasurementError(f"cclk does not rise in the cycle at {begin * 1e6:.4f} us")
        # The window closes at the clk rising edge, because the comparator's kickback starts
        # before cclk reaches half swing.
        sampling = later_rise[0]

        vo_start = rawfile.sample(time, vo, begin)
        vo_end = rawfile.sample(time, vo, sampling)
        if begin < start or previous_end is None:
            previous_end = vo_end
            continue
        step = vo_end - previous_end
        previous_end = vo_end
        inside = (time > begin) & (time < sampling)
        window_time = np.concatenate(([begin], time[inside], [sampling]))
        window_vo = np.concatenate(([vo_start], vo[inside], [vo_end]))
        exit_time = rawfile.last_exit(window_time, window_vo, vo_end, tolerance * abs(step))
        settle.append(0.0 if exit_time is None else exit_time - begin)
        steps.append(step)

    if not steps:
        raise MeasurementError(f"no complete phi2 window after {start * 1e6:.4g} us")
    if max(steps) <= 0 or min(steps) >= 0:
        raise MeasurementError("the record does not step vo both up and down")

    # Edge order at clk rise
    # Each edge is searched from the clk fall before to the clk fall after, so a swapped pair
    # still gives one edge of each and a negative delay.
    delays = []
    for rise in clk_rise:
        before = clk_fall[clk_fall < rise]
        after = clk_fall[clk_fall > rise]
        if before.size == 0 or before[-1] < start or after.size == 0:
            continue
        cclk_edge = _edge_in(cclk_rise, before[-1], after[0], "cclk rising", rise)
        oe_edge = _edge_in(oe_fall, before[-1], after[0], "oe falling", rise)
        az_edge = _edge_in(az_rise, before[-1], after[0], "az rising", rise)
        cclk_end = cclk_fall[cclk_fall > cclk_edge]
        if cclk_end.size == 0:
            raise MeasurementError(f"cclk does not fall after its rise at {cclk_edge * 1e6:.4f} us")
        delays.append((cclk_edge - rise, oe_edge - cclk_edge, az_edge - oe_edge, cclk_end[0] - cclk_edge))
    if not delays:
        raise MeasurementError(f"no complete clk cycle after {start * 1e6:.4g} us")
    delays = np.array(delays)

    return [
        ("settle_ns", max(settle) * 1e9),
        ("steps", len(steps)),
        ("step_up_mv", max(steps) * 1e3),
        ("step_down_mv", min(steps) * 1e3),
        ("clk_cclk_ns", delays[:, 0].min() * 1e9),
        ("cclk_oe_ns", delays[:, 1].min() * 1e9),
        ("oe_az_ns", delays[:, 2].min() * 1e9),
        ("cclk_high_ns", delays[:, 3].min() * 1e9),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        allow_abbrev=False,
        description="Integrator settling in phi2 and the switch order at the clk rising edge.")
    parser.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/settle.raw)")
    parser.add_argument("--start-us", type=float, default=2.0,
                        help="skip windows and cycles that begin earlier (default 2)")
    args = parser.parse_args(argv)

    try:
        path = args.raw or rawfile.run_folder_file("settle.raw")
        figures = measure(rawfile.read(path), args.start_us * 1e-6)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_settle: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
