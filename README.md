# Ulutherm

Ulutherm is a duty-cycled temperature-sensor IP on SKY130 (sky130A) for a wearable patch chip that
runs from a coin cell. Each time the system raises en, the IP wakes, converts die temperature to a
10-bit code and goes back to sleep. The converter is a first-order incremental modulator that
balances packets of alpha·Cu·dVBE against packets of Cu·VBE, so its ones-density is

    mu = alpha·dVBE / (VBE + alpha·dVBE),   alpha = 10,   dVBE = (kT/q)·ln 8

The integrator amplifier is a cascoded CMOS inverter that biases itself through its own feedback,
with offset-compensated switching. It needs no bias reference and no start-up loop, so the
modulator is ready well within a microsecond of en.

The circuit is hand-written SPICE on the kit's devices. Four of its five blocks, the integrator
core, the front end, the comparator and the power switch, are drawn in Magic from the kit's
device generators; the sampler is still a schematic. The control logic is synthesisable SystemVerilog, mapped to
sky130_fd_sc_hd by Yosys.

## Block diagram

```
 vdd ─┬──────────────────────────────────────────────────────────────┐
      │ pd   ┌────────┐ vdda_fe ┌─────────────┐ vbe1, vbe8            │
      ├──────┤ut_pwrsw├────────►│ ut_frontend │──────────┐            │
      │      │        ├───┐     └─────────────┘          ▼            │
      │      └────────┘   │ vdda_int           ┌──────────────┐ bs    │
      │                   │                    │  ut_sampler  │◄──────┼───┐
 clk ─┼───────────────────┼───────────────────►│ phases, caps │       │   │
      │                   ▼        az, oe  vg  └──────────────┘       │   │
      │            ┌───────────────┐◄──────────────┘   │ cclk         │   │
      │            │ ut_integrator │ vo, vm            ▼              │   │
      │            └───────────────┘──────────►┌───────────────┐ bs   │   │
      │                                        │ ut_comparator │──────┴───┤
      │                                        └───────────────┘          ▼
 en, rst_n, osr[2:0] ─────────────────────────────────────────────► ┌─────────┐
 code, frac, valid, busy ◄───────────────────────────────────────── │ ut_ctrl │ pd, rst
                                                                    └─────────┘
```

## Results

Every figure below is from the sign-off run of `bash .ci/run` on a clean clone of commit a2856da
with an empty HOME (2026-12-27, reltol 1e-4, gear integration), which ended in SIGNOFF PASS for
ulutherm and for each drawn block's configuration. Four blocks are drawn: every row that holds
the integrator core, the front end, the comparator or the power switch simulates its extracted
netlist (Magic, capacitance only), with the sampler on the schematic (transistors with junction
areas) and the estimated route loads of ut_routes between the blocks. The model's rows run the
model fitted in each run to that corner's and sample's block runs, with the state loss kappa. The
datasheet (doc/datasheet.md) gives the same figures for the team that integrates the IP.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| wake: en to vo and vm within 1 mV of the self-bias point (wake) | max 2.0 us | 0.258 us | 0.495 us | 0.167 us | met |
| int_gain: DC gain over -105/+90 mV around the self-bias point (gain) | min 40 dB | 52.25 dB | 53.00 dB | 44.45 dB | met |
| int_settle: settling to 0.1 %, worst packet (settle) | max 400 ns | 127.7 ns | 216.8 ns | 86.0 ns | met |
| int_stability: phase margin in phi2, worse of bs = 0 and 1 (stab) | min 60 deg | 109.7 deg | 110.7 deg | 106.5 deg | met |
| startup: supply ramps of 10 and 1 us to within 1 mV (startup) | max 2.0 us | 0.123 us | 0.703 us | 0.069 us | met |
| density: 128 cycles, worst of 0, 35 and 70 C (density) | max 0.012 | 0.0030 (0 C) | 0.0045 (0 C) | 0.0011 (0 C) | met |
| density_mismatch: five fixed-seed samples at 0 and 70 C (density) | max 0.012 | 0.0048 (0 C, sample 2) | - | - | met |
| residue_top, own row: highest state at a decision (density) | max 90 mV | +57.5 mV (70 C) | +54.5 mV (70 C) | +57.4 mV (70 C) | met |
| residue_bottom, own row: lowest state at a decision (density) | min -105 mV | -68.5 mV (0 C) | -71.6 mV (0 C) | -68.1 mV (0 C) | met |
| cclk_pulse_tt, _ss_cold, _ff_hot, own rows: shortest cclk against the comparator's decision pulse (settle) | min 11.1, 21.1, 6.8 ns | 15.10 ns | 28.85 ns | 9.24 ns | met |
| conversion: one 1024-cycle conversion at 27 C, read from the counter (convert) | max 0.012 | 0.00153 (code 436) | - | - | met |
| conv_power: converting at 1 MHz, 1.8 V, 27 C (power) | max 60 uW | 37.05 uW | - | - | met |
| pd_current: power-down, clock running, 27 C, the clock's last inverter on the IP's supply (pdcurrent) | max 50 nA | 30.9 nA | - | - | met |
| pd_current_fast, stretch: power-down at 70 C (pdcurrent) | max 200 nA | - | - | 92.5 nA | met |
| temp_error: after a trim at 10 and 60 C, 0 to 70 C, 1.8 V, 12 samples a corner (model_error) | max 2.0 C | 1.24 C (sample 12) | 1.36 C (sample 4) | 1.06 C (sample 7) | met, model |
| temp_error_untrimmed, stretch: the nominal transfer, no trim (model_error) | printed | 5.82 C (sample 9) | 6.64 C (sample 9) | 6.95 C (sample 8) | printed, model |
| temp_error_nominal, own row: temp_error at each corner without mismatch (model_error) | max 2.0 C | 0.86 C | 0.68 C | 0.82 C | met, model |
| model_agreement: ones in 128 cycles, model against transistors, 0, 35 and 70 C (agree) | max 2 counts | 0, 0, 0 | - | - | met |
| model_state, own row: largest vo - vg difference over 128 cycles, model run along the transistors' bits, 0, 35 and 70 C (agree) | max 5 mV | 0.15, 0.43, 0.28 mV | - | - | met, model against transistors |
| logic_bench: failed checks of the testbench around the model (logic) | 0 | 0 | - | - | met, RTL in Icarus |
| logic_reset: unknown outputs after reset (logic) | 0 | 0 | - | - | met, RTL in Icarus |
| logic_route: violations after the stock OpenROAD flow (flow) | 0 | 0 | - | - | met, routed |
| logic_setup: worst setup slack, slow and fast, 5 % derate (flow) | min 0 ns | 296.51 ns | - | - | met, routed |
| logic_hold: worst hold slack, slow and fast, 5 % derate (flow) | min 0 ns | 0.159 ns | - | - | met, routed |
| ut_integrator: DRC, LVS, int_gain on the extracted block (signoff/ut_integrator.toml) | 0 errors, match, min 40 dB | 52.25 dB | 53.00 dB | 44.45 dB | met |
| ut_frontend: DRC, LVS, dvbe_error at 27 C on the extracted block (signoff/ut_frontend.toml) | 0 errors, match, within 10 % | +7.14 % | +6.27 % | +8.28 % | met |
| ut_comparator: DRC, LVS, cmp_resolution within the corner's pulse on the extracted block (signoff/ut_comparator.toml) | 0 errors, match, max 1000 uV | 500 uV | 200 uV | 500 uV | met |
| ut_comparator: cmp_decide_time for 1 mV, stretch; cmp_offset, five samples at tt, stretch | printed | 4.53 ns; -17.70 to +12.78 mV | 12.57 ns | 2.78 ns | printed |
| ut_pwrsw: DRC, LVS, pwrsw_drop_int and pwrsw_drop_fe at the corner's largest rail currents (signoff/ut_pwrsw.toml) | 0 errors, match, max 20 and 15 mV | 6.60, 8.25 mV | 3.32, 7.63 mV | 11.18, 10.54 mV | met |
| ut_pwrsw: pwrsw_fall_int and pwrsw_fall_fe, rails under 0.1 V after pd | max 1000 ns | 3.5, 0.58 ns | 4.8, 0.75 ns | 2.9, 0.47 ns | met |

model_state resolves about 0.05 K a millivolt: a difference that grows over the 128 cycles is a
mean packet error of 1/128 of it, against packets that span about 113 mV a count, so its 5 mV
limit stands for about 0.26 K, where model_agreement's 2 counts stand for about 12 K.

The model with the state loss reads a larger trimmed error than the model without it (0.55 C
worst in the CI run of 112c88c): the loss bends the transfer, and the trim removes only its
straight part (design notes, "The model's state loss"). The untrimmed figure grew with it, since
the nominal transfer now carries the drawn comparator's threshold and the fits' packet errors
without the release charge.

The seven planted faults were all caught: the ones count on the rising clock edge, by
logic_bench (15 failures); four of Cdv's ten unit capacitors with their bottom plates on Cv's
node, which the fit carries into the model, by temp_error_nominal (3.31 to 4.44 C at the three
corners); in the integrator core, the cascode bias nets swapped in schematic and layout alike, by
int_gain, and an input finger on the replica's drain in the layout, by LVS; in the front end, R8
left without its via to vbe8, by LVS; in the comparator, a cross-coupled PMOS with its gate on its
own drain, by LVS; in the power switch, the front-end header drawn at the integrator header's
width, by LVS.

That CI run took 55 minutes 11 s on eight cores, and its processes used 256 CPU-minutes; the
conversion took 2392 s of ngspice analysis and set the wall time, starting 14.4 minutes in,
behind the runs of the rows listed before it. A second run on a clean clone of b2794cb, which
adds only documents and files outside CI, gave the same figures in 41 minutes 28 s and 205
CPU-minutes, the conversion in 1718 s: the same work took a third longer in the first run (30
us of the density deck then cost about 2.9 ms an accepted time point, against about 2.1 ms in
earlier runs). Both are over the aims of 30 minutes and 100 CPU-minutes (pending row sim-speed),
and the first was over the 45-minute bound. The whole circuit takes about 705 to 733 accepted
time points a clock cycle at tt and 35 C (design notes, "Time points a cycle"). At the crossed corners of benches/crossings.toml
every row that applies there held, and each drawn block's own benches held at the same corners
("Crossed corners", in doc/).

## Blocks

| File | Contents |
|---|---|
| ip/ut_frontend.sp | pnp_05v5 pair of one and eight instances, each fed by one 520 kohm strip of res_xhigh_po |
| ip/ut_sampler.sp | hand-written gates at L = 0.18 um: a four-phase ring for bottom-plate sampling with a ramp-timed comparator window, the comparator's clock pulse, static bs and reset latches, LVT bottom-plate switches at L = 0.35 um, Cdv (10 units) and Cv (1 unit) of cap_mim_m3_1 |
| ip/ut_integrator.sp | self-biased cascoded inverter in LVT devices, 1/8 replica for vm, cascode bias, Cint of 11 units, S_az and S_o |
| layout/ut_integrator.tcl, ut_frontend.tcl, ut_comparator.tcl, ut_pwrsw.tcl | the integrator core, the front end, the comparator and the power switch, each drawn from the kit's device generators by its own Magic script (`make layout`, doc/NAME_layout.png) |
| ip/ut_comparator.sp | StrongARM with an NMOS pair, isolating inverters and a NOR latch |
| ip/ut_pwrsw.sp | pfet_01v8_hvt headers to the two switched rails, with NMOS clamps (doc/pwrsw.md) |
| ip/ulutherm_afe.sp | the five blocks wired, and ut_routes: the estimated loads of the routes between them, with the switch drives' coupling to vg, which the hand-wired decks share |
| ip/ulutherm.sp | the analog front end and the synthesised ut_ctrl as kit cells |
| rtl/ut_ctrl.sv | pd gate, kit clock gate, reset synchroniser, sequencer, osr held through each conversion, cycle and ones counters |
| model/ut_modulator.sv | real-number model of the modulator: VBE(T), dVBE(T), both packets, the integrator's leak from its finite gain and the share of the state lost with each packet (kappa), the comparator's threshold |
| model/fit.py, blocks.sp, gain.sp | the model's fit to one corner's and sample's block runs: the front end over 0 to 70 C, two chains of packets at 0 and 70 C, the amplifier's gain |
| model/model_error.py, agree.py | command benches: the trimmed and untrimmed temperature error, and the model against 128 cycles of the whole circuit on transistors, in counts and in mV of state |
| model/ut_state_tb.sv | the model's integrator states along a given bit sequence, for the agree bench |
| signoff/ut_*.toml | each drawn block signed off alone: DRC, LVS and its own rows on the extracted block, with benches/frontend_dvbe.sp, comparator_decide.sp, comparator_time.sp, comparator_offset.sp and pwrsw_drop.sp |
| benches/rail_current.sp, rail_cap.sp | the switched rails' largest currents and their capacitance, which load ut_pwrsw's rows (benches/datasheet.toml, outside CI) |
| tb/ut_logic_tb.sv | self-checking testbench and reset test of ut_ctrl around the model |
| flow/ | ut_ctrl through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5 % derate (`make flow`) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 1 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| en | in | wake and convert while high, sleep at once when low |
| osr[2:0] | in | conversion length of 128, 256, 512, 1024, 2048 or 4096 cycles, read at the falling clk edges while rst is high and held through the conversion |
| code[9:0] | out | ones count scaled to 1024 cycles, saturated at 1023 |
| frac[1:0] | out | two more LSBs, valid at 2048 and 4096 cycles |
| valid | out | one-cycle pulse when code is updated, cleared at once by en low |
| busy | out | high from wake to the end of the last conversion, cleared at once by en low |

## Set-up and use

The project needs the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog 13,
Yosys, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default
/opt/orfs/flow), Python 3 with pip, GNU make, the sky130A kit under PDK_ROOT (default /opt/pdk), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine. The first builds the logic and the drawn
blocks and runs one whole 1024-cycle conversion on transistors, logic in d_cosim, at the
typical corner and the temperature given (27 C by default). It prints the code, mu and the time
the run took.

    make convert TEMP=27

The second installs the Python packages of requirements.txt and runs the tests: the measurement
scripts' pytest cases and the logic testbench, which runs the RTL and the synthesised netlist
around the real-number model of the modulator.

    make test

`bash .ci/run` is what CI runs: it builds everything from source, runs `make test`, then
`signoff run` on each configuration in signoff/ (ulutherm.toml for the whole IP, and
ut_integrator.toml, ut_frontend.toml, ut_comparator.toml and ut_pwrsw.toml for each drawn block
alone), and prints signoff/pending. `make crossings` runs every transistor bench,
and each drawn block's own benches, at the crossed corners outside CI; its results are in "Crossed corners" in doc/.

## Documents

The datasheet (doc/datasheet.md) is written for the team that integrates the IP: pins, timing,
the electrical table, the trim procedure, the error at each conversion length, the supply shift
and the noise estimate. `make datasheet` remakes its runs and its two plots
(tools/datasheet_plots.py). The design review table, the design notes (each design failure with
its cause and fix), the integrator's sizing notes, the crossed-corner runs and the record of each
attempt at a missed row or fault (doc/attempts/) are kept in doc/ too.
