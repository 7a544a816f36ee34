#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rawfile  # noqa: E402
from rawfile import MeasurementError, RawFileError  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
T_REF = 300.15

# FEEDBACK FACTOR
# In phi2 every plate that sits on a driven node (vbe1, vbe8 or vss) takes its share of vg's move
# from Cint: beta = Cint/(Cint + plates on driven nodes + Cin), in capacitor units, with about 0.8
# units of amplifier input. A floating plate would take almost none. The sampler leaves no plate
# floating: Cdv on vbe8 and Cv on vss for bs = 0, both on vbe1 for bs = 1.
CINT_UNITS, CDV_UNITS, CV_UNITS, CIN_UNITS = 11.0, 10.0, 1.0, 0.8
PHI2_PLATE_UNITS = {0: CDV_UNITS + CV_UNITS, 1: CDV_UNITS + CV_UNITS}
BETA = {bit: CINT_UNITS / (CINT_UNITS + plates + CIN_UNITS) for bit, plates in PHI2_PLATE_UNITS.items()}

PACKET_TEMPERATURES = (0.0, 70.0)
STATE_RANGE = (-0.080, 0.060)  # V, state span over which the gain is taken
SETTLED = 2e-6  # s, edges before this follow the operating point and are left out

PARAMETERS = ("t_ref", "vg0", "vbe_ref", "eta", "rho", "delta", "alpha", "cu_over_cint", "e1", "e2",
              "gain_ref", "gain_tc", "beta0", "beta1", "kappa", "threshold")


class FitError(Exception):
    pass


# BIT PATTERNS
# Short chains from reset, so the state stays in range whatever the packets are. Each holds both
# packets, and together they leave states on either side of the comparator threshold.

CHAINS = ((0, 1, 0), (1, 0, 0))
PACKETS = sum(map(len, CHAINS))


# TIMELINE
# clk is high from the start, falls at 1 us + n us and rises at 1.5 us + n us (model/blocks.sp), so
# the rising edges sit at 0.5 us + n us from the second on. rst is released 20 ns after a rising edge,
# so the next falling edge moves the first packet, as ut_ctrl does it, and one cycle of reset
# separates the chains.

def timeline():
    """(rst PWL, bs PWL, stop time)"""
    edge, delay = 0.2e-9, 20e-9
    rising = 2.5e-6
    rst_points, bs_points = [(0.0, 1)], [(0.0, 0)]
    level = 0
    for index, chain in enumerate(CHAINS):
        if index:
            rst_points += [(rising + delay, 0), (rising + delay + edge, 1)]
            rising += 1e-6
        rst_points += [(rising + delay, 1), (rising + delay + edge, 0)]
        for bit in chain:
            if bit != level:
                bs_points += [(rising + delay, level), (rising + delay + edge, bit)]
                level = bit
            rising += 1e-6
    return rst_points, bs_points, rising + 0.1e-6


def pwl_vector(points, supply):
    return " ".join(f"{time:.10g} {supply * value:g}" for time, value in points)


def header_supply(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)\s*$", Path(header).read_text())
    if not match:
        raise FitError(f"{header} sets no vdd")
    return float(match[1])


# DECK

def deck(header, netlist):
    """The loop blocks, then the integrator alone as a second circuit of the same run."""
    supply = header_supply(header)
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    lines = ["model fit: block runs of one corner and sample", *includes, f'.include "{ROOT / "ip/ulutherm_afe.sp"}"',
             f'.include "{ROOT / "model/blocks.sp"}"',
             ".control",
             "", "* FRONT END OVER TEMPERATURE",
             "dc temp 0 70 5", "write frontend.raw v(vbe1) v(vbe8)"]
    for celsius in PACKET_TEMPERATURES:
        tag = f"{celsius:g}"
        rst_points, bs_points, stop = timeline()
        lines += ["", f"* PACKETS AT {tag} C",
                  f"option temp={tag}",
                  f"alter vrst pwl = [ {pwl_vector(rst_points, supply)} ]",
                  f"alter vbs pwl = [ {pwl_vector(bs_points, supply)} ]",
                  f"tran 100n {stop:.6g}", "rusage time",
                  f"write packets_{tag}.raw v(clk) v(rst) v(bs) v(vo) v(vg) v(vm) v(q)"]

    # The sampler and comparator have no clean DC state, so each point of a sweep with them in
    # the circuit needed gmin stepping. The integrator is swept on its own instead.
    # The fine sweep keeps the 20 uV grid that starts 20 mV below the self-bias point, but runs
    # only over the state range found by the 100 uV sweep and 0.3 mV beyond it, about 50 points
    # of the grid's 2001 at a gain of 300.
    lines += ["", "* AMPLIFIER GAIN", "source gain_circuit.sp"]
    bottom, top = STATE_RANGE
    for celsius in PACKET_TEMPERATURES:
        tag = f"{celsius:g}"
        lines += [f"option temp={tag}",
                  "dc vgain 0.4 1.4 10m",
                  "meas dc vg_coarse when v(vo)=v(vg)",
                  "let lo = vg_coarse - 12m", "let hi = vg_coarse + 12m",
                  "dc vgain $&lo $&hi 100u",
                  "meas dc vg_bias when v(vo)=v(vg)",
                  "meas dc vo_bias find v(vo) when v(vo)=v(vg)",
                  f"let vo_top = vo_bias + ({top:g})", f"let vo_bottom = vo_bias + ({bottom:g})",
                  "meas dc vg_top when v(vo)=$&vo_top",
                  "meas dc vg_bottom when v(vo)=$&vo_bottom",
                  "let grid = vg_bias - 20m",
                  "let lo = grid + 20u * floor((vg_top - 0.3m - grid) / 20u)",
                  "let hi = grid + 20u * ceil((vg_bottom + 0.3m - grid) / 20u)",
                  "dc vgain $&lo $&hi 20u",
                  f"write gain_{tag}.raw v(vo) v(vg)"]
    lines += ["", "rusage", ".endc", ".end"]
    gain = ["model fit: integrator gain of the same corner and sample", *includes,
            f'.include "{ROOT / "model/gain.sp"}"', ".end"]
    return "\n".join(lines) + "\n", "\n".join(gain) + "\n"


def run_ngspice(folder, deck):
    """Run one deck in its folder with ngspice; any error line or a non-zero exit fails."""
    log = Path(folder) / Path(deck).with_suffix(".log").name
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    failed = [line for line in log.read_text(errors="replace").splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted"
                           r"|no such command|Undefined parameter|Unable to open", line)]
    if done.returncode != 0 or failed:
        raise FitError(f"ngspice failed on {Path(folder) / deck} (exit {done.returncode}): {failed[:2]}")


def simulate(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop, gain = deck(header, netlist)
    (folder / "blocks.sp").write_text(loop)
    (folder / "gain_circuit.sp").write_text(gain)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    run_ngspice(folder, "blocks.sp")


# FRONT END

def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_Q * kelvin


def fit_frontend(kelvin, vbe1, vbe8):
    """VBE(T) = vg0 (1 - T/Tr) + vbe_ref T/Tr - eta VT ln(T/Tr), dVBE(T) = VT ln(8 rho) + delta."""
    if kelvin.size < 5 or np.ptp(kelvin) < 40:
        raise FitError(f"the temperature sweep has {kelvin.size} points over {np.ptp(kelvin):.3g} K")
    ratio = kelvin / T_REF
    basis = np.column_stack((1 - ratio, ratio, -thermal_voltage(kelvin) * np.log(ratio)))
    (vg0, vbe_ref, eta), *_ = np.linalg.lstsq(basis, vbe1, rcond=None)
    slope, delta = np.polyfit(kelvin, vbe1 - vbe8, 1)
    rho = math.exp(slope / BOLTZMANN_OVER_Q) / 8.0
    fitted = {"t_ref": T_REF, "vg0": vg0, "vbe_ref": vbe_ref, "eta": eta, "rho": rho, "delta": delta}
    residual = max(np.max(np.abs(vbe(fitted, kelvin) - vbe1)), np.max(np.abs(dvbe(fitted, kelvin) - (vbe1 - vbe8))))
    if residual > 0.5e-3:
        raise FitError(f"the front-end equations miss the sweep by {residual * 1e3:.3g} mV")
    return fitted, residual


def vbe(fitted, kelvin):
    ratio = kelvin / fitted["t_ref"]
    return (fitted["vg0"] * (1 - ratio) + fitted["vbe_ref"] * ratio
            - fitted["eta"] * thermal_voltage(kelvin) * np.log(ratio))


def dvbe(fitted, kelvin):
    return thermal_voltage(kelvin) * math.log(8.0 * fitted["rho"]) + fitted["delta"]


# AMPLIFIER

def fit_gain(vg, vo):
    """Secant gain over the state range, measured from the self-bias point vo = vg."""
    order = np.argsort(vg)
    vg, vo = vg[order], vo[order]
    crossing = rawfile.crossings(vg, vo - vg, 0.0, rising=False)
    if crossing.size != 1:
        raise FitError(f"the gain sweep crosses vo = vg {crossing.size} times")
    bias = float(np.interp(crossing[0], vg, vo))
    top, bottom = bias + STATE_RANGE[1], bias + STATE_RANGE[0]
    if vo.max() < top or vo.min() > bottom:
        raise FitError(f"the gain sweep spans {vo.min():.4f} to {vo.max():.4f} V, not the state range around {bias:.4f} V")
    falling = vo[::-1]
    vg_top = float(np.interp(top, falling, vg[::-1]))
    vg_bottom = float(np.interp(bottom, falling, vg[::-1]))
    return (top - bottom) / (vg_bottom - vg_top)


# PACKETS

def packet_records(raw, gain):
    """(bits, packets, starts, firsts, decisions, replica) from one chain transient.

    The state is vo - vg at each rising clk edge, over (1 + 1/A) because vg sits state/A below
    the self-bias point there. Each packet comes out of the integrator equation of the model
    without its state loss,
      packet = state' (1 + 1/(A beta)) - state (1 + 1/A),
    with the feedback factor of the packet's own bit; starts holds the state each packet starts
    from, and firsts marks the first packet after a release. Each decision pairs a state with q
    just before the next falling edge. replica is vm - vo at the rising edge that ends the reset,
    where the state is zero.
    """
    time = raw.time
    clk, rst, bs, q = (raw.signal(name) for name in ("clk", "rst", "bs", "q"))
    half = clk.max() / 2
    if half <= 0.3:
        raise MeasurementError("clk never goes high")
    state = (raw.signal("vo") - raw.signal("vg")) / (1 + 1 / gain)
    rises = rawfile.crossings(time, clk, half, rising=True)
    falls = rawfile.crossings(time, clk, half, rising=False)
    if falls.size < PACKETS + 2:
        raise MeasurementError(f"{raw.path}: only {falls.size} falling clk edges")

    bits, packets, starts, firsts, decisions = [], [], [], [], []
    first = True
    for fall in falls:
        before, after = rises[rises < fall], rises[rises > fall]
        if before.size == 0 or after.size == 0:
            continue
        start = rawfile.sample(time, state, before[-1])
        end = rawfile.sample(time, state, after[0])
        if before[-1] > SETTLED:
            decisions.append((start, rawfile.sample(time, q, fall - 20e-9) > half))
        if before[-1] < SETTLED or rawfile.sample(time, rst, fall) > half:
            first = True
            continue
        bit = rawfile.sample(time, bs, fall) > half
        bits.append(bit)
        starts.append(start)
        firsts.append(first)
        first = False
        packets.append(end * (1 + 1 / (gain * BETA[int(bit)])) - start * (1 + 1 / gain))
    if len(packets) != PACKETS:
        raise MeasurementError(f"{raw.path}: {len(packets)} packets, {PACKETS} expected")
    bits = np.array(bits)
    if bits.all() or not bits.any():
        raise MeasurementError(f"{raw.path}: the packets are all of one kind")
    releases = rawfile.crossings(time, rst, half, rising=False)
    if releases.size == 0:
        raise MeasurementError(f"{raw.path}: rst is never released")
    release = rises[rises < releases[0]][-1]
    replica = rawfile.sample(time, raw.signal("vm") - raw.signal("vo"), release)
    return bits, np.array(packets), np.array(starts), np.array(firsts), decisions, replica


def fit_packets(kelvin, vbe_at, dvbe_at, up, down):
    """up = alpha g (dVBE - e1) and down = g (VBE + e2), one value of each a temperature."""
    g, g_e2 = np.polyfit(vbe_at, down, 1)
    alpha_g, minus_alpha_g_e1 = np.polyfit(dvbe_at, up, 1)
    if g <= 0 or alpha_g <= 0:
        raise FitError(f"packet gains {g:.4g} and {alpha_g:.4g} are not positive")
    return {"alpha": alpha_g / g, "cu_over_cint": g, "e1": -minus_alpha_g_e1 / alpha_g, "e2": g_e2 / g}


def fit_kappa(runs):
    """The share of the state that leaves Cint with each packet, from [(bits, packets, starts, firsts)].

    vo couples onto vg while S_az is open, so a packet that starts from a state s reads
    packet = p_bit - kappa s after the integrator equation without loss (the fits read the same
    kappa with the comparator drawn or on its schematic). Each run gives one kappa from its packets other than the first after a
    release, which also carry the release's own charge, and the runs' mean is taken.
    """
    values = []
    for bits, packets, starts, firsts in runs:
        chosen = ~firsts
        basis = np.column_stack((~bits[chosen], bits[chosen], -starts[chosen])).astype(float)
        if np.linalg.matrix_rank(basis) < 3:
            raise FitError("the packets do not part kappa from the two packets")
        (_, _, kappa), *_ = np.linalg.lstsq(basis, packets[chosen], rcond=None)
        values.append(float(kappa))
    if max(values) - min(values) > 0.01:
        raise FitError(f"kappa reads {min(values):.4g} to {max(values):.4g} between the packet runs")
    return float(np.mean(values))


def fit_threshold(decisions, replica):
    """Midway between the highest state read as low and the lowest read as high.

    Where every state read alike, the threshold lies outside the chain's range, and the replica's
    own offset against the self-bias point stands for it.
    """
    low = [state for state, high in decisions if not high]
    high = [state for state, high in decisions if high]
    if not low or not high:
        return replica, float("inf")
    below, above = max(low), min(high)
    if below > above + 2e-3:
        raise FitError(f"the comparator read {below * 1e3:.2f} mV as low and {above * 1e3:.2f} mV as high")
    return (below + above) / 2, abs(above - below)


# WHOLE FIT

def fit_folder(folder):
    folder = Path(folder)
    try:
        sweep = rawfile.read(folder / "frontend.raw")
        kelvin = sweep.vectors[sweep.names[0]] + ZERO_CELSIUS
        fitted, residual = fit_frontend(kelvin, sweep.signal("vbe1"), sweep.signal("vbe8"))

        gains, runs, decisions, replicas = [], [], [], []
        for celsius in PACKET_TEMPERATURES:
            tag = f"{celsius:g}"
            sweep = rawfile.read(folder / f"gain_{tag}.raw")
            gain = fit_gain(sweep.signal("vg"), sweep.signal("vo"))
            bits, packets, starts, firsts, read, replica = packet_records(
                rawfile.read(folder / f"packets_{tag}.raw"), gain)
            gains.append(gain)
            runs.append((bits, packets, starts, firsts))
            decisions += read
            replicas.append(replica)
    except (RawFileError, MeasurementError) as error:
        raise FitError(str(error)) from None

    # The packets without the state loss, from the packets after the first of each chain, as in a
    # conversion, where only the first packet follows a release
    kappa = fit_kappa(runs)
    ups, downs = [], []
    for bits, packets, starts, firsts in runs:
        lossless = packets + kappa * starts
        ups.append(float(np.mean(lossless[~bits & ~firsts])))
        downs.append(-float(np.mean(lossless[bits & ~firsts])))

    temperatures = np.array(PACKET_TEMPERATURES) + ZERO_CELSIUS
    gain_tc, gain_ref = np.polyfit(temperatures - T_REF, gains, 1)
    fitted |= {"gain_ref": gain_ref, "gain_tc": gain_tc, "beta0": BETA[0], "beta1": BETA[1], "kappa": kappa}
    fitted |= fit_packets(temperatures, vbe(fitted, temperatures), dvbe(fitted, temperatures),
                          np.array(ups), np.array(downs))
    fitted["threshold"], spread = fit_threshold(decisions, float(np.mean(replicas)))
    checks = {"frontend_residual_mv": residual * 1e3, "threshold_window_mv": min(spread * 1e3, 999.0),
              "replica_offset_mv": float(np.mean(replicas)) * 1e3, "gain_min": min(gains)}
    return fitted, checks


def write_args(fitted, path):
    missing = [name for name in PARAMETERS if name not in fitted]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"+{name}={fitted[name]:.10g}\n" for name in PARAMETERS))


def read_args(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        match = re.fullmatch(r"\+(\w+)=([-+.\deE]+)", line.strip())
        if not match:
            raise FitError(f"{path}: garbled line '{line[:60]}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise FitError(f"{path}: garbled value '{match[2]}'") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return values


def print_fit(fitted, checks):
    for name in PARAMETERS:
        print(f"{name} = {fitted[name]:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")


def run(folder, header, netlist):
    """Simulate the blocks and fit. Returns the parameters and the fit's own checks."""
    simulate(folder, header, netlist)
    fitted, checks = fit_folder(folder)
    write_args(fitted, Path(folder) / "model.args")
    return fitted, checks


def main():
    parser = argparse.ArgumentParser(description="Fit the modulator model to one corner's block runs.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--refit", action="store_true", help="fit the raw files already in the folder")
    args = parser.parse_args()
    try:
        if not args.dir:
            raise FitError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.refit:
            fitted, checks = fit_folder(args.dir)
            write_args(fitted, Path(args.dir) / "model.args")
        else:
            if not args.header or not args.netlist:
                raise FitError("no header or netlist: give --header and --netlist or run under signoff")
            fitted, checks = run(args.dir, args.header, args.netlist)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print_fit(fitted, checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
