import numpy as np

import hold_state
from conftest import raw_bytes

DECK = """* a bench
vdd vdd 0 1.8
.subckt inv a y vdd
.ends inv
x1 a y vdd inv
.control
tran 1n 1u
.endc
.end
"""


def _record(tmp_path, columns):
    path = tmp_path / "state.raw"
    path.write_bytes(raw_bytes(columns))
    return path


def test_nodesets_from_the_last_point(tmp_path, run_script):
    time = np.linspace(0, 1e-6, 11)
    columns = {"time": time, "v(a)": 1.8 * time / 1e-6, "v(x1.n1)": 0.25 + 0 * time,
               "vdd#branch": -1e-6 + 0 * time, "x1.m1#dbody": 0 * time}
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    out = tmp_path / "held.sp"
    result = run_script("hold_state.py", deck, _record(tmp_path, columns), out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    # the circuit without its control section, then one nodeset for each node and .end
    assert lines[:5] == DECK.splitlines()[:5]
    assert not any(line.startswith((".control", "tran", ".endc")) for line in lines)
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(a)=1.8", ".nodeset v(x1.n1)=0.25"]
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


def test_control_without_end_fails(tmp_path, run_script):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace(".endc\n", ""))
    time = np.linspace(0, 1e-6, 11)
    result = run_script("hold_state.py", deck, _record(tmp_path, {"time": time, "a": time}),
                        tmp_path / "held.sp")
    assert result.returncode != 0
    assert "hold_state:" in result.stderr


def test_truncated_record_fails(tmp_path, run_script):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    time = np.linspace(0, 1e-6, 1001)
    path = tmp_path / "state.raw"
    path.write_bytes(raw_bytes({"time": time, "a": time})[:-100])
    result = run_script("hold_state.py", deck, path, tmp_path / "held.sp")
    assert result.returncode != 0
    assert not (tmp_path / "held.sp").exists()


def test_deck_without_control_keeps_subcircuit_ends():
    kept = hold_state.deck_without_control(DECK)
    assert ".ends inv" in kept
    assert ".end" not in kept
