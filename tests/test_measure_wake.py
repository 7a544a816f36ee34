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


# COMPARATOR KICKS, STOP SIGNAL AND A GIVEN START
# A finer record for the clocked cases: 0.5 ns steps from 1 us before en to 6 us after it.

FINE = np.arange(0, EN_EDGE + 6e-6, 0.5e-9)
FIRST_CCLK = EN_EDGE + 0.8e-6           # the comparator clock first rises 800 ns after en
CCLK_HIGH = 120e-9                      # and falls this long after each rise


def _fine_enable():
    return pwl(FINE, [(0, 0), (EN_EDGE - 1e-9, 0), (EN_EDGE + 1e-9, 1.8), (FINE[-1], 1.8)])


def _fine_recovery(final=0.9, tau=TAU):
    after = np.maximum(FINE - EN_EDGE, 0)
    return final - final * np.exp(-after / tau)


def _kicks(edges, height, length):
    # A rectangular kick of height from each edge for length, with 1 ns ramps: it is outside a
    # 1 mV band for length + (1 - 1 mV / height) ns
    kick = np.zeros_like(FINE)
    for edge in edges:
        kick += pwl(FINE, [(0, 0), (edge, 0), (edge + 1e-9, height), (edge + length, height),
                           (edge + length + 1e-9, 0), (FINE[-1] + 1, 0)])
    return kick


def _cclk(first=FIRST_CCLK, cycles=5):
    rises = first + 1e-6 * np.arange(cycles)
    falls = rises + CCLK_HIGH
    return rises, falls, pwl(FINE, pulse_train(np.sort(np.concatenate((rises, falls))), 1.8))


def _out_ns(length, height):
    return (length + (1 - 1e-3 / abs(height)) * 1e-9) * 1e9


def _columns(vo=None, vm=None, cclk=None, rst=None):
    columns = {"time": FINE, "en": _fine_enable()}
    if cclk is not None:
        columns["cclk"] = cclk
    if rst is not None:
        columns["rst"] = rst
    columns["vo"] = _fine_recovery() if vo is None else vo
    if vm is not None:
        columns["vm"] = vm
    return columns


def test_kicks_on_both_cclk_edges_are_blanked(write_raw):
    # 20 mV for 80 ns after each rise and -15 mV for 60 ns after each fall
    rises, falls, cclk = _cclk()
    vo = _fine_recovery() + _kicks(rises, 20e-3, 80e-9) + _kicks(falls, -15e-3, 60e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=100e-9, tail=4e-6)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)
    assert figures["kick_ns"] == pytest.approx(_out_ns(80e-9, 20e-3), abs=0.1)


@pytest.mark.parametrize("rise_ns, fall_ns", [(80, 50), (50, 80)])
def test_longest_kick_from_either_edge(write_raw, rise_ns, fall_ns):
    rises, falls, cclk = _cclk()
    vo = (_fine_recovery() + _kicks(rises, 20e-3, rise_ns * 1e-9)
          + _kicks(falls, 20e-3, fall_ns * 1e-9))
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=100e-9, tail=4e-6)
    assert figures["kick_ns"] == pytest.approx(_out_ns(80e-9, 20e-3), abs=0.1)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


@pytest.mark.parametrize("order", [("vo", "vm"), ("vm", "vo")])
def test_longest_kick_from_either_output(write_raw, order):
    rises, falls, cclk = _cclk()
    edges = np.concatenate((rises, falls))
    vo = _fine_recovery() + _kicks(edges, 20e-3, 40e-9)
    vm = _fine_recovery(0.88) + _kicks(edges, -30e-3, 70e-9)
    figures = _measure(write_raw, _columns(vo=vo, vm=vm, cclk=cclk), outputs=order,
                       edge_signals=["cclk"], blank=100e-9, tail=4e-6)
    assert figures["kick_ns"] == pytest.approx(_out_ns(70e-9, 30e-3), abs=0.1)


def test_falling_edge_kicks_need_blanking_too(write_raw):
    # A blanking that covered the rising edges alone would leave the falling kicks in
    rises, falls, cclk = _cclk()
    vo = _fine_recovery() + _kicks(falls, 20e-3, 60e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=100e-9, tail=4e-6)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), tail=4e-6)
    assert figures["wake_us"] > 4


def test_kick_longer_than_blanking_fails(write_raw, run_script):
    rises, falls, cclk = _cclk()
    vo = _fine_recovery() + _kicks(rises, 20e-3, 80e-9)
    path = write_raw("wake.raw", _columns(vo=vo, cclk=cclk))
    result = run_script("measure_wake.py", path, "--edges", "cclk", "--blank-ns", "70",
                        "--tail-us", "4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "longer than the blanking" in result.stderr
    result = run_script("measure_wake.py", path, "--edges", "cclk", "--blank-ns", "90",
                        "--tail-us", "4")
    assert result.returncode == 0, result.stderr
    assert result.figures["kick_ns"] == pytest.approx(_out_ns(80e-9, 20e-3), abs=0.1)


def test_edge_while_settling_is_not_a_kick(write_raw):
    # The comparator fires 200 ns after en, while vo is still 120 mV away: the time vo then stays
    # out of the band is settling, so it is neither a kick nor an error, and it is timed.
    rises, falls, cclk = _cclk(first=EN_EDGE + 0.2e-6)
    vo = _fine_recovery() + _kicks(rises, 20e-3, 30e-9) + _kicks(falls, 20e-3, 30e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=50e-9, tail=4e-6)
    assert figures["kick_ns"] == pytest.approx(_out_ns(30e-9, 20e-3), abs=0.1)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


@pytest.mark.parametrize("edge_ns, expected_ns", [
    (600, 800),                         # the exit at 679 ns lies in [600, 800] ns: its end
    (700, 679.3),                       # the exit lies before the window: interpolated
    (500, 700),                         # the window [500, 700] ns holds the exit
])
def test_settling_that_ends_in_a_blanked_window(write_raw, edge_ns, expected_ns):
    # The last exit is hidden by the kick, so the conservative answer is the window's end
    edge = EN_EDGE + edge_ns * 1e-9
    cclk = pwl(FINE, [(0, 0), (edge - 0.1e-9, 0), (edge + 0.1e-9, 1.8), (FINE[-1], 1.8)])
    vo = _fine_recovery() + _kicks([edge], 25e-3, 150e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=200e-9, tail=4e-6)
    if edge_ns == 700:
        expected_ns = TAU * math.log(900) * 1e9
    assert figures["wake_us"] == pytest.approx(expected_ns * 1e-3, rel=1e-4)


@pytest.mark.parametrize("lead_ns, late", [(0, True), (2, True), (5, False)])
def test_lead_blanks_what_starts_just_before_an_edge(write_raw, lead_ns, late):
    # Each kick starts 3 ns ahead of its cclk edge, as the comparator starts to fire before cclk
    # reaches half swing
    rises, falls, cclk = _cclk()
    edges = np.concatenate((rises, falls))
    vo = _fine_recovery() + _kicks(edges - 3e-9, 20e-3, 40e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=100e-9, lead=lead_ns * 1e-9, tail=4e-6)
    if late:
        # the last window's end: the fall at 4.92 us after en plus 100 ns
        assert figures["wake_us"] == pytest.approx(4.92 + 0.1, rel=1e-4)
    else:
        assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)
        assert figures["kick_ns"] == pytest.approx(_out_ns(37e-9, 20e-3), abs=0.1)


def test_kick_ends_where_the_next_edge_blanking_begins(write_raw):
    # A 30 ns kick after each rise, and one from 4 ns before each fall: with 10 ns of lead the
    # rise's kick is 30 ns long, not the 116 ns to the fall's
    rises, falls, cclk = _cclk()
    vo = _fine_recovery() + _kicks(rises, 20e-3, 30e-9) + _kicks(falls - 4e-9, 20e-3, 20e-9)
    figures = _measure(write_raw, _columns(vo=vo, cclk=cclk), edge_signals=["cclk"],
                       blank=100e-9, lead=10e-9, tail=4e-6)
    assert figures["kick_ns"] == pytest.approx(_out_ns(30e-9, 20e-3), abs=0.1)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def _reset(release):
    return pwl(FINE, [(0, 1.8), (release - 0.5e-9, 1.8), (release + 0.5e-9, 0), (FINE[-1], 0)])


def test_reference_before_the_reset_release(write_raw):
    # rst falls 2 ns after the fifth cclk rise and vo then moves 40 mV as integration starts:
    # the reference is the last quiet sample before the release, just ahead of that cclk rise.
    release = FIRST_CCLK + 4e-6 + 2e-9
    rises, falls, cclk = _cclk()
    vo = (_fine_recovery() + _kicks(rises, 20e-3, 50e-9) + _kicks(falls, 20e-3, 50e-9)
          + pwl(FINE, [(0, 0), (release + 100e-9, 0), (release + 200e-9, 40e-3), (1, 40e-3)]))
    columns = _columns(vo=vo, cclk=cclk, rst=_reset(release))
    figures = _measure(write_raw, columns, edge_signals=["cclk"], blank=100e-9, tail=4e-6,
                       stop_signal="rst")
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)
    # without the stop the reference is 40 mV off, and vo never comes near it before the move
    figures = _measure(write_raw, columns, edge_signals=["cclk"], blank=100e-9, tail=4e-6)
    assert figures["wake_us"] > 4.5


def test_only_a_release_after_en_stops_the_record(write_raw):
    # rst falls and rises again before en, from an earlier conversion: the stop is its first
    # fall after en
    release = EN_EDGE + 4.5e-6
    rst = pwl(FINE, [(0, 1.8), (EN_EDGE - 0.6e-6, 1.8), (EN_EDGE - 0.6e-6 + 1e-9, 0),
                     (EN_EDGE - 0.3e-6, 0), (EN_EDGE - 0.3e-6 + 1e-9, 1.8),
                     (release - 0.5e-9, 1.8), (release + 0.5e-9, 0), (FINE[-1], 0)])
    vo = _fine_recovery() + pwl(FINE, [(0, 0), (release + 100e-9, 0), (release + 200e-9, 40e-3),
                                       (1, 40e-3)])
    figures = _measure(write_raw, _columns(vo=vo, rst=rst), tail=4e-6, stop_signal="rst")
    assert figures["wake_us"] == pytest.approx(TAU * math.log(900) * 1e6, rel=1e-3)


def test_drift_before_the_release_reads_as_late(write_raw):
    # vo drifts 2 mV per us until the release at 4.5 us: it is within 1 mV of its value there
    # only from 4.0 us on
    release = EN_EDGE + 4.5e-6
    after = np.maximum(FINE - EN_EDGE, 0)
    vo = 0.9 + 2e3 * np.minimum(after, 4.5e-6)
    columns = _columns(vo=vo, rst=_reset(release))
    figures = _measure(write_raw, columns, tail=4e-6, stop_signal="rst")
    assert figures["wake_us"] == pytest.approx(4.0, rel=1e-3)


def test_release_never_comes_fails(write_raw, run_script):
    path = write_raw("wake.raw", _columns(rst=0 * FINE + 1.8))
    result = run_script("measure_wake.py", path, "--stop", "rst", "--tail-us", "4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_wake:" in result.stderr


def test_release_too_soon_after_en_fails(write_raw, run_script):
    path = write_raw("wake.raw", _columns(rst=_reset(EN_EDGE + 2e-6)))
    result = run_script("measure_wake.py", path, "--stop", "rst", "--tail-us", "4")
    assert result.returncode != 0
    assert result.stdout == ""


def test_wake_bench_options_from_command_line(write_raw, run_script):
    # the post line of the wake bench: two outputs, a stop and cclk blanking
    release = EN_EDGE + 4.5e-6
    rises, falls, cclk = _cclk()
    edges = np.concatenate((rises, falls))
    vo = _fine_recovery() + _kicks(edges, 20e-3, 40e-9)
    vm = _fine_recovery(0.88, 2 * TAU) + _kicks(edges, 20e-3, 60e-9)
    columns = {"time": FINE, "v(en)": _fine_enable(), "v(xdut.rst)": _reset(release),
               "v(xdut.xafe.cclk)": cclk, "v(xdut.vo)": vo, "v(xdut.vm)": vm}
    path = write_raw("wake.raw", columns)
    result = run_script("measure_wake.py", path, "--out", "xdut.vo", "--out", "xdut.vm",
                        "--stop", "xdut.rst", "--tail-us", "4", "--edges", "xdut.xafe.cclk",
                        "--blank-ns", "100")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["wake_us", "kick_ns"]
    assert result.figures["wake_us"] == pytest.approx(2 * TAU * math.log(880) * 1e6, rel=1e-3)
    assert result.figures["kick_ns"] == pytest.approx(_out_ns(60e-9, 20e-3), abs=0.1)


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


def test_blanking_needs_edges(run_script, tmp_path):
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_bytes({"time": TIME, "en": _enable(), "vo": _recovery(0.0)}))
    result = run_script("measure_wake.py", path, "--blank-ns", "300")
    assert result.returncode != 0
    assert result.stdout == ""
