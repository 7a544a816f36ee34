#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError


def edge_times(time, signals):
    # Rising and falling crossings at half swing of every signal given, in time order
    edges = []
    for values in signals:
        half = values.max() / 2
        if half <= 0:
            continue
        edges.append(rawfile.crossings(time, values, half, rising=True))
        edges.append(rawfile.crossings(time, values, half, rising=False))
    return np.sort(np.concatenate(edges)) if edges else np.empty(0)


def blank_windows(edges, blank, lead=0.0):
    # One window from lead before each edge to blank after it; overlapping windows are merged
    windows = []
    if blank <= 0 and lead <= 0:
        return windows
    for edge in edges:
        begin, end = edge - lead, edge + blank
        if windows and begin <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], end)
        else:
            windows.append([begin, end])
    return [tuple(window) for window in windows]


def quiet_mask(time, windows):
    keep = np.ones(time.size, dtype=bool)
    for begin, end in windows:
        keep &= ~((time >= begin) & (time <= end))
    return keep


def _window_end(windows, instant):
    for begin, end in windows:
        if begin <= instant <= end:
            return end
    raise MeasurementError(f"no blanking window holds {instant * 1e6:.6g} us")


def settle_time(time, values, keep, windows, start, stop, reference, band):
    """Last exit of values from reference +/- band between start and stop, None if none.

    Blanked samples are left out. When the last quiet sample outside the band is followed by a
    blanking window, the exit is hidden inside that window, so the answer is the window's end.
    """
    index = np.nonzero(keep & (time > start) & (time <= stop))[0]
    first = np.searchsorted(time, start, side="right")
    # The start itself counts as a quiet sample just ahead of the first sample after it
    points_time = np.concatenate(([start], time[index]))
    points_value = np.concatenate(([rawfile.sample(time, values, start)], values[index]))
    points_index = np.concatenate(([first - 1], index))

    deviation = points_value - reference
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == points_time.size - 1:
        return float(points_time[-1])
    if points_index[last + 1] != points_index[last] + 1:
        # a blanked sample lies between this one and the next quiet one
        return float(_window_end(windows, time[points_index[last] + 1]))
    edge = band if deviation[last] > 0 else -band
    d0, d1 = deviation[last], deviation[last + 1]
    t0, t1 = points_time[last], points_time[last + 1]
    return float(t0 + (edge - d0) * (t1 - t0) / (d1 - d0))


def kick_lengths(time, values, edges, start, stop, reference, band, lead=0.0):
    """For each edge at which values sit inside the band, how long they stay out after it.

    The kick ends at the last exit from the band before the blanking of the next edge begins (or
    before the stop). Edges at which the output is still outside the band are settling, not
    kicks, and are not counted.
    """
    lengths = []
    inside = edges[(edges > start) & (edges < stop)]
    for position, edge in enumerate(inside):
        before = np.nonzero(time < edge - lead)[0]
        if before.size == 0 or abs(values[before[-1]] - reference) > band:
            continue
        end = inside[position + 1] - lead if position + 1 < inside.size else stop
        span = (time >= edge) & (time <= end)
        if not span.any():
            continue
        span_time = np.concatenate(([edge], time[span]))
        span_value = np.concatenate(([rawfile.sample(time, values, edge)], values[span]))
        exit_time = rawfile.last_exit(span_time, span_value, reference, band)
        lengths.append((float(edge), 0.0 if exit_time is None else exit_time - edge))
    return lengths


def measure(raw, enable="en", outputs=("vo",), band=1e-3, tail=10e-6, edge_signals=(),
            blank=0.0, lead=0.0, start_time=None, stop_signal=None, figure="wake_us"):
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

    # Stop instant: the first fall of the stop signal after the start, or the end of the record
    if stop_signal is None:
        stop = float(time[-1])
    else:
        held = raw.signal(stop_signal)
        half = held.max() / 2
        falls = rawfile.crossings(time, held, half, rising=False) if half > 0 else np.empty(0)
        falls = falls[falls > start]
        if falls.size == 0:
            raise MeasurementError(f"{stop_signal} does not fall after the start")
        stop = float(falls[0])

    # Blanking around the edges of the comparator clock
    edges = edge_times(time, [raw.signal(name) for name in edge_signals])
    windows = blank_windows(edges, blank, lead)
    keep = quiet_mask(time, windows)
    before_stop = keep & (time > start) & (time < stop)
    if not before_stop.any():
        raise MeasurementError("no quiet sample between the start and the stop")
    # The reference is the last quiet sample, so a short record would hide a slow drift
    reference_time = time[before_stop][-1]
    if reference_time - start < tail:
        raise MeasurementError(
            f"last quiet sample {(reference_time - start) * 1e6:.4g} us after the start, "
            f"{tail * 1e6:.4g} us needed")

    # Last exit from the band after the start, worst output
    worst = 0.0
    kick = 0.0
    for output in outputs:
        values = raw.signal(output)
        reference = values[before_stop][-1]
        exit_time = settle_time(time, values, keep, windows, start, reference_time, reference,
                                band)
        if exit_time is not None:
            worst = max(worst, exit_time - start)
        for edge, length in kick_lengths(time, values, edges, start, stop, reference, band,
                                         lead):
            if length > blank:
                raise MeasurementError(
                    f"{output} stays out of the band for {length * 1e9:.4g} ns after the edge "
                    f"at {edge * 1e6:.6g} us, longer than the blanking of {blank * 1e9:.4g} ns")
            kick = max(kick, length)

    figures = [(figure, worst * 1e6)]
    if edge_signals:
        figures.append(("kick_ns", kick * 1e9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wake time from the enable edge (or a given start) to the last exit of the "
                    "outputs from a band around their values at the end of the record, or just "
                    "before a stop signal falls.")
    parser.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/wake.raw)")
    parser.add_argument("--en", default="en", help="enable signal (default en)")
    parser.add_argument("--out", action="append",
                        help="output to time, may be repeated (default vo)")
    parser.add_argument("--band-mv", type=float, default=1.0, help="half band in mV (default 1)")
    parser.add_argument("--tail-us", type=float, default=10.0,
                        help="least time from the start to the reference sample in us "
                             "(default 10)")
    parser.add_argument("--edges", action="append",
                        help="signal whose rising and falling edges each start a blanking "
                             "window, may be repeated")
    parser.add_argument("--blank-ns", type=float, default=0.0,
                        help="blanking after each edge in ns (default 0)")
    parser.add_argument("--lead-ns", type=float, default=0.0,
                        help="blanking ahead of each edge in ns (default 0)")
    parser.add_argument("--start-us", type=float,
                        help="start instant in us, in place of the en edge")
    parser.add_argument("--stop", help="signal whose first fall after the start ends the record")
    parser.add_argument("--figure", default="wake_us", help="name of the printed figure")
    args = parser.parse_args(argv)
    if (args.blank_ns > 0 or args.lead_ns > 0) and not args.edges:
        parser.error("--blank-ns and --lead-ns need --edges")

    try:
        path = args.raw or rawfile.run_folder_file("wake.raw")
        start = None if args.start_us is None else args.start_us * 1e-6
        figures = measure(rawfile.read(path), args.en, args.out or ["vo"], args.band_mv * 1e-3,
                          args.tail_us * 1e-6, args.edges or [], args.blank_ns * 1e-9,
                          args.lead_ns * 1e-9, start, args.stop, args.figure)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_wake: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
