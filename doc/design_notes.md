# Design notes

Each entry is a design failure met on the way to the first working circuit, with its cause and
the fix now in the sources. Figures are from the schematic at the corner named, run with
`signoff sim`.

## Comparator decided against a 1 mV input at tt

- Seen: with the set-reset latch wired straight to the StrongARM outputs, inputs 1 mV apart gave
  the wrong decision at tt and ff_hot, and 3 mV was the least that always resolved.
- Cause: the NAND latch's stored state loaded outp and outn unequally while they regenerated.
- Fix: an inverter on each output isolates the latch, which became a NOR pair. About 3 mV at
  ss_cold remains, which is small against packets of 45 to 72 mV.

## Comparator reset kick was frozen onto vg

- Seen: at tt each packet came out about 2.6 fC off, in the same direction for both packet
  signs, so the +alpha·dVBE step read 46.0 mV against 50.7 mV and the -VBE step -72.9 mV against
  -68.5 mV. That is a density error of about 0.037.
- Cause: cclk fell with clk, a few hundred picoseconds before S_az opened. The comparator's
  precharge kicked vo and vg by 16 mV, and S_az opened before the amplifier had pulled them back,
  so the kick's charge stayed on vg and was integrated.
- Fix: cclk now falls as soon as S_az has closed, about 90 ns into phi1. The precharge kick lands
  while S_az is closed and the amplifier has some 400 ns to absorb it. The packets now read +50.4
  and -68.3 mV at tt.

## Kickback on vm was 99 mV

- Seen: at cclk rising vm moved by 99 mV and vo by 43 mV, which would act as a large and
  decision-dependent comparator offset.
- Cause: vm is driven by the one-eighth replica and had only its own gate and wire load.
- Fix: six unit capacitors on vm, close to the 330 fF that vo sees in phi2, and an input pair of
  2/0.3 um in place of 4/0.3 um.

## Settling at ss_cold was 468 ns

- Seen: the -VBE packet settled with a tail of about 80 ns time constant at ss_cold.
- Cause: for bs = 1 the plan kept Cdv on vbe1 while Cv drew its packet from the same node. Cv's
  charge pulled vbe1 down by about 70 mV, which turned Q1 nearly off, and 530 fF of Cdv then had
  to recover through 1.1 uA.
- Fix: Cdv floats in phi2 for bs = 1, which moves no charge. The front-end resistors went from
  700 to 520 kohm for more current into vbe8, which carries the Cdv packet. Settling is now
  343 ns at ss_cold, 149 ns at tt and 67 ns at ff_hot.

## Operating point overflowed in res_xhigh_po at ff_hot

- Seen: ngspice reported "out of range for ^" in the body of a front-end resistor, and the run
  was void.
- Cause: the first Newton step from an all-zero guess put a large voltage across the resistor's
  voltage-coefficient term.
- Fix: decks that hold the front end set `noopiter`, so the operating point starts with gmin
  stepping.

## Settling measure took the wrong step

- Seen: the first settle run read 500 ns, the whole window, at every corner.
- Cause: the script took the step as vo's jump within a window. vo starts each phi2 from the
  self-bias point, so that jump is the integrator state, which can be a few millivolts. It also
  closed the window at cclk, when the comparator's kick has already begun.
- Fix: the step is the packet, vo at the end of one window less vo at the end of the one before,
  and the window closes at the clk rising edge.

## Comparator kicks hid wake-up and start-up

- Seen: start-up read 19.5 us at tt although vo had settled within the supply ramp.
- Cause: the comparator keeps firing in reset, and its kick takes vo and vm out of the 1 mV band
  for up to 150 ns after each rising clk edge.
- Fix: the wake and start-up measures leave out 300 ns after each rising clk edge. The bias
  settling itself is still timed by its last exit from the band.

## Switches had a dead zone at ss_cold

- Seen: with standard-threshold switches a +44 mV step overshot by 0.2 V and settled in 269 ns.
- Cause: at 1.62 V and 0 C neither device of the transmission gate conducts well near
  mid-supply.
- Fix: S_az and S_o use nfet_01v8_lvt and pfet_01v8_lvt.

## Density read 0.10 to 0.15 high in the whole circuit

- Seen: the first density runs at tt gave 0.492, 0.586 and 0.625 against mu of 0.388, 0.435 and
  0.482 at 0, 35 and 70 C. A 33-cycle run with the phases saved showed every bs = 0 packet after
  a bs = 1 cycle at about +110 mV, against +50.8 mV for one after bs = 0.
- Cause: the bs latch (dlxbp) in ut_sampler changed state while its gate was low, in the one
  time step in which the comparator window ended, so Cv returned to vss with S_o still closed.
  Nothing in the circuit drives the latch then, and the flip moved with the simulator settings:
  it was there at reltol 1e-3 with steps of 1 or 5 ns, at chgtol 1e-15, and with gear, and gone
  at reltol 1e-4 with 5 ns steps. The kit cells inside ut_sampler are simulated from the kit's
  netlist without junction areas or wiring, so the latch's storage nodes carry well under a
  femtofarad and Newton can settle them in the other state. This is a simulation fault, not a
  circuit one.
- Fix: every sign-off simulation runs at reltol 1e-4, set once in the configuration. With it the
  same 33 cycles gave +50.8 and -68.6 mV packets throughout. The cost is about twice the run
  time.

## Wake read 2.32 us at ff_hot

- Seen: the wake bench at ff_hot and the default reltol of 1e-3 gave 2.32 us, against 0.297 and
  0.325 us at tt and ss_cold. vo rang by about +/-1.1 mV from one time step to the next near
  4.8 us, long after the bias had settled, and the last exit from the 1 mV band fell there.
- Cause: trapezoidal integration ringing on the fast corner's stiff nodes at the loose
  tolerance, not a movement of the circuit: the ringing alternated sign every step.
- Fix: none in the circuit. At the sign-off reltol of 1e-4 (see the previous note) the same bench
  gave 0.296 us at ff_hot (signoff sim wake --corner ff_hot, schematic).

## Density 0.016 high at ff_hot: the bs latch flipped again

- Seen: density at ff_hot read 0.0160 and 0.0155 at 35 and 70 C (0.0011 at 0 C), at reltol 1e-4.
  A rerun with vo and vg saved showed packets of +53.0 and -67.6 mV, and in five of 128 cycles a
  packet of +135 mV or -115 mV. In each, bsl (the bs latch output) changed in one time step about
  4 ns before oe fell, with its gate ph1d low and bs steady for 40 ns. The state then reached
  +125 mV, twice the planned residue.
- Cause: the same numerical flip as in the note above. The latch's storage nodes had no junction
  or wiring capacitance, because the kit cells inside ut_sampler reached ngspice from the kit's
  plain netlist; the tighter reltol had only made the flip rarer.
- Fix: benches/kit_cells.sp instantiates each kit cell used inside the blocks once, on its own
  supply pin, so that signoff supplies their extracted netlists. ngspice keeps the first
  definition and ignores the plain one (its log says so for each cell). The same 128 cycles at
  ff_hot and 35 C then gave density_err 0.0004, with packets of only +53.0 and -67.7 mV. Runs
  take about 1.8 times as long.

## Residue window sat 27 mV above the comparator's reference at ff_hot

- Seen: with the latch fixed, the state at ff_hot and 35 C still reached +69.4 mV, above the
  +67 mV to which the gain bench then proved int_gain. A state of +16.4 mV was judged low and one
  of +18.9 mV high, with vm 10.5 mV below vg: the comparator's threshold sat about 27 mV above vm.
- Cause: the residue budget of the plan (+56/-72 mV plus 20%) has no term for the comparator's
  threshold offset, which moves the whole window. In a first-order loop the offset costs no
  accuracy, only headroom.
- Fix: the gain bench proves int_gain over -105/+90 mV (the largest packets of the settle bench
  plus 30 mV), and the residue rows hold the state to that range. Over -105/+100 mV, a little
  wider, the gain was 52.1, 53.0 and 43.7 dB at tt, ss_cold and ff_hot (signoff sim gain,
  schematic; the gain bench has no kit cells, so the change above does not touch it).

## The front-end rail jumped to -1.8 V in one time step at ss_cold and 70 C

- Seen: with the extracted kit cells, density at ss_cold and 70 C read 0.339, the state reached
  +902 mV, and packets of -134 and +930 mV followed. A 12-cycle rerun with the rails saved
  reproduced it at 17.616 us: in one time step vdda_fe went from 1.61 to -1.76 V (then -2.11 V)
  and vbe1 from 0.686 to 2.69 V, with every logic node steady and the header on. No circuit can
  hold vdda_fe below vss with a conducting header, so this is a wrong solution that the
  simulator accepted, not a behaviour of the circuit. The front end's res_xhigh_po is a
  behavioural resistor whose value depends on its own voltage and on its substrate bias.
- The same 12 cycles were clean (state within +58/-26 mV) with the maximum time step cut from 5 to
  2 ns, and with gear integration; they were not with rshunt = 1e12 or trtol = 1.
- Fix: the density bench runs at a 2 ns largest step (`tran 2n 140u`).
- The conversion bench takes the same 2 ns step. It also prints the front-end rail's lowest value
  while converting (fe_min), so such a jump would show in its log, but no row judges that figure.

## The conversion run does not fit in CI

- Seen: a 1024-cycle conversion on transistors costs hours of CPU, and CI has two hours for
  everything. With the extracted kit cells and reltol 1e-4, 12 us of the density bench at tt and
  35 C took 284 s of CPU (8218 accepted and 2586 rejected time points, 227 s of it loading the
  models of the 453 MOSFETs). At ngspice's default reltol of 1e-3 the whole circuit went wrong:
  density at tt read 0.159 and 0.057 at 0 and 35 C, and start-up ran to the end of its record
  at ss_cold and ff_hot. Those wrong packets were not traced.
- Cause of the time: the edges. Each clock cycle takes about 720 accepted time points at tt. In
  a run at trtol 7 with a 100 ns largest step, 300 of its 330 points a cycle fell in three 25 ns
  windows (the two clk edges and the end of the comparator window), where the kit cells of
  ut_sampler switch. The co-simulated logic makes
  ngspice lower trtol from 7 to 1 for the whole circuit.
- Tried, on 16 us of the density deck at tt and 35 C, with the integrator state read at each
  decision. Deck A is the density deck as it was (453 MOSFETs, Sparse), B is A without the 14 idle
  output buffers of the co-simulated logic and without the kit-cell instances (283 MOSFETs), and
  C is A without the buffers and with KLU (369 MOSFETs). Times are ngspice's rusage and compare
  only within one deck's batch, because each batch shared the machine with a different load.

  | Deck | Change | Accepted points | Time | State step per packet |
  |---|---|---|---|---|
  | A | none (5 ns largest step, trtol 1) | 11564 | 180 s | +52.29 and -67.61 mV, each within 0.03 mV |
  | A | 2 ns largest step | 16177 | 208 s | the same |
  | A | trtol 7 (`set xtrtol=7`) | 7089 | 123 s | +97 to +129 and -106 to -67 mV: wrong |
  | B | none | 11555 | 109 s | the same |
  | B | KLU | 11553 | 92 s | the same |
  | B | device bypass | 11546 | 98 s | within 0.1 mV |
  | B | 20 ns largest step | 9411 | 99 s | the same |
  | C | none | 11553 | 135 s | the same (A took 177 s in this batch) |
  | C | trtol 2 | 9672 | 127 s | double packets of +119.7 mV: wrong |
  | C | trtol 3 | 8816 | 114 s | double packets: wrong |
  | C | gear integration | 15057 | 187 s | the same |
  | C | 2 ns largest step | 16143 | 174 s | the same |

  At trtol 7 and a 100 ns largest step the node between the two series NMOS of the bs latch
  (dlxbp_1, a_465_47) reached 20.6 V, so bs latched what the solver made up. The kit-cell
  instances of benches/kit_cells.sp must stay, because signoff extracts only the kit cells that a
  deck instantiates (pending row kit-cells-in-blocks).
- Kept: KLU in the density and conversion decks, and code, frac, valid and busy read at the
  bridge without kit buffers, both with the same waveforms as before. trtol stays at ngspice's 1,
  and the conversion bench takes the density bench's 2 ns step.
- Open: the conversion still takes hours on one core. CI stops the convert bench at a 40-minute
  time-out, the row fails there and stands in signoff/pending, and `make convert` runs it whole.
  Its run took 9433 s and read density_err 0.00056 (code 435); a copy at a 5 ns step took 8226 s
  for the same code.
  The power, pdcurrent, settle, start-up and gain benches have no co-simulated logic and run at
  trtol 7. A copy of the power deck at trtol 1 read 36.41 uW against the bench's 36.48 uW; the
  others were not rerun at trtol 1.

## The wake figure was the blanking window

- Seen: wake read 0.296, 0.305 and 0.298 us at tt, ss_cold and ff_hot, each just under the 300 ns
  that the measure left out after every rising clk edge. en came 5 ns after a rising clk edge, so
  the first 300 ns after it were never looked at, and rst came from a source, so the record had to
  run 22.5 us (about 28 minutes) to give a reference.
- Cause: the bench, not the circuit. The blanking was tied to clk and sized by hand, and vm was
  not timed.
- Fix: benches/wake.sp runs the IP through ip/ulutherm.sp, so ut_ctrl (kit cells) drives rst
  itself: high from en to its fifth rising clk edge. en comes 5 ns after a falling clk edge; the
  comparator clock is stopped in sleep and first rises at the next rising edge, so nearly 500 ns
  after en are seen. tools/measure_wake.py takes the reference of vo and of vm from the last quiet
  sample before rst falls (`--stop`), needs at least 4 us between en and that sample, and the
  record ends 0.3 us after the release: 5.8 us in all. Blanking starts 1 ns ahead of each rising
  and each falling edge of cclk as the deck saves it (`--edges`, `--lead-ns`), because the
  comparator starts to conduct about 40 ps before cclk reaches half swing. A settling that ends
  inside a blanked window reads as that window's end. The script prints `kick_ns`, the longest
  time vo or vm stays outside 1 mV after a cclk edge at which it had settled, and fails the run if
  that is longer than the blanking.
- Kicks measured (signoff sim wake, schematic, blanking 300 ns, 2026-12-26), in ns after the cclk
  rising and falling edges:

  | Corner | vo after rise | vo after fall | vm after rise | vm after fall | cclk high |
  |---|---|---|---|---|---|
  | tt | 82.4 to 83.8, once 3.1 | 3.1 to 3.2 | 55.1 to 55.2 | 53.3 | 87 |
  | ss_cold | 4.4 | 4.0 | 81.0 to 84.9 | 71.0 to 71.7 | 124 |
  | ff_hot | 58.5 to 59.8, once 2.7 | 2.7 to 2.9 | 43.2 to 43.4 | 42.7 to 42.8 | 62 |

  The long vo kicks are the comparator's own decision: in reset vo sits about 8 mV above vm, near
  the comparator's threshold, so the latch regenerates slowly and kicks vo late in the cclk-high
  time, or not until cclk falls. The blanking is 150 ns: the longest kick at these corners, 85 ns,
  plus 65 ns, and longer than cclk's high time at ss_cold, so a decision that resolves late in it
  is covered too. At the crossed corners the longest kick was 107 ns, at ff_hot_passhigh, where
  the slow passives stretch cclk's high time ("Crossed corners", in doc/).
- Result (blanking 150 ns): 0.214, 0.418 and 0.136 us at tt, ss_cold and ff_hot, set by vm each
  time; vo settles within 29, 201 and 23 ns of en. Each run took 4 to 6 minutes on one core, with
  another run beside it.

## The stability bench grounded the sampling capacitors

- Seen: pm_deg read 87.4, 86.2 and 87.4 deg with Cdv and Cv grounded at the return node.
- Cause: in phi2 the capacitors sit behind their bottom-plate switches and the front end's vbe
  nodes (about 12 kohm each), and for bs = 1 Cdv floats, so the return node sees Cv alone. The
  feedback factor is then near Cint/(Cint + Cv), about 0.9 against 0.5, and the loop crosses unity
  near 140 to 210 MHz instead of 23 MHz.
- Fix: benches/stab.sp loads the loop with ut_pwrsw, ut_frontend and ut_sampler as in conversion,
  the sampler in phi2 (clk low, pd low, rst low, bs from a source), for bs = 0 and bs = 1, and
  prints the worse as pm_deg with its loop_db and ugf_mhz (pm_bs0_deg, pm_bs1_deg, ugf_bs0_mhz and
  ugf_bs1_mhz too). An operating point of its own put the sampler in reset, because its latches
  hold in phi2 and the solver may settle them either way. So a 0.7 us transient with one clk pulse
  phases the sampler into phi2 for each bs, tools/hold_state.py copies the deck without its
  .control section and with a .nodeset for every node at the end of that transient (no node is
  named), and the AC analysis runs on that copy. The bench then checks from outside that S_az is
  open and S_o closed, and that the return node couples to vbe8 for bs = 0 and to vbe1 for bs = 1,
  and fails otherwise: with the clk pulse taken out it failed, with az and oe both high.
- Result (signoff sim stab, schematic): bs = 1 is the worse everywhere.

  | Corner | pm bs = 0 | pm bs = 1 | ugf bs = 1 | loop gain bs = 1 |
  |---|---|---|---|---|
  | tt | 116.7 deg | 81.8 deg | 160 MHz | 52.2 dB |
  | ss_cold | 95.3 deg | 61.3 deg | 139 MHz | 52.7 dB |
  | ff_hot | 112.8 deg | 78.2 deg | 212 MHz | 48.6 dB |
  | ff_hot_lowvdd | 115.1 deg | 79.9 deg | 151 MHz | 48.3 dB |
  | ss_cold_passlow | 95.2 deg | 61.6 deg | 138 MHz | 52.6 dB |
  | ff_hot_passhigh | 109.5 deg | 80.5 deg | 207 MHz | 48.7 dB |

  int_stability is met, but at ss_cold by only 1.3 deg. A run takes about 1.5 minutes.
- The transient first ran with the current sources that load the forward output, and at ss_cold
  it crawled (over 12 minutes of CPU for 0.3 us). They are set to zero for the transient only.

## Start-up was timed on a 10 us supply ramp

- Seen: startup_us read 0.023, 0.081 and 0.0077 us: over a 10 us ramp vo and vm follow the
  supply, so the figure is near zero whatever the bias does.
- Fix: benches/startup.sp holds two copies of the front end, each on its own supply: one ramps
  over 10 us, the other over 1 us, as a power switch would, and both ramps end at 10 us, where
  the timing starts. startup_us is the worse of vo and vm of both copies, with the blanking of the
  wake bench on both copies' cclk.
- Result (signoff sim startup, schematic, about 3 minutes a corner):

  | Corner | 10 us ramp | 1 us ramp |
  |---|---|---|
  | tt | 0.023 us | 0.096 us |
  | ss_cold | 0.081 us | 0.274 us |
  | ff_hot | 0.0077 us | 0.053 us |

  vm sets every figure; vo is within 1 mV by the end of either ramp, or within 1 ns of it.

## Power is averaged over 16 cycles in CI

- The plan averages conversion power over 32 cycles; the power bench averages over 16 (10.5 to
  26.5 us), because the whole circuit with the logic as kit cells runs slowly.
- Run outside CI: `signoff sim benches/power32.toml power32 --corner tt -j 1` (2026-12-26,
  schematic, 2273 s wall on a loaded machine). Its deck is the power bench's, run on to 42.5 us:
  36.584 uW over the 32 cycles from 10.5 to 42.5 us, and 36.543 uW over the bench's 16 in the same
  run, 0.11 % lower. Sixteen cycles stand for 32 within 0.5 %, so CI keeps 16.
