import shutil
import subprocess

import numpy as np
import pytest

import rawfile
from conftest import raw_bytes

TIME = np.linspace(0, 1e-6, 11)
COLUMNS = {"time": TIME, "v(clk)": 1.8 * (TIME > 0.5e-6), "vo": 0.9 + 1e3 * TIME}


# SYNTHETIC FILES

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(write_raw, binary):
    raw = rawfile.read(write_raw("a.raw", COLUMNS, binary))
    assert raw.names == ["time", "v(clk)", "vo"]
    assert raw.points == 11
    assert raw.plotname == "Transient Analysis"
    np.testing.assert_array_equal(raw.time, TIME)
    np.testing.assert_allclose(raw.signal("vo"), COLUMNS["vo"], rtol=1e-14)
    assert raw.vectors["v(clk)"][-1] == 1.8


def test_names_match_either_way(write_raw):
    raw = rawfile.read(write_raw("a.raw", COLUMNS))
    for name in ("clk", "CLK", "v(clk)", "V(Clk)"):
        assert raw.signal(name) is raw.vectors["v(clk)"]
    for name in ("vo", "v(vo)", "VO"):
        assert raw.signal(name) is raw.vectors["vo"]
    with pytest.raises(rawfile.RawFileError, match="no signal 'vg'"):
        raw.signal("vg")


def test_ambiguous_name(write_raw):
    raw = rawfile.read(write_raw("a.raw", {"time": TIME, "vo": TIME, "v(vo)": TIME}))
    with pytest.raises(rawfile.RawFileError, match="ambiguous"):
        raw.signal("vo")


def test_operating_point_has_no_scale(write_raw):
    path = write_raw("op.raw", {"v(vbe1)": [0.65], "v(vbe8)": [0.6]}, plotname="Operating Point")
    raw = rawfile.read(path)
    assert raw.time is None
    assert raw.points == 1
    assert raw.signal("vbe8")[0] == 0.6


# DAMAGED FILES

def _good():
    return raw_bytes(COLUMNS, binary=True)


def _good_ascii():
    return raw_bytes(COLUMNS, binary=False)


DAMAGE = {
    "binary cut in the data": lambda: _good()[:-100],
    "binary one byte short": lambda: _good()[:-1],
    "binary cut in the header": lambda: _good()[:60],
    "binary extra bytes": lambda: _good() + b"\0" * 8,
    "two plots": lambda: _good() + _good(),
    "ascii cut at a line": lambda: _good_ascii()[:_good_ascii().rfind(b"\n 10\t")],
    "ascii cut in a number": lambda: _good_ascii()[:-8],
    "ascii garbled value": lambda: _good_ascii().replace(b"\t9.", b"\t9.x", 1),
    "ascii misnumbered point": lambda: _good_ascii().replace(b"\n 3\t", b"\n 4\t", 1),
    "no data section": lambda: _good().split(b"Binary:")[0],
    "no point count": lambda: _good().replace(b"No. Points: 11\n", b""),
    "bad point count": lambda: _good().replace(b"No. Points: 11", b"No. Points: 1l"),
    "more points claimed": lambda: _good().replace(b"No. Points: 11", b"No. Points: 12"),
    "garbled header line": lambda: _good().replace(b"Flags: real", b"Flags real"),
    "bad variable index": lambda: _good().replace(b"\t1\tv(clk)", b"\t7\tv(clk)"),
    "too few variables": lambda: _good().replace(b"No. Variables: 3", b"No. Variables: 4"),
    "complex data": lambda: _good().replace(b"Flags: real", b"Flags: complex"),
    "no plot name": lambda: _good().replace(b"Plotname: Transient Analysis\n", b""),
    "empty": lambda: b"",
}


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_file_fails(tmp_path, case):
    path = tmp_path / "bad.raw"
    path.write_bytes(DAMAGE[case]())
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_nan_fails(write_raw, binary):
    columns = dict(COLUMNS, vo=np.where(TIME > 0.7e-6, np.nan, 0.9))
    with pytest.raises(rawfile.RawFileError, match="non-finite value in 'vo'"):
        rawfile.read(write_raw("nan.raw", columns, binary))


def test_time_backwards_fails(write_raw):
    columns = dict(COLUMNS, time=TIME[::-1])
    with pytest.raises(rawfile.RawFileError, match="backwards"):
        rawfile.read(write_raw("back.raw", columns))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


# WAVEFORM HELPERS

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 2.0])
    np.testing.assert_allclose(rawfile.crossings(time, values, 0.75, rising=True), [0.75, 3 + 0.25 / 1.5])
    np.testing.assert_allclose(rawfile.crossings(time, values, 0.75, rising=False), [1.25])


def test_last_exit_from_either_side():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert rawfile.last_exit(time, np.array([0.0, 3.0, 0.5, 0.0]), 0.0, 1.0) == pytest.approx(1.8)
    assert rawfile.last_exit(time, np.array([0.0, -3.0, -0.5, 0.0]), 0.0, 1.0) == pytest.approx(1.8)
    assert rawfile.last_exit(time, np.array([0.5, -0.5, 0.2, 0.0]), 0.0, 1.0) is None


# NGSPICE FILES

DECK = """raw file probe
vin in 0 pwl(0 0 1u 1.0)
r1 in mid 1k
r2 mid 0 3k
vbe1 vbe1 0 0.65
.control
set num_threads=1
tran 10n 2u
write tran_binary.raw v(in) mid
set filetype=ascii
write tran_ascii.raw v(in) mid
set filetype=binary
op
write op.raw v(vbe1) v(mid)
.endc
.end
"""


def test_ngspice_files(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "probe.sp").write_text(DECK)
    result = subprocess.run([ngspice, "-b", "probe.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    binary = rawfile.read(tmp_path / "tran_binary.raw")
    ascii_ = rawfile.read(tmp_path / "tran_ascii.raw")
    for raw in (binary, ascii_):
        assert raw.time[0] == 0 and raw.time[-1] == pytest.approx(2e-6)
        assert np.interp(0.4e-6, raw.time, raw.signal("in")) == pytest.approx(0.4, abs=1e-9)
        np.testing.assert_allclose(raw.signal("v(mid)"), 0.75 * raw.signal("in"), atol=1e-9)
    np.testing.assert_allclose(ascii_.signal("mid"), binary.signal("mid"), atol=1e-12)

    op = rawfile.read(tmp_path / "op.raw")
    assert op.time is None and op.points == 1
    assert op.signal("vbe1")[0] == pytest.approx(0.65)
    assert op.signal("mid")[0] == pytest.approx(0.0, abs=1e-12)
