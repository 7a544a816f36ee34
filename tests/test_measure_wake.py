import math

import numpy as np
import pytest

import measure_wake
import rawfile
from conftest import pulse_train, pwl, raw_bytes

TAU = 100e-9
EN_EDGE = 1.001e-6                      # middle of a 2 ns en ramp
END = EN_EDGE + 20e-6
TIME = np.unique(np.concatenate((
    np.linspace(0, END, 2001),
    np.arange(EN_EDGE, EN_EDGE + 3e-6, 0.5e-9),
)))


def _enable():
    return pwl(TIME, [(0, 0), (EN_EDGE - 1e-9, 0), (EN_EDGE + 1e-9, 1.8), (END, 1.8)])


def _recovery(start_from, final=0.9):
    # vo holds start_from while asleep, then relaxes to final with TAU from the en edge
    after = np.maximum(TIME - EN_EDGE, 0)
    return final + (start_from - final) * np.exp(-after / TAU)


def _measure(write_raw, columns, **options):
    return dict(measure_wake.measure(rawfile.read(write_raw("wake.raw", columns)), **options))


# KNOWN ANSWERS

@pytest.mark.parametrize("start_from", [0.0, 1.8])
def test_exponential_recovery(write_raw, start_from):
    figures = _measure(write_raw, {"time": TIME, "v(en)": _enable(), "v(vo)": _recovery(start_from)})
    expected = TAU * math.log(0.9 / 1e-3) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=1e-3)


def test_last_exit_not_first(write_raw):
    # vo is in the band by 0.68 us, then a 5 mV bump from 1.5 to 1.61 us leaves it again
    bump = pwl(TIME - EN_EDGE, [(-1, 0), (1.5e-6, 0), (1.51e-6, 5e-3), (1.6e-6, 5e-3), (1.61e-6, 0), (1, 0)])
    vo = _recovery(0.0) + bump
    figures = _measure(write_raw, {"time": TIME, "en": _enable(), "vo": vo})
    assert figures["wake_us"] == pytest.approx(1.608, rel=1e-4)


def test_band_option(write_raw):
    columns = {"time": TIME, "en": _enable(), "vo": _recovery(0.0)}
    figures = _measure(write_raw, columns, band=10e-3)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(90) * 1e6, rel=1e-3)


def test_enable_edge_at_half_final_value(write_raw):
    # en ramps to 1.62 V over 100 ns, so it crosses 0.81 V at the middle of the ramp
    en = pwl(TIME, [(0, 0), (EN_EDGE - 50e-9, 0), (EN_EDGE + 50e-9, 1.62), (END, 1.62)])
    figures = _measure(write_raw, {"time": TIME, "en": en, "vo": _recovery(0.0)})
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def test_never_leaves_after_enable(write_raw):
    vo = np.where(TIME < EN_EDGE - 10e-9, 0.0, 0.9 + 0.5e-3 * np.sin(TIME * 1e7))
    figures = _measure(write_raw, {"time": TIME, "en": _enable(), "vo": vo})
    assert figures["wake_us"] == 0


def test_other_signal_names(write_raw, run_script):
    path = write_raw("wake.raw", {"time": TIME, "V(ENABLE)": _enable(), "v(x1.out)": _recovery(0.0)})
    result = run_script("measure_wake.py", path, "--en", "enable", "--out", "x1.out")
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


# COMMAND LINE

def test_default_file_in_run_folder(write_raw, run_script, tmp_path):
    write_raw("wake.raw", {"time": TIME, "en": _enable(), "vo": _recovery(0.0)})
    result = run_script("measure_wake.py", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"wake_us = {result.figures['wake_us']:.6g}"]
    assert result.figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def test_no_file_and_no_run_folder(run_script):
    result = run_script("measure_wake.py")
    assert result.returncode != 0
    assert result.stdout == ""


def _fails(run_script, tmp_path, data):
    path = tmp_path / "wake.raw"
    path.write_bytes(data)
    result = run_script("measure_wake.py", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_wake:" in result.stderr


def test_truncated_file_fails(run_script, tmp_path):
    data = raw_bytes({"time": TIME, "en": _enable(), "vo": _recovery(0.0)})
    _fails(run_script, tmp_path, data[:-4096])


def test_garbled_file_fails(run_script, tmp_path):
    data = raw_bytes({"time": TIME, "en": _enable(), "vo": _recovery(0.0)})
    _fails(run_script, tmp_path, data.replace(b"No. Variables: 3", b"No. Variables: three"))


def test_missing_output_fails(run_script, tmp_path):
    _fails(run_script, tmp_path, raw_bytes({"time": TIME, "en": _enable(), "vg": _recovery(0.0)}))


def test_enable_never_rises_fails(run_script, tmp_path):
    _fails(run_script, tmp_path, raw_bytes({"time": TIME, "en": 0 * TIME, "vo": _recovery(0.0)}))
    _fails(run_script, tmp_path, raw_bytes({"time": TIME, "en": 0 * TIME + 1.8, "vo": _recovery(0.0)}))


def test_short_record_fails(run_script, tmp_path):
    kept = TIME < EN_EDGE + 5e-6
    columns = {"time": TIME[kept], "en": _enable()[kept], "vo": _recovery(0.0)[kept]}
    _fails(run_script, tmp_path, raw_bytes(columns))


def test_drift_reads_as_late(write_raw):
    vo = 0.9 + 0.1 * np.maximum(TIME - EN_EDGE, 0) / 20e-6
    figures = _measure(write_raw, {"time": TIME, "en": _enable(), "vo": vo})
    assert figures["wake_us"] == pytest.approx(19.8, rel=1e-3)


# SEVERAL OUTPUTS, CLOCK BLANKING AND A GIVEN START

@pytest.mark.parametrize("order", [("vo", "vm"), ("vm", "vo")])
def test_slowest_output_in_either_order(write_raw, order):
    after = np.maximum(TIME - EN_EDGE, 0)
    vm = 0.9 - 0.9 * np.exp(-after / (3 * TAU))
    columns = {"time": TIME, "en": _enable(), "vo": _recovery(0.0), "vm": vm}
    figures = _measure(write_raw, columns, outputs=order)
    assert figures["wake_us"] == pytest.approx(3 * TAU * math.log(900) * 1e6, rel=1e-3)


def _clocked_columns():
    # clk rises every 1 us from 0.3 us after en and falls 500 ns later. Each rise kicks vo by
    # 20 mV for 250 ns, which the blanking must hide and the falling edges must not start.
    rises = EN_EDGE + 0.3e-6 + 1e-6 * np.arange(19)
    edges = np.sort(np.concatenate((rises, rises + 0.5e-6)))
    clk = pwl(TIME, pulse_train(edges, 1.8))
    kick = np.zeros_like(TIME)
    for rise in rises:
        kick[(TIME >= rise) & (TIME <= rise + 250e-9)] = 20e-3
    return {"time": TIME, "en": _enable(), "clk": clk, "vo": _recovery(0.0) + kick}


def test_blanking_after_rising_clock_edges(write_raw):
    columns = _clocked_columns()
    figures = _measure(write_raw, columns, clock="clk", blank=300e-9)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def test_short_blanking_leaves_the_kicks_in(write_raw):
    columns = _clocked_columns()
    figures = _measure(write_raw, columns, clock="clk", blank=150e-9)
    assert figures["wake_us"] > 18


def test_start_and_figure_name_from_command_line(write_raw, run_script):
    start = 2e-6
    after = np.maximum(TIME - start, 0)
    vo = 0.9 - 0.9 * np.exp(-after / TAU)
    path = write_raw("startup.raw", {"time": TIME, "vo": vo})
    result = run_script("measure_wake.py", path, "--start-us", "2", "--figure", "startup_us")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["startup_us"]
    assert result.figures["startup_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def test_start_outside_record_fails(run_script, tmp_path):
    path = tmp_path / "startup.raw"
    path.write_bytes(raw_bytes({"time": TIME, "vo": _recovery(0.0)}))
    result = run_script("measure_wake.py", path, "--start-us", "50")
    assert result.returncode != 0
    assert result.stdout == ""


def test_blanking_needs_a_clock(run_script, tmp_path):
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_bytes({"time": TIME, "en": _enable(), "vo": _recovery(0.0)}))
    result = run_script("measure_wake.py", path, "--blank-ns", "300")
    assert result.returncode != 0
    assert result.stdout == ""
