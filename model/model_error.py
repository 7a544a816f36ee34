#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import fit
import transfer
from transfer import ModelError

NOMINAL = transfer.ROOT / "model/nominal.args"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ModelError("run under signoff: SIGNOFF_DIR is not set")
        fitted, checks = fit.run(folder / "fit", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        arguments = transfer.read_arguments(folder / "fit/model.args")

        # TRIM READINGS AND SWEEP
        trim_jobs = [(temperature, transfer.TRIM_OSR) for temperature in transfer.TRIM]
        results = transfer.convert(folder, arguments, trim_jobs + transfer.sweep_jobs(sorted(transfer.LENGTHS)))
        low, high = (conversion.reading for conversion in results[:2])
        worst = transfer.errors(results[2:], low, high)

        # UNTRIMMED, WITH THE NOMINAL TRANSFER
        nominal = transfer.convert(folder, transfer.read_arguments(NOMINAL), trim_jobs, name="nominal")
        nominal_low, nominal_high = (conversion.reading for conversion in nominal)
        sweep = [conversion for conversion in results[2:] if conversion.osr == 3]
        untrimmed = transfer.errors(sweep, nominal_low, nominal_high)[3]
    except (fit.FitError, ModelError, KeyError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1

    print(f"temp_error_c = {worst[3]:.4f}")
    print(f"untrimmed_c = {untrimmed:.4f}")
    for setting, length in transfer.LENGTHS.items():
        print(f"error_{length}_c = {worst[setting]:.4f}")
    print(f"reading_10c = {low:.6f}")
    print(f"reading_60c = {high:.6f}")
    fit.print_fit(fitted, checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
