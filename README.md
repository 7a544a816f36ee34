# Ulutherm

Ulutherm is a duty-cycled temperature-sensor IP on SKY130 (sky130A) for a wearable patch chip that
runs from a coin cell. Each time the system raises en, the IP wakes, converts die temperature to a
10-bit code and goes back to sleep. The converter is a first-order incremental modulator that
balances packets of alpha·Cu·dVBE against packets of Cu·VBE, so its ones-density is

    mu = alpha·dVBE / (VBE + alpha·dVBE),   alpha = 10,   dVBE = (kT/q)·ln 8

The integrator amplifier is a cascoded CMOS inverter that biases itself through its own feedback,
with offset-compensated switching. It needs no bias reference and no start-up loop, so the
modulator is ready well within a microsecond of en.

The circuit is hand-written SPICE on the kit's devices. The control logic is synthesisable
SystemVerilog, mapped to sky130_fd_sc_hd by Yosys.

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

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads), simulated in ngspice by `signoff sim` on the bench named in the row. No block is drawn
yet, so nothing here comes from an extracted layout, and the model is not built. A row marked
pending stands in signoff/pending.

RESULTS_TABLE

## Blocks

| File | Contents |
|---|---|
| ip/ut_frontend.sp | pnp_05v5 pair of one and eight instances, each fed by about 520 kohm of res_xhigh_po |
| ip/ut_sampler.sp | ordered switch sequence for each clk edge, bs and rst latches, Cdv (10 units) and Cv (1 unit) of cap_mim_m3_1 |
| ip/ut_integrator.sp | self-biased cascoded inverter in LVT devices, 1/8 replica for vm, cascode bias, Cint of 11 units, S_az and S_o |
| ip/ut_comparator.sp | StrongARM with an NMOS pair, isolating inverters and a NOR latch |
| ip/ut_pwrsw.sp | pfet_01v8_hvt headers to the two switched rails, with NMOS clamps |
| ip/ulutherm_afe.sp | the five blocks wired, with estimated wire loads |
| ip/ulutherm.sp | the analog front end and the synthesised ut_ctrl as kit cells |
| rtl/ut_ctrl.sv | pd gate, kit clock gate, reset synchroniser, sequencer, cycle and ones counters |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 1 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| en | in | wake and convert while high, sleep at once when low |
| osr[2:0] | in | conversion length of 128, 256, 512, 1024, 2048 or 4096 cycles |
| code[9:0] | out | ones count scaled to 1024 cycles, saturated at 1023 |
| frac[1:0] | out | two more LSBs, valid at 2048 and 4096 cycles |
| valid | out | one-cycle pulse when code is updated, cleared at once by en low |
| busy | out | high from wake to the end of the last conversion, cleared at once by en low |

## Set-up and use

The project needs the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog 13,
Yosys, Python 3 with pip, GNU make, the sky130A kit under PDK_ROOT (default /opt/pdk), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine. The first builds the logic and runs one whole
1024-cycle conversion on transistors, logic in d_cosim, at the typical corner and the temperature
given (27 C by default). It prints the code, mu and the time the run took, about 50 minutes on one
core.

    make convert TEMP=27

The second installs the Python packages of requirements.txt and runs the tests: the measurement
scripts' pytest cases and the logic testbench on the RTL and on the synthesised netlist.

    make test

`bash .ci/run` is what CI runs: it builds everything from source, runs `make test`, then
`signoff run` on each configuration in signoff/, and prints signoff/pending. `make crossings`
runs the shortest benches at crossed corners outside CI; its results are in "Crossed corners" in doc/.

## Documents

The design review table, the design notes (each design failure with its cause and fix), the
integrator's sizing notes, the crossed-corner runs and the record of each attempt at a missed row
(doc/attempts/) are kept in doc/.
