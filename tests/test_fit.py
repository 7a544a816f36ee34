import math
import sys

import numpy as np
import pytest

from conftest import ROOT, pwl, raw_bytes

sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import transfer  # noqa: E402

KNOWN = {"t_ref": fit.T_REF, "vg0": 1.21, "vbe_ref": 0.745, "eta": 3.6, "rho": 1.08, "delta": 0.7e-3,
         "n_supply": 1.06, "rs_over_r": 2.6e-3,
         "alpha": 9.7, "cu_over_cint": 0.0871, "e1": 1.6e-3, "e2": -4.2e-3,
         "cu_over_cint_s": 0.0405, "e_supply": 12e-3, "e_reference": -7e-3, "e_cycle_tc": 0.09e-3,
         "gain_ref": 420.0, "gain_tc": -1.5, "beta0": fit.BETA[0], "beta1": fit.BETA[1], "beta_s": fit.BETA_S,
         "kappa": 9.5e-3, "kappa_s": 9.5e-3 * 11 / 24, "threshold": -4.5e-3}
REPLICA = -8.0e-3
VDD = 1.8
BIAS = 0.85


# SYNTHETIC BLOCK RUNS

def _gain(celsius):
    return KNOWN["gain_ref"] + KNOWN["gain_tc"] * (celsius + fit.ZERO_CELSIUS - fit.T_REF)


def _packet(bit, celsius, supply=VDD, mode=0, known=KNOWN):
    kelvin = np.array([celsius + fit.ZERO_CELSIUS])
    vbe, dvbe = fit.vbe(known, kelvin, supply)[0], fit.dvbe(known, kelvin, supply)[0]
    if mode:
        drift = known["e_cycle_tc"] * (kelvin[0] - known["t_ref"])
        if bit:
            return -known["cu_over_cint_s"] * (supply + known["e_supply"] - drift)
        return known["cu_over_cint_s"] * (vbe + known["alpha"] * dvbe + known["e_reference"] + drift)
    if bit:
        return -known["cu_over_cint"] * (vbe + known["e2"])
    return known["alpha"] * known["cu_over_cint"] * (dvbe - known["e1"])


def _packets_columns(celsius, threshold=KNOWN["threshold"], release_kick=0.0):
    """The fit bench's loop run on the model's equations, as the raw file would hold it. release_kick
    is added to the first packet after each release."""
    gain = _gain(celsius)
    sources, stop = fit.timeline(VDD, fit.SUPPLY_CHAIN_VDD[celsius])
    time = np.arange(0, stop, 2e-9)
    clk_points, state_points, q_points = [(0, 0)], [(0, 0)], [(0, 0)]
    state = 0.0
    released = False
    rising = 0.5e-6
    while rising < stop:
        falling = rising + 0.5e-6
        clk_points += [(rising - 0.1e-9, 0), (rising + 0.1e-9, VDD), (falling - 0.1e-9, VDD), (falling + 0.1e-9, 0)]
        q_points += [(rising + 5e-9, q_points[-1][1]), (rising + 6e-9, VDD if state > threshold else 0)]
        if falling < stop:
            before = state
            if pwl([falling], sources["vrst"])[0] > VDD / 2:
                state = 0.0
                released = True
            else:
                bit = pwl([falling], sources["vbs"])[0] > VDD / 2
                mode = pwl([falling], sources["vmode"])[0] > VDD / 2
                supply = pwl([falling], sources["vdd"])[0]
                beta = fit.BETA_S if mode else fit.BETA[int(bit)]
                packet = _packet(bit, celsius, supply, mode) + (release_kick if released else 0.0)
                kappa = KNOWN["kappa_s"] if mode else KNOWN["kappa"]
                state = (state * (1 + 1 / gain - kappa) + packet) / (1 + 1 / (gain * beta))
                released = False
            state_points += [(falling + 1e-9, before), (falling + 40e-9, state)]
        rising += 1e-6
    state_trace = pwl(time, state_points)
    vg = BIAS - state_trace / gain
    return {"time": time, "v(clk)": pwl(time, clk_points), "v(rst)": pwl(time, sources["vrst"]),
            "v(bs)": pwl(time, sources["vbs"]), "v(mode)": pwl(time, sources["vmode"]),
            "v(vdd)": pwl(time, sources["vdd"]),
            "v(vo)": vg + state_trace * (1 + 1 / gain), "v(vg)": vg,
            "v(vm)": BIAS + REPLICA + 0 * time, "v(q)": pwl(time, q_points)}


def _gain_columns(celsius):
    gain = _gain(celsius)
    vg = np.linspace(BIAS - 20e-3, BIAS + 20e-3, 2001)
    vo = BIAS - 0.4 * np.tanh(gain * (vg - BIAS) / 0.4)
    return {"v-sweep": vg, "v(vo)": vo, "v(vg)": vg}


def _frontend_columns(supply=fit.REFERENCE_SUPPLY):
    celsius = np.arange(0, 70.1, fit.FRONTEND_STEPS[supply])
    kelvin = celsius + fit.ZERO_CELSIUS
    vbe1 = fit.vbe(KNOWN, kelvin, supply)
    return {"temp-sweep": celsius, "v(vbe1)": vbe1, "v(vbe8)": vbe1 - fit.dvbe(KNOWN, kelvin, supply)}


def _frontend_sweeps():
    sweeps = {}
    for supply in fit.FRONTEND_SUPPLIES:
        columns = _frontend_columns(supply)
        sweeps[supply] = (columns["temp-sweep"] + fit.ZERO_CELSIUS, columns["v(vbe1)"], columns["v(vbe8)"])
    return sweeps


def _write_runs(folder, release_kick=0.0):
    dc = "DC transfer characteristic"
    for supply in fit.FRONTEND_SUPPLIES:
        (folder / f"frontend_{supply:g}.raw").write_bytes(raw_bytes(_frontend_columns(supply), plotname=dc))
    for celsius in fit.PACKET_TEMPERATURES:
        tag = f"{celsius:g}"
        (folder / f"gain_{tag}.raw").write_bytes(raw_bytes(_gain_columns(celsius), plotname=dc))
        (folder / f"packets_{tag}.raw").write_bytes(raw_bytes(_packets_columns(celsius, release_kick=release_kick)))
    return folder


@pytest.fixture
def runs(tmp_path):
    return _write_runs(tmp_path)


# KNOWN PARAMETERS FITTED BACK

def test_front_end_is_fitted_back():
    fitted, residual = fit.fit_frontend(_frontend_sweeps())
    for name in ("vg0", "vbe_ref", "eta", "rho"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert fitted["delta"] == pytest.approx(KNOWN["delta"], abs=1e-9)
    # The supply law is fitted with the measured VBE in the headroom, and so exactly
    assert fitted["n_supply"] == pytest.approx(KNOWN["n_supply"], rel=1e-6)
    assert fitted["rs_over_r"] == pytest.approx(KNOWN["rs_over_r"], rel=1e-5)
    assert residual < 1e-9


def test_supply_law_moves_vbe_with_the_headroom():
    # At the reference supply the law is the temperature law; vbe1 follows the supply by about
    # n VT ln of the headroom ratio, and dVBE grows with the supply
    kelvin = np.array([300.15])
    reference = fit.vbe_reference(KNOWN, kelvin)[0]
    assert fit.vbe(KNOWN, kelvin, fit.REFERENCE_SUPPLY)[0] == pytest.approx(reference, abs=1e-15)
    low, high = fit.vbe(KNOWN, kelvin, 1.62)[0], fit.vbe(KNOWN, kelvin, 1.98)[0]
    expected = KNOWN["n_supply"] * fit.thermal_voltage(300.15) * math.log((1.98 - high) / (1.62 - low))
    assert 0 < expected < high - low < 1.2 * expected
    assert fit.dvbe(KNOWN, kelvin, 1.62)[0] < fit.dvbe(KNOWN, kelvin, 1.98)[0]


def test_front_end_without_the_reference_sweep_fails():
    sweeps = _frontend_sweeps()
    del sweeps[fit.REFERENCE_SUPPLY]
    with pytest.raises(fit.FitError, match="1.8 V"):
        fit.fit_frontend(sweeps)


def test_front_end_without_another_supply_fails():
    sweeps = _frontend_sweeps()
    with pytest.raises(fit.FitError, match="away from it"):
        fit.fit_frontend({fit.REFERENCE_SUPPLY: sweeps[fit.REFERENCE_SUPPLY]})


def test_front_end_off_the_law_fails():
    sweeps = _frontend_sweeps()
    kelvin, vbe1, vbe8 = sweeps[1.62]
    sweeps[1.62] = (kelvin, vbe1 + 2e-3 * (kelvin - kelvin[0]) / np.ptp(kelvin), vbe8)
    with pytest.raises(fit.FitError, match="miss"):
        fit.fit_frontend(sweeps)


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
    for name in ("vg0", "vbe_ref", "eta", "rho", "n_supply", "rs_over_r"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-5)
    # The secant gain of the synthetic sweep sits below its slope at the bias point
    assert fitted["gain_ref"] == pytest.approx(KNOWN["gain_ref"], rel=0.06)
    assert fitted["alpha"] == pytest.approx(KNOWN["alpha"], rel=2e-3)
    assert fitted["cu_over_cint"] == pytest.approx(KNOWN["cu_over_cint"], rel=2e-3)
    assert fitted["e1"] == pytest.approx(KNOWN["e1"], abs=0.2e-3)
    assert fitted["e2"] == pytest.approx(KNOWN["e2"], abs=0.5e-3)
    # The share of the state that each packet loses, from the packets against their start states
    assert fitted["kappa"] == pytest.approx(KNOWN["kappa"], abs=0.5e-3)
    assert fitted["kappa_s"] == pytest.approx(fitted["kappa"] * 11 / 24, rel=1e-9)
    assert abs(fitted["threshold"] - KNOWN["threshold"]) * 1e3 <= checks["threshold_window_mv"] / 2 + 1e-9
    assert checks["replica_offset_mv"] == pytest.approx(REPLICA * 1e3, abs=1e-6)


def test_whole_fit_returns_the_supply_packets(runs):
    fitted, checks = fit.fit_folder(runs)
    assert fitted["beta_s"] == fit.BETA_S
    assert fitted["cu_over_cint_s"] == pytest.approx(KNOWN["cu_over_cint_s"], rel=2e-3)
    assert fitted["e_supply"] == pytest.approx(KNOWN["e_supply"], abs=2e-3)
    # The reference packet's offset rests on the fitted alpha, VBE and dVBE as well
    assert fitted["e_reference"] == pytest.approx(KNOWN["e_reference"], abs=3e-3)
    assert fitted["e_cycle_tc"] == pytest.approx(KNOWN["e_cycle_tc"], abs=0.01e-3)
    assert checks["supply_packet_miss_mv"] < 0.01


def test_supply_packets_are_read_with_the_supply_mode_feedback_factor(tmp_path, monkeypatch):
    # A factor far from the temperature mode's: read with that one, g_s would come out 0.9 % low
    monkeypatch.setattr(fit, "BETA_S", 0.2)
    fitted, _ = fit.fit_folder(_write_runs(tmp_path))
    assert fitted["beta_s"] == 0.2
    assert fitted["cu_over_cint_s"] == pytest.approx(KNOWN["cu_over_cint_s"], rel=2e-3)
    assert fitted["e_supply"] == pytest.approx(KNOWN["e_supply"], abs=2e-3)


def test_supply_fit_leaves_out_the_first_packet_after_a_release(tmp_path):
    # Taken in, the kick on the first supply packets would move e_supply by about 6 mV
    fitted, _ = fit.fit_folder(_write_runs(tmp_path, release_kick=0.5e-3))
    assert fitted["cu_over_cint_s"] == pytest.approx(KNOWN["cu_over_cint_s"], rel=2e-3)
    assert fitted["e_supply"] == pytest.approx(KNOWN["e_supply"], abs=1e-3)
    assert fitted["e_reference"] == pytest.approx(KNOWN["e_reference"], abs=1e-3)
    assert fitted["e_cycle_tc"] == pytest.approx(KNOWN["e_cycle_tc"], abs=0.01e-3)


def test_supply_slope_alone_would_take_the_cycle_charge_for_gain():
    # The two supply packets sit at two temperatures, so their slope against vdd carries the cycle
    # charge's drift, while the fit recovers the gain
    kelvin = np.array([273.15, 343.15, 273.15, 343.15])
    supply = np.array([1.62, 1.98, 1.62, 1.98])
    bits = np.array([True, True, False, False])
    celsius = kelvin - fit.ZERO_CELSIUS
    packets = np.array([_packet(bit, *point, 1) for bit, point in zip(bits, zip(celsius, supply))])
    fitted, miss = fit.fit_supply_packets(KNOWN, kelvin, supply, bits, packets)
    for name in ("cu_over_cint_s", "e_supply", "e_reference", "e_cycle_tc"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12)
    assert miss < 1e-12
    slope = (packets[0] - packets[1]) / (supply[1] - supply[0])
    assert abs(slope / KNOWN["cu_over_cint_s"] - 1) > 0.01


def test_supply_packets_at_one_temperature_fail():
    kelvin = np.full(4, 300.15)
    with pytest.raises(fit.FitError, match="temperatures"):
        fit.fit_supply_packets(KNOWN, kelvin, np.array([1.62, 1.98, 1.62, 1.98]), np.array([True, True, False, False]),
                               np.array([-0.066, -0.080, 0.053, 0.054]))


def test_supply_chains_at_one_supply_leave_no_supply_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fit, "SUPPLY_CHAIN_VDD", {0.0: 1.8, 70.0: 1.8})
    fitted, _ = fit.fit_folder(_write_runs(tmp_path))
    assert not fit.has_supply_model(fitted)
    assert fitted["alpha"] == pytest.approx(KNOWN["alpha"], rel=1e-3)
    assert "span" in capsys.readouterr().err


def test_timeline_changes_mode_only_in_reset():
    sources, stop = fit.timeline(VDD, 1.62)
    assert sources["vdd"][0][1] == VDD and sources["vdd"][-1][1] == 1.62
    switch = sources["vmode"][1][0]
    end_of_ramp = sources["vdd"][-1][0]

    def level(name, time):
        return pwl([time], sources[name])[0]

    # rst rises 500 ns before the mode changes, so the sampler has latched it by then
    assert level("vrst", switch - 0.45e-6) > VDD / 2
    # One whole cycle of reset after the mode change, and rst follows the supply
    assert level("vrst", switch + 1e-6) == pytest.approx(1.62)
    release = min(time for time, volts in sources["vrst"] if time > switch and volts < 0.1)
    assert release - switch > 1e-6 and release - end_of_ramp > 1e-6
    first_packet = release + 0.48e-6
    assert level("vmode", first_packet) == pytest.approx(1.62)
    assert level("vbs", first_packet) == pytest.approx(1.62 * fit.SUPPLY_CHAIN[0])
    assert stop > release + len(fit.SUPPLY_CHAIN) * 1e-6


def test_each_packet_is_read_with_its_own_feedback_factor(tmp_path, monkeypatch):
    # A sampler that left Cdv floating for bs = 1 would give that packet a feedback factor near
    # 0.86; the fit must read each packet with the factor of its own bit
    monkeypatch.setattr(fit, "BETA", {0: 0.48, 1: 0.86})
    fitted, _ = fit.fit_folder(_write_runs(tmp_path))
    assert (fitted["beta0"], fitted["beta1"]) == (0.48, 0.86)
    assert fitted["alpha"] == pytest.approx(KNOWN["alpha"], rel=2e-3)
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
    conversions = [transfer.Conversion(0.0, 1.8, 3, 0, 395, 0, 0), transfer.Conversion(35.0, 1.8, 3, 0, 447, 0, 0),
                   transfer.Conversion(70.0, 1.8, 3, 0, 495, 0, 0)]
    worst = abs(transfer.trimmed(447 / 1024, low, high) - 35.0)
    assert worst > 1.0
    assert transfer.errors(conversions, low, high)[3] == pytest.approx(worst)
    assert transfer.errors(conversions[::-1], low, high)[3] == pytest.approx(worst)


def test_conversion_lines_parsed_and_garbled_ones_fail():
    results = transfer.parse_conversions("x\nconversion 27.000 1.6200 5 1 455 0 1820\nconversions = 1\n")
    assert results == [transfer.Conversion(27.0, 1.62, 5, 1, 455, 0, 1820)]
    assert results[0].reading == pytest.approx(455 / 1024)
    garbled = ("conversion 27.000 5 455 0 1820", "conversion 27.000 1.62 5 1 455 0 1820 7", "conversion 27 x 5 1 4 0 1")
    for line in garbled:
        with pytest.raises(transfer.ModelError):
            transfer.parse_conversions(line)


# SUPPLY READING

def _supply_mu(vdd, celsius, constants=KNOWN):
    """The ones density of supply mode where both packets balance."""
    up = _packet(0, celsius, vdd, 1, constants)
    down = -_packet(1, celsius, vdd, 1, constants)
    return up / (up + down)


@pytest.mark.parametrize("vdd", [1.62, 1.7, 1.8, 1.9, 1.98])
@pytest.mark.parametrize("celsius", [0.0, 35.0, 70.0])
def test_supply_reading_inverts_the_model(vdd, celsius):
    assert transfer.supply_reading(_supply_mu(vdd, celsius), celsius, KNOWN) == pytest.approx(vdd, abs=1e-9)


def test_supply_reading_outside_the_range_fails():
    for mu in (0.0, 1.0, -0.2):
        with pytest.raises(transfer.ModelError):
            transfer.supply_reading(mu, 27.0, KNOWN)


def _supply_sweep(die, low=0.40, high=0.47):
    """Conversions in the order of supply_jobs, with readings made exactly from the die's constants.
    Each temperature conversion reads its true temperature against the trim readings low and high."""
    def temperature_reading(celsius):
        return low + (high - low) * (celsius - transfer.TRIM[0]) / (transfer.TRIM[1] - transfer.TRIM[0])

    def conversion(job, reading):
        quarters = round(reading * 4096)
        return transfer.Conversion(job.temperature, job.vdd, job.osr, job.mode, quarters // 4, quarters % 4, quarters)

    results = []
    for job in transfer.supply_jobs():
        if job.mode == transfer.SUPPLY:
            results.append(conversion(job, _supply_mu(job.vdd, job.temperature, die)))
        else:
            results.append(conversion(job, temperature_reading(job.temperature)))
    return results


def test_supply_errors_of_the_nominal_die_are_its_quantisation():
    errors = transfer.supply_errors(_supply_sweep(KNOWN), KNOWN)
    # 1/4096 of the ones density is about 2 mV of supply, and the temperature readings are exact
    # only to 1/4096 of full scale
    assert errors.untrimmed_mv < 1.5 and errors.trimmed_mv < 2.0
    assert errors.trim_reading == pytest.approx(1.8, abs=1.5e-3)


def test_one_point_trim_removes_a_gain_error():
    # A reference 1 % high reads the supply about 1 % low everywhere, which the trim at 1.8 V scales away
    die = KNOWN | {"e_reference": KNOWN["e_reference"] + 0.013}
    errors = transfer.supply_errors(_supply_sweep(die), KNOWN)
    assert errors.untrimmed_mv > 15
    assert errors.trimmed_mv < 2.5
    assert errors.trim_reading == pytest.approx(1.782, abs=3e-3)
    assert 1.62 <= errors.worst_vdd <= 1.98 and 0 <= errors.worst_temperature <= 70


def test_supply_sweep_out_of_order_fails():
    results = _supply_sweep(KNOWN)
    results[2], results[3] = results[3], results[2]
    with pytest.raises(transfer.ModelError, match="order"):
        transfer.supply_errors(results, KNOWN)
    with pytest.raises(transfer.ModelError):
        transfer.supply_errors(_supply_sweep(KNOWN)[:-1], KNOWN)


# THE MODEL ITSELF

def _plusargs(known):
    return [f"+{name}={value!r}" for name, value in known.items()]


@pytest.mark.parametrize("vdd, mode", [(1.8, 0), (1.62, 0), (1.62, 1), (1.98, 1)])
def test_model_states_follow_the_integrator_equation(tmp_path, vdd, mode):
    # The SystemVerilog model's states along a bit sequence, against the same equations in Python,
    # with a different feedback factor for each bit and mode so that a swap shows
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1]
    celsius = 35.0
    known = KNOWN | {"beta0": 0.48, "beta1": 0.86, "beta_s": 0.66}
    values = transfer.model_states(tmp_path, _plusargs(known), bits, celsius, vdd, mode)
    gain = _gain(celsius)
    state, expected = 0.0, []
    for bit in bits:
        beta = known["beta_s"] if mode else known[f"beta{bit}"]
        kappa = known["kappa_s"] if mode else known["kappa"]
        state = (state * (1 + 1 / gain - kappa) + _packet(bit, celsius, vdd, mode, known)) / (1 + 1 / (gain * beta))
        expected.append(state * (1 + 1 / gain))
    assert values == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_model_states_garbled_bits_fail(tmp_path):
    with pytest.raises(transfer.ModelError):
        transfer.model_states(tmp_path, [], ["x"], 27.0)


def test_model_converts_the_supply_it_is_given(tmp_path):
    # VDD -> ones density -> VDD through ut_ctrl and the SystemVerilog model at 4096 cycles
    supplies = (1.62, 1.8, 1.98)
    # The reading's formula has no state loss, which the one-point trim takes out, so the model runs
    # without it here
    known = KNOWN | {"kappa": 0.0, "kappa_s": 0.0}
    jobs = [transfer.Job(27.0, transfer.SUPPLY_OSR, vdd, transfer.SUPPLY) for vdd in supplies]
    results = transfer.convert(tmp_path, _plusargs(known), jobs)
    for vdd, result in zip(supplies, results):
        assert (result.vdd, result.mode) == (vdd, transfer.SUPPLY)
        assert result.ones == 4 * result.code + result.frac
        # One count in 4096 is about 2 mV of supply
        assert transfer.supply_reading(result.reading, 27.0, known) == pytest.approx(vdd, abs=5e-3)


def test_conversion_in_the_same_wake_matches_one_from_sleep(tmp_path):
    follows = [transfer.Job(27.0, 3), transfer.Job(27.0, transfer.SUPPLY_OSR, 1.8, transfer.SUPPLY, follows=True)]
    alone = [transfer.Job(27.0, transfer.SUPPLY_OSR, 1.8, transfer.SUPPLY)]
    results = transfer.convert(tmp_path, _plusargs(KNOWN), follows + alone)
    assert [result.osr for result in results] == [3, transfer.SUPPLY_OSR, transfer.SUPPLY_OSR]
    assert results[1] == results[2]
    assert results[0].mode == transfer.TEMPERATURE and 0.3 < results[0].reading < 0.6


def test_following_a_conversion_at_another_temperature_fails(tmp_path):
    jobs = [transfer.Job(27.0, 0), transfer.Job(35.0, 0, follows=True)]
    with pytest.raises(transfer.ModelError):
        transfer.convert(tmp_path, _plusargs(KNOWN), jobs)


def test_supply_parameters_are_optional_in_args(tmp_path):
    temperature_only = {name: value for name, value in KNOWN.items() if name not in fit.SUPPLY_PARAMETERS}
    fit.write_args(temperature_only, tmp_path / "model.args")
    values = fit.read_args(tmp_path / "model.args")
    assert values == pytest.approx(temperature_only)
    assert not fit.has_supply_model(values)
    fit.write_args(KNOWN, tmp_path / "model.args")
    assert fit.has_supply_model(fit.read_args(tmp_path / "model.args"))


def test_temperature_parameters_stay_required(tmp_path):
    missing_alpha = {name: value for name, value in KNOWN.items() if name != "alpha"}
    with pytest.raises(fit.FitError):
        fit.write_args(missing_alpha, tmp_path / "model.args")
