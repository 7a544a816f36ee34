#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError


def count_ones(raw, cycles):
    if raw.time is None:
        raise MeasurementError(f"{raw.path}: not a transient record")
    time = raw.time
    clk, rst, bs = (raw.signal(name) for name in ("clk", "rst", "bs"))

    half = clk.max() / 2
    if half <= 0:
        raise MeasurementError("clk never goes high")
    releases = rawfile.crossings(time, rst, half, rising=False)
    if releases.size == 0:
        raise MeasurementError("rst is never released")

    # One bit at each falling clk edge after the release
    edges = rawfile.crossings(time, clk, half, rising=False)
    edges = edges[edges > releases[0]]
    if edges.size < cycles:
        raise MeasurementError(
            f"only {edges.size} falling clk edges follow the rst release, {cycles} needed")
    bits = np.interp(edges[:cycles], time, bs) > half
    return int(np.count_nonzero(bits))


# Integrator state at each rising clk edge after the rst release: out - ref in mV. At that edge the
# packet of the phase just ended is on Cint and the comparator decides, and ref is the amplifier's
# input, which sits at the self-bias point the gain bench measures its range from.
def residue_range(raw, cycles, out, ref):
    time = raw.time
    clk, rst = raw.signal("clk"), raw.signal("rst")
    residue = raw.signal(out) - raw.signal(ref)
    half = clk.max() / 2
    releases = rawfile.crossings(time, rst, half, rising=False)
    if releases.size == 0:
        raise MeasurementError("rst is never released")
    edges = rawfile.crossings(time, clk, half, rising=True)
    edges = edges[edges > releases[0]]
    if edges.size < cycles:
        raise MeasurementError(
            f"only {edges.size} rising clk edges follow the rst release, {cycles} needed")
    states = np.interp(edges[:cycles], time, residue) * 1e3
    return float(states.max()), float(states.min())


def ideal_density(raw, alpha, vbe1="vbe1", vbe8="vbe8"):
    if raw.points != 1:
        raise MeasurementError(f"{raw.path}: {raw.points} points, an operating point has one")
    vbe = float(raw.signal(vbe1)[0])
    dvbe = vbe - float(raw.signal(vbe8)[0])
    if vbe <= 0 or dvbe <= 0:
        raise MeasurementError(f"front end not biased (VBE {vbe:.4g} V, dVBE {dvbe:.4g} V)")
    return alpha * dvbe / (vbe + alpha * dvbe)


def measure(tran, operating_point, cycles=128, alpha=10.0, vbe1="vbe1", vbe8="vbe8",
            residue=None):
    ones = count_ones(tran, cycles)
    mu = ideal_density(operating_point, alpha, vbe1, vbe8)
    density = ones / cycles
    figures = [
        ("ones", ones),
        ("density", density),
        ("mu", mu),
        ("density_err", abs(density - mu)),
    ]
    if residue is not None:
        top, bottom = residue_range(tran, cycles, *residue)
        figures += [("residue_top_mv", top), ("residue_bottom_mv", bottom)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        allow_abbrev=False,
        description="Ones-density of bs after reset against mu from the operating point.")
    parser.add_argument("tran", nargs="?",
                        help="transient raw file (default $SIGNOFF_DIR/density.raw)")
    parser.add_argument("op", nargs="?",
                        help="operating point raw file (default $SIGNOFF_DIR/density_op.raw)")
    parser.add_argument("--cycles", type=int, default=128, help="counted cycles (default 128)")
    parser.add_argument("--alpha", type=float, default=10.0, help="capacitor ratio (default 10)")
    parser.add_argument("--vbe1", default="vbe1", help="one-unit emitter node (default vbe1)")
    parser.add_argument("--vbe8", default="vbe8", help="eight-unit emitter node (default vbe8)")
    parser.add_argument("--residue", nargs=2, metavar=("OUT", "REF"),
                        help="also print the range of OUT - REF at the rising clk edges, in mV")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")

    try:
        tran_path = args.tran or rawfile.run_folder_file("density.raw")
        op_path = args.op or rawfile.run_folder_file("density_op.raw")
        figures = measure(rawfile.read(tran_path), rawfile.read(op_path),
                          args.cycles, args.alpha, args.vbe1, args.vbe8, args.residue)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_density: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
