import shutil
import subprocess

import numpy as np
import pytest

import measure_density
import rawfile
from conftest import pulse_train, pwl, raw_bytes

PERIOD = 1e-6
VDD = 1.62
RELEASE_CYCLE = 3
VBE1, VBE8 = 0.65, 0.596
MU = 10 * (VBE1 - VBE8) / (VBE1 + 10 * (VBE1 - VBE8))


def _counted_bits(count, seed=7):
    bits = np.random.default_rng(seed).random(count) < 0.45
    bits[0] = bits[-1] = False
    return bits


def _tran_columns(counted, extra_cycles=3, one=VDD, zero=0.0):
    # clk rises at k us and falls half a period later, and bs changes 30 ns after each rise
    cycles = RELEASE_CYCLE + len(counted) + extra_cycles

    # Ones before the release and after the counted edges, so an off-by-one shows
    bits = np.ones(cycles, dtype=bool)
    bits[RELEASE_CYCLE:RELEASE_CYCLE + len(counted)] = counted

    clk_edges = sorted([k * PERIOD for k in range(1, cycles)]
                       + [k * PERIOD + PERIOD / 2 for k in range(cycles)])
    release = RELEASE_CYCLE * PERIOD + 20e-9
    bs_points = [(0.0, one)]
    for k in range(cycles):
        change = k * PERIOD + 30e-9
        bs_points += [(change - 0.5e-9, bs_points[-1][1]), (change + 0.5e-9, one if bits[k] else zero)]

    clk_points = pulse_train(clk_edges, VDD, start_high=True)
    rst_points = pulse_train([release], VDD, start_high=True)
    corners = [t for t, _ in clk_points + rst_points + bs_points]
    time = np.unique(np.concatenate((np.linspace(0, cycles * PERIOD, 100 * cycles + 1), corners)))
    return {
        "time": time,
        "v(clk)": pwl(time, clk_points),
        "v(rst)": pwl(time, rst_points),
        "v(bs)": pwl(time, bs_points),
        "v(vbe1)": _kicked(time, VBE1),
        "v(vbe8)": _kicked(time, VBE8),
    }


def _kicked(time, level, depth=0.05):
    # A plate kick of depth volts at each falling clk edge (k us + 0.5 us) decays linearly over
    # 900 ns, so only the last 100 ns before the next falling edge show the DC value
    since_fall = (time - PERIOD / 2) % PERIOD
    return level - depth * np.clip(1 - since_fall / 900e-9, 0, None)


def _good_file(cycles=16):
    return raw_bytes(_tran_columns(_counted_bits(cycles)))


def _measure(write_raw, tran, **options):
    return dict(measure_density.measure(rawfile.read(write_raw("density.raw", tran)), **options))


# KNOWN ANSWERS

@pytest.mark.parametrize("cycles", [16, 128])
def test_known_count(write_raw, cycles):
    counted = _counted_bits(cycles)
    figures = _measure(write_raw, _tran_columns(counted), cycles=cycles)
    ones = int(np.count_nonzero(counted))
    assert 0 < ones < cycles - 1
    assert figures["ones"] == ones
    assert figures["density"] == pytest.approx(ones / cycles, abs=1e-12)
    assert figures["mu"] == pytest.approx(0.4537815126, abs=1e-9)
    assert figures["density_err"] == pytest.approx(abs(ones / cycles - MU), abs=1e-12)


def test_threshold_follows_clock_high(write_raw):
    counted = _counted_bits(16)
    tran = _tran_columns(counted, one=0.85, zero=0.77)
    assert _measure(write_raw, tran, cycles=16)["ones"] == np.count_nonzero(counted)


def test_density_above_mu(write_raw):
    counted = np.ones(16, dtype=bool)
    counted[[0, -1]] = False
    figures = _measure(write_raw, _tran_columns(counted), cycles=16)
    assert figures["density"] == pytest.approx(14 / 16)
    assert figures["density_err"] == pytest.approx(14 / 16 - MU)


def test_alpha_option(write_raw):
    counted = _counted_bits(16)
    figures = _measure(write_raw, _tran_columns(counted), cycles=16, alpha=5.0)
    dvbe = VBE1 - VBE8
    assert figures["mu"] == pytest.approx(5 * dvbe / (VBE1 + 5 * dvbe))


def test_hierarchical_node_names(run_script, tmp_path):
    columns = _tran_columns(_counted_bits(16))
    columns["v(xafe.vbe1)"] = columns.pop("v(vbe1)")
    columns["v(xafe.vbe8)"] = columns.pop("v(vbe8)")
    (tmp_path / "tran.raw").write_bytes(raw_bytes(columns))
    result = run_script("measure_density.py", tmp_path / "tran.raw", "--cycles", "16",
                        "--vbe1", "xafe.vbe1", "--vbe8", "XAFE.VBE8")
    assert result.returncode == 0, result.stderr
    assert result.figures["mu"] == pytest.approx(MU, rel=1e-5)
    assert result.figures["vbe_mv"] == pytest.approx(1e3 * VBE1, rel=1e-5)
    assert result.figures["dvbe_mv"] == pytest.approx(1e3 * (VBE1 - VBE8), rel=1e-5)


# MU FROM THE FRONT END

def test_kicks_are_left_out(write_raw):
    # A mean over the whole record would read VBE about 8 mV low; the end of phi1 reads it exactly
    columns = _tran_columns(_counted_bits(16))
    assert np.mean(columns["v(vbe1)"]) < VBE1 - 0.005
    figures = _measure(write_raw, columns, cycles=16)
    assert figures["mu"] == pytest.approx(MU, rel=1e-9)


def test_lead_reaches_into_the_kick(write_raw):
    # Sampled 400 ns before the falling edge, 600 ns after the previous one, both emitters sit
    # a third of the 50 mV kick low, so VBE reads 16.7 mV low and dVBE is unchanged
    figures = _measure(write_raw, _tran_columns(_counted_bits(16)), cycles=16, lead=400e-9)
    assert figures["vbe_mv"] == pytest.approx(1e3 * VBE1 - 50 / 3, abs=1e-6)
    assert figures["dvbe_mv"] == pytest.approx(1e3 * (VBE1 - VBE8), abs=1e-6)


def test_emitters_averaged_over_counted_cycles(write_raw):
    # vbe8 steps up by 6 mV halfway through the 16 counted cycles, so dVBE is 3 mV smaller
    columns = _tran_columns(_counted_bits(16))
    step = (RELEASE_CYCLE + 8) * PERIOD
    columns["v(vbe8)"] = columns["v(vbe8)"] + 0.006 * (columns["time"] > step)
    figures = _measure(write_raw, columns, cycles=16)
    assert figures["dvbe_mv"] == pytest.approx(1e3 * (VBE1 - VBE8) - 3.0, abs=1e-6)


# RESIDUE AT THE RISING EDGES

def _with_residue(counted, states, far=0.3):
    # vo holds ref + state from 200 ns before each rising edge after the release to 20 ns after it,
    # and sits far from ref everywhere else, before the release and after the counted edges.
    columns = _tran_columns(counted)
    time = columns["time"]
    ref = 0.9 + 0.01 * time / time[-1]
    offset = np.full(time.size, far)
    for index, state in enumerate(states):
        edge = (RELEASE_CYCLE + 1 + index) * PERIOD
        offset[(time >= edge - 200e-9) & (time <= edge + 20e-9)] = state
    columns["v(vo)"] = ref + offset
    columns["v(xafe.vg)"] = ref
    return columns


@pytest.mark.parametrize("states", [
    [0.044, -0.072, 0.021, -0.050] * 4,
    [-0.072, 0.044, -0.050, 0.021] * 4,
    [0.061, -0.012, 0.030, -0.040] * 4,
])
def test_residue_range_known(write_raw, states):
    counted = _counted_bits(16)
    tran = _with_residue(counted, states)
    figures = _measure(write_raw, tran, cycles=16, residue=("vo", "xafe.vg"))
    assert figures["residue_top_mv"] == pytest.approx(1e3 * max(states), abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(1e3 * min(states), abs=1e-6)
    assert figures["ones"] == np.count_nonzero(counted)


def test_bits_and_states_in_counted_order(write_raw):
    # the state and the bit of each counted cycle, in the order the model's replay reads them
    counted = _counted_bits(16)
    states = list(np.linspace(-0.07, 0.05, 16))
    raw = rawfile.read(write_raw("density.raw", _with_residue(counted, states)))
    assert list(measure_density.decision_bits(raw, 16)) == list(counted)
    assert measure_density.states(raw, 16, "vo", "xafe.vg") == pytest.approx(states, abs=1e-9)


def test_residue_sign_follows_order(write_raw):
    states = [0.044, -0.072] * 8
    tran = _with_residue(_counted_bits(16), states)
    figures = _measure(write_raw, tran, cycles=16, residue=("xafe.vg", "vo"))
    assert figures["residue_top_mv"] == pytest.approx(72.0, abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(-44.0, abs=1e-6)


def test_residue_counts_only_the_counted_edges(write_raw):
    # The 17th edge after the release carries a state outside the range of the first 16
    states = [0.02, -0.03] * 8 + [0.2]
    tran = _with_residue(_counted_bits(16), states)
    figures = _measure(write_raw, tran, cycles=16, residue=("vo", "xafe.vg"))
    assert figures["residue_top_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_residue_command_line(run_script, tmp_path):
    states = [0.044, -0.072, 0.021, -0.050] * 4
    (tmp_path / "density.raw").write_bytes(raw_bytes(_with_residue(_counted_bits(16), states)))
    result = run_script("measure_density.py", "--cycles", "16", "--residue", "vo", "xafe.vg",
                        signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["ones", "density", "vbe_mv", "dvbe_mv", "mu", "density_err",
                                    "residue_top_mv", "residue_bottom_mv"]
    assert result.figures["residue_bottom_mv"] == pytest.approx(-72.0, abs=1e-4)


def test_residue_missing_signal_fails(run_script, tmp_path):
    _fails(run_script, tmp_path, _good_file(16), "--cycles", "16", "--residue", "vo", "xafe.vg")


# CODE FROM THE COUNTER

def _with_code(code, valid_cycle=RELEASE_CYCLE + 18, bits=10):
    # The counter bits take the code 20 ns after valid rises and hold it; before that they carry
    # its complement, so a read before valid shows
    columns = _tran_columns(_counted_bits(16), extra_cycles=6)
    time = columns["time"]
    rise = valid_cycle * PERIOD + 10e-9
    columns["v(valid)"] = pwl(time, pulse_train([rise, rise + PERIOD], VDD))
    for index in range(bits):
        bit = (code >> index) & 1
        columns[f"v(c{index})"] = np.where(time < rise + 20e-9, VDD * (1 - bit), VDD * bit)
    return columns


@pytest.mark.parametrize("code", [435, 588, 1, 1023])
def test_code_read_at_valid(run_script, tmp_path, code):
    (tmp_path / "convert.raw").write_bytes(raw_bytes(_with_code(code)))
    result = run_script("measure_density.py", tmp_path / "convert.raw", "--cycles", "16",
                        "--code", *[f"c{index}" for index in range(10)])
    assert result.returncode == 0, result.stderr
    assert result.figures["code"] == code
    assert result.figures["density"] == pytest.approx(code / 1024, rel=1e-5)
    assert result.figures["density_err"] == pytest.approx(abs(code / 1024 - MU), abs=2e-6)
    assert result.figures["valid_us"] == pytest.approx(21.01, abs=1e-4)


def test_code_bits_in_lsb_first_order(run_script, tmp_path):
    (tmp_path / "convert.raw").write_bytes(raw_bytes(_with_code(435)))
    result = run_script("measure_density.py", tmp_path / "convert.raw", "--cycles", "16",
                        "--code", *[f"c{index}" for index in reversed(range(10))])
    assert result.figures["code"] == int(f"{435:010b}"[::-1], 2)


def test_code_without_valid_fails(run_script, tmp_path):
    columns = _with_code(435)
    columns["v(valid)"] = np.zeros_like(columns["time"])
    (tmp_path / "convert.raw").write_bytes(raw_bytes(columns))
    result = run_script("measure_density.py", tmp_path / "convert.raw", "--cycles", "16",
                        "--code", *[f"c{index}" for index in range(10)])
    assert result.returncode != 0
    assert result.stdout == ""


def test_code_missing_bit_fails(run_script, tmp_path):
    (tmp_path / "convert.raw").write_bytes(raw_bytes(_with_code(435, bits=9)))
    result = run_script("measure_density.py", tmp_path / "convert.raw", "--cycles", "16",
                        "--code", *[f"c{index}" for index in range(10)])
    assert result.returncode != 0
    assert result.stdout == ""


# FAILURES

def _fails(run_script, tmp_path, tran, *options):
    (tmp_path / "density.raw").write_bytes(tran)
    result = run_script("measure_density.py", *options, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_density:" in result.stderr


def test_command_line_defaults(run_script, tmp_path):
    (tmp_path / "density.raw").write_bytes(_good_file(128))
    result = run_script("measure_density.py", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["ones", "density", "vbe_mv", "dvbe_mv", "mu", "density_err"]
    assert result.figures["ones"] == np.count_nonzero(_counted_bits(128))


def test_too_few_edges_fail(run_script, tmp_path):
    tran = raw_bytes(_tran_columns(_counted_bits(16), extra_cycles=0))
    _fails(run_script, tmp_path, tran, "--cycles", "17")


def test_truncated_tran_fails(run_script, tmp_path):
    _fails(run_script, tmp_path, _good_file()[:-800])


def test_garbled_tran_fails(run_script, tmp_path):
    _fails(run_script, tmp_path, _good_file().replace(b"Binary:", b"Bianry:"))


def test_rst_never_released_fails(run_script, tmp_path):
    columns = _tran_columns(_counted_bits(16))
    columns["v(rst)"] = np.full_like(columns["time"], VDD)
    _fails(run_script, tmp_path, raw_bytes(columns), "--cycles", "16")


def test_missing_vbe8_fails(run_script, tmp_path):
    columns = _tran_columns(_counted_bits(16))
    del columns["v(vbe8)"]
    _fails(run_script, tmp_path, raw_bytes(columns), "--cycles", "16")


def test_swapped_pair_fails(run_script, tmp_path):
    columns = _tran_columns(_counted_bits(16))
    columns["v(vbe1)"], columns["v(vbe8)"] = columns["v(vbe8)"], columns["v(vbe1)"]
    _fails(run_script, tmp_path, raw_bytes(columns), "--cycles", "16")


def test_lead_outside_the_half_period_fails(run_script, tmp_path):
    (tmp_path / "density.raw").write_bytes(_good_file(16))
    result = run_script("measure_density.py", "--cycles", "16", "--lead-ns", "600",
                        signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# NGSPICE FILES

def _deck(bits):
    # Ones around the counted edges, as in the synthetic records
    pattern = [True] * RELEASE_CYCLE + list(bits) + [True] * 2
    points, level = ["0 1.8"], 1.8
    for k, bit in enumerate(pattern):
        change = k * PERIOD + 30e-9
        points.append(f"{change - 0.5e-9:.4e} {level}")
        level = 1.8 if bit else 0.0
        points.append(f"{change + 0.5e-9:.4e} {level}")
    return "\n".join([
        "density probe",
        "vclk clk 0 pulse(1.8 0 0.5u 1n 1n 0.5u 1u)",
        "vrst rst 0 pwl(0 1.8 3.0195u 1.8 3.0205u 0)",
        "vbs bs 0 pwl(" + " ".join(points) + ")",
        f"vbe1 vbe1 0 {VBE1}",
        f"vbe8 vbe8 0 {VBE8}",
        ".control",
        "set num_threads=1",
        f"tran 10n {len(pattern)}u",
        "write density.raw v(clk) v(rst) v(bs) v(vbe1) v(vbe8)",
        ".endc",
        ".end",
        "",
    ])


def test_ngspice_files(run_script, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    bits = _counted_bits(16, seed=11)
    (tmp_path / "density.sp").write_text(_deck(bits))
    simulation = subprocess.run([ngspice, "-b", "density.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    result = run_script("measure_density.py", "--cycles", "16", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["ones"] == np.count_nonzero(bits)
    assert result.figures["mu"] == pytest.approx(MU, rel=1e-5)
