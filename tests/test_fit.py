import math
import sys

import numpy as np
import pytest

from conftest import ROOT, pwl, raw_bytes

sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import transfer  # noqa: E402

KNOWN = {"t_ref": fit.T_REF, "vg0": 1.21, "vbe_ref": 0.745, "eta": 3.6, "rho": 1.08, "delta": 0.7e-3,
         "alpha": 9.7, "cu_over_cint": 0.0871, "e1": 1.6e-3, "e2": -4.2e-3,
         "gain_ref": 420.0, "gain_tc": -1.5, "beta0": fit.BETA[0], "beta1": fit.BETA[1], "kappa": 0.0105,
         "threshold": -4.5e-3}
REPLICA = -8.0e-3
VDD = 1.8
BIAS = 0.85


# SYNTHETIC BLOCK RUNS

def _gain(celsius):
    return KNOWN["gain_ref"] + KNOWN["gain_tc"] * (celsius + fit.ZERO_CELSIUS - fit.T_REF)


def _packet(bit, celsius):
    kelvin = np.array([celsius + fit.ZERO_CELSIUS])
    if bit:
        return -KNOWN["cu_over_cint"] * (fit.vbe(KNOWN, kelvin)[0] + KNOWN["e2"])
    return KNOWN["alpha"] * KNOWN["cu_over_cint"] * (fit.dvbe(KNOWN, kelvin)[0] - KNOWN["e1"])


def _packets_columns(celsius, threshold=KNOWN["threshold"], kappa=KNOWN["kappa"], release=0.0):
    """The fit bench's loop run on the model's equations, as the raw file would hold it."""
    gain = _gain(celsius)
    rst_points, bs_points, stop = fit.timeline()
    rst_points = [(time, VDD * level) for time, level in rst_points]
    bs_points = [(time, VDD * level) for time, level in bs_points]
    time = np.arange(0, stop, 2e-9)
    clk_points, state_points, q_points = [(0, 0)], [(0, 0)], [(0, 0)]
    state = 0.0
    rising = 0.5e-6
    while rising < stop:
        falling = rising + 0.5e-6
        clk_points += [(rising - 0.1e-9, 0), (rising + 0.1e-9, VDD), (falling - 0.1e-9, VDD), (falling + 0.1e-9, 0)]
        q_points += [(rising + 5e-9, q_points[-1][1]), (rising + 6e-9, VDD if state > threshold else 0)]
        if falling < stop:
            before = state
            if pwl([falling], rst_points)[0] > VDD / 2:
                state = 0.0
            else:
                bit = pwl([falling], bs_points)[0] > VDD / 2
                # the first packet after a release carries the release's own charge too
                extra = release if before == 0.0 else 0.0
                state = ((state * (1 + 1 / gain - kappa) + _packet(bit, celsius) + extra)
                         / (1 + 1 / (gain * fit.BETA[int(bit)])))
            state_points += [(falling + 1e-9, before), (falling + 40e-9, state)]
        rising += 1e-6
    state_trace = pwl(time, state_points)
    vg = BIAS - state_trace / gain
    return {"time": time, "v(clk)": pwl(time, clk_points), "v(rst)": pwl(time, rst_points),
            "v(bs)": pwl(time, bs_points), "v(vo)": vg + state_trace * (1 + 1 / gain), "v(vg)": vg,
            "v(vm)": BIAS + REPLICA + 0 * time, "v(q)": pwl(time, q_points)}


def _gain_columns(celsius):
    gain = _gain(celsius)
    vg = np.linspace(BIAS - 20e-3, BIAS + 20e-3, 2001)
    vo = BIAS - 0.4 * np.tanh(gain * (vg - BIAS) / 0.4)
    return {"v-sweep": vg, "v(vo)": vo, "v(vg)": vg}


def _frontend_columns():
    celsius = np.arange(0, 70.1, 5)
    kelvin = celsius + fit.ZERO_CELSIUS
    vbe1 = fit.vbe(KNOWN, kelvin)
    return {"temp-sweep": celsius, "v(vbe1)": vbe1, "v(vbe8)": vbe1 - fit.dvbe(KNOWN, kelvin)}


def _write_runs(folder, **packets):
    dc = "DC transfer characteristic"
    (folder / "frontend.raw").write_bytes(raw_bytes(_frontend_columns(), plotname=dc))
    for celsius in fit.PACKET_TEMPERATURES:
        tag = f"{celsius:g}"
        (folder / f"gain_{tag}.raw").write_bytes(raw_bytes(_gain_columns(celsius), plotname=dc))
        (folder / f"packets_{tag}.raw").write_bytes(raw_bytes(_packets_columns(celsius, **packets)))
    return folder


@pytest.fixture
def runs(tmp_path):
    return _write_runs(tmp_path)


# KNOWN PARAMETERS FITTED BACK

def test_front_end_is_fitted_back():
    columns = _frontend_columns()
    fitted, residual = fit.fit_frontend(columns["temp-sweep"] + fit.ZERO_CELSIUS, columns["v(vbe1)"], columns["v(vbe8)"])
    for name in ("vg0", "vbe_ref", "eta", "rho"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert fitted["delta"] == pytest.approx(KNOWN["delta"], abs=1e-9)
    assert residual < 1e-9


def test_gain_is_the_secant_over_the_state_range():
    columns = _gain_columns(27.0)
    gain = fit.fit_gain(columns["v(vg)"], columns["v(vo)"])
    top, bottom = fit.STATE_RANGE[1], fit.STATE_RANGE[0]
    secant = _gain(27.0) * (top - bottom) / (0.4 * (math.atanh(top / 0.4) - math.atanh(bottom / 0.4)))
    assert gain == pytest.approx(secant, rel=1e-3)
    assert 0.9 * _gain(27.0) < gain < _gain(27.0)


def test_gain_sweep_too_short_fails():
    columns = _gain_columns(27.0)
    keep = np.abs(columns["v(vg)"] - BIAS) < 0.05e-3
    with pytest.raises(fit.FitError, match="state range"):
        fit.fit_gain(columns["v(vg)"][keep], columns["v(vo)"][keep])


def test_whole_fit_returns_the_known_parameters(runs):
    fitted, checks = fit.fit_folder(runs)
    for name in ("vg0", "vbe_ref", "eta", "rho"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-5)
    # The secant gain of the synthetic sweep sits below its slope at the bias point
    assert fitted["gain_ref"] == pytest.approx(KNOWN["gain_ref"], rel=0.06)
    assert fitted["alpha"] == pytest.approx(KNOWN["alpha"], rel=2e-3)
    assert fitted["cu_over_cint"] == pytest.approx(KNOWN["cu_over_cint"], rel=2e-3)
    assert fitted["e1"] == pytest.approx(KNOWN["e1"], abs=0.2e-3)
    assert fitted["e2"] == pytest.approx(KNOWN["e2"], abs=0.5e-3)
    assert fitted["kappa"] == pytest.approx(KNOWN["kappa"], abs=0.5e-3)
    assert abs(fitted["threshold"] - KNOWN["threshold"]) * 1e3 <= checks["threshold_window_mv"] / 2 + 1e-9
    assert checks["replica_offset_mv"] == pytest.approx(REPLICA * 1e3, abs=1e-6)


def test_each_packet_is_read_with_its_own_feedback_factor(tmp_path, monkeypatch):
    # A sampler that left Cdv floating for bs = 1 would give that packet a feedback factor near
    # 0.86; the fit must read each packet with the factor of its own bit
    monkeypatch.setattr(fit, "BETA", {0: 0.48, 1: 0.86})
    fitted, _ = fit.fit_folder(_write_runs(tmp_path))
    assert (fitted["beta0"], fitted["beta1"]) == (0.48, 0.86)
    assert fitted["alpha"] == pytest.approx(KNOWN["alpha"], rel=2e-3)
    assert fitted["e2"] == pytest.approx(KNOWN["e2"], abs=0.5e-3)


def test_state_loss_is_fitted_back_and_a_lossless_circuit_reads_none(tmp_path):
    lossy = tmp_path / "lossy"
    lossless = tmp_path / "lossless"
    lossy.mkdir()
    lossless.mkdir()
    assert fit.fit_folder(_write_runs(lossy, kappa=0.02))[0]["kappa"] == pytest.approx(0.02, abs=0.5e-3)
    assert fit.fit_folder(_write_runs(lossless, kappa=0.0))[0]["kappa"] == pytest.approx(0.0, abs=0.5e-3)


def test_release_charge_stays_out_of_the_packets(tmp_path):
    # 2 mV more on each first packet after a release moves neither kappa nor the packet errors
    fitted, _ = fit.fit_folder(_write_runs(tmp_path, release=2e-3))
    assert fitted["kappa"] == pytest.approx(KNOWN["kappa"], abs=0.5e-3)
    assert fitted["e1"] == pytest.approx(KNOWN["e1"], abs=0.2e-3)
    assert fitted["e2"] == pytest.approx(KNOWN["e2"], abs=0.5e-3)


def test_packet_signs_are_not_swapped(runs):
    fitted, _ = fit.fit_folder(runs)
    assert fitted["alpha"] > 5 and fitted["cu_over_cint"] > 0


# THRESHOLD

def test_threshold_between_the_closest_reads_in_either_order():
    decisions = [(-0.030, False), (0.012, True), (-0.004, False), (0.002, True), (0.040, True)]
    assert fit.fit_threshold(decisions, REPLICA) == pytest.approx((-0.001, 0.006))
    assert fit.fit_threshold(decisions[::-1], REPLICA) == pytest.approx((-0.001, 0.006))


def test_threshold_falls_back_on_the_replica_when_every_read_is_alike():
    threshold, window = fit.fit_threshold([(0.01, True), (0.05, True)], REPLICA)
    assert threshold == REPLICA and math.isinf(window)


def test_inconsistent_reads_fail():
    with pytest.raises(fit.FitError, match="comparator"):
        fit.fit_threshold([(0.010, False), (0.002, True)], REPLICA)


# MISSING OR GARBLED DECK OUTPUT

def test_missing_run_fails(runs):
    (runs / "gain_70.raw").unlink()
    with pytest.raises(fit.FitError):
        fit.fit_folder(runs)


def test_truncated_run_fails(runs):
    path = runs / "packets_0.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(fit.FitError, match="truncated"):
        fit.fit_folder(runs)


def test_short_chain_fails(runs):
    columns = _packets_columns(0.0)
    short = columns["time"] < 6e-6
    (runs / "packets_0.raw").write_bytes(raw_bytes({name: values[short] for name, values in columns.items()}))
    with pytest.raises(fit.FitError, match="packets"):
        fit.fit_folder(runs)


def test_garbled_arguments_fail(tmp_path):
    path = tmp_path / "model.args"
    path.write_text("+alpha=9.8\n+e1=oops\n")
    with pytest.raises(fit.FitError):
        fit.read_args(path)
    with pytest.raises(transfer.ModelError):
        transfer.read_arguments(path)


def test_arguments_round_trip(tmp_path):
    fit.write_args(KNOWN, tmp_path / "model.args")
    assert fit.read_args(tmp_path / "model.args") == pytest.approx(KNOWN)


# TRIM ARITHMETIC

def test_trim_line_through_both_readings():
    assert transfer.trimmed(0.40, 0.40, 0.47) == pytest.approx(10.0)
    assert transfer.trimmed(0.47, 0.40, 0.47) == pytest.approx(60.0)
    assert transfer.trimmed(0.435, 0.40, 0.47) == pytest.approx(35.0)


def test_worst_error_picked_in_either_order():
    low, high = 0.40, 0.47
    conversions = [transfer.Conversion(0.0, 3, 395, 0, 0), transfer.Conversion(35.0, 3, 447, 0, 0),
                   transfer.Conversion(70.0, 3, 495, 0, 0)]
    worst = abs(transfer.trimmed(447 / 1024, low, high) - 35.0)
    assert worst > 1.0
    assert transfer.errors(conversions, low, high)[3] == pytest.approx(worst)
    assert transfer.errors(conversions[::-1], low, high)[3] == pytest.approx(worst)


# THE MODEL'S STATES ALONG GIVEN BITS

def test_model_states_follow_the_integrator_equation(tmp_path):
    # The SystemVerilog model's states along a bit sequence, against the same equation in Python,
    # with a different feedback factor for each bit so that a swap shows
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1]
    celsius = 35.0
    known = KNOWN | {"beta0": 0.48, "beta1": 0.86}
    values = transfer.model_states(tmp_path, [f"+{name}={value!r}" for name, value in known.items()], bits, celsius)
    gain = _gain(celsius)
    state, expected = 0.0, []
    for bit in bits:
        state = ((state * (1 + 1 / gain - known["kappa"]) + _packet(bit, celsius))
                 / (1 + 1 / (gain * known[f"beta{bit}"])))
        expected.append(state * (1 + 1 / gain))
    assert values == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_model_states_garbled_bits_fail(tmp_path):
    with pytest.raises(transfer.ModelError):
        transfer.model_states(tmp_path, [], ["x"], 27.0)
