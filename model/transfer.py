#!/usr/bin/env python3
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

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

# Modes of ut_ctrl
TEMPERATURE, SUPPLY = 0, 1

# Supply readings: each point of the sweep converts the temperature at the osr of temp_error and
# then the supply at 4096 cycles in the same wake. The one-point trim is the reading at 1.8 V, 27 C.
SUPPLY_OSR = 5
SUPPLY_TEMPERATURE_OSR = 3
SUPPLY_TRIM = (1.8, 27.0)
SUPPLY_SWEEP_VDD = [round(1.62 + 0.02 * step, 4) for step in range(19)]
SUPPLY_SWEEP_TEMPERATURES = [10.0 * step for step in range(8)]
READING_STEPS = 12


class ModelError(Exception):
    pass


class Job(NamedTuple):
    temperature: float
    osr: int
    vdd: float = fit.REFERENCE_SUPPLY
    mode: int = TEMPERATURE
    follows: bool = False  # in the same wake as the job before


@dataclass
class Conversion:
    temperature: float
    vdd: float
    osr: int
    mode: int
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
    """Run the conversions [Job] on the model with the given plusargs."""
    folder = Path(folder)
    program = folder / "ut_model_tb.vvp"
    if not program.exists():
        program = compile_model(folder)
    job_file = folder / f"{name}.txt"
    job_file.write_text("".join(f"{job.temperature:.4f} {job.vdd:.4f} {job.osr} {job.mode} {int(job.follows)}\n"
                                for job in jobs))
    done = subprocess.run(["vvp", "-n", str(program), f"+jobs={job_file}", *arguments],
                          capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    results = parse_conversions(done.stdout)
    finished = re.search(r"^conversions = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not finished or int(finished[1]) != len(jobs) or len(results) != len(jobs):
        raise ModelError(f"the model ran {len(results)} of {len(jobs)} conversions (exit {done.returncode}); "
                         f"see {folder / (name + '.log')}")
    return results


def model_states(folder, arguments, bits, temperature, vdd=fit.REFERENCE_SUPPLY, mode=TEMPERATURE):
    """The model's vo - vg in V after each of the given bits, from reset at temperature in C."""
    if any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be 0 or 1")
    folder = Path(folder)
    program = compile_bench(folder, "ut_state_tb", [str(ROOT / "model/ut_state_tb.sv"), str(ROOT / "model/ut_modulator.sv")])
    bit_file = folder / "bits.txt"
    bit_file.write_text("".join(f"{int(bit)}\n" for bit in bits))
    done = subprocess.run(["vvp", "-n", str(program), f"+bits={bit_file}", f"+temp={temperature:.4f}",
                           f"+vdd={vdd:.4f}", f"+mode={mode}", *arguments], capture_output=True, text=True, timeout=600)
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
    """The testbench's 'conversion T vdd osr mode code frac ones' lines."""
    results = []
    for line in text.splitlines():
        if line.startswith("conversion "):
            fields = line.split()
            try:
                if len(fields) != 8:
                    raise ValueError
                results.append(Conversion(float(fields[1]), float(fields[2]), *map(int, fields[3:8])))
            except ValueError:
                raise ModelError(f"garbled model output '{line}'") from None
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


def sweep_jobs(settings, vdd=fit.REFERENCE_SUPPLY, step=2.5):
    temperatures = [index * step for index in range(int(round(70 / step)) + 1)]
    return [Job(temperature, setting, vdd) for setting in settings for temperature in temperatures]


# SUPPLY FROM A READING
# In supply mode the ones density mu balances the two packets,
#   mu (vdd + e_supply - drift) = (1 - mu) (VREF(T, vdd) + e_reference + drift),
# with drift = e_cycle_tc (T - t_ref), so vdd = (VREF + e_reference + drift) (1 - mu)/mu - e_supply + drift.
# VREF follows vdd through the front end, so the reading is iterated from the reference supply, and
# each step cuts the error about ten times.

def supply_reading(mu, celsius, constants):
    """vdd in V from a supply-mode reading mu, the temperature read in C and the model's constants."""
    if not 0 < mu < 1:
        raise ModelError(f"supply-mode reading {mu:.6g} is outside (0, 1)")
    kelvin = celsius + fit.ZERO_CELSIUS
    drift = constants["e_cycle_tc"] * (kelvin - constants["t_ref"])
    volts = previous = fit.REFERENCE_SUPPLY
    for _ in range(READING_STEPS):
        previous = volts
        reference = float(fit.vref(constants, kelvin, volts)) + constants["e_reference"] + drift
        volts = reference * (1 - mu) / mu - constants["e_supply"] + drift
    if abs(volts - previous) > 1e-9:
        raise ModelError(f"the supply reading of {mu:.6g} at {celsius:.2f} C does not settle")
    return volts


def supply_jobs():
    """The temperature trim readings at 1.8 V, then a temperature and a supply conversion in one
    wake at the supply trim point and at each point of the sweep."""
    jobs = [Job(temperature, TRIM_OSR) for temperature in TRIM]
    sweep = [(vdd, temperature) for vdd in SUPPLY_SWEEP_VDD for temperature in SUPPLY_SWEEP_TEMPERATURES]
    for vdd, temperature in [SUPPLY_TRIM] + sweep:
        jobs += [Job(temperature, SUPPLY_TEMPERATURE_OSR, vdd),
                 Job(temperature, SUPPLY_OSR, vdd, SUPPLY, follows=True)]
    return jobs


@dataclass
class SupplyErrors:
    trimmed_mv: float  # largest |trimmed reading - vdd|
    untrimmed_mv: float  # the same without the trim
    worst_vdd: float  # V, where the trimmed error is largest
    worst_temperature: float  # C
    trim_reading: float  # V, the untrimmed reading at the trim point


def supply_readings(results, constants):
    """[(vdd, temperature, reading)] of the supply sweep and the one-point trim's scale, from the
    conversions of supply_jobs read with the given constants."""
    jobs = supply_jobs()
    if len(results) != len(jobs):
        raise ModelError(f"{len(results)} conversions for the supply sweep, {len(jobs)} expected")
    for job, result in zip(jobs, results):
        if ((job.osr, job.mode) != (result.osr, result.mode) or abs(job.temperature - result.temperature) > 1e-3
                or abs(job.vdd - result.vdd) > 1e-4):
            raise ModelError(f"conversions out of order at {result.vdd:.3f} V, {result.temperature:.1f} C")
    low, high = (conversion.reading for conversion in results[:2])
    readings = []
    for temperature, supply in zip(results[2::2], results[3::2]):
        celsius = trimmed(temperature.reading, low, high)
        readings.append((supply.vdd, supply.temperature, supply_reading(supply.reading, celsius, constants)))
    return readings[1:], SUPPLY_TRIM[0] / readings[0][2], readings[0][2]


def supply_errors(results, constants):
    """The supply sweep's errors, from the conversions of supply_jobs read with the given constants."""
    sweep, scale, trim_reading = supply_readings(results, constants)
    untrimmed = max(abs(reading - vdd) for vdd, _, reading in sweep)
    worst_vdd, worst_temperature, reading = max(sweep, key=lambda point: abs(point[2] * scale - point[0]))
    return SupplyErrors(abs(reading * scale - worst_vdd) * 1e3, untrimmed * 1e3, worst_vdd, worst_temperature,
                        trim_reading)