#!/usr/bin/env python3
"""Sizing record of the ut_integrator inverter in the power and overdrive domain.

The first-order expressions follow "Basic Op Amp Design: Single Stage Low Gain Op Amps"
(EE 435, Lecture 2), section "Parameter domains for characterizing amplifier performance".
For the cascoded inverter, with both input devices on the same current:

    A_v0 ~ (2/(lambda*V_EB))**2        GB ~ 2P/(pi*V_DD*C_L*V_EB)  [Hz]

V_EB is fixed by VDD and the thresholds, so W/L sets the power at each corner.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "ip" / "ut_integrator.sp"
CORNERS = [("tt", "tt", 1.8, 27), ("ss_cold", "ss", 1.62, 0), ("ff_hot", "ff", 1.98, 70)]
UNIT_CAP = 53e-15
C_LOAD = 5.5 * UNIT_CAP + 12e-15  # Cint in series with Cdv + Cv, plus the comparator
TIMEOUT_S = 300

DEVICES = {
    "mp1": "xmp1a.msky130_fd_pr__pfet_01v8_lvt",
    "mp2": "xmp2.msky130_fd_pr__pfet_01v8_lvt",
    "mn2": "xmn2.msky130_fd_pr__nfet_01v8_lvt",
    "mn1": "xmn1a.msky130_fd_pr__nfet_01v8_lvt",
}
PARAMETERS = ["id", "gm", "gds", "vdsat"]

DECK = """* ut_integrator operating point in phi1
.lib {lib} {section}
.include {cell}
.temp {temp}
.option num_threads=1
vsupply vdd 0 {vdd}
vanalog vdd vdda 0
xint vdda vdd 0 vg vo vm vdd 0 0 vdd ut_integrator
.control
set num_threads=1
op
echo "i_total = $&i(vanalog)"
echo "v_vdda = $&v(vdda)"
echo "v_vo = $&v(vo)"
echo "v_p1 = $&v(xint.p1)"
echo "v_n1 = $&v(xint.n1)"
{probes}
.endc
.end
"""


def run_corner(section, vdd, temp, workdir):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    probes = "\n".join(
        f'echo "{name}_{param} = $&@m.xint.{path}[{param}]"'
        for name, path in DEVICES.items() for param in PARAMETERS
    )
    deck = Path(workdir) / f"op_{section}.sp"
    deck.write_text(DECK.format(lib=lib, section=section, cell=CELL, temp=temp, vdd=vdd, probes=probes))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        sys.exit(f"ngspice failed at {section} (exit {result.returncode}):\n{result.stderr[-2000:]}")

    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            sys.exit(f"unparsed value at {section}: {match.group(0)}")
    wanted = ["i_total", "v_vdda", "v_vo", "v_p1", "v_n1"]
    wanted += [f"{name}_{param}" for name in DEVICES for param in PARAMETERS]
    missing = [key for key in wanted if key not in values]
    if missing:
        sys.exit(f"missing from the ngspice output at {section}: {', '.join(missing)}")
    return values


def summarise(op, vdd):
    finger = abs(op["mn1_id"])
    current = 2 * finger
    gm = 2 * (op["mn1_gm"] + op["mp1_gm"])
    overdrive = 4 * finger / (op["mn1_gm"] + op["mp1_gm"])  # gm = 2I/V_EB, mean of n and p
    lam = (op["mn1_gds"] + op["mp1_gds"]) / (2 * finger)  # g_o = lambda*I, mean of n and p

    # output conductance of the two cascoded halves from the operating point
    up = 2 * op["mp1_gds"] * op["mp2_gds"] / (op["mp2_gm"] + op["mp2_gds"])
    down = 2 * op["mn1_gds"] * op["mn2_gds"] / (op["mn2_gm"] + op["mn2_gds"])
    gain_op = gm / (up + down)

    power = vdd * current
    drain = {
        "mp1": op["v_vdda"] - op["v_p1"],
        "mp2": op["v_p1"] - op["v_vo"],
        "mn2": op["v_vo"] - op["v_n1"],
        "mn1": op["v_n1"],
    }
    return {
        "current": current,
        "total": abs(op["i_total"]),
        "gm": gm,
        "overdrive": overdrive,
        "lambda": lam,
        "gain_model": (2 / (lam * overdrive)) ** 2,
        "gain_op": gain_op,
        "gb_model": 2 * power / (math.pi * vdd * C_LOAD * overdrive),
        "vdsat": {name: op[f"{name}_vdsat"] for name in DEVICES},
        "margin": {name: drain[name] - op[f"{name}_vdsat"] for name in DEVICES},
    }


def main():
    if not CELL.is_file():
        sys.exit(f"missing {CELL}")
    with tempfile.TemporaryDirectory() as workdir:
        Path(workdir, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        rows = [(name, vdd, summarise(run_corner(section, vdd, temp, workdir), vdd))
                for name, section, vdd, temp in CORNERS]

    print(f"C_L = {C_LOAD * 1e15:.0f} fF")
    print("corner   I_inv uA  I_total uA  P_inv uW  gm uS  V_EB V  lambda 1/V  "
          "A_v0 model dB  A_v0 op dB  GB model MHz")
    for name, vdd, row in rows:
        print(f"{name:8s} {row['current'] * 1e6:8.2f}  {row['total'] * 1e6:10.2f}  "
              f"{vdd * row['current'] * 1e6:8.1f}  {row['gm'] * 1e6:5.1f}  {row['overdrive']:6.3f}  "
              f"{row['lambda']:11.3f}  {20 * math.log10(row['gain_model']):13.1f}  "
              f"{20 * math.log10(row['gain_op']):10.1f}  {row['gb_model'] / 1e6:12.1f}")
    print()
    print("corner   Vdsat mp1 mp2 mn2 mn1 (V)        Vds - Vdsat mp1 mp2 mn2 mn1 (V)")
    for name, _, row in rows:
        vdsat = " ".join(f"{row['vdsat'][key]:6.3f}" for key in DEVICES)
        margin = " ".join(f"{row['margin'][key]:+6.3f}" for key in DEVICES)
        print(f"{name:8s} {vdsat}     {margin}")


if __name__ == "__main__":
    main()
