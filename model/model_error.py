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
        vdd = float(os.environ["SIGNOFF_VDD"])
        fitted, checks = fit.run(folder / "fit", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        arguments = transfer.read_arguments(folder / "fit/model.args")

        # TRIM READINGS AND SWEEP, AT THE RUN'S OWN SUPPLY
        trim_jobs = [transfer.Job(temperature, transfer.TRIM_OSR, vdd) for temperature in transfer.TRIM]
        results = transfer.convert(folder, arguments, trim_jobs + transfer.sweep_jobs(sorted(transfer.LENGTHS), vdd))
        low, high = (conversion.reading for conversion in results[:2])
        worst = transfer.errors(results[2:], low, high)

        # UNTRIMMED, WITH THE NOMINAL TRANSFER
        nominal_jobs = [transfer.Job(temperature, transfer.TRIM_OSR) for temperature in transfer.TRIM]
        nominal = transfer.convert(folder, transfer.read_arguments(NOMINAL), nominal_jobs, name="nominal")
        nominal_low, nominal_high = (conversion.reading for conversion in nominal)
        sweep = [conversion for conversion in results[2:] if conversion.osr == 3]
        untrimmed = transfer.errors(sweep, nominal_low, nominal_high)[3]

        # SUPPLY READINGS
        # The die converts, and the reading is taken with the nominal constants
        supply_errors = None
        if fit.has_supply_model(fitted):
            nominal_constants = fit.read_args(NOMINAL)
            if not fit.has_supply_model(nominal_constants):
                raise ModelError(f"{NOMINAL} holds no supply-mode constants")
            supply = transfer.convert(folder, arguments, transfer.supply_jobs(), name="supply")
            supply_errors = transfer.supply_errors(supply, nominal_constants)
        else:
            print("model_error: no supply figures, because the supply-mode packets were not fitted", file=sys.stderr)
    except (fit.FitError, ModelError, KeyError, ValueError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1

    print(f"temp_error_c = {worst[3]:.4f}")
    print(f"untrimmed_c = {untrimmed:.4f}")
    for setting, length in transfer.LENGTHS.items():
        print(f"error_{length}_c = {worst[setting]:.4f}")
    print(f"reading_10c = {low:.6f}")
    print(f"reading_60c = {high:.6f}")
    if supply_errors:
        print(f"supply_error_mv = {supply_errors.trimmed_mv:.3f}")
        print(f"supply_untrimmed_mv = {supply_errors.untrimmed_mv:.3f}")
        print(f"supply_worst_vdd_v = {supply_errors.worst_vdd:.3f}")
        print(f"supply_worst_temp_c = {supply_errors.worst_temperature:.1f}")
        print(f"supply_trim_reading_v = {supply_errors.trim_reading:.5f}")
    fit.print_fit(fitted, checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
