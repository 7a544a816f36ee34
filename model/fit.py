#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rawfile  # noqa: E402
from rawfile import MeasurementError, RawFileError  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
T_REF = 300.15

# SUPPLIES
# The temperature law holds at the reference supply, and the supply law takes VBE and dVBE from
# there to the other two.
REFERENCE_SUPPLY = 1.8
FRONTEND_SUPPLIES = (1.62, 1.8, 1.98)
# Each point of a front-end sweep solves the whole loop in about 0.1 s, so only the temperature law's
# sweep keeps 5 C steps and the supply law's take 10 C steps
FRONTEND_STEPS = {1.62: 10, 1.8: 5, 1.98: 10}

# FEEDBACK FACTOR
# In phi2 every plate that sits on a driven node (vbe1, vbe8, vss or vdd) takes its share of vg's
# move from the integrating capacitance: beta = Cint/(Cint + plates on driven nodes + Cin), in
# capacitor units, with about 0.8 units of amplifier input. A floating plate would take almost none.
# The sampler leaves no plate floating, and Cs stays on vss in temperature mode, so the plates count
# 12 units for both bits in both modes. Supply mode adds Cint_s to Cint. In temperature mode Cint_s
# floats from the zero charge of the last reset and takes no share.
CINT_UNITS, CINT_S_UNITS, CIN_UNITS = 11.0, 13.0, 0.8
CDV_UNITS, CV_UNITS, CS_UNITS = 10.0, 1.0, 1.0
PHI2_PLATE_UNITS = {0: CDV_UNITS + CV_UNITS + CS_UNITS, 1: CDV_UNITS + CV_UNITS + CS_UNITS}
BETA = {bit: CINT_UNITS / (CINT_UNITS + plates + CIN_UNITS) for bit, plates in PHI2_PLATE_UNITS.items()}
BETA_S = (CINT_UNITS + CINT_S_UNITS) / (CINT_UNITS + CINT_S_UNITS + PHI2_PLATE_UNITS[0] + CIN_UNITS)

PACKET_TEMPERATURES = (0.0, 70.0)
STATE_RANGE = (-0.080, 0.060)  # V, state span over which the gain is taken
SETTLED = 2e-6  # s, edges before this follow the operating point and are left out
SUPPLY_LAW_STEPS = 6

# Fitted only where the supply-mode packets follow their equations
SUPPLY_PARAMETERS = ("cu_over_cint_s", "e_supply", "e_reference", "e_cycle_tc")

PARAMETERS = ("t_ref", "vg0", "vbe_ref", "eta", "rho", "delta", "n_supply", "rs_over_r",
              "alpha", "cu_over_cint", "e1", "e2", "cu_over_cint_s", "e_supply", "e_reference", "e_cycle_tc",
              "gain_ref", "gain_tc", "beta0", "beta1", "beta_s", "kappa", "kappa_s", "threshold")


class FitError(Exception):
    pass


# BIT PATTERNS
# Short chains from reset, so the state stays in range whatever the packets are. Each holds both
# packets, and together they leave states on either side of the comparator threshold. The
# temperature chains run at the header's supply. The supply-mode chain follows them at a supply of
# its own in each packet run, so that its supply packets span the supply range.
# The first packet after a release also carries charge from the release itself. In supply mode that
# charge moved by 0.4 mV between two runs of the same circuit whose netlists differed only in an
# unused cell, so the supply-mode fit leaves it out. A supply-mode packet also moves by about 0.2 %
# of the state it starts from, so the other three start where they do in a conversion: the
# reference packets below zero and the supply packet above it.

CHAINS = ((0, 1, 0), (1, 0, 0))
SUPPLY_CHAIN = (1, 0, 0, 1)
SUPPLY_CHAIN_VDD = {0.0: 1.62, 70.0: 1.98}
PACKETS = sum(map(len, CHAINS)) + len(SUPPLY_CHAIN)


# TIMELINE
# clk is high from the start, falls at 1 us + n us and rises at 1.5 us + n us (model/blocks.sp), so
# the rising edges sit at 0.5 us + n us from the second on. rst is released 20 ns after a rising edge,
# so the next falling edge moves the first packet, as ut_ctrl does it, and one cycle of reset
# separates the temperature chains.
# Before the supply chain, mode rises 20 ns after the first falling edge in reset, as ut_ctrl's
# mode_held does, and the supply ramps to the chain's own in the 100 ns after it. One more whole
# cycle of reset follows, so the front end and the integrator settle for 1.9 us before the first
# supply-mode packet. Three more cycles of reset moved the packets by less than 1 uV.

def timeline(supply, chain_supply):
    """{source: PWL points in volts} for vrst, vbs, vmode and vdd, and the stop time."""
    edge, delay, ramp = 0.2e-9, 20e-9, 100e-9
    rising = 2.5e-6
    rst, bs = [(0.0, 1)], [(0.0, 0)]
    level = 0

    def reset(cycles):
        nonlocal rising
        rst.extend([(rising + delay, 0), (rising + delay + edge, 1)])
        rising += cycles * 1e-6

    def chain(bits):
        nonlocal rising, level
        rst.extend([(rising + delay, 1), (rising + delay + edge, 0)])
        for bit in bits:
            if bit != level:
                bs.extend([(rising + delay, level), (rising + delay + edge, bit)])
                level = bit
            rising += 1e-6

    for index, bits in enumerate(CHAINS):
        if index:
            reset(1)
        chain(bits)

    switch = rising + 0.5e-6 + delay
    mode = [(0.0, 0), (switch, 0), (switch + edge, 1)]
    vdd = [(0.0, supply), (switch, supply), (switch + ramp, chain_supply)]
    reset(2)
    chain(SUPPLY_CHAIN)
    controls = {"vrst": rst, "vbs": bs, "vmode": mode}
    points = {name: on_supply(levels, vdd) for name, levels in controls.items()}
    return points | {"vdd": vdd}, rising + 0.1e-6


def on_supply(levels, supply):
    """A logic control's 0/1 points in volts of the supply, with a point at each corner of either."""
    times = sorted({time for time, _ in levels} | {time for time, _ in supply})
    volts = np.interp(times, *zip(*levels)) * np.interp(times, *zip(*supply))
    return list(zip(times, volts))


def pwl_vector(points):
    return " ".join(f"{time:.10g} {volts:.6g}" for time, volts in points)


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
             "", "* FRONT END OVER TEMPERATURE AT EACH SUPPLY"]
    for volts in FRONTEND_SUPPLIES:
        lines += [f"alter vdd dc = {volts:g}", f"dc temp 0 70 {FRONTEND_STEPS[volts]}",
                  f"write frontend_{volts:g}.raw v(vbe1) v(vbe8)"]
    lines += [f"alter vdd dc = {supply:g}"]
    for celsius in PACKET_TEMPERATURES:
        tag = f"{celsius:g}"
        sources, stop = timeline(supply, SUPPLY_CHAIN_VDD[celsius])
        lines += ["", f"* PACKETS AT {tag} C", f"option temp={tag}"]
        lines += [f"alter {name} pwl = [ {pwl_vector(points)} ]" for name, points in sources.items()]
        lines += [f"tran 100n {stop:.6g}", "rusage time",
                  f"write packets_{tag}.raw v(clk) v(rst) v(bs) v(mode) v(vdd) v(vo) v(vg) v(vm) v(q)"]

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


def fit_frontend(sweeps):
    """The temperature law from the sweep at the reference supply, the supply law from all of them.

    At the reference supply
      VBE(T) = vg0 (1 - T/Tr) + vbe_ref T/Tr - eta VT ln(T/Tr),  dVBE(T) = VT ln(8 rho) + delta.
    Away from it each branch's current follows its headroom h = vdd - VBE across the bias resistor,
    and each pnp unit adds a series drop:
      VBE(T, vdd) = VBE(T) + n_supply VT ln(h/h_ref) + rs_over_r (T/Tr)^2 (h - h_ref) / units,
    with h_ref the headroom at the reference supply, for vbe1 (one unit) and vbe8 (eight). Taken with
    the measured VBE in h, the law is linear in n_supply and rs_over_r, which are fitted to VBE and
    dVBE together.

    sweeps: {supply: (kelvin, vbe1, vbe8)}
    """
    if REFERENCE_SUPPLY not in sweeps or not any(abs(volts - REFERENCE_SUPPLY) > 0.1 for volts in sweeps):
        raise FitError(f"front-end sweeps at {sorted(sweeps)} V: "
                       f"one at {REFERENCE_SUPPLY:g} V and one away from it needed")
    for volts, (kelvin, _, _) in sweeps.items():
        if kelvin.size < 5 or np.ptp(kelvin) < 40:
            raise FitError(f"the temperature sweep at {volts:g} V has {kelvin.size} points "
                           f"over {np.ptp(kelvin):.3g} K")

    kelvin, vbe1, vbe8 = sweeps[REFERENCE_SUPPLY]
    ratio = kelvin / T_REF
    basis = np.column_stack((1 - ratio, ratio, -thermal_voltage(kelvin) * np.log(ratio)))
    (vg0, vbe_ref, eta), *_ = np.linalg.lstsq(basis, vbe1, rcond=None)
    slope, delta = np.polyfit(kelvin, vbe1 - vbe8, 1)
    rho = math.exp(slope / BOLTZMANN_OVER_Q) / 8.0
    fitted = {"t_ref": T_REF, "vg0": vg0, "vbe_ref": vbe_ref, "eta": eta, "rho": rho, "delta": delta}

    rows, targets = [], []
    for volts, (kelvin, vbe1, vbe8) in sweeps.items():
        reference = vbe_reference(fitted, kelvin)
        one = supply_terms(fitted, kelvin, volts, reference, vbe1, 1.0)
        eight = supply_terms(fitted, kelvin, volts, reference - dvbe_reference(fitted, kelvin), vbe8, 8.0)
        rows += [one[0], one[0] - eight[0]]
        targets += [one[1], one[1] - eight[1]]
    (n_supply, rs_over_r), *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    fitted |= {"n_supply": n_supply, "rs_over_r": rs_over_r}

    residual = 0.0
    for volts, (kelvin, vbe1, vbe8) in sweeps.items():
        residual = max(residual, np.max(np.abs(vbe(fitted, kelvin, volts) - vbe1)),
                       np.max(np.abs(dvbe(fitted, kelvin, volts) - (vbe1 - vbe8))))
    if residual > 0.5e-3:
        raise FitError(f"the front-end equations miss the sweeps by {residual * 1e3:.3g} mV")
    return fitted, residual


def supply_terms(fitted, kelvin, supply, reference, measured, units):
    """Columns of n_supply and rs_over_r in the supply law of one branch, and the shift they make."""
    headroom, headroom_ref = supply - measured, REFERENCE_SUPPLY - reference
    columns = np.column_stack((thermal_voltage(kelvin) * np.log(headroom / headroom_ref),
                               (kelvin / fitted["t_ref"]) ** 2 * (headroom - headroom_ref) / units))
    return columns, measured - reference


def vbe_reference(fitted, kelvin):
    ratio = kelvin / fitted["t_ref"]
    return (fitted["vg0"] * (1 - ratio) + fitted["vbe_ref"] * ratio
            - fitted["eta"] * thermal_voltage(kelvin) * np.log(ratio))


def dvbe_reference(fitted, kelvin):
    return thermal_voltage(kelvin) * math.log(8.0 * fitted["rho"]) + fitted["delta"]


def branch_vbe(fitted, kelvin, supply, reference, units):
    """The supply law of one branch, from its VBE at the reference supply.

    VBE sits on both sides, so the law is solved by iteration, and each step cuts the error about
    30 times.
    """
    headroom_ref = REFERENCE_SUPPLY - reference
    series = fitted["rs_over_r"] * (kelvin / fitted["t_ref"]) ** 2 / units
    value = reference
    for _ in range(SUPPLY_LAW_STEPS):
        headroom = supply - value
        value = (reference + fitted["n_supply"] * thermal_voltage(kelvin) * np.log(headroom / headroom_ref)
                 + series * (headroom - headroom_ref))
    return value


def vbe(fitted, kelvin, supply=REFERENCE_SUPPLY):
    return branch_vbe(fitted, kelvin, supply, vbe_reference(fitted, kelvin), 1.0)


def dvbe(fitted, kelvin, supply=REFERENCE_SUPPLY):
    vbe8 = vbe_reference(fitted, kelvin) - dvbe_reference(fitted, kelvin)
    return vbe(fitted, kelvin, supply) - branch_vbe(fitted, kelvin, supply, vbe8, 8.0)


def vref(fitted, kelvin, supply):
    """VBE + alpha dVBE, the input of supply mode's reference packet."""
    return vbe(fitted, kelvin, supply) + fitted["alpha"] * dvbe(fitted, kelvin, supply)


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

@dataclass
class PacketRecords:
    bits: np.ndarray  # bs of each packet
    modes: np.ndarray  # mode of each packet, 1 for supply mode
    firsts: np.ndarray  # the first packet after a release
    supplies: np.ndarray  # V, vdd as each packet moves
    starts: np.ndarray  # V, the state each packet starts from
    packets: np.ndarray  # V
    decisions: list  # (state, read high)
    replica: float  # V


def packet_records(raw, gain):
    """The packets and decisions of one chain transient.

    The state is vo - vg at each rising clk edge, over (1 + 1/A) because vg sits state/A below
    the self-bias point there. Each packet comes out of the integrator equation of the model,
      packet = state' (1 + 1/(A beta)) - state (1 + 1/A),
    with the feedback factor of the packet's own bit and mode, and each decision pairs a state with
    q just before the next falling edge. replica is vm - vo at the rising edge that ends the first
    reset, where the state is zero.
    """
    time = raw.time
    clk, rst, bs, mode, q = (raw.signal(name) for name in ("clk", "rst", "bs", "mode", "q"))
    half = clk.max() / 2
    if half <= 0.3:
        raise MeasurementError("clk never goes high")
    state = (raw.signal("vo") - raw.signal("vg")) / (1 + 1 / gain)
    rises = rawfile.crossings(time, clk, half, rising=True)
    falls = rawfile.crossings(time, clk, half, rising=False)
    if falls.size < PACKETS + 2:
        raise MeasurementError(f"{raw.path}: only {falls.size} falling clk edges")

    bits, modes, firsts, supplies, starts, packets, decisions = [], [], [], [], [], [], []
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
        supply_mode = rawfile.sample(time, mode, fall) > half
        beta = BETA_S if supply_mode else BETA[int(bit)]
        bits.append(bit)
        modes.append(supply_mode)
        firsts.append(first)
        first = False
        supplies.append(rawfile.sample(time, raw.signal("vdd"), fall))
        starts.append(start)
        packets.append(end * (1 + 1 / (gain * beta)) - start * (1 + 1 / gain))
    if len(packets) != PACKETS:
        raise MeasurementError(f"{raw.path}: {len(packets)} packets, {PACKETS} expected")
    bits, modes, firsts = np.array(bits), np.array(modes), np.array(firsts)
    for kind, fitted in (("temperature", ~modes), ("supply", modes & ~firsts)):
        if bits[fitted].all() or not bits[fitted].any():
            raise MeasurementError(f"{raw.path}: the {kind}-mode packets are all of one kind")
    releases = rawfile.crossings(time, rst, half, rising=False)
    if releases.size == 0:
        raise MeasurementError(f"{raw.path}: rst is never released")
    release = rises[rises < releases[0]][-1]
    replica = rawfile.sample(time, raw.signal("vm") - raw.signal("vo"), release)
    return PacketRecords(bits, modes, firsts, np.array(supplies), np.array(starts), np.array(packets), decisions,
                         replica)


def fit_packets(kelvin, vbe_at, dvbe_at, up, down):
    """up = alpha g (dVBE - e1) and down = g (VBE + e2), one value of each a temperature."""
    g, g_e2 = np.polyfit(vbe_at, down, 1)
    alpha_g, minus_alpha_g_e1 = np.polyfit(dvbe_at, up, 1)
    if g <= 0 or alpha_g <= 0:
        raise FitError(f"packet gains {g:.4g} and {alpha_g:.4g} are not positive")
    return {"alpha": alpha_g / g, "cu_over_cint": g, "e1": -minus_alpha_g_e1 / alpha_g, "e2": g_e2 / g}


def fit_supply_packets(fitted, kelvin, supply, bits, packets):
    """Supply mode: down = g_s (vdd + e_supply) - c and up = g_s (VREF + e_reference) + c for bs = 1
    and 0, where c = g_s e_cycle_tc (T - Tr) is a charge that every supply-mode cycle adds whatever
    bs is. Returns the parameters and the largest miss of a packet.

    The supply and reference packets come from two runs, and so at two temperatures. VREF moves by
    only tens of millivolts between them, too little to part a gain from an offset, and a supply
    slope alone would take the charge's temperature drift for gain (2 % of it at tt). The
    difference between the two kinds cancels that charge, and its input moves by the supply span
    and VREF's move together, so the gain comes from there.
    """
    if np.ptp(supply[bits]) < 0.2:
        raise FitError(f"the supply packets span {np.ptp(supply[bits]) * 1e3:.3g} mV of supply, 200 mV needed")
    if np.ptp(kelvin[bits]) < 20 or np.ptp(kelvin[~bits]) < 20:
        raise FitError("the supply-mode packets of each kind need two temperatures 20 K apart")
    reference = vref(fitted, kelvin, supply)
    drift = kelvin - fitted["t_ref"]
    basis = np.column_stack((np.where(bits, -supply, reference), np.where(bits, -1.0, 0.0), np.where(bits, 0.0, 1.0),
                             drift))
    (g_s, g_s_e_supply, g_s_e_reference, g_s_tc), *_ = np.linalg.lstsq(basis, packets, rcond=None)
    if g_s <= 0:
        raise FitError(f"supply packet gain {g_s:.4g} is not positive")
    miss = float(np.max(np.abs(basis @ (g_s, g_s_e_supply, g_s_e_reference, g_s_tc) - packets)))
    return {"cu_over_cint_s": g_s, "e_supply": g_s_e_supply / g_s, "e_reference": g_s_e_reference / g_s,
            "e_cycle_tc": g_s_tc / g_s}, miss


def fit_kappa(runs):
    """The share of the state that leaves Cint in each temperature-mode packet.

    vo couples onto vg while S_az is open, so a packet that starts from a state s reads
    packet = p_bit - kappa s after the integrator equation. Each run gives one kappa from its packets
    other than the first after a release, which also carry the release's own charge, and the runs'
    mean is taken. In supply mode the same coupling acts on Cint and Cint_s together.
    """
    values = []
    for records in runs:
        chosen = ~records.modes & ~records.firsts
        basis = np.column_stack((~records.bits[chosen], records.bits[chosen], -records.starts[chosen])).astype(float)
        if np.linalg.matrix_rank(basis) < 3:
            raise FitError("the temperature-mode packets do not part kappa from the packets")
        (_, _, kappa), *_ = np.linalg.lstsq(basis, records.packets[chosen], rcond=None)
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
        sweeps = {}
        for volts in FRONTEND_SUPPLIES:
            sweep = rawfile.read(folder / f"frontend_{volts:g}.raw")
            kelvin = sweep.vectors[sweep.names[0]] + ZERO_CELSIUS
            sweeps[volts] = (kelvin, sweep.signal("vbe1"), sweep.signal("vbe8"))
        fitted, residual = fit_frontend(sweeps)

        runs = {}
        for celsius in PACKET_TEMPERATURES:
            tag = f"{celsius:g}"
            sweep = rawfile.read(folder / f"gain_{tag}.raw")
            gain = fit_gain(sweep.signal("vg"), sweep.signal("vo"))
            records = packet_records(rawfile.read(folder / f"packets_{tag}.raw"), gain)
            runs[celsius + ZERO_CELSIUS] = (gain, records)
    except (RawFileError, MeasurementError) as error:
        raise FitError(str(error)) from None

    # TEMPERATURE MODE, AT THE HEADER'S SUPPLY
    temperatures = np.array(list(runs))
    gains = [gain for gain, _ in runs.values()]
    kappa = fit_kappa([records for _, records in runs.values()])
    kappa_s = kappa * CINT_UNITS / (CINT_UNITS + CINT_S_UNITS)
    for _, records in runs.values():
        records.packets += np.where(records.modes, kappa_s, kappa) * records.starts
    ups, downs, run_supplies = [], [], []
    for _, records in runs.values():
        chosen = ~records.modes & ~records.firsts
        ups.append(float(np.mean(records.packets[chosen & ~records.bits])))
        downs.append(-float(np.mean(records.packets[chosen & records.bits])))
        run_supplies.append(float(np.mean(records.supplies[chosen])))
    run_supplies = np.array(run_supplies)
    gain_tc, gain_ref = np.polyfit(temperatures - T_REF, gains, 1)
    fitted |= {"gain_ref": gain_ref, "gain_tc": gain_tc, "beta0": BETA[0], "beta1": BETA[1], "beta_s": BETA_S,
               "kappa": kappa, "kappa_s": kappa_s}
    fitted |= fit_packets(temperatures, vbe(fitted, temperatures, run_supplies),
                          dvbe(fitted, temperatures, run_supplies), np.array(ups), np.array(downs))

    # SUPPLY MODE
    kelvin, supply, bits, packets = [], [], [], []
    for run_kelvin, (_, records) in runs.items():
        chosen = records.modes & ~records.firsts
        kelvin += [run_kelvin] * int(np.count_nonzero(chosen))
        supply += list(records.supplies[chosen])
        bits += list(records.bits[chosen])
        packets += list(records.packets[chosen])
    # A circuit that the supply-mode equations do not describe keeps its temperature model, and the
    # supply figures that need these parameters are then not printed, so their rows fail
    try:
        supply_fit, supply_miss = fit_supply_packets(fitted, *map(np.array, (kelvin, supply, bits, packets)))
        fitted |= supply_fit
    except FitError as error:
        print(f"fit: no supply-mode model: {error}", file=sys.stderr)
        supply_miss = float("nan")

    decisions = [decision for _, records in runs.values() for decision in records.decisions]
    replica = float(np.mean([records.replica for _, records in runs.values()]))
    fitted["threshold"], spread = fit_threshold(decisions, replica)
    checks = {"frontend_residual_mv": residual * 1e3, "threshold_window_mv": min(spread * 1e3, 999.0),
              "replica_offset_mv": replica * 1e3, "gain_min": min(gains),
              "supply_packet_miss_mv": supply_miss * 1e3}
    return fitted, checks


def write_args(fitted, path):
    missing = [name for name in PARAMETERS if name not in fitted and name not in SUPPLY_PARAMETERS]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"+{name}={fitted[name]:.10g}\n" for name in PARAMETERS if name in fitted))


def has_supply_model(fitted):
    return all(name in fitted for name in SUPPLY_PARAMETERS)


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
    missing = [name for name in PARAMETERS if name not in values and name not in SUPPLY_PARAMETERS]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return values


def print_fit(fitted, checks):
    for name in PARAMETERS:
        if name in fitted:
            print(f"{name} = {fitted[name]:.6g}")
    for name, value in checks.items():
        if not math.isnan(value):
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
