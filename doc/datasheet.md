# Ulutherm temperature sensor IP

Ulutherm converts die temperature to a 10-bit code on SKY130 (sky130A). It sleeps at about 31 nA
with the clock running, wakes within half a microsecond of en, converts in 1029 cycles of a 1 MHz
clock, and reads within ±2.0 C from 0 to 70 C after a two-point trim, on the model across
process and mismatch (1.36 C worst over twelve fixed-seed samples a corner). The converter is a
first-order incremental modulator that balances packets of alpha·Cu·dVBE against packets of
Cu·VBE, so its ones-density is

    mu = alpha·dVBE / (VBE + alpha·dVBE),   alpha = 10,   dVBE = (kT/q)·ln 8

and the code is mu scaled to 1024. Its integrator is a cascoded CMOS inverter that biases itself,
so the IP has no bias reference and no start-up loop.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 1 MHz conversion clock, free-running; only the clock-gate cell loads it |
| rst_n | in | asynchronous reset, active low; hold it low until the supply is good |
| en | in | wake and convert while high, sleep at once when low (asynchronous) |
| osr[2:0] | in | conversion length: 0 to 5 select 128, 256, 512, 1024, 2048 and 4096 cycles; 6 and 7 act as 5; read while rst is high (see Sequence) |
| code[9:0] | out | ones count scaled to 1024 cycles, saturated at 1023 |
| frac[1:0] | out | two more LSBs, non-zero only at 2048 and 4096 cycles |
| valid | out | one-cycle pulse when code and frac are updated, cleared at once by en low |
| busy | out | high from wake to the end of the last conversion, cleared at once by en low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| Die temperature, specified | 0 | | 70 | C |
| clk frequency | | 1 | | MHz |
| clk duty cycle | | 50 | | % |
| osr setting for the ±2.0 C limit | 3 (1024 cycles) | | 5 (4096 cycles) | |

## Sequence

- rst_n low clears code and frac and holds the IP asleep. pd = NOT(en AND rst_n) through one kit
  gate, so the analog blocks wake on the en edge itself.
- en high enables the clock gate. After two rising clk edges the reset synchroniser raises busy,
  and the sequencer holds the integrator in reset until the fifth rising edge after en.
- The conversion then counts exactly N packets, one at each falling clk edge. At the rising edge
  after the Nth, code and frac are updated and valid is high for one cycle.
- While en stays high, one cycle of reset starts the next conversion, so results follow every
  N + 1 cycles.
- en low ends a conversion at once, clears valid and busy, and keeps the last code and frac.
- osr is read at each falling clk edge while rst is high: in the wake-up cycles after en, and in
  the one cycle of reset between two conversions. The last of those edges sets N for the
  conversion that follows, and ut_ctrl holds it in flops until that conversion ends. osr may change
  at any time; a change inside a conversion takes effect at the next one. Keep osr steady across
  the falling edge of the cycle in which valid is high if the next conversion must use it.

```
clk     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
en      __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾
busy    ________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾
rst     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____ ... ______|‾‾‾|___
valid   _________________________ ... ______|‾‾‾|___
                          |<- N packets ->|
```

A conversion at 1024 cycles ends 1029 us after en (valid at 1031.5 us with en at 2.5 us in the
convert bench). Sample code and frac with valid, or any time after it while busy is low.

## Electrical characteristics

Each figure is the worst over the corners of the row: tt at 1.8 V and 27 C, ss_cold (slow
transistors, high resistors and capacitors, 1.62 V, 0 C) and ff_hot (fast, low passives, 1.98 V,
70 C), with a fixed-seed mismatch run where the row has samples. The integrator core, the front
end, the comparator and the power switch are simulated from their drawn layouts (Magic,
capacitance only) in every row that holds them, and the sampler on the schematic, with junction
areas and estimated wire loads between the blocks. "CI" is the sign-off run of `bash .ci/run` on
a clean clone of commit a2856da with an empty HOME (2026-12-27), which ended in SIGNOFF PASS for
every configuration.

| Parameter (row) | Limit | Worst | At | Source | Run |
|---|---|---|---|---|---|
| Wake-up, en to integrator within 1 mV (wake) | ≤ 2.0 us | 0.495 us | ss_cold | extracted blocks | CI |
| Integrator DC gain over the residue range (int_gain) | ≥ 40 dB | 44.45 dB | ff_hot | extracted blocks | CI |
| Integrator settling to 0.1 % (int_settle) | ≤ 400 ns | 216.8 ns | ss_cold | extracted blocks | CI |
| Phase margin of the integrating loop (int_stability) | ≥ 60 deg | 106.5 deg | ff_hot | extracted blocks | CI |
| Start-up from a supply ramp (startup) | ≤ 2.0 us | 0.703 us | ss_cold | extracted blocks | CI |
| Ones-density against mu, 128 cycles, 0/35/70 C (density) | ≤ 0.012 | 0.0045 | ss_cold, 0 C | extracted blocks | CI |
| The same with mismatch, five samples (density_mismatch) | ≤ 0.012 | 0.0048 | tt, 0 C, sample 2 | extracted blocks | CI |
| One 1024-cycle conversion at 27 C, from the counter (conversion) | ≤ 0.012 | 0.00153 (code 436) | tt | extracted blocks | CI |
| Supply power converting at 1 MHz (conv_power) | ≤ 60 uW | 37.05 uW | tt, 1.8 V, 27 C | extracted blocks, logic as kit cells | CI |
| Power-down current, clock running, the clk pin's charge included (pd_current) | ≤ 50 nA | 30.9 nA | tt, 27 C | extracted blocks, logic as kit cells | CI |
| Power-down current at 70 C, stretch (pd_current_fast) | ≤ 200 nA | 92.5 nA | ff_hot | extracted blocks, logic as kit cells | CI |
| Temperature error after trim, 0 to 70 C, 1024 cycles (temp_error) | ±2.0 C | 1.36 C | ss_cold, sample 4 | model | CI |
| Temperature error, nominal transfer, no trim (temp_error_untrimmed) | printed | 6.95 C | ff_hot, sample 8 | model | CI |
| Temperature error after trim, each corner without mismatch (temp_error_nominal, own row) | ±2.0 C | 0.86 C | tt | model | CI |
| Model against transistors, ones in 128 cycles (model_agreement) | ≤ 2 counts | 0 counts | tt, 0/35/70 C | model and transistors | CI |
| Model's integrator states against the transistors', 128 cycles (model_state, own row; 1 mV is about 0.05 K) | ≤ 5 mV | 0.43 mV | tt, 35 C | model and transistors | CI |
| Logic testbench around the model (logic_bench) | 0 failures | 0 | RTL | Icarus | CI |
| Unknown outputs after reset (logic_reset) | 0 | 0 | RTL | Icarus | CI |
| Routing violations (logic_route) | 0 | 0 | sky130hd | OpenROAD | CI |
| Setup slack, slow and fast, 5 % derate (logic_setup) | ≥ 0 ns | 296.5 ns | slow | OpenSTA, routed | CI |
| Hold slack, slow and fast, 5 % derate (logic_hold) | ≥ 0 ns | 0.159 ns | fast | OpenSTA, routed | CI |

The temperature error is judged at 1.8 V on the model, which CI fits to each corner's and
sample's own block runs (twelve samples at each of the three corners). The error curves and the
tables of the next two sections come from runs of the same bench, corners and samples on the same
circuit (the model_error commands of `make datasheet`, 2026-12-27, through
tools/datasheet_plots.py, on commit a2856da's circuit), whose worst trimmed errors equal CI's at
every corner. ngspice drops the
temperature coefficient of res_xhigh_po, so the bias currents of the front end do not move with
temperature in these runs, which changes the trimmed error little and makes the untrimmed spread
look better at 70 C.

## Trim

Two readings at 4096 cycles (osr = 5), at 10 and 60 C, fix the line from reading to temperature.
A reading is r = (4·code + frac)/4096. With r10 and r60 the trim readings,

    T = 10 C + 50 C · (r - r10) / (r60 - r10)

turns any later reading, at any osr, into degrees. A nominal part reads r10 = 0.40259 and
r60 = 0.46973 (the model fitted to tt at 1.8 V without mismatch, model/nominal.args), about
0.00134 of full scale, or 1.37 codes at 1024 cycles, per kelvin. Used without trim, those two
numbers give the untrimmed error.

The model's error at each corner, over its twelve fixed-seed samples and the corner without
mismatch (`signoff sim` of the model_error bench, as `make datasheet` runs it, 2026-12-27; CI runs
the same bench and samples for temp_error):

| Corner | Runs | After trim, worst | Nominal transfer, no trim, worst |
|---|---|---|---|
| tt | 13 | 1.24 C | 5.82 C |
| ss_cold | 13 | 1.36 C | 6.64 C |
| ff_hot | 13 | 1.06 C | 6.95 C |

![Error against temperature, every corner and sample](temperature_error.png)

Over most of the range the trimmed error is the sawtooth of quantisation: one code at 1024
cycles is 0.73 K. The largest errors sit between 0 and 10 C, where some samples leave the
sawtooth, by up to 1.4 C in these samples. The integrator loses about 1 % of its state with
each packet (kappa, fitted to each corner's and sample's block runs), and a leaky first-order loop
holds its ones-density near simple fractions over a small band of input; that band does not
average away with longer conversions, so the error at 2048 and 4096 cycles stays near 1.1 C over
these twelve samples a corner (next section).

## Error at each conversion length

The same trim, from readings at 4096 cycles, applied to conversions of each length. Worst over
every corner and its twelve samples, 0 to 70 C every 2.5 C, model:

| osr | Cycles | Conversion time | Worst error after trim |
|---|---|---|---|
| 0 | 128 | 133 us | 5.04 C |
| 1 | 256 | 261 us | 2.72 C |
| 2 | 512 | 517 us | 1.70 C |
| 3 | 1024 | 1029 us | 1.36 C |
| 4 | 2048 | 2053 us | 1.06 C |
| 5 | 4096 | 4101 us | 1.06 C |

At 128 and 256 cycles the error exceeds 2.0 C, so the ±2.0 C limit is claimed at 1024 cycles and
longer; 512 cycles read within 1.70 C in these runs. The shorter settings serve fast, coarse readings.

## Supply

A part trimmed at 1.8 V reads slightly differently at the ends of the supply range. The model
fitted to tt block runs at each supply (`signoff sim` of the model_error bench at 1.62, 1.8 and
1.98 V, 2026-12-27, on commit a2856da's circuit), read with the 1.8 V trim at 4096 cycles from 0
to 70 C:

| vdd | Shift, model, 0 to 70 C | Transistors, code at 27 C (1024 cycles) |
|---|---|---|
| 1.62 V | -0.73 to -0.36 C | 434 on the earlier circuit |
| 1.8 V | 0 | 436 (CI); 435 on the earlier circuit |
| 1.98 V | 0.00 to +0.73 C | 436 on the earlier circuit |

The conversions on transistors at each supply (`signoff sim` of the convert bench at tt and 27
C, 2026-12-27) were run on the earlier circuit, with only the integrator core drawn, and were not
run again on the drawn front end, comparator and power switch: there they moved by one code each
way, about 0.74 K, so they bound the shift rather than measure it, and the plot shows no
transistor points. Bottom-plate sampling took the model's shift at 10 C from -0.92/+0.74 C to
-0.55/+0.55 C (design notes, "The plates left phi1 before S_az opened"). Most of what is left is
the front end's: VBE and dVBE rise with vdd because the branch currents are (vdd - VBE)/R. The
model's shift moves in steps of the 4096-cycle reading, about 0.18 C. Trim at the supply the part
runs from where that shift matters.

![Reading's shift across the supply range](supply_shift.png)

## Energy, wake-up and sleep

| Parameter | Value | At | Source |
|---|---|---|---|
| Supply power while converting | 37.05 uW | tt, 1.8 V, 27 C | extracted blocks, CI |
| Energy of one 1024-cycle conversion | 38.1 nJ | tt | 37.05 uW over 1029 us |
| Energy of one 128-cycle conversion | 4.9 nJ | tt | 37.05 uW over 133 us |
| Wake-up, en to integrator within 1 mV | 0.49 us | ss_cold | extracted blocks, CI |
| Sleep current, clock running | 30.9 nA | tt, 27 C | extracted blocks, CI |
| Sleep current, clock running | 92.5 nA | ff_hot, 70 C | extracted blocks, CI |

The sleep figures include the charge that the clk pin takes at each edge, with the switching of
the clock's last kit inverter, which the bench runs from the IP's supply: about 14 nA of the 30.9
nA at tt. The sampler's gates are 0.18 um long rather than 0.15 um, which keeps their leakage at
the fast corner and 70 C to about 10 nA.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
below is an estimate from .noise, not a simulated figure. benches/noise.sp holds the integrator
at the end of phi1 on its sampling capacitors and the front end, and integrates the output noise
from 10 Hz to 10 GHz (`signoff sim benches/datasheet.toml noise`, 2026-12-27, schematic, before
the front end and comparator were drawn; not run again since):

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| vg, sampled at the end of phi1 | 174 uV | 149 uV | 203 uV |
| vbe8, with its wire load only | 179 uV | 178 uV | 184 uV |
| vbe1, with Cdv | 157 uV | 139 uV | 179 uV |

Taking each cycle's three samples as independent, with the vbe nodes weighted by alpha·Cu/Cint
(0.84), the state takes about 265 uV rms a cycle at tt. Over N cycles that adds to 265 uV·sqrt(N)
against packets that sum to 111 mV a count, so a 1024-cycle conversion carries about 0.08 counts
rms, or about 0.06 K rms, and a 4096-cycle reading about 0.03 K rms. vbe8's figure ignores the
530 fF that Cdv puts on it in phi2, which lowers its noise, and the comparator's own noise is not
included.

## Layout

Four of the five blocks are drawn in Magic from the kit's device generators, each by its own
script in layout/ and signed off alone by its configuration in signoff/: zero DRC errors, an LVS
match against its schematic, and rows of its own on the extracted block. Every whole-circuit
row simulates their extracted netlists (capacitance only). The sampler is still a schematic, and
the routes between the blocks carry the estimated loads of ut_routes until the top level is
drawn. The rows' figures are from the block configurations' sign-off runs in the CI run of
a2856da (extracted).

| Block | Size | Matching | Rows of its own, worst corner (extracted) |
|---|---|---|---|
| ut_integrator | 77.3 x 84.9 um | inverter and replica fingers interdigitated with dummies, Cint and the bias decoupling as MIM units with dummies | int_gain 44.45 dB (ff_hot), min 40 dB |
| ut_frontend | 11.4 x 182.9 um | nine pnp units in a 3 x 3 array with Q1 at the centre, the two 165 um resistor strips side by side between dummy strips | dvbe_error +8.28 % (ff_hot), within 10 % |
| ut_comparator | 59.2 x 27.2 um | input pair as a common-centroid quad, both halves mirror images, paired nets on equal tracks between supply tracks, latch capacitors at the ends beside q and qb | cmp_resolution 500 uV (tt, ff_hot), max 1000 uV; offset of five samples -17.7 to +12.8 mV at tt |
| ut_pwrsw | 7.4 x 15.4 um | each header and clamp in a column beside the rail it feeds | pwrsw_drop_int 11.18 mV, max 20; pwrsw_drop_fe 10.54 mV, max 15 (both ff_hot) |

![Integrator core layout](ut_integrator_layout.png)

![Front end layout, turned on its side](ut_frontend_layout.png)

![Comparator layout](ut_comparator_layout.png)

![Power switch layout](ut_pwrsw_layout.png)
