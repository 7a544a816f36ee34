import math
from collections import namedtuple

import numpy as np
import pytest

import measure_settle
import rawfile
from conftest import pulse_train, pwl, raw_bytes

PERIOD = 1e-6
CYCLES = 8
END = CYCLES * PERIOD + 0.3e-6
VDD = 1.8
BIAS = 0.9
HALF = PERIOD / 2
TOLERANCE = 1e-3
OE_CLOSE = 15e-9                        # S_o closes this long after the clk fall
JUMP = 2e-9                             # vo slews from the self-bias point to the held state
RESET = 20e-9                           # vo returns to the self-bias point after az rises

Window = namedtuple("Window", "settle packet level")


def _integrator(time, held, packet, close, tau):
    elapsed = np.asarray(time) - close
    return held * np.clip(elapsed / JUMP, 0, 1) + packet * (1 - np.exp(-elapsed / tau))


def _waveforms(taus, packets, initial=0.0, cclk_delay=None, oe_delay=None, az_delay=None, drop=()):
    # clk rises at k us and falls half a period later, where window k starts
    cclk_delay = cclk_delay or {}
    oe_delay = oe_delay or {}
    az_delay = az_delay or {}

    # Switch controls
    rises = [k * PERIOD for k in range(1, CYCLES + 1)]
    falls = [k * PERIOD + HALF for k in range(CYCLES)]
    cclk_up = {k: rises[k - 1] + cclk_delay.get(k, 10e-9) for k in range(1, CYCLES + 1)}
    oe_down = {k: cclk_up[k] + oe_delay.get(k, 60e-9) for k in cclk_up}
    az_up = {k: oe_down[k] + az_delay.get(k, 20e-9) for k in cclk_up}
    edges = {
        "clk": (sorted(rises + falls), True),
        "cclk": (sorted([f + 5e-9 for f in falls] + [cclk_up[k] for k in cclk_up if k not in drop]), True),
        "oe": (sorted([f + OE_CLOSE for f in falls] + list(oe_down.values())), False),
        "az": (sorted([f + 10e-9 for f in falls] + list(az_up.values())), True),
    }
    corners = {name: pulse_train(times, VDD, start_high=high) for name, (times, high) in edges.items()}

    time = np.arange(0, END, 0.5e-9)
    time = np.unique(np.concatenate([time] + [[t for t, _ in points] for points in corners.values()]))
    columns = {"time": time}
    columns.update({f"v({name})": pwl(time, points) for name, points in corners.items()})

    # Integrator output
    # In window k vo leaves the self-bias point when S_o closes, jumps to the state held on Cint
    # and settles towards held state + packet. Settling goes on into phi1 until S_o opens, and the
    # state frozen there is the one restored in the next window.
    vo = np.full_like(time, BIAS)
    windows = []
    held = previous_end = initial
    for k, (tau, packet) in enumerate(zip(taus, packets)):
        begin, end = falls[k], rises[k]
        close = begin + OE_CLOSE
        freeze = min(oe_down[k + 1], az_up[k + 1])
        reset = az_up[k + 1]

        settling = (time >= close) & (time <= freeze)
        vo[settling] = BIAS + _integrator(time[settling], held, packet, close, tau)
        frozen = float(_integrator(freeze, held, packet, close, tau))
        holding = (time > freeze) & (time < reset)
        vo[holding] = BIAS + frozen
        back = (time >= reset) & (time < reset + RESET)
        vo[back] = BIAS + frozen * (1 - (time[back] - reset) / RESET)

        # Expected figures, closed form
        # The last exit from the band lies on the exponential tail, where vo is
        # vo(end) + packet * (tail - exp(-t / tau)).
        level = float(_integrator(end, held, packet, close, tau))
        step = level - previous_end
        tail = math.exp(-(end - close) / tau)
        settle = OE_CLOSE - tau * math.log(tail + TOLERANCE * abs(step) / abs(packet))
        windows.append(Window(settle, step, level))
        previous_end, held = level, frozen

    columns["v(vo)"] = vo
    return columns, windows


TAUS = [120e-9, 80e-9, 40e-9, 40e-9, 40e-9, 40e-9, 40e-9, 40e-9]
PACKETS = [0.12, -0.06, 0.1, -0.06, 0.08, -0.05, 0.1, -0.06]
MEASURED = slice(2, None)               # windows that begin after the default 2 us start


def _measure(write_raw, columns, **options):
    return dict(measure_settle.measure(rawfile.read(write_raw("settle.raw", columns)), **options))


def _worst(windows):
    return max(window.settle for window in windows[MEASURED])


# SETTLING

@pytest.mark.parametrize("slow_window", [2, 7])
def test_worst_window_in_either_order(write_raw, slow_window):
    taus = list(TAUS)
    taus[4] = 50e-9
    taus[slow_window] = 60e-9
    columns, windows = _waveforms(taus, PACKETS)
    assert windows[slow_window].settle > windows[4].settle + 40e-9
    assert windows[4].settle > windows[3].settle + 40e-9

    figures = _measure(write_raw, columns)
    assert figures["settle_ns"] == pytest.approx(windows[slow_window].settle * 1e9, rel=1e-3)
    assert figures["steps"] == 6


def test_nominal_settling_time(write_raw):
    # 15 ns to S_o closing, then 40 ns * ln(1000) to the 0.1 % band
    columns, _ = _waveforms(TAUS, PACKETS)
    assert _measure(write_raw, columns)["settle_ns"] == pytest.approx(291.3, abs=0.3)


def test_windows_before_start_only_set_the_reference(write_raw):
    columns, windows = _waveforms(TAUS, PACKETS)
    assert windows[0].settle > windows[1].settle > _worst(windows) + 100e-9

    figures = _measure(write_raw, columns)
    assert figures["settle_ns"] == pytest.approx(_worst(windows) * 1e9, rel=1e-3)
    assert figures["steps"] == 6

    # The first window has no previous end, so only window 1 joins at start 0
    figures = _measure(write_raw, columns, start=0.0)
    assert figures["settle_ns"] == pytest.approx(windows[1].settle * 1e9, rel=1e-3)
    assert figures["steps"] == 7
    largest = max(window.packet for window in windows[1:])
    assert figures["step_up_mv"] == pytest.approx(largest * 1e3, rel=1e-6)
    assert figures["step_up_mv"] == pytest.approx(100.0, rel=1e-4)

    figures = _measure(write_raw, columns, start=3e-6)
    assert figures["steps"] == 5


def test_step_sizes_and_signs(write_raw):
    columns, windows = _waveforms(TAUS, PACKETS)
    packets = [window.packet for window in windows[MEASURED]]
    figures = _measure(write_raw, columns)
    assert figures["step_up_mv"] == pytest.approx(100.0, rel=1e-4)
    assert figures["step_down_mv"] == pytest.approx(-60.0, rel=1e-4)
    assert figures["step_up_mv"] == pytest.approx(max(packets) * 1e3, rel=1e-6)
    assert figures["step_down_mv"] == pytest.approx(min(packets) * 1e3, rel=1e-6)


def test_falling_step_settles_like_rising(write_raw):
    taus = [40e-9] * CYCLES
    taus[5] = 70e-9
    columns, windows = _waveforms(taus, PACKETS)
    assert PACKETS[5] < 0
    assert _measure(write_raw, columns)["settle_ns"] == pytest.approx(windows[5].settle * 1e9, rel=1e-3)


# vo at the end of window 4 is 5 mV from the self-bias point after a 100 mV packet, or
# 270 mV from it after a 10 mV packet. A band taken from the level instead of the packet
# reads about 490 ns in the first case and about 380 ns in the second.
@pytest.mark.parametrize("packets", [
    [0.05, -0.06, -0.05, -0.035, 0.1, -0.03, 0.06, -0.05],
    [0.1, 0.08, 0.06, 0.04, -0.01, -0.3, -0.05, 0.04],
], ids=["level_near_bias", "level_far_from_bias"])
def test_band_follows_the_packet(write_raw, packets):
    taus = [40e-9] * CYCLES
    taus[4] = 60e-9
    columns, windows = _waveforms(taus, packets)
    ratio = abs(windows[4].level / windows[4].packet)
    assert ratio < 0.1 or ratio > 10
    levels = [window.level for window in windows[MEASURED]]
    assert min(levels) < 0 < max(levels)

    figures = _measure(write_raw, columns)
    assert figures["settle_ns"] == pytest.approx(windows[4].settle * 1e9, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(413.4, abs=0.5)


def test_window_closes_at_clk_rise(write_raw):
    # cclk rises 40 ns late after the slow window, while vo is still settling
    taus = list(TAUS)
    taus[4] = 120e-9
    columns, windows = _waveforms(taus, PACKETS, cclk_delay={5: 40e-9})
    figures = _measure(write_raw, columns)
    assert figures["settle_ns"] == pytest.approx(windows[4].settle * 1e9, rel=1e-3)
    largest = max(window.packet for window in windows[MEASURED])
    assert figures["step_up_mv"] == pytest.approx(largest * 1e3, rel=1e-6)


# EDGE ORDER

def test_nominal_edge_order(write_raw):
    columns, _ = _waveforms(TAUS, PACKETS)
    figures = _measure(write_raw, columns)
    assert figures["clk_cclk_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["cclk_oe_ns"] == pytest.approx(60.0, abs=1e-3)
    assert figures["oe_az_ns"] == pytest.approx(20.0, abs=1e-3)
    # cclk stays high from 10 ns after the clk rise to 5 ns after the clk fall
    assert figures["cclk_high_ns"] == pytest.approx(495.0, abs=1e-3)


def test_shortest_comparator_pulse(write_raw):
    columns, _ = _waveforms(TAUS, PACKETS, cclk_delay={4: 30e-9})
    assert _measure(write_raw, columns)["cclk_high_ns"] == pytest.approx(475.0, abs=1e-3)


@pytest.mark.parametrize("cycle", [3, 7])
def test_least_gap_in_either_order(write_raw, cycle):
    columns, _ = _waveforms(TAUS, PACKETS, cclk_delay={cycle: 4e-9}, oe_delay={cycle: 52e-9},
                            az_delay={cycle: 12e-9})
    figures = _measure(write_raw, columns)
    assert figures["clk_cclk_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["cclk_oe_ns"] == pytest.approx(52.0, abs=1e-3)
    assert figures["oe_az_ns"] == pytest.approx(12.0, abs=1e-3)


def test_swapped_edges_read_negative(write_raw):
    columns, _ = _waveforms(TAUS, PACKETS, oe_delay={5: -30e-9}, az_delay={6: -15e-9})
    figures = _measure(write_raw, columns)
    assert figures["cclk_oe_ns"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["oe_az_ns"] == pytest.approx(-15.0, abs=1e-3)


def test_cycles_before_start_are_skipped(write_raw):
    columns, _ = _waveforms(TAUS, PACKETS, oe_delay={2: 5e-9})
    assert _measure(write_raw, columns)["cclk_oe_ns"] == pytest.approx(60.0, abs=1e-3)


# FAILURES

def _fails(run_script, tmp_path, data, *options):
    path = tmp_path / "settle.raw"
    path.write_bytes(data)
    result = run_script("measure_settle.py", path, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_settle:" in result.stderr


def test_command_line(write_raw, run_script, tmp_path):
    columns, windows = _waveforms(TAUS, PACKETS)
    write_raw("settle.raw", columns)
    result = run_script("measure_settle.py", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["settle_ns", "steps", "step_up_mv", "step_down_mv",
                                    "clk_cclk_ns", "cclk_oe_ns", "oe_az_ns",
                                    "cclk_high_ns"]
    assert result.figures["settle_ns"] == pytest.approx(_worst(windows) * 1e9, rel=1e-3)


def test_truncated_file_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS)
    data = raw_bytes(columns)
    _fails(run_script, tmp_path, data[:len(data) // 2])


def test_garbled_file_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS)
    _fails(run_script, tmp_path, raw_bytes(columns).replace(b"\t4\tv(az)", b"\t4\n"))


def test_missing_cclk_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS)
    del columns["v(cclk)"]
    _fails(run_script, tmp_path, raw_bytes(columns))


def test_missing_cclk_pulse_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS, drop=(5,))
    _fails(run_script, tmp_path, raw_bytes(columns))


def test_missing_oe_edge_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS)
    stuck = (columns["time"] > 4.3e-6) & (columns["time"] < 5.6e-6)
    columns["v(oe)"][stuck] = VDD
    _fails(run_script, tmp_path, raw_bytes(columns))


@pytest.mark.parametrize("sign", [1, -1])
def test_one_sign_of_packet_fails(run_script, tmp_path, sign):
    columns, _ = _waveforms(TAUS, [sign * abs(packet) for packet in PACKETS])
    _fails(run_script, tmp_path, raw_bytes(columns))


def test_one_sign_of_packet_fails_while_vo_crosses_bias(run_script, tmp_path):
    # The held state starts 300 mV low, so vo ends the measured windows on both sides of the bias point
    columns, windows = _waveforms(TAUS, [abs(packet) for packet in PACKETS], initial=-0.3)
    levels = [window.level for window in windows[MEASURED]]
    assert min(levels) < 0 < max(levels)
    _fails(run_script, tmp_path, raw_bytes(columns))


def test_no_window_after_start_fails(run_script, tmp_path):
    columns, _ = _waveforms(TAUS, PACKETS)
    _fails(run_script, tmp_path, raw_bytes(columns), "--start-us", "20")
