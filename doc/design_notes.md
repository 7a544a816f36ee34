# Design notes

Each entry is a design failure met on the way, with its cause and the fix now in the sources. Figures are from the schematic at the corner named, run with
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
- Fix: benches/kit_cells.sp instantiated each kit cell used inside the blocks once, on its own
  supply pin, so that signoff supplied their extracted netlists. It went away with the sampler of
  hand-written gates, which holds no kit cell. ngspice keeps the first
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

## The packet stayed exposed through the comparator window

- Seen: at a 10 ns largest step (gear, trtol 7) the kit-cell sampler's bs latch, the StrongARM and
  the NOR latch flipped in one 0.67 ns step at the end of the comparator window, vg jumped 154 mV
  and the state stuck at +96 mV. With the kit cells' 35 or so gates switching in cascades at three
  edges a cycle, the density deck cost 1140 accepted time points a cycle.
- Cause: for about 88 ns after clk rose S_o stayed closed while the plates were selected by a kit
  latch whose input already held the next decision, and the window ended on a slow
  res_xhigh_po ramp that the solver reached with a large step. Any upset of that latch went
  straight into Cint.
- Fix: ut_sampler is now hand-written (129 MOSFETs). The plates cannot leave their phi2 sources
  while S_o is closed, because their switches' channel charge would then go into Cint, a
  different amount for each decision. So bs is held through phi2 and the window by a static
  latch whose hold loop is always driven, and which opens only once both phi2 plate switches are
  off. The four phases form one interlocked ring: when clk falls the plates leave phi1 while S_az
  still holds vg, then S_az opens, S_o closes and the plates move. The window is a 0.42/8 um NMOS
  discharging seven MIM units, which tracks the amplifier's speed and needs no res_xhigh_po.
- Settle bench packets (`signoff sim signoff/ulutherm.toml settle`, schematic): +50.5 and
  -68.9 mV at tt, against +51.0 and -69.3 mV for 10/11 of dVBE and 1/11 of VBE from the same
  run's front end; +45.7/-72.6 mV at ss_cold and +58.6/-62.6 mV at ff_hot. The window (clk rising
  to oe falling) is 66 ns at tt, 104 ns at ss_cold and 49 ns at ff_hot.

## Trapezoidal integration flipped the StrongARM at ff_hot

- Seen: the first run of the new sampler at ff_hot and a 10 ns largest step decided 1 on a state
  of -55 mV, and later states reached -118 mV.
- Cause: 56 ns into its evaluation the regenerated StrongARM flipped in one 0.4 ns step that
  followed a 6 ns step, with no input to drive it. Trapezoidal integration rings on its stiff
  nodes. With itl4 = 100 the flip stayed.
- Fix: gear integration for every sign-off run ([spice] options). The same 12 cycles then gave
  the decisions and states of a 2 ns trapezoidal run.

## The window's 20 um NMOS stalled the solver at ss_cold

- Seen: with the window's NMOS at L = 20 um (two in series at first) the density deck stopped at
  ss_cold with "timestep too small" as the ramp neared the detector's threshold, the first time
  after wake.
- Cause: not traced further than the device. The same deck ran with L = 8 um.
- Fix: L = 8 um and seven MIM units in place of 20 um and three.

## The whole circuit needs reltol 1e-4 and trtol 1

- Seen: 30 us of the density deck at tt and ff_hot with gear gave wrong decisions and states of up
  to +150 mV at reltol 1e-3, and at trtol 3 or 7 (`.option xtrtol`), while reltol 1e-4 at trtol 1
  gave the same states at 10 and 50 ns largest steps. Ideal 520 kohm resistors in place of the
  front end's res_xhigh_po gave the same wrong results, so the resistor model is not the cause.
- Cause: at trtol 7 a time step spans several gate delays of the phase ring, and the plate
  selection glitched at the end of the window (sdv8 high for a few ns with S_o still closed),
  which integrates a packet. The interlocks of the ring did not remove it.
- Fix: none in the circuit. The sign-off keeps reltol 1e-4, and d_cosim keeps trtol at 1.

## Time points a cycle

The whole circuit's cost is set by its time points a clock cycle and its device count. Figures are
accepted points between 10 and 138 us of the density deck at tt and 27 C, one ngspice thread,
read from the raw file; CPU times are ngspice's rusage on a machine shared with other runs.

| Sampler | Integration, largest step | Points a cycle | MOSFETs in the deck |
|---|---|---|---|
| kit cells | trapezoidal, 2 ns | 1140 | 453 |
| hand-written | gear, 20 ns | 604 | 187 |
| hand-written | gear, 100 ns (the bench) | 583 | 187 |
| hand-written | gear, 500 ns | 582 | 187 |

The runs at 100 and 500 ns (and at 20 and 100 ns) gave the same 128 decisions and states within
1 uV (0.96 uV and 1.4 uV), density_err 0.00237 in each. About 210 points fall in the 2 ns after
clk falls, 130 after clk rises and 170 at the end of the comparator window, each cascade being
some 15 gate transitions of about 10 points. The aim of 400 points a cycle would need fewer
gates in series at each edge.
