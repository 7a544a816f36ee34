#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import fit
import transfer
from transfer import ModelError

sys.path.insert(0, str(transfer.ROOT / "tools"))

import measure_density  # noqa: E402
import rawfile  # noqa: E402

CYCLES = 128
DENSITY_DECK = transfer.ROOT / "benches/density.sp"
COSIM = transfer.ROOT / "benches/ut_ctrl_cosim.sp"
COSIM_MODEL = transfer.ROOT / "build/logic/ut_ctrl_cosim.vvp"


# WHOLE CIRCUIT
# The density bench's own deck, on the corner's header and netlist. The d_cosim model is linked
# into the run folder, because ngspice lowers the case of its path.

def whole_circuit(folder, header, netlist):
    if not COSIM_MODEL.exists():
        raise ModelError(f"{COSIM_MODEL} is missing: run make cosim")
    link = folder / "ut_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_MODEL)
    cosim = COSIM.read_text().replace("$ROOT/build/logic/ut_ctrl_cosim.vvp", "ut_ctrl_cosim.vvp")
    (folder / "ut_ctrl_cosim.sp").write_text(cosim)

    title, _, body = DENSITY_DECK.read_text().partition("\n")
    body = body.replace(".include benches/ut_ctrl_cosim.sp", ".include ut_ctrl_cosim.sp")
    body = body.replace(".include ip/ulutherm_afe.sp", f'.include "{transfer.ROOT / "ip/ulutherm_afe.sp"}"')
    if ".include ut_ctrl_cosim.sp" not in body or "ulutherm_afe.sp\"" not in body:
        raise ModelError(f"{DENSITY_DECK} no longer includes the blocks as expected")
    body = body.replace(".end\n", "").rstrip()
    (folder / "whole.sp").write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, ".end", ""]))

    (folder / "density.raw").unlink(missing_ok=True)
    fit.run_ngspice(folder, "whole.sp")
    raw = rawfile.read(folder / "density.raw")
    return measure_density.decision_bits(raw, CYCLES), measure_density.states(raw, CYCLES, "vo", "xafe.vg")


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ModelError("run under signoff: SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])

        fitted, checks = fit.run(folder / "fit", header, netlist)
        arguments = transfer.read_arguments(folder / "fit/model.args")
        model = transfer.convert(folder, arguments, [(temperature, 0)])[0]
        bits, states = whole_circuit(folder, header, netlist)
        # The model's states along the transistors' own bits
        replayed = transfer.model_states(folder, arguments, bits, temperature)
    except (fit.FitError, ModelError, rawfile.RawFileError, rawfile.MeasurementError, KeyError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    transistors = int(np.count_nonzero(bits))
    difference = np.abs(np.array(replayed) - states) * 1e3
    worst = int(np.argmax(difference))
    print(f"count_diff = {abs(model.ones - transistors)}")
    print(f"ones_model = {model.ones}")
    print(f"ones_transistors = {transistors}")
    print(f"state_diff_mv = {difference[worst]:.4f}")
    print(f"state_diff_cycle = {worst}")
    print(f"state_rms_mv = {float(np.sqrt(np.mean(difference ** 2))):.4f}")
    print(f"code_model = {model.code}")
    for name in ("alpha", "cu_over_cint", "e1", "e2", "gain_ref", "threshold"):
        print(f"{name} = {fitted[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
