#!/usr/bin/env python3
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import fit

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
SOURCES = ("model/ut_model_tb.sv", "model/ut_modulator.sv", "rtl/ut_ctrl.sv")

# Trim temperatures and the setting of the trim readings
TRIM = (10.0, 60.0)
TRIM_OSR = 5

# Conversion lengths of osr 0 to 5
LENGTHS = {setting: 128 << setting for setting in range(6)}


class ModelError(Exception):
    pass


@dataclass
class Conversion:
    temperature: float
    osr: int
    code: int
    frac: int
    ones: int

    @property
    def reading(self):
        """The result as a fraction of full scale, with frac as two more LSBs."""
        return (4 * self.code + self.frac) / 4096


# SIMULATION

def compile_bench(folder, top, sources):
    """Compile a testbench top from the given files into the run folder."""
    output = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", top, "-o", str(output), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.exists():
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return output


def compile_model(folder):
    """Compile the model and ut_ctrl with the kit's cell models into the run folder."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return compile_bench(folder, "ut_model_tb", [*(str(ROOT / source) for source in SOURCES),
                                                 *(f"{pdk}/{path}" for path in KIT_VERILOG)])


def convert(folder, arguments, jobs, name="jobs"):
    """Run the conversions [(temperature, osr)] on the model with the given plusargs."""
    folder = Path(folder)
    program = folder / "ut_model_tb.vvp"
    if not program.exists():
        program = compile_model(folder)
    job_file = folder / f"{name}.txt"
    job_file.write_text("".join(f"{temperature:.4f} {setting}\n" for temperature, setting in jobs))
    done = subprocess.run(["vvp", "-n", str(program), f"+jobs={job_file}", *arguments],
                          capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    results = parse_conversions(done.stdout)
    finished = re.search(r"^conversions = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not finished or int(finished[1]) != len(jobs) or len(results) != len(jobs):
        raise ModelError(f"the model ran {len(results)} of {len(jobs)} conversions (exit {done.returncode}); "
                         f"see {folder / (name + '.log')}")
    return results


def model_states(folder, arguments, bits, temperature):
    """The model's vo - vg in V after each of the given bits, from reset at temperature in C."""
    if any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be 0 or 1")
    folder = Path(folder)
    program = compile_bench(folder, "ut_state_tb", [str(ROOT / "model/ut_state_tb.sv"), str(ROOT / "model/ut_modulator.sv")])
    bit_file = folder / "bits.txt"
    bit_file.write_text("".join(f"{int(bit)}\n" for bit in bits))
    done = subprocess.run(["vvp", "-n", str(program), f"+bits={bit_file}", f"+temp={temperature:.4f}", *arguments],
                          capture_output=True, text=True, timeout=600)
    (folder / "states.log").write_text(done.stdout + done.stderr)
    values = []
    for line in done.stdout.splitlines():
        if line.startswith("state "):
            fields = line.split()
            try:
                if len(fields) != 3 or int(fields[1]) != len(values):
                    raise ValueError
                values.append(float(fields[2]))
            except ValueError:
                raise ModelError(f"garbled model output '{line}'") from None
    finished = re.search(r"^states = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not finished or int(finished[1]) != len(bits) or len(values) != len(bits):
        raise ModelError(f"the model gave {len(values)} of {len(bits)} states (exit {done.returncode}); "
                         f"see {folder / 'states.log'}")
    return values


def parse_conversions(text):
    """The testbench's 'conversion T osr code frac ones' lines."""
    results = []
    for line in text.splitlines():
        if line.startswith("conversion "):
            fields = line.split()
            try:
                results.append(Conversion(float(fields[1]), *map(int, fields[2:6])))
            except (ValueError, IndexError, TypeError):
                raise ModelError(f"garbled model output '{line}'") from None
            if len(fields) != 6:
                raise ModelError(f"garbled model output '{line}'")
    return results


def read_arguments(path):
    """A fit's parameters as plusargs, read through the fit's own parser."""
    try:
        values = fit.read_args(path)
    except fit.FitError as error:
        raise ModelError(str(error)) from None
    return [f"+{name}={value!r}" for name, value in values.items()]


# TEMPERATURE FROM A READING
# Two-point trim: the line through the readings at 10 and 60 C

def trimmed(reading, low, high):
    return TRIM[0] + (TRIM[1] - TRIM[0]) * (reading - low) / (high - low)


def errors(conversions, low, high):
    """Largest |error| in C of each osr setting, with the trim readings low and high."""
    worst = {}
    for conversion in conversions:
        error = abs(trimmed(conversion.reading, low, high) - conversion.temperature)
        worst[conversion.osr] = max(worst.get(conversion.osr, 0.0), error)
    return worst


def sweep_jobs(settings, step=2.5):
    temperatures = [index * step for index in range(int(round(70 / step)) + 1)]
    return [(temperature, setting) for setting in settings for temperature in temperatures]
