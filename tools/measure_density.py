#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError


def decision_bits(raw, cycles):
    """bs at each of the first cycles falling clk edges after the rst release."""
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
    return np.interp(edges[:cycles], time, bs) > half


def count_ones(raw, cycles):
    return int(np.count_nonzero(decision_bits(raw, cycles)))


# The decimation counter's code, read 100 ns after valid first rises: bits[0] is the LSB. ones is
# then the code in counts of 1/1024, so the whole conversion is judged by what the logic counted.
def counter_code(raw, bits, valid="valid"):
    time = raw.time
    strobe = raw.signal(valid)
    half = raw.signal("clk").max() / 2
    rises = rawfile.crossings(time, strobe, half, rising=True)
    if rises.size == 0:
        raise MeasurementError(f"{valid} never rises")
    instant = rises[0] + 100e-9
    if instant > time[-1]:
        raise MeasurementError(f"record ends before {valid} has settled")
    levels = [float(np.interp(instant, time, raw.signal(bit))) for bit in bits]
    return sum(1 << index for index, level in enumerate(levels) if level > half), float(rises[0])


# Integrator state at each rising clk edge after the rst release: out - ref in V. At that edge the
# packet of the phase just ended is on Cint and the comparator decides, and ref is the amplifier's
# input, which sits at the self-bias point the gain bench measures its range from. states[k] follows
# the packet of the k-th counted bit.
def states(raw, cycles, out, ref):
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
    return np.interp(edges[:cycles], time, residue)


def residue_range(raw, cycles, out, ref):
    """Highest and lowest state in mV."""
    values = states(raw, cycles, out, ref) * 1e3
    return float(values.max()), float(values.min())


# VBE and dVBE of the converting front end itself, sampled lead seconds before each counted falling
# clk edge. That is the end of phi1, where both emitters have recovered from every plate kick and
# carry their DC values, so mu is taken from the same die and the same draw as the ones count.
def front_end_vbe(raw, cycles, vbe1="vbe1", vbe8="vbe8", lead=20e-9):
    time = raw.time
    clk, rst = raw.signal("clk"), raw.signal("rst")
    half = clk.max() / 2
    releases = rawfile.crossings(time, rst, half, rising=False)
    if releases.size == 0:
        raise MeasurementError("rst is never released")
    edges = rawfile.crossings(time, clk, half, rising=False)
    edges = edges[edges > releases[0]][:cycles]
    if edges.size < cycles:
        raise MeasurementError(
            f"only {edges.size} falling clk edges follow the rst release, {cycles} needed")
    instants = edges - lead
    vbe = float(np.mean(np.interp(instants, time, raw.signal(vbe1))))
    dvbe = vbe - float(np.mean(np.interp(instants, time, raw.signal(vbe8))))
    if vbe <= 0 or dvbe <= 0:
        raise MeasurementError(f"front end not biased (VBE {vbe:.4g} V, dVBE {dvbe:.4g} V)")
    return vbe, dvbe


def measure(tran, cycles=128, alpha=10.0, vbe1="vbe1", vbe8="vbe8", residue=None, lead=20e-9,
            code=None):
    vbe, dvbe = front_end_vbe(tran, cycles, vbe1, vbe8, lead)
    mu = alpha * dvbe / (vbe + alpha * dvbe)
    if code is None:
        ones = count_ones(tran, cycles)
        density = ones / cycles
        figures = [("ones", ones)]
    else:
        value, valid_time = counter_code(tran, code)
        density = value / 1024
        figures = [("code", value), ("valid_us", valid_time * 1e6)]
    figures += [
        ("density", density),
        ("vbe_mv", vbe * 1e3),
        ("dvbe_mv", dvbe * 1e3),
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
        description="Ones-density of bs after reset against mu from the same record's front end.")
    parser.add_argument("tran", nargs="?",
                        help="transient raw file (default $SIGNOFF_DIR/density.raw)")
    parser.add_argument("--cycles", type=int, default=128, help="counted cycles (default 128)")
    parser.add_argument("--alpha", type=float, default=10.0, help="capacitor ratio (default 10)")
    parser.add_argument("--vbe1", default="vbe1", help="one-unit emitter node (default vbe1)")
    parser.add_argument("--vbe8", default="vbe8", help="eight-unit emitter node (default vbe8)")
    parser.add_argument("--lead-ns", type=float, default=20.0,
                        help="emitters sampled this long before each falling clk edge (default 20)")
    parser.add_argument("--residue", nargs=2, metavar=("OUT", "REF"),
                        help="also print the range of OUT - REF at the rising clk edges, in mV")
    parser.add_argument("--code", nargs=10, metavar="BIT",
                        help="judge the 10-bit counter code (LSB first) read at valid, in place of "
                             "the ones counted on bs")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")
    if not 0 < args.lead_ns < 500:
        parser.error("--lead-ns must lie inside the clk-high half period")

    try:
        tran_path = args.tran or rawfile.run_folder_file("density.raw")
        figures = measure(rawfile.read(tran_path), args.cycles, args.alpha, args.vbe1, args.vbe8,
                          args.residue, args.lead_ns * 1e-9, args.code)
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_density: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
