# Crossed corners

`make crossings` runs every transistor bench, the whole circuit at 0, 35 and 70 C, one whole
conversion and each drawn block's own benches at the three corners of benches/crossings.toml,
outside CI:

| Corner | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.62 V | 70 C | low |
| ss_cold_passlow | ss | 1.62 V | 0 C | low |
| ff_hot_passhigh | ff | 1.98 V | 70 C | high |

Slow and cold at the low supply is the sign-off corner ss_cold, so it is not repeated here.

## Run of 2026-12-27, the drawn blocks

Each drawn block's own benches at the three corners, on its extracted netlist, run as `signoff sim
benches/crossings_ut_frontend.toml dvbe`, `signoff sim benches/crossings_ut_comparator.toml
comparator_decide comparator_time` and `signoff sim benches/crossings_ut_pwrsw.toml drop`, with
the gain and settle benches of the whole IP beside them (`signoff sim benches/crossings.toml gain
settle`, extracted core, front end, comparator and power switch, schematic sampler). The
comparator's vcm and pulse at each crossing come from those gain and settle runs, and the front
end's rail current from its dvbe runs at each crossing's own temperature (the comments of the
crossing files say how). The rail current bench itself was not run at the crossings: the
integrator header carries ff_hot's 26.3 uA at all three, the largest of the sign-off corners.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| int_gain (min 40 dB) | 44.06 | 53.00 | 44.45 | yes |
| int_settle (max 400 ns) | 118.8 | 148.7 | 132.3 | yes |
| cclk_high_ns, the sampler's shortest cclk | 16.37 | 22.27 | 11.98 | printed |
| dvbe_error at 27 C (within 10 %) | +7.00 | +7.12 | +7.14 | yes |
| cmp_resolution at the crossing's own pulse (max 1000 uV) | 500 | 200 | 500 | yes |
| cmp_decide_time for 1 mV (printed; pulse 12.3, 16.7 and 9.0 ns) | 4.24 | 11.95 | 3.09 | printed |
| pwrsw_drop_int (max 20 mV) | 14.11 | 16.36 | 11.18 | yes |
| pwrsw_drop_fe (max 15 mV) | 9.52 | 10.29 | 7.89 | yes |
| pwrsw_fall_int / fall_fe (max 1000 ns) | 3.32 / 0.56 | 4.73 / 0.75 | 2.90 / 0.47 | yes |

- The own rows cclk_pulse_tt, cclk_pulse_ss_cold and cclk_pulse_ff_hot name their corners; `signoff
  sim` applied all three to each crossing, where cclk_pulse_ss_cold's 21.1 ns "missed" at
  ff_hot_lowvdd and ff_hot_passhigh. At a crossing the comparator's bench takes that crossing's own
  pulse instead, so those lines do not apply there.
- The first run of the power switch at the crossings loaded the front-end header with ff_hot's
  6.0 uA at all three and read 15.9 mV at ss_cold_passlow, over the 15 mV limit; the front end
  draws 3.8 uA there at 0 C (dvbe bench), so the load was set from the front end's own currents.

## Run of 2026-12-27, bottom-plate sampling

The sampler with the bottom-plate ring, Cdv held on vbe1 for bs = 1, LVT plate switches and the
route loads of ut_routes (design notes, "The plates left phi1 before S_az opened" and the entries
after it). Run as `signoff sim benches/crossings.toml` with the three corners above: settle, stab,
startup, wake and pdcurrent, then density at 0, 35 and 70 C. Extracted integrator core, other
blocks on the schematic, reltol 1e-4, gear.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| density_err at 0 / 35 / 70 C (max 0.012) | 0.0030 / 0.0021 / 0.0013 | 0.0029 / 0.0021 / 0.0013 | 0.0032 / 0.0029 / 0.0027 | yes |
| residue_top_mv, highest of the three temperatures (max 90) | +60.2 | +58.5 | +62.4 | yes |
| residue_bottom_mv, lowest of the three temperatures (min -105) | -62.0 | -67.4 | -64.3 | yes |
| wake_us (max 2) | 0.242 | 0.390 | 0.210 | yes |
| settle_ns (max 400) | 118.5 | 148.3 | 132.0 | yes |
| pm_deg (min 60), the worse of bs = 0 and 1 | 107.9 | 102.6 | 104.3 | yes |
| startup_us (max 2) | 0.106 | 0.246 | 0.094 | yes |
| pd_na (stretch, max 200 at 70 C; the clock's last inverter on the IP's supply) | 59.0 | 26.7 | 92.5 | yes |

The settle bench read cclk to oe falling 93.1, 126.5 and 71.9 ns (at least 50 ns needed). The
density command also started the density_mismatch row's five samples at ff_hot_lowvdd, which
are not a crossing of this table: the twelve that finished read density_err of 0.0016 to 0.0064, and
the run was stopped before the last three. Not run at the crossings with this sampler: the
conversion, power and gain (the gain bench holds no sampler device, and the core did not
change).

## Run of 2026-12-26, the sampler's gates at L = 0.18 um

The sampler's gates at L = 0.18 um instead of 0.15 um, its bottom-plate switches still at 0.15 um
(design notes, "Sleep current at ff_hot and 70 C read 272 nA"). Run as `signoff sim
benches/crossings.toml` with the three corners above: the benches that hold the sampler (settle,
stab, startup, wake, density at 0 and 70 C, and pdcurrent). Extracted integrator core, other
blocks on the schematic, reltol 1e-4, gear.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| density_err at 0 / 70 C (max 0.012) | 0.0030 / 0.0013 | 0.0029 / 0.0013 | 0.0032 / 0.0027 | yes |
| residue_top_mv, highest of 0 and 70 C (max 90) | +61.9 | +60.3 | +64.9 | yes |
| residue_bottom_mv, lowest of 0 and 70 C (min -105) | -62.4 | -67.2 | -61.3 | yes |
| wake_us (max 2) | 0.238 | 0.385 | 0.208 | yes |
| settle_ns (max 400) | 104.6 | 251.7 | 106.7 | yes |
| startup_us (max 2) | 0.104 | 0.242 | 0.093 | yes |
| pm_deg (min 60), the worse of bs = 0 and 1 | 79.2 | 70.2 | 80.6 | yes |
| pd_na (stretch, max 200 at 70 C) | 46.6 | not run | 77.0 | yes |

The settle bench read cclk to oe falling 93.1, 126.5 and 71.9 ns (at least 50 ns needed). An
earlier run with the switches at 0.18 um too read the same wake, startup and density figures,
settle_ns 106.4, 274.3 and 107.9, and pd_na 46.6 and 77.0. Not run again at the crossings with
this sampler: density at 35 C, the conversion and power. The gain bench holds no sampler device.

## Run of 2026-12-26, the ring fix and the stability bench's transient

Every bench of `make crossings`, run as `signoff sim benches/crossings.toml` with the three corners
above: gain, settle, startup, wake, pdcurrent, stab and power, density at 0, 35 and 70 C, and
convert. The circuit is the hand-written sampler with held masked by clkgb (design notes, "The
phase ring could hold itself in phi1 before the window ended") and the stab bench with its
injection capacitor at 1 pF in the phasing transient. The integrator core is extracted, the other
blocks are on the schematic, reltol 1e-4, gear, 100 ns largest step.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| conversion: density_err at 1024 cycles, the corner's own temperature (max 0.012) | 0.00062 (code 494) | 0.00197 (code 399) | 0.00020 (code 493) | yes |
| density_err at 0 / 35 / 70 C (max 0.012) | 0.0030 / 0.0021 / 0.0013 | 0.0029 / 0.0021 / 0.0013 | 0.0032 / 0.0029 / 0.0027 | yes |
| residue_top_mv, highest of the three temperatures (max 90) | +61.6 | +60.3 | +64.6 | yes |
| residue_bottom_mv, lowest of the three temperatures (min -105) | -61.8 | -67.2 | -61.8 | yes |
| wake_us (max 2) | 0.238 | 0.385 | 0.208 | yes |
| gain_db (min 40) | 44.06 | 53.00 | 44.45 | yes |
| settle_ns (max 400) | 104.1 | 251.0 | 106.3 | yes |
| pm_deg (min 60), bs = 1 | 79.2 | 70.2 | 80.6 | yes |
| startup_us (max 2) | 0.104 | 0.242 | 0.093 | yes |
| conv_power_uw (stated at tt, 1.8 V and 27 C only, max 60) | 33.0 | 17.9 | 68.9 | not judged here |
| pd_na (stretch, max 200 at 70 C) | 147.0 | 14.6 | 272.2 | no at ff_hot_passhigh |

The conversions read fe_min 1.609, 1.608 and 1.971 V and took 1360 to 1410 s of CPU each, on a
machine that ran seven other simulations. The power of 68.9 uW at ff_hot_passhigh is at 1.98 V
and 70 C, where the conv_power row does not apply. For bs = 0 the phase margin was 110.7, 97.9
and 108.6 deg. The block benches read as in the run below, because the ring's change does not
reach them.

signoff also ran mismatch samples of the density bench, which the crossings do not ask for; it
was stopped after the first 14, all at ff_hot_lowvdd: density_err 0.00001 to 0.0062 and residues
from -70.2 to +76.4 mV.

## Run of 2026-12-26, the hand-written sampler

`make crossings` without the stab and power benches, that is `signoff sim benches/crossings.toml`
of convert, of density at 0, 35 and 70 C, and of gain, settle, startup, wake and pdcurrent, with
the three corners above, the integrator core extracted, the other blocks on the schematic, reltol 1e-4,
gear, 100 ns largest step (commits d039938 and df9a25c, which differ only in a time-out).

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| conversion: density_err at 1024 cycles, the corner's own temperature (max 0.012) | 0.00062 (code 494) | 0.00197 (code 399) | 0.00078 (code 494) | yes |
| density_err at 0 / 35 / 70 C (max 0.012) | 0.0030 / 0.0021 / 0.0013 | 0.0029 / 0.0021 / 0.0013 | 0.0032 / 0.0029 / 0.0027 | yes |
| residue_top_mv, highest of the three temperatures (max 90) | +61.8 | +58.0 | +65.2 | yes |
| residue_bottom_mv, lowest of the three temperatures (min -105) | -61.7 | -67.2 | -61.1 | yes |
| wake_us (max 2) | 0.238 | 0.385 | 0.208 | yes |
| gain_db (min 40) | 44.06 | 53.00 | 44.45 | yes |
| settle_ns (max 400) | 104.1 | 251.0 | 106.3 | yes |
| startup_us (max 2) | 0.104 | 0.242 | 0.093 | yes |
| pd_na (stretch, max 200 at 70 C) | 147.0 | 14.6 | 272.2 | no at ff_hot_passhigh |

The conversions ran at each corner's own temperature (70, 0 and 70 C); fe_min, the front-end
rail's lowest value while converting, read 1.609, 1.608 and 1.971 V, so no wrong solution of the
front end was accepted. Each took about 2190 s of CPU on a machine shared with the CI run.

The packets on the settle bench read +53.7/-58.8, +43.9/-67.6 and +55.2/-60.2 mV, the comparator
window (cclk to oe falling) 92.5, 125.6 and 71.6 ns, and the longest comparator kick on the wake
bench 15.7, 21.0 and 10.9 ns against its 150 ns blanking. The sleep current at ff_hot_passhigh
equals the ff_hot figure, because the passives carry no current in sleep; it misses the stretch
row as at ff_hot (attempt record "pd_current_fast, attempt 1").

Not run at the crossings in this run: stab and power, whose runs then took 25 and 15 minutes a
corner. They ran with the ring fix (above).

## Run of 2026-12-26: the reworked wake, stab and start-up benches, kit-cell sampler

`signoff sim benches/crossings.toml wake startup` and `... stab` with the three corners above,
schematic, reltol 1e-4, after the rework of those benches (design notes, "The wake figure was the
blanking window", "The stability bench grounded the sampling capacitors" and "Start-up was timed
on a 10 us supply ramp"). Gain and settle were not rerun; their rows below stand.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| wake_us (max 2) | 0.197 | 0.317 | 0.180 | yes |
| pm_deg (min 60), bs = 1 | 79.9 | 61.6 | 80.5 | yes |
| startup_us (max 2) | 0.082 | 0.181 | 0.077 | yes |

The wake bench also printed the longest comparator kick, 62.3, 72.5 and 105.3 ns (start-up 62.1,
72.5 and 106.6 ns), against its blanking of 150 ns; for bs = 0 the phase margin was 115.1, 95.2
and 109.5 deg. The wake and start-up runs took 640 s for the six at two at a time, the stab runs
180 s for the three.

## Run of 2026-12-25, second

Schematic, `signoff sim benches/crossings.toml gain stab settle startup wake` with the three
corners above, reltol 1e-4, with the benches as they stand: the benches that run ut_sampler
include the kit cells' extracted netlists, and the gain bench measures over -105/+90 mV around
the self-bias point.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| wake_us (max 2) | 0.299 | 0.295 | 0.297 | yes |
| gain_db (min 40) | 44.09 | 53.05 | 44.50 | yes |
| settle_ns (max 400) | 96.8 | 244.1 | 103.0 | yes |
| pm_deg (min 60) | 87.1 | 85.0 | 88.0 | yes |
| startup_us (max 2) | 0.015 | 0.047 | 0.018 | yes |

The settle bench also printed, in the same order of corners: packets of +57.7/-61.6,
+46.0/-72.4 and +58.3/-62.3 mV; cclk to oe falling 65.3, 73.3 and 107.5 ns (at least 50 ns
needed); oe falling to az rising 0.66, 0.49 and 0.45 ns.

The lowest gain, 44.09 dB, is fast and hot at the low supply (self-bias point 0.803 V, against
0.966 V at 1.98 V).

The density bench, whole circuit with the logic in d_cosim, ran at one temperature a corner, the
corner's own: `signoff sim benches/crossings.toml density --corner ff_hot_lowvdd,ff_hot_passhigh
--at temp=70` and `... --corner ss_cold_passlow --at temp=0`, reltol 1e-4, 2 ns largest step.

| Row (limit) | ff_hot_lowvdd, 70 C | ss_cold_passlow, 0 C | ff_hot_passhigh, 70 C | Met |
|---|---|---|---|---|
| density_err (max 0.012) | 0.0013 | 0.0029 | 0.0027 | yes |
| residue_top_mv (max 90) | +74.1 | +52.7 | +78.7 | yes |
| residue_bottom_mv (min -105) | -42.8 | -64.1 | -40.9 | yes |

These density runs used the deck from before the kit buffers on the logic's idle outputs were
removed and KLU was taken. Those two changes left the integrator's steps at tt and 35 C and the
figures at ss_cold and 70 C unchanged (design notes, "The conversion run does not fit in CI").

Not run at the crossings: density at the other temperatures, and the convert, power and
pdcurrent benches.

## Run of 2026-12-25, first

The same command, before two later changes: the benches that run ut_sampler did not yet include
the kit cells' extracted netlists, and the gain bench measured over -86/+67 mV. Its figures are
kept for comparison.

| Row (limit) | ff_hot_lowvdd | ss_cold_passlow | ff_hot_passhigh | Met |
|---|---|---|---|---|
| wake_us (max 2) | 0.298 | 0.298 | 0.296 | yes |
| gain_db (min 40) | 45.9 | 53.2 | 46.2 | yes |
| settle_ns (max 400) | 95.9 | 243.0 | 102.4 | yes |
| pm_deg (min 60) | 87.1 | 85.0 | 88.0 | yes |
| startup_us (max 2) | 0.015 | 0.047 | 0.018 | yes |
