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
    time = np.unique(np.concatenate((np.linspace(0, cycles * PERIOD, 20 * cycles + 1), corners)))
    return {
        "time": time,
        "v(clk)": pwl(time, clk_points),
        "v(rst)": pwl(time, rst_points),
        "v(bs)": pwl(time, bs_points),
    }


def _op_columns(vbe1=VBE1, vbe8=VBE8):
    return {"v(vbe1)": [vbe1], "v(vbe8)": [vbe8], "v(vdd)": [VDD]}


def _good_files(cycles=16):
    tran = raw_bytes(_tran_columns(_counted_bits(cycles)))
    op = raw_bytes(_op_columns(), plotname="Operating Point")
    return tran, op


def _measure(write_raw, tran, op, **options):
    tran_raw = rawfile.read(write_raw("density.raw", tran))
    op_raw = rawfile.read(write_raw("density_op.raw", op, plotname="Operating Point"))
    return dict(measure_density.measure(tran_raw, op_raw, **options))


# KNOWN ANSWERS

@pytest.mark.parametrize("cycles", [16, 128])
def test_known_count(write_raw, cycles):
    counted = _counted_bits(cycles)
    figures = _measure(write_raw, _tran_columns(counted), _op_columns(), cycles=cycles)
    ones = int(np.count_nonzero(counted))
    assert 0 < ones < cycles - 1
    assert figures["ones"] == ones
    assert figures["density"] == pytest.approx(ones / cycles, abs=1e-12)
    assert figures["mu"] == pytest.approx(0.4537815126, abs=1e-9)
    assert figures["density_err"] == pytest.approx(abs(ones / cycles - MU), abs=1e-12)


def test_threshold_follows_clock_high(write_raw):
    counted = _counted_bits(16)
    tran = _tran_columns(counted, one=0.85, zero=0.77)
    assert _measure(write_raw, tran, _op_columns(), cycles=16)["ones"] == np.count_nonzero(counted)


def test_density_above_mu(write_raw):
    counted = np.ones(16, dtype=bool)
    counted[[0, -1]] = False
    figures = _measure(write_raw, _tran_columns(counted), _op_columns(), cycles=16)
    assert figures["density"] == pytest.approx(14 / 16)
    assert figures["density_err"] == pytest.approx(14 / 16 - MU)


def test_alpha_option(write_raw):
    counted = _counted_bits(16)
    figures = _measure(write_raw, _tran_columns(counted), _op_columns(), cycles=16, alpha=5.0)
    dvbe = VBE1 - VBE8
    assert figures["mu"] == pytest.approx(5 * dvbe / (VBE1 + 5 * dvbe))


def test_hierarchical_node_names(run_script, tmp_path):
    tran, _ = _good_files()
    op = raw_bytes({"v(xafe.xfe.e1)": [VBE1], "v(xafe.xfe.e8)": [VBE8]}, plotname="Operating Point")
    (tmp_path / "tran.raw").write_bytes(tran)
    (tmp_path / "op.raw").write_bytes(op)
    result = run_script("measure_density.py", tmp_path / "tran.raw", tmp_path / "op.raw", "--cycles", "16",
                        "--vbe1", "xafe.xfe.e1", "--vbe8", "XAFE.XFE.E8")
    assert result.returncode == 0, result.stderr
    assert result.figures["mu"] == pytest.approx(MU, rel=1e-5)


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
    figures = _measure(write_raw, tran, _op_columns(), cycles=16, residue=("vo", "xafe.vg"))
    assert figures["residue_top_mv"] == pytest.approx(1e3 * max(states), abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(1e3 * min(states), abs=1e-6)
    assert figures["ones"] == np.count_nonzero(counted)


def test_residue_sign_follows_order(write_raw):
    states = [0.044, -0.072] * 8
    tran = _with_residue(_counted_bits(16), states)
    figures = _measure(write_raw, tran, _op_columns(), cycles=16, residue=("xafe.vg", "vo"))
    assert figures["residue_top_mv"] == pytest.approx(72.0, abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(-44.0, abs=1e-6)


def test_residue_counts_only_the_counted_edges(write_raw):
    # The 17th edge after the release carries a state outside the range of the first 16
    states = [0.02, -0.03] * 8 + [0.2]
    tran = _with_residue(_counted_bits(16), states)
    figures = _measure(write_raw, tran, _op_columns(), cycles=16, residue=("vo", "xafe.vg"))
    assert figures["residue_top_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["residue_bottom_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_residue_command_line(run_script, tmp_path):
    states = [0.044, -0.072, 0.021, -0.050] * 4
    (tmp_path / "density.raw").write_bytes(raw_bytes(_with_residue(_counted_bits(16), states)))
    (tmp_path / "density_op.raw").write_bytes(raw_bytes(_op_columns(), plotname="Operating Point"))
    result = run_script("measure_density.py", "--cycles", "16", "--residue", "vo", "xafe.vg",
                        signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["ones", "density", "mu", "density_err",
                                    "residue_top_mv", "residue_bottom_mv"]
    assert result.figures["residue_bottom_mv"] == pytest.approx(-72.0, abs=1e-4)


def test_residue_missing_signal_fails(run_script, tmp_path):
    tran, op = _good_files(16)
    _fails(run_script, tmp_path, tran, op, "--cycles", "16", "--residue", "vo", "xafe.vg")


# FAILURES

def _fails(run_script, tmp_path, tran, op, *options):
    (tmp_path / "density.raw").write_bytes(tran)
    (tmp_path / "density_op.raw").write_bytes(op)
    result = run_script("measure_density.py", *options, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_density:" in result.stderr


def test_command_line_defaults(run_script, tmp_path):
    tran, op = _good_files(128)
    (tmp_path / "density.raw").write_bytes(tran)
    (tmp_path / "density_op.raw").write_bytes(op)
    result = run_script("measure_density.py", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["ones", "density", "mu", "density_err"]
    assert result.figures["ones"] == np.count_nonzero(_counted_bits(128))


def test_too_few_edges_fail(run_script, tmp_path):
    tran = raw_bytes(_tran_columns(_counted_bits(16), extra_cycles=0))
    op = raw_bytes(_op_columns(), plotname="Operating Point")
    _fails(run_script, tmp_path, tran, op, "--cycles", "17")


def test_truncated_tran_fails(run_script, tmp_path):
    tran, op = _good_files()
    _fails(run_script, tmp_path, tran[:-800], op)


def test_truncated_op_fails(run_script, tmp_path):
    tran, op = _good_files()
    _fails(run_script, tmp_path, tran, op[:-3])


def test_garbled_op_fails(run_script, tmp_path):
    tran, op = _good_files()
    _fails(run_script, tmp_path, tran, op.replace(b"Binary:", b"Bianry:"))


def test_rst_never_released_fails(run_script, tmp_path):
    columns = _tran_columns(_counted_bits(16))
    columns["v(rst)"] = np.full_like(columns["time"], VDD)
    _, op = _good_files()
    _fails(run_script, tmp_path, raw_bytes(columns), op, "--cycles", "16")


def test_missing_vbe8_fails(run_script, tmp_path):
    tran, _ = _good_files()
    op = raw_bytes({"v(vbe1)": [VBE1], "v(vdd)": [VDD]}, plotname="Operating Point")
    _fails(run_script, tmp_path, tran, op, "--cycles", "16")


def test_op_with_many_points_fails(run_script, tmp_path):
    tran, _ = _good_files()
    op = raw_bytes({"time": [0, 1e-9], "v(vbe1)": [VBE1] * 2, "v(vbe8)": [VBE8] * 2})
    _fails(run_script, tmp_path, tran, op, "--cycles", "16")


def test_swapped_pair_fails(run_script, tmp_path):
    tran, _ = _good_files()
    op = raw_bytes(_op_columns(vbe1=VBE8, vbe8=VBE1), plotname="Operating Point")
    _fails(run_script, tmp_path, tran, op, "--cycles", "16")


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
        "write density.raw v(clk) v(rst) v(bs)",
        "op",
        "write density_op.raw v(vbe1) v(vbe8)",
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
