import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))


# RAW FILE WRITER

def raw_bytes(columns, binary=True, plotname="Transient Analysis"):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    points = table.shape[0]
    transient = plotname.startswith("Transient")

    lines = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if transient and index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    if binary:
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines.extend(f"\t{value:.15e}" for value in row[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


@pytest.fixture
def write_raw(tmp_path):
    def write(name, columns, binary=True, plotname="Transient Analysis"):
        path = tmp_path / name
        path.write_bytes(raw_bytes(columns, binary, plotname))
        return path
    return write


# PIECEWISE-LINEAR SIGNALS

def pwl(time, points):
    corner_time, corner_value = zip(*points)
    return np.interp(time, corner_time, corner_value)


def pulse_train(edges, high, rise=1e-9, start_high=False):
    points = [(0.0, high if start_high else 0.0)]
    level = start_high
    for edge in edges:
        points.append((edge - rise / 2, high if level else 0.0))
        level = not level
        points.append((edge + rise / 2, high if level else 0.0))
    return points


# SCRIPT RUNNER

@pytest.fixture
def run_script(tmp_path):
    def run(script, *arguments, signoff_dir=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        result = subprocess.run(
            [sys.executable, str(TOOLS / script), *map(str, arguments)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = float(value)
        result.figures = figures
        return result
    return run
