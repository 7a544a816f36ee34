#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import rawfile
from rawfile import MeasurementError

ALPHA = 10.0
BITS = [f"c{index}" for index in range(10)]


# Each conversion runs from a falling edge of rst to the next rise of valid. Its code is read 100 ns
# after valid rises, and VBE, dVBE and vdd are averaged at the ends of its phi1 phases, 20 ns before
# each falling clk edge.
def conversions(raw):
    time = raw.time
    clk, rst, valid = (raw.signal(name) for name in ("clk", "rst", "valid"))
    half = clk.max() / 2
    starts = rawfile.crossings(time, rst, half, rising=False)
    ends = rawfile.crossings(time, valid, half, rising=True)
    falls = rawfile.crossings(time, clk, half, rising=False)
    results = []
    for end in ends:
        begun = starts[starts < end]
        if begun.size == 0 or end + 100e-9 > time[-1]:
            raise MeasurementError(f"valid rises at {end * 1e6:.3f} us with no whole conversion before it")
        instant = end + 100e-9
        code = sum(1 << index for index, bit in enumerate(BITS)
                   if rawfile.sample(time, raw.signal(bit), instant) > half)
        phi1 = falls[(falls > begun[-1]) & (falls < end)] - 20e-9
        vbe1 = np.interp(phi1, time, raw.signal("xafe.vbe1"))
        vbe8 = np.interp(phi1, time, raw.signal("xafe.vbe8"))
        mode = rawfile.sample(time, raw.signal("mode_held"), begun[-1]) > half
        results.append((mode, code, phi1.size, float(np.mean(vbe1)), float(np.mean(vbe1 - vbe8)),
                        float(np.mean(np.interp(phi1, time, raw.signal("vdd"))))))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(allow_abbrev=False,
                                     description="Codes of a temperature and a supply conversion in one record.")
    parser.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/modes.raw)")
    args = parser.parse_args(argv)
    try:
        found = conversions(rawfile.read(args.raw or rawfile.run_folder_file("modes.raw")))
        if [mode for mode, *_ in found] != [False, True]:
            raise MeasurementError(f"expected a temperature then a supply conversion, found modes {found}")
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"measure_modes: {error}", file=sys.stderr)
        return 1

    figures = []
    for (mode, code, cycles, vbe, dvbe, supply), name in zip(found, ("temperature", "supply")):
        reference = vbe + ALPHA * dvbe
        mu = reference / (supply + reference) if mode else ALPHA * dvbe / reference
        figures += [(f"{name}_code", code), (f"{name}_cycles", cycles), (f"{name}_mu", mu),
                    (f"{name}_density_err", abs(code / 1024 - mu))]
    *_, vbe, dvbe, supply = found[1]
    density = found[1][1] / 1024
    figures += [("supply_v", supply), ("supply_read_v", (vbe + ALPHA * dvbe) * (1 - density) / density)]
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
