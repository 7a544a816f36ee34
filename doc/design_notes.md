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
- Superseded: a floating plate keeps its switch's turn-off charge and hands it to Cint, so Cdv is
  held on vbe1 again for bs = 1. The tail was the bottom-plate switches' resistance, not the
  front end ("The -VBE packet settled in 473 ns with Cdv held on vbe1").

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
  supply pin, so that signoff supplied their extracted netlists; ngspice kept that first
  definition and ignored the plain one. The same 128 cycles at ff_hot and 35 C then gave
  density_err 0.0004, with packets of only +53.0 and -67.7 mV. The file went away with the sampler
  of hand-written gates, which holds no kit cell.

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
  simulator accepted, not a behaviour of the circuit. The same 12 cycles were clean with the
  largest step cut from 5 to 2 ns, with gear integration and with reltol 1e-5; they were not with
  rshunt = 1e12 or trtol = 1. The density and conversion benches then took a 2 ns largest step.
- Reproduced at a 5 ns largest step at ss_cold: the density deck of commit 0ea504c over 20 us at
  70 C, every node saved, jumps at the same 17.6158 us; the density bench of commit 236fa7c over
  140 us jumps at 27.6158 us and reads density_err 0.300 and residue_top +898 mV;
  tests/cases/rail_jump.sp (front end, power switch, ut_sampler and ut_integrator, bs from a
  source, no logic and no comparator) jumps at 16.6 to 37.6 us at each of 69, 69.5, 70, 70.5
  and 71 C. Every jump falls at x.616 us, where the comparator-window detector of ut_sampler
  crosses its threshold (ramp at 0.672 V) inside a 5 ns step while every other node is still.
- The wrong point (the 0ea504c deck, saved with the header's, the clamp's and each segment
  body's current): the two nodes between the three segments of the
  vbe1 branch sat at -136 and -406 V, so the body of xr1c carried -412 V. There the kit's
  voltage coefficient made its resistance -0.137 times its value at 0 V, and 15.1 mA flowed from
  -406 V up into vbe1 at +3.57 V. Of that, 4.5 mA came through xr1b and 10.6 mA came off the
  node's 4.56 fF: exactly the trapezoidal capacitor current 2C/h·dV for 407 V in the 0.352 ns
  step. The header carried 205 uA into a rail at -0.99 V. The vbe8 branch stayed within 3 V.
- Cause, in three parts.
  - The kit's equation admits the state. ngspice turns the body of res_xhigh_po, whose r is an
    expression of its own voltages, into a B source, I = V/R(V), with R(V) = R0·(1.1228 -
    0.1228·sqrt(1 + (1.304·Efac·V)²)) times a substrate term between 0.955 and 1.006. Efac is
    0.0190 for a 55 um strip, so R falls to zero at 367 V across the body and is negative beyond,
    and the current grows without bound near 367 V. The fit holds for a few volts; past 367 V it
    is meaningless, yet it gives the discretised equations a second solution: a node between two
    segments, which has only the strips' 4.6 fF and no junction to limit it, sits hundreds of
    volts off while a segment of negative resistance feeds the current its capacitance takes. A B
    source has no voltage limiting, and its convergence test, like Newton's on the nodes, asks
    only that successive iterates agree, which they do at a true solution of the model's
    equations; so a Newton run that strays that far converges there. On that branch the negative
    resistance keeps pumping charge (r1b went on to -500 V), so every later step was consistent
    with the model and was accepted too. What sent Newton that far was the 5 ns step across the
    detector's switching; ngspice prints no iterates, so that part is not traced further.
  - The time-step control cannot see a jump from a still history. ngspice's truncation test takes
    each capacitor's tolerance relative to that capacitor's own current, reltol·|i|. A jump dQ
    after still steps makes both that current (2·dQ/h) and the third divided difference of the
    charge (dQ/(h·(h+h1)·(h+h1+h2))) proportional to dQ, so the test passes for a jump of any size
    once h < sqrt(24·reltol·trtol·(h+h1)·(h+h1+h2)), about 7% of the previous step at reltol 1e-4
    and trtol 1. Each rejection proposes the bound as the next step, ngspice starts the retry from
    the rejected solution, and the retry lands on the same wrong solution; within one or two
    retries the step meets the bound and the jump passes. With the steps before each jump the
    bound predicts the step that was taken: 5 -> 0.5748 -> 0.3520 ns against 0.3516 ns taken
    (0ea504c deck), 5 -> 0.5765 -> 0.3537 ns against 0.3537 ns (rail_jump.sp on the integrator of
    0ea504c), 5 -> 0.5757 -> 0.3529 ns against 0.3517 ns (density bench of 236fa7c). So the jump
    was already there at the 5 ns attempt.
  - The earlier observations follow. A 2 ns step makes the attempt across the detector smaller and
    the bound 0.14 ns; reltol 1e-5 lowers the bound by a factor of 3.2 and gear's constants by
    about 2, which moved the steps off the wrong solution in that run without removing it; rshunt
    = 1e12 adds 1 pS against milliamperes; trtol was already 1 under the co-simulated logic. None
    of these settings removes the second solution, so none is the mend.
- Fix: one 0.69 x 165 um strip a branch in ut_frontend in place of three 55 um segments in series.
  No node is left between segments: the strip's ends are vdda_fe (the header's and the clamp's
  drain junctions) and vbe1 or vbe8 (the pnp emitters and the plate switches' junctions), where a
  stray iterate meets a junction that ngspice limits, and the strip's internal nodes hang on its
  ends through the 104 ohm heads. Efac goes with 1/leff, so the zero of the body's resistance
  moves to 992 V across it. The resistance is the same within 0.03 % (four heads fewer, 0.1 um
  more body): the branch currents read 1.358 to 3.027 uA over the three corners at 0, 27 and
  70 C against 1.358 to 3.028 uA before, and VBE and dVBE the same to 10 uV. The 165 um strip
  puts its poly-to-substrate capacitance on its ends, 5.6 fF on each instead of 1.9 fF (6.7 and
  2.3 fF at cap high), which adds under 0.1 ns to vbe1's and vbe8's recovery through the pnp's
  17 kohm: int_settle at ss_cold reads 345.2 ns against 344.1 ns before (limit 400 ns).
- Runs, `signoff sim` at ss_cold, schematic, largest step as given; fe_min is vdda_fe's lowest
  value after wake, vbe1_max vbe1's highest (a correct run: 1.61 V and under 0.70 V):

  | Deck, temperature | Front end | 5 ns | 10 ns | 20 ns |
  |---|---|---|---|---|
  | density bench of 236fa7c, 140 us, 70 C | three 55 um segments | jump at 27.616 us: fe_min -2.11 V, density_err 0.300, residue_top +898 mV | jump at 9.615 us: fe_min -2.11 V, density_err 0.347, residue_top +897 mV | jump at 13.616 us: fe_min -2.11 V, density_err 0.339, residue_top +894 mV |
  | the same | one 165 um strip | fe_min 1.61 V, density_err 0.0035, residues +71.2/-45.5 mV | fe_min 1.61 V, density_err 0.0035, residues +71.2/-45.5 mV | fe_min 1.61 V, density_err 0.0035, residues +71.2/-45.4 mV |
  | tests/cases/rail_jump.sp, 69, 70 and 71 C | three 55 um segments | jump in each: fe_min -2.11 V, vbe1_max 3.50 to 3.58 V | none at 69, 70 or 71 C | jump at 69 C (10.616 us, fe_min -2.11 V, vbe1_max 3.63 V); none at 70 and 71 C |
  | the same | one 165 um strip | none: fe_min 1.610 V, vbe1_max 0.689 to 0.692 V | none: the same | none: the same |
  | density deck of 0ea504c, 20 us, 70 C | three 55 um segments | jump at 17.616 us, fe_min -2.11 V | none | none |
  | the same | one 165 um strip | none, fe_min 1.61 V | - | - |
  | the same | three 55 um segments, body without the v() terms (a test, not a design) | none, fe_min 1.61 V | - | - |

- With the strip, the density bench at ss_cold and 70 C took 111488, 99008 and 93454 accepted
  time points at 5, 10 and 20 ns, each with the same 62 ones.
- Since then the sampler holds no res_xhigh_po, and the density and conversion benches run at a
  100 ns largest step with the strip (see "Time points a cycle"). The conversion bench still
  prints fe_min. Seen on the way: the body's current at a fixed 1 V is the same at 27 and 70 C
  (4.0095 and 4.0097 uA), so in ngspice the B source leaves out resbody's temperature
  coefficient, and the front end's current rises with temperature only through VBE.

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
- Fix: ut_sampler is now hand-written (123 MOSFETs). The plates cannot leave their phi2 sources
  while S_o is closed, because their switches' channel charge would then go into Cint, a
  different amount for each decision. So bs is held through phi2 and the window by a static
  latch whose hold loop is always driven, opened only in phi1. The four phases form one ring of
  interlocked gates: in this cut, when clk fell the plates left phi1 while S_az still held vg,
  then S_az opened, S_o closed and the plates moved. The plate switches' turn-off charge then did
  reach Cint, frozen on vg when S_az opened ("The plates left phi1 before S_az opened"). The window is a 0.42/4 um PMOS charging six MIM units,
  which tracks the amplifier's speed and needs no res_xhigh_po. The comparator is clocked by a
  short pulse from the rising clk edge (next entries).
- Settle bench packets (`signoff sim signoff/ulutherm.toml settle`): on the schematic core with the
  first hand-written sampler, +50.5 and -68.9 mV at tt against +51.0 and -69.3 mV for 10/11 of
  dVBE and 1/11 of VBE from the same run's front end. On the extracted core both packets read
  about 5 % smaller, because Magic adds 2.6 fF between the plates of each MIM unit on top of the
  kit's model, so Cint grows by about 29 fF; both packets scale alike, so mu does not move.

## The comparator's latch flipped when the window ended

- Seen: density at ss_cold read residue_top +133 mV at 35 C and residue_bottom -90 mV at 70 C,
  each after a decision against the sign of the state (+37 and +85 mV judged low, -32 mV judged
  high). The runs were repeatable.
- Cause: the comparator was clocked through the window and reset when the window ended, in the
  same step as S_o opened, S_az closed and the bs latch opened. The solver took that self-timed
  event with a step of about 1 ns, and in that one step cclk fell, the StrongARM precharged and
  the NOR latch settled in its other state. Two earlier variants failed the same way: the reset
  overlapping the jump of vo as S_az closed made the StrongARM decide again, and the bs latch's
  hold loop, fed straight from q, pulled q down through the input gate as it opened.
- Fix: cclk is a pulse of 9 to 28 ns from the rising clk edge, where the solver's steps are
  small, so at the end of the window only the ring switches and the bs latch samples a quiet q.
  An inverter isolates q from the bs latch, and q and qb carry 35 fF each. Over 128 cycles at
  ss_cold and 35 and 70 C every decision then agreed with the sign of the state.

## The plates floated through sleep and kicked vg at wake

- Seen: the wake bench failed its own check: vo stayed 486 ns outside 1 mV after the first
  window, and vg dipped to 0.35 V.
- Cause: a sampler that held the plates in phi1 only through the ring let them float through
  sleep and the phi2 half of each reset cycle. At wake they followed vg up by about 0.9 V, and
  met vbe1 and vss again only at the first phi1.
- Fix: reset and sleep hold the plates in phi1 (ph1 = ph1c or rstl), as the first cut did. Wake
  at tt then read 0.253 us.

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

## Sleep current read 49.7 uA: the latches sat at mid-supply

- Seen: the first CI run of the hand-written sampler read pd_na 49708 at tt and 175189 at ff_hot.
  Split by supply at tt, the sampler drew 22.4 uA, the comparator 23.0 uA and the logic 4.3 uA,
  with bs and bsb both at 0.887 V.
- Cause: the operating point found the comparator's NOR latch at its symmetric, metastable point,
  and with the clock stopped in sleep nothing moved it off: its loads had become mirror images
  (an inverter on each of q and qb, 35 fF on each), so the simulation never broke the tie. Its two
  outputs, and every gate they drive, conducted from rail to rail. The bs latch's loop had the
  same exposure.
- Fix: pd clears q (a third input on q's NOR), and bsl is a NOR of the latch node and pd, so both
  latches hold a defined state through sleep. pd_na then read 19.4 at tt and 272 at ff_hot
  (`signoff sim signoff/ulutherm.toml pdcurrent`, extracted core); at ff_hot the sampler's 123
  standard-threshold MOSFETs leak 204 nA, the comparator 42 nA and the logic 26 nA.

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

The whole circuit's cost is set by its time points a clock cycle and its device count. Figures
are accepted points between 10 and 138 us of the density deck at tt and 27 C, one ngspice thread,
counted in the raw file. CPU times are ngspice's rusage on a machine shared with other runs, so
they read high and compare only within one batch.

| Sampler | Integration, largest step | Points a cycle | CPU for the 140 us |
|---|---|---|---|
| kit cells, first cut | trapezoidal, 2 ns | 1140 | about 490 s (3.5 s a cycle) |
| hand-written, first version | gear, 20 ns | 604 | |
| hand-written, first version | gear, 100 ns | 583 | |
| hand-written, before the ring fix | gear, 100 ns (the bench) | 658 | 244 s |
| hand-written, before the ring fix | gear, 500 ns | 658 | 247 s |
| hand-written, as built | gear, 100 ns (the bench) | 666 | 215 s |
| hand-written, as built | gear, 500 ns | 665 | 206 s |

The last two runs (`signoff sim` of copies of the density bench that differ only in the tran
line and print rusage, 2026-12-26) gave the same 128 decisions and states within 0.72 uV, and
density_err 0.00238 each. The two before them, on the sampler before the fix of the next entry,
agreed within 0.6 uV. The points fall in three cascades: about 220 in the 20 ns after clk rises
(the clock buffers, the comparator's pulse and its reset), 160 where the window ends and 210 in
the 10 ns after clk falls, each some 15 gate transitions of five to fifteen points. The aim of
400 points a cycle and a conversion in 10 minutes is not reached. Three attempts were run:

1. The hand-written sampler in place of the kit cells: 1140 to 658 points a cycle.
2. Looser truncation limits. reltol also scales the truncation limit of every charge, so at
   reltol 1e-4 the femtocoulomb gate charges are held ten times tighter than at ngspice's
   defaults. chgtol 1e-13 with device bypass gave 274 points a cycle and 74 s against 190 s,
   with the ones counts of the tight run at tt and ff_hot and packets within 15 uV. At
   ss_cold and 0 C it gave three double packets (next entry), and with the ring fixed, chgtol
   1e-13 alone flipped the bs latch in a 0.8 ns step with nothing driving it, at all three
   corners (densities of 0.45 to 0.60 against mu of 0.39 to 0.48). chgtol 3e-14 with bypass
   gave 408 points a cycle and the right ones count at ss_cold, in one run, with a factor of
   three to a setting that fails.
   Kept: none. A setting that lets a static latch change state without a cause cannot be
   trusted at a corner it was not run at.
3. The clock from an ideal source with 0.5 ns edges in place of the bench's two kit inverters,
   with device bypass: 625 points a cycle and 144 s, the same 54 ones and packets within 6 uV
   of the bench. Kept: none, because it leaves the aim far off and the bypass rests on four runs.

Since then, on the circuit as built with bottom-plate sampling, the density bench at tt and 35 C
took 709.5 accepted points a cycle with the front end, comparator and power switch on their
schematics and 705.8 with them extracted (two 128-cycle runs of 2026-12-27, the same density_err
0.002419); the first 30 us of the same deck took 19847 and 19852 points ("The whole
circuit on the drawn blocks"). Drawing the blocks added no points; it made each point about 5 %
dearer.

Device bypass alone moved the packets by up to 30 uV and the states by 0.4 mV over 66 cycles
against the sign-off settings, whose states agreed with a run at reltol 1e-5 within 2 uV over 31
cycles. That moves no figure, but bypass saved only 8 to 17 % of the CPU.

As built, `make convert` at tt and 27 C took 1515 s of ngspice analysis on an otherwise idle
machine (code 435, density_err 0.00055), and 1530 s in the CI run of commit fed7b4d. Device
evaluation is about 70 % of a run's CPU: the kit's nfet and pfet_01v8 carry a body resistor
network and drain and source resistances, about five internal nodes each, so the density deck
solves about 1170 equations for about 200 MOSFETs.

With bottom-plate sampling and the route loads, the CI run of commit 112c88c took 1711 s of
analysis for the conversion (1575 s in the CI run of a191fa3), and the density deck at tt and 35 C
took 102637 time points over its 140 us, about 733 a cycle against 692 in the CI run of 81e6843.
The whole of CI took 39 minutes 41 s and 211 CPU-minutes.

## The phase ring could hold itself in phi1 before the window ended

- Seen: in the trial of chgtol 1e-13 with device bypass (previous entry), 128 cycles of the
  density deck at ss_cold and 0 C took three packets of -136 mV, twice the bs = 1 packet, and
  residue_bottom read -129 mV. In one time step of 4.6 ns, 13 ns before late rose, oe fell and
  az, ph1, ph1c and bsl rose together.
- Cause: while clk was high, held = NOR(late, ph1c) closed a loop from azc through ph1c back to
  azc, so with late still low the ring had a second static state, phi1. The step's Newton
  solution found it.
- Fix: held masks its ph1c term with clkgb (an AOI21 gate, two more MOSFETs). While clk is high
  held follows late alone, and the ring has one static state for every value of clk, late and
  rstl. When clk falls the term still keeps azc on until ph1c is off. At the sign-off settings
  128 cycles then gave the ones counts of the old ring at tt, ss_cold and ff_hot (54, 50 and 62)
  with packets within 25 uV of it.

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
- Result (blanking 150 ns, kit-cell sampler): 0.214, 0.418 and 0.136 us at tt, ss_cold and
  ff_hot, set by vm each time; vo settles within 29, 201 and 23 ns of en. With the hand-written
  sampler, whose comparator clock is a short pulse, the kicks last 8 to 28 ns and wake reads
  0.253, 0.486 and 0.164 us (sign-off run of d039938, extracted core). Each run took 4 to 6
  minutes on one core, with another run beside it.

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

  int_stability is met, but at ss_cold by only 1.3 deg. A run takes about 1.5 minutes. With the
  hand-written sampler and the extracted core the sign-off run of d039938 read 80.3, 69.8 and
  78.8 deg.
- The transient first ran with the current sources that load the forward output, and at ss_cold
  it crawled (over 12 minutes of CPU for 0.3 us). They are set to zero for the transient only.
- With the hand-written sampler the phasing transient crawled again at ss_cold, about 25 minutes
  a run. A copy that stopped at 0.5 us took 594 s of CPU for 17544 accepted points: 16900 of
  them fell in the 2 ns after clk fell, at 41 Newton iterations a point. The 1 F injection
  capacitor on vg had a conductance of C/h, up to 1e13 S at those steps, against microsiemens
  in the sampler, and Newton could not meet its tolerances. The transient now runs with that
  capacitor at 1 pF (the AC copies keep 1 F): 7 s for the same 0.5 us, and the whole bench
  read 80.3, 69.8 and 78.8 deg at tt, ss_cold and ff_hot as before, each run under 1.5 minutes.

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

  vm sets every figure; vo is within 1 mV by the end of either ramp, or within 1 ns of it. With
  the hand-written sampler and the extracted core: 0.119, 0.729 and 0.066 us (sign-off run of
  d039938).

## Power is averaged over 16 cycles in CI

- The plan averages conversion power over 32 cycles; the power bench averages over 16 (10.5 to
  26.5 us), because the whole circuit with the logic as kit cells runs slowly.
- Run outside CI: `signoff sim benches/power32.toml power32 --corner tt -j 1` (2026-12-26,
  schematic, 2273 s wall on a loaded machine). Its deck is the power bench's, run on to 42.5 us:
  36.584 uW over the 32 cycles from 10.5 to 42.5 us, and 36.543 uW over the bench's 16 in the same
  run, 0.11 % lower. Sixteen cycles stand for 32 within 0.5 %, so CI keeps 16.

## The model fit's packets read 1.5 times too large at trtol 7

- Seen: the first fit deck (the loop blocks, bs from a source, no XSPICE device) read packets of
  +67 and -105 mV at tt and 0 C, against +43.5 and -68.5 mV in the density bench, and a bs = 0
  packet after a bs = 1 packet read +120 mV.
- Cause: without an XSPICE device ngspice keeps trtol at 7, and its time steps spanned the phase
  chain's edges where the comparator window ends. The plates moved in the same step as S_o
  opened, and Cint kept 24 mV of charge that the circuit never puts there. A run of the same deck
  with a 0.5 ns largest step read the 43.5 mV packet.
- Fix: model/blocks.sp sets trtol 1, as d_cosim does in the whole-circuit benches. The packets
  then read +43.4 to +43.9 and -68.5 to -68.8 mV, as in the density bench.

## The loop blocks have no clean DC state

- Seen: the first fit deck swept the gain of the loop's own integrator, with vg driven through a
  resistor switched to 1 ohm. Every DC point of the sweep needed dynamic gmin stepping, the sweeps
  took 125 s of the fit's 170 s, and the gain read 5: the sampler's phase ring sat at mid-supply
  (ph1 at 0.93 V), so S_az was half on.
- Cause: the ring and the StrongARM are latches, with no DC solution of their own, and a DC sweep
  solves them at every point.
- Fix: the gain sweep runs on the integrator alone, loaded by a comparator as in the gain bench,
  as a second circuit of the same ngspice run (model/gain.sp). That instance draws its own
  mismatch. The temperature sweep of the front end stays on the loop's own front end, at 5 C
  steps, and the transients follow every DC sweep of the loop. A fit takes about 45 s.

## The fit's bit pattern followed the design values

- Seen: the first fit deck ran one chain of ten packets after reset, in the pattern that a
  first-order modulator gives with the design's packets (alpha of 10, Cint of 11 units). A circuit
  whose packets differ from those values, such as a sampler with one Cdv unit, walks out of the
  integrator's range within a few packets, and the fit reads compressed packets.
- Fix: two chains of three packets from reset, 0 1 0 and 1 0 0, with one reset cycle between. The
  state stays within one packet of zero whatever the packets are, and the states on either side of
  zero bracket the comparator's threshold. Where every state reads alike, the replica's offset
  (vm - vo at the end of reset) stands for the threshold.

## A fault for the model

The second circuit fault must be a slip that the fit carries into the model, so that temp_error
or model_agreement fails. Each slip below was run with `signoff sim` of the model_error bench at
1.8 V on a patched copy (2026-12-26, extracted core where the layout was patched too):

| Slip | Model figure moved | temp_error, tt / ss_cold / ff_hot | model_agreement |
|---|---|---|---|
| input pair at L = 0.35 um, schematic and layout | gain_ref 140, threshold -86 mV | 0.82 / not run / 1.28 C | 1, 1, 1 counts |
| NMOS cascode gate on vbp, schematic and layout | gain_ref 83 at ff_hot | 0.81 / 0.59 / 1.61 C | not run |
| cascode bias nets swapped (the int_gain fault) | gain_ref 42, e2 -23 mV | 0.93 / 1.00 / 1.41 C | not run |
| three of Cdv's units on Cv's node (bv) | alpha 1.65, cu_over_cint 0.341 | 1.74 / 1.63 / 1.81 C | not run |
| four of Cdv's units on Cv's node (bv) | alpha 1.10, cu_over_cint 0.426 | 3.10 / 2.62 / 2.44 C | not run |

The first three ran on the first fit deck (one ten-packet chain), the last two on the present
one, without mismatch. The gain slips moved the model, but the two-point trim takes out every gain
and offset error, and the model follows the transistors. Gain slips that the layout script can
draw left 30 to 40 dB at ff_hot, because the long input devices keep much of the gain on their
own. A Cdv written as one instance with m=10 is no slip here either, since ngspice applied the m
of the kit's capacitor and the fit read alpha of 9.6.

A slip in the capacitor ratio does what the trim can't undo. With n of Cdv's units on bv, Cdv
is 10 - n units and Cv is 1 + n, so the fit reads alpha near (10 - n)/(1 + n) and a VBE packet
1 + n times larger. The model's transfer flattens, one code at 1024 cycles grows from 0.73 K to
2.3 to 2.4 K at n = 4 (the fault's trim readings in the CI run of da3c4d2), and quantisation
alone takes the trimmed error past 2.0 C at every corner. That slip is the planted fault
cdv_plates_on_cv (four units, judged on temp_error_nominal, the same bench and limit without
mismatch; see "The model's fault took CI to 52 minutes"). Three units were not enough at any corner without mismatch. The model's sweep with the nominal fit and alpha
and cu_over_cint set by hand for n = 0 to 5 gave 0.43, 0.96, 1.25, 2.19, 2.50 and 2.97 C, close
to the fitted runs.

## The model's fault took CI to 52 minutes

- Seen: the first CI run with cdv_plates_on_cv (`bash .ci/run` on a clean clone of commit
  844cfc9, 2026-12-26) passed, and took 52 minutes on eight cores and 240 CPU-minutes. The spec
  check took 2287 s, the faults check 791 s.
- Cause: signoff gives each [[fault]] an equal share of the cores (eight cores over three faults,
  two each) for the whole faults check. The two short faults ended within a minute, and the 36
  model_error runs of cdv_plates_on_cv then ran two at a time for 13 minutes, on 38 s fits of
  which 11.4 s were the gain sweeps: 2001 points at 20 uV a temperature, of which about 25 span
  the state range.
- Fix: swapped_cascode_bias, a slip in the integrator core alone, moved to the core's own
  configuration (signoff/ut_integrator.toml), where int_gain on the extracted core catches it at
  all three corners (31.2 to 34.1 dB, `signoff run signoff/ut_integrator.toml --only faults`,
  2026-12-26). The model's fault then has four cores. The fit's fine gain sweep keeps its 20 uV
  grid but runs only over the state range and 0.3 mV beyond it, found by the 100 uV sweep: the
  gain sweeps fell from 11.4 to 1.7 s, and the fit at tt without mismatch gave every parameter
  within 2e-9 of the full sweep (gain_ref 454.3984108 against 454.3984098). The two configurations
  ran side by side in .ci/run for this run and the next; they run one after the other again,
  since the core's takes about a minute.
- Seen again: with those changes the CI run of 2ddc041 passed in 44 minutes 44 s, with 2366 s of
  spec check and 297 s of faults check (36 fits four at a time). The conversion, which sets the
  spec check's length, started 9.8 minutes in, behind the 34 runs of the rows ahead of it, and
  took 1778 s of analysis against 1555 s in the CI run of 81e6843.
- Fix: the fault is judged on an own row, temp_error_nominal: the same bench, figure and limit as
  temp_error, at each corner without mismatch, three fits in place of 36. On a patched copy those
  three read 3.10, 2.62 and 2.44 C at tt, ss_cold and ff_hot (the fault's fourth recorded
  attempt). temp_error itself caught the fault in the CI run of 844cfc9.
- Result: the CI run of da3c4d2 passed in 37 minutes 56 s and 204 CPU-minutes, with 2220 s of
  spec check and 35 s of faults check; temp_error_nominal caught the fault at all three corners
  (2.44 to 3.10 C).
- The CI run of a191fa3, with the configurations one after the other again, passed in 36
  minutes 55 s and 198 CPU-minutes (2126 s of spec check, 35 s of faults check).

## Sleep current at ff_hot and 70 C read 272 nA

- Seen: the stretch row pd_current_fast (max 200 nA at ff_hot and 70 C) read 272 nA, of which
  about 204 nA flowed in the sampler's gates (doc/attempts, "pd_current_fast, attempt 1").
- Cause: subthreshold leakage of the sampler's 0.15 um standard-threshold MOSFETs, whose barrier
  the drain lowers most at the shortest channel. Each off device leaked 1 to 3 nA there.
- Fix: the sampler's gates at L = 0.18 um, widths unchanged. The pdcurrent bench then read
  77.0 nA at ff_hot (`signoff sim`, 2026-12-26). hvt PMOS at 0.15 um read 68.4 nA but were not
  kept, because they would slow the window's ramp at ss_cold.
- Seen next: with the bottom-plate switches at 0.18 um too, int_settle read 379.1 ns at ss_cold
  in the CI run of 23a4955, against 350.5 ns before, because the switch resistance adds to the
  vbe nodes' recovery. The switches went back to 0.15 um: 351.3 ns at ss_cold and still 77.0 nA
  at ff_hot, since in sleep no voltage lies across them.

## The plates left phi1 before S_az opened

- Seen: in the review of the built circuit, traced on the netlist: when clk fell, ph1 fell at the
  fourth gate level after clkgb and ph1b at the fifth, az at the sixth and azb at the seventh.
- Cause: the phi1 plate switches opened while S_az still held vg, so their channel charge went
  through S_az and was frozen on vg when S_az opened; in phi2 it went into Cint. It depends on
  vbe1 and vdd. Cdv also floated in phi2 for bs = 1, and a floating plate keeps its own switch's
  turn-off charge and hands it to Cint whatever the order.
- Fix: bottom-plate sampling in a new ring (ip/ut_sampler.sp). When clk falls, late falls and
  azc = late and not ph2c opens S_az; ph1 is azb inverted, so the plates leave phi1 only after az
  and azb have both switched; oec = not late and not ph1 closes S_o; ph2c = not oeb and not ph1
  moves the plates once S_o's PMOS gate has switched. When late rises S_o opens first, the phi2
  plate switches follow its PMOS gate, then S_az closes and the plates return to phi1. No plate
  floats in phi2: Cdv's vbe1 switch stays closed for bs = 1 (sdv1 = ph1 or bsl) and Cv's vss
  switch for bs = 0 (sv0 = ph1 or not bsl). The latches open in lat = clk and azc and ph1. The
  ring's state follows late and rstl alone: for late high it is phi1, for late low phi2, and rstl
  forces az, ph1 and oe, so it has one static state for every clk, late and rstl. The sampler
  has 121 MOSFETs, six fewer than before.
- Edge times with the route loads (ring deck outside CI, `signoff sim` of a scratch deck with the
  sampler, integrator, comparator, front end and ut_routes, 2026-12-27), in ns after the mid-swing
  of clk at the sampler and of late:

  | Edge | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | clk falls: az, azb | 0.75, 1.00 | 1.11, 1.53 | 0.56, 0.73 |
  | then ph1, ph1b | 1.10, 1.20 | 1.67, 1.83 | 0.80, 0.87 |
  | then oe, oeb | 1.39, 1.56 | 2.15, 2.39 | 1.00, 1.13 |
  | then sdv8 or sv1 | 1.95 | 3.02 | 1.40 |
  | late rises: oe, oeb | 0.32, 0.58 | 0.52, 0.95 | 0.23, 0.40 |
  | then sdv8 or sv1 | 0.86 | 1.36 | 0.62 |
  | then az, azb | 0.95, 1.12 | 1.54, 1.78 | 0.67, 0.79 |
  | then ph1, lat | 1.25, 1.44 | 2.00, 2.31 | 0.88, 1.02 |

  With 10 fF on each switch drive, S_o's PMOS gate is the slowest node of the ring, which is why
  the phi2 plate switches take it as their input.
- vbe1's recovery with Cdv on it, same deck at ss_cold and 0 C: for bs = 1 Cv's packet pulls vbe1
  down by 76 mV (to 0.724 V), and at the end of phi2 vbe1 sits 2.9 uV below its value at the end
  of phi1 (7 uV at tt, 15 uV at ff_hot and 70 C; vbe8 after the Cdv packet: 2.4, 5.6 and 11.4 uV).
  With the standard-threshold switches it dipped 255 mV and was 28 uV low at the rising clk edge
  (next entry).

Before and after, on transistors at tt and 27 C. e1 and e2 come from the model_error bench's fit
at 1.62, 1.8 and 1.98 V without mismatch (`signoff sim`, 2026-12-27), the shift is the 10 C
reading at each end of the supply range against 1.8 V, over the 1.8 V fit's slope, and the code is
one 1024-cycle conversion of the convert bench (`signoff sim`, 2026-12-27):

| Circuit | vdd | e1 | e2 | alpha | Shift at 10 C | Code (density, mu) |
|---|---|---|---|---|---|---|
| before (a41a2ab) | 1.62 V | -1.069 mV | +1.624 mV | 9.851 | -0.92 K | 434 (0.42383, 0.42350) |
| before | 1.8 V | -1.003 mV | -1.541 mV | 9.835 | 0 | 435, CI of a191fa3 |
| before | 1.98 V | -0.930 mV | -3.844 mV | 9.832 | +0.74 K | 436 (0.42578, 0.42492) |
| ring alone | 1.62 V | -1.117 mV | +8.290 mV | 9.931 | -0.55 K | 434 (0.42383, 0.42350) |
| ring alone | 1.8 V | -1.054 mV | +8.641 mV | 9.947 | 0 | not run |
| ring alone | 1.98 V | -1.037 mV | +8.865 mV | 9.954 | +0.55 K | 435 (0.42480, 0.42492) |
| final circuit | 1.62 V | -1.090 mV | +8.394 mV | 9.934 | -0.55 K | 434 (0.42383, 0.42350) |
| final circuit | 1.8 V | -1.063 mV | +8.701 mV | 9.945 | 0 | 435 (0.42480, 0.42425) |
| final circuit | 1.98 V | -1.047 mV | +8.947 mV | 9.952 | +0.55 K | 436 (0.42578, 0.42492) |

"Ring alone" is the new ring with Cdv held on vbe1, before the route loads and the LVT plate
switches; "final circuit" adds them and the rest of the entries below (the datasheet's runs of
`make datasheet`'s commands, 2026-12-27). The shift across the supply fell from 1.65 K to 1.10 K with the ring, and e2's spread
over the supply from 5.5 mV to 0.58 mV. e2 itself moved by 10 mV: it is the intercept of a line
through the -VBE packets at 0 and 70 C, and the packets moved by only 0.2 to 0.35 mV (0.4 %), but
differently at the two temperatures. The rest of the shift is the front end's own: VBE and dVBE
rise with vdd because the branch currents are (vdd - VBE)/R. One code at 1024 cycles is about
0.73 K, so the conversions cannot resolve the change: before and with the final circuit they read
434 and 436 at the two ends, with the ring alone 434 and 435. The route loads and the LVT
switches moved e1 by 0.01 to 0.03 mV and e2 by 0.06 to 0.1 mV, and left the shift where the ring
put it.

## The -VBE packet settled in 473 ns with Cdv held on vbe1

- Seen: with Cdv held on vbe1 for bs = 1, int_settle read 472.9 ns at ss_cold against 400 ns
  (`signoff sim` of the settle bench, 2026-12-27). Every -VBE step took 460 to 473 ns and every
  +alpha·dVBE step 352 ns, with a tail of about 85 ns time constant in which vg and vbe1 moved
  against each other. At the end of phi1, vbe1 and vg also differed by about 190 uV and 180 uV
  with the previous bit, before the ring change as after it.
- Tried: 1.5 times the front-end current (res_xhigh_po strips of 110 um): 478 ns. 0.85 pF of LVT
  MOS capacitance on vbe1: 461 ns. Neither was kept.
- Cause: the bottom-plate switches on the vbe nodes were standard-threshold transmission gates
  (n 1/0.15, p 2/0.15 um). At ss_cold and 1.62 V, vbe1 near 0.8 V leaves both halves only about
  0.1 to 0.2 V of overdrive, so Cdv's 530 fF settled through a high resistance, in phi2 and in
  phi1 alike.
- Fix: LVT transmission gates at L = 0.35 um, n 3 um and p 6 um for Cdv's two switches, n 0.42
  and p 0.84 um for Cv's vbe1 switch. With bottom-plate sampling their channel charge stays on the
  bottom plates, so their width costs no accuracy. int_settle then read 216.5 ns at ss_cold,
  127.5 ns at tt and 85.8 ns at ff_hot (both packets: 179 and 215 ns at ss_cold), and vbe1 and vg
  at the end of phi1 no longer depend on the previous bit (within 0.1 uV over four cycles of the
  ring deck at ss_cold).

## The stability deck's reset latch sat at mid-supply at tt

- Seen: after the ring change the stab bench stopped at tt with 'Timestep too small' at the first
  clk edge; ss_cold and ff_hot ran.
- Cause: with pd, rst and clk low at the operating point the reset latch's gate is shut and its
  loop is bistable, and at tt the operating point put rstl at 0.837 V. A .nodeset did not move it.
  Holding pd high for the first 50 ns was tried, but the AC copies then take pd's DC value, and
  with a DC value of 0 the transient's own operating point took it too and the pwl jumped at t = 0.
- Fix: `.ic v(xsmp.rstin)=0`, the latch released as rst is. pm_deg then read 110.3, 111.2 and
  107.1 deg at tt, ss_cold and ff_hot, against 69.8 deg at ss_cold before: with Cdv held on vbe1
  both packets load vg alike, and the feedback factor stays near 0.48 for bs = 1 too.

## Route loads and the coupling of the switch drives

ut_routes (ip/ulutherm_afe.sp) holds the estimated loads of the routes between the blocks, and
ulutherm_afe, the stability, settling and fit decks all instance it. The sizes come from Magic's
extraction of two parallel 20 um metal3 wires of 0.3 um on the kit (capacitance only): about
0.05 fF/um to the substrate, and to the neighbour 0.106, 0.053 and 0.031 fF/um at 0.3, 1 and
2 um. vg runs 30 um between vss tracks (5 fF). az and azb pass the vg track for about 2 um each
at 1 um where they leave their bundle for S_az (0.1 fF each); whatever part of azb's swing comes
after S_az has opened stays on vg, about 0.13 fC a cycle. With the loads, the fit at tt and 1.8 V
moved e1 from -1.054 to -1.058 mV and e2 from 8.64 to 8.78 mV.

## The model's states against the transistors'

The agree bench runs the model's integrator along the transistors' own 128 bits (model/ut_state_tb.sv,
the model's comparator overridden) and compares its vo - vg after each bit with the transistors'
at each decision, so one decision near the threshold cannot make the two runs part. First runs at
tt (`signoff sim` of the agree bench, 2026-12-27), largest difference and its cycle:

| Circuit | 0 C | 35 C | 70 C |
|---|---|---|---|
| new ring, standard-threshold plate switches | 1.02 mV (125) | 1.36 mV (111) | 2.36 mV (107) |
| final circuit | 0.67 mV (6) | 1.67 mV (111) | 2.05 mV (107) |

The largest difference comes late in the run, so it is mostly a drift: a mean packet error of
about 1/128 of it. The packets span about 113 mV a count at tt and the reading moves 1.33e-3 of
full scale a kelvin, so 1 mV of drift over 128 cycles is 6.9e-5 of full scale, about 0.05 K. The
own row model_state has a limit of 5 mV (0.26 K), about 2.4 times the worst first run. The CI
run of commit 112c88c read 0.68, 1.64 and 2.09 mV.

The planted fault cdv_plates_on_cv was still caught in that run, with less room than before:
temp_error_nominal read 2.74 C at tt and 2.06 C at ss_cold, and 1.69 C at ff_hot stayed inside
the limit, against 3.10, 2.62 and 2.44 C with the earlier sampler. The fault's trimmed error is
mostly the quantisation of its flattened transfer, a sawtooth whose peak moves with small changes
of the packets.

## One point of a front-end sweep read vbe1 6 mV low

- Seen: in the datasheet's model_error runs at ss_cold, sample 4's fit failed: the front-end
  equations missed the DC sweep by 5.44 mV. At 15 C vbe1 read 774.7 mV and dVBE 47.1 mV, between
  neighbours on the line; every other point of that sweep read vbe1 0.8 mV below a sweep of the
  same netlist with the sampler in phi2.
- Cause: the fit deck's DC sweep of the front end runs with the sampler in the circuit, and with
  clk low the bs and reset latches had their gates shut, so each point could settle in either
  state or between them. A bs latch between its states leaves Cv's vbe1 and vss switches, or
  Cdv's vbe1 and vbe8 switches, partly on together, a DC path from the emitters. The LVT plate
  switches made such a path stronger.
- Fix: the fit deck's clock is high from the start (model/blocks.sp), so every operating point and
  the DC sweep find the sampler in phi1 with both latches open and driven by rst and bs. The same
  sample then fitted with a residual of 0.014 mV and vbe1 of 805.52 mV at 0 C, the value of the
  sweep with the sampler in phi2. The fit of tt without mismatch did not move.

## The drawn comparator decided late and off centre

The comparator is drawn by layout/ut_comparator.tcl (`make layout`) and signed off alone by
signoff/ut_comparator.toml. Its row takes the least input difference that the extracted block
decides within a clk pulse, with q and qb valid, at the integrator's self-bias point of each
corner. The limit is 1 mV, a small part of the smallest packet (about +44 mV) and of the 30 mV
that the residue range leaves for the comparator's threshold. The row first held every corner to
9 ns, the shortest cclk of the sampler, which comes at ff_hot.

- Seen: the first draw, each net on its own metal3 track in three channels and joined by metal2
  columns at the block's edges, resolved only 2 mV at tt and 5 mV at ff_hot, and decided nothing
  within 9 ns at ss_cold (`signoff run signoff/ut_comparator.toml`, extracted, 2026-12-27). x1
  carried 16.9 fF of wiring against 16.4 fF on x2, and outn and outp 28.8 fF each.
- Cause: the quad's outer halves (inp) reach further than its inner halves (inn), so x1's track
  was longer than x2's, and every column and long track added to the StrongARM's own nodes, which
  carry only a few femtofarads of device capacitance in the schematic. A fraction of a
  femtofarad between a falling node and one output, or 5 aF of clk coupling, moves the decision
  by a few hundred microvolts.
- Fix: the StrongARM's PMOS stand in an n-well island on each side of the lower row, so x1, x2
  and the tail stay in one channel and outn and outp need only a short column through that row.
  Both halves are mirror images, each pair's tracks are drawn to the same span on both sides,
  their stubs run to the same depth, and x1 and x2, and outn and outp in the gate channel, lie
  between supply tracks. x1 and x2 now carry 8.29 and 8.28 fF, outn and outp 12.66 and 12.67 fF.
- Result (`signoff sim signoff/ut_comparator.toml comparator_decide comparator_time`, with and
  without `--schematic`, 2026-12-27):

  | Corner | Resolution, schematic | Resolution, extracted | 1 mV decided in, schematic | 1 mV decided in, extracted |
  |---|---|---|---|---|
  | tt | 20 uV | 500 uV | 2.5 ns | 4.5 ns |
  | ss_cold | 10 uV | none within 9 ns | 5.6 ns | 12.6 ns |
  | ff_hot | 50 uV | 500 uV | 1.6 ns | 2.8 ns |

- Then: ss_cold still missed the 9 ns pulse. With the capacitors of x1, x2, outn and outp taken
  out of the extracted netlist by hand, the ss_cold deck of the same bench decides 1 mV in 6.6 ns,
  and with those of outn and outp alone in 8.1 ns, so a draw that meets 9 ns at ss_cold needs the
  core's wiring roughly halved (devices without their own guard rings, drains shared on metal1).
  But the sampler's cclk lasts 14.85, 28.15 and 9.11 ns at tt, ss_cold and ff_hot
  (cclk_high_ns of the settle bench, `signoff sim`, schematic, 2026-12-27), because its delay ramp
  is slow where the comparator is slow, so 9 ns held ss_cold to a third of the pulse it gets.
- Fix: the row's bench takes each corner's own pulse, the settle bench's cclk less a quarter
  (11.1, 21.1 and 6.8 ns), which is stricter than before at ff_hot. The settle bench prints
  cclk_high_ns at every corner in CI. On the extracted block (`signoff sim
  signoff/ut_comparator.toml comparator_decide`, 2026-12-27) the row reads 500, 200 and 500 uV at
  tt, ss_cold and ff_hot. Each corner resolves 10 uV of the negative sign, so most of the 200 to
  500 uV is a steady offset of the drawn block, which the loop cancels.

## The supply readout took CI to 50 minutes

- Seen: with the supply readout (the sampler's Cs, Cint_s and mode gates, the model's supply mode
  and nine supply rows) `bash .ci/run` passed every row, but in 57 minutes 19 s on a clean clone
  of d1e0751, on a machine shared with other work, and in 49 minutes 59 s and 311 CPU-minutes on
  a clean clone of 7b982c1 with nothing else running (2026-12-27). In the second run the
  conversion started 9.8 minutes into the spec phase, behind the 34 runs of the rows listed before
  it, and took 2166 s of analysis; the spec phase took 45.9 minutes and the faults 2.6.
- Cause: the conversion sets the wall time, and its start and length are both fixed by work that
  cannot move. signoff dispatches runs in the order of the rows of the locked limits file and then
  the project's own rows (checked on a small configuration of five trivial benches), so nothing
  puts the conversion ahead of the nineteen 128-cycle density runs. The supply rows added about 80
  CPU-minutes of whole-circuit runs (nine 128-cycle runs in supply mode, three agreement runs with
  their fits, the supply chains of every fit), which ran beside the conversion: it took 2166 s
  against 1711 s in the CI run of 112c88c, though the supply devices cost only 7 % a cycle
  (30 us of the density deck at tt, old and new sampler side by side: 39.8 s against 42.4 s, the
  same 18840 and 18659 time points).
- Tried, on 40 us of the density deck at tt and 35 C against the sign-off settings (bits and the
  integrator state at each decision compared):

  | Setting | Accepted points | Bits that differ | Largest state difference |
  |---|---|---|---|
  | sign-off (reltol 1e-4, trtol 1, gear) | 25721 | | |
  | trtol 3 (`xtrtol`) | 17749 | 22 of 40 | 77 mV |
  | trtol 7 | 13328 | 20 of 40 | 139 mV |
  | chgtol 2e-14 | 20921 | 0 | 0.023 mV |
  | chgtol 3e-14 | 18536 | 18 of 40 | 110 mV |
  | gear order 3 or 4, newtrunc | 25725 to 25731 | | |
  | clock edges of 0.5 or 1 ns | 25682, 25759 | 0 | 0.001 mV |

  Device bypass saved about 9 % in one pair of runs. chgtol 2e-14 saves 19 % but lies a factor of
  1.5 from a setting that flips the bs latch, so none was kept. The points still fall in four
  cascades a cycle, each some fifteen gates of the phase ring and the comparator switching in
  turn, ten to twenty points each (a run of 4 us with every node saved, 705 points a cycle).
- Fix: none that keeps the supply rows in CI. The supply readout was taken out of main in one
  revert; its commits (d1e0751, 916fe9b, 7b982c1 and the docs in 5953463) hold the sampler, the
  model, the rows, the benches and their results, to be applied again once a cycle costs about a
  quarter less. KLU stayed in the decks that hold the logic as kit cells (power, pdcurrent, wake,
  power32) and in the settle and start-up decks: 4 us of the power deck took the same 1374 time
  points and 5234 iterations in 57 s against 85 s on Sparse.
- Lost with it: the model's state loss kappa. On transistors each packet loses about 1 % of the
  state it starts from (vo couples onto vg while S_az is open), and the fit of that commit read it
  as 0.0101 to 0.0105. The model on main has no such term, so its temp_error of about 0.55 C is
  optimistic: the same corners and samples read 1.59 C worst with the loss (CI run of 7b982c1).
  The loss later came back to the model on its own ("The model's state loss").

## The whole circuit on the drawn blocks

- Seen: with the layout keys of ut_frontend, ut_comparator and ut_pwrsw in signoff/ulutherm.toml,
  so that every whole-circuit bench held their extracted netlists, `bash .ci/run` on a clean clone
  of 8cc9ee3 (2026-12-27) passed 22 of the 24 row items of the whole IP and every block
  configuration, in 61 minutes 32 s and 275 CPU-minutes. The stab deck stopped at tt ("Timestep
  too small" at 14 ps, on the node that holds the core's switch gates low), and model_state read
  6.82 mV against its 5 mV at tt and 70 C (0.68 to 2.09 mV on the schematic blocks in the CI run
  of 112c88c). The conversion took 2644 s of analysis and started 14.8 minutes in.
- Cause of model_state: the model's states less the transistors' fall by 0.049 mV a cycle, and
  each cycle's step follows the state it starts from (correlation 0.79): the state loss that the
  model lacked. With the comparator's schematic and the front end and power switch extracted, the
  same agree run read 2.62 mV at tt and 70 C (`signoff sim signoff/ulutherm.toml agree --corner tt
  --at temp=70`, 2026-12-27). The loss itself is the same with either comparator (kappa 0.01011
  and 0.01012 in the two fits at tt); the drawn comparator's threshold, -1.6 mV against +9.0 mV
  on its schematic, moves where the states sit and so what the missing loss adds up to.
- Cause of the stop: none found in the netlists. With the comparator's schematic the tt run still
  stopped, at 450 ns where clk falls. With KLU for the deck's two transients, as in the settle
  deck, the tt run of the whole extracted set read 109.7 deg (110.3 deg on the schematic blocks).
  KLU for the whole deck fails instead: the held copies for the AC analysis set .nodeset lines,
  and KLU cannot add the matrix entries that they need, so those copies stay on Sparse.
- Cause of the time: this machine takes about 2.9 ms an accepted point of the density deck (30 us
  at tt and 35 C: 53.4 to 56.7 s for 19847 points on the schematic blocks in three runs, 56.0 to
  59.3 s for 19852 on the extracted), where the sampler trials earlier the same day took about
  2.1 ms, so every whole-circuit bench took about 35 % longer than in the CI runs that the README
  cites. The extracted blocks cost no more points and about 5 % a point, half of it the
  comparator's (54.75 s with the comparator's schematic alone). Tried on the same 30 us with the
  extracted blocks, four runs side by side: device bypass took 51.3 s against 66.7 s with the same
  bits, but the state at each decision fell 0.0125 mV a cycle behind the sign-off settings' (0.29
  mV after 27 cycles), a charge the simulator loses, so it was left out; a 20 ns largest step took
  66.3 s for 540 more points.
- Fix: the model takes the state loss ("The model's state loss", below), and every
  whole-circuit bench holds the extracted front end, comparator and power switch; the stab deck
  solves its transients on KLU; the block configurations run beside the whole IP's in CI. With
  the loss, the agree run at tt and 70 C on all three extracted reads 0.28 mV (`signoff sim`,
  2026-12-27). The attempts are in doc/attempts/extracted-comparator-N.md.

## The model's state loss

- Seen: on transistors each packet moves by about 1 % of the state it starts from, which the
  model's integrator did not have. The model's trimmed error was then optimistic: with the loss,
  fitted in the supply-readout commits, the same corners and samples read 1.59 C worst against
  0.55 C (CI run of 7b982c1), and model_state read 6.82 mV at tt and 70 C on the extracted
  comparator (CI run of 8cc9ee3).
- Cause: vo couples onto vg while S_az is open, so when S_o joins vo to Cint a share kappa of the
  state leaves it: state' (1 + 1/(A beta)) = state (1 + 1/A - kappa) + packet.
- Fix: model/fit.py reads each packet's starting state from the fit's chains and fits kappa with
  the two packets by least squares, leaving out the first packet after each release, which also
  carries the release's own charge; the packets and their errors e1 and e2 are taken without the
  loss and without that first packet, as in a conversion, where only one packet follows a
  release. model/ut_modulator.sv takes kappa in its integrator. tests/test_fit.py fits back a
  known kappa of 0.0105 and 0.02, none from a lossless circuit, and the same e1 and e2 with 2 mV
  of release charge on each first packet.
- Result (`signoff sim`, 2026-12-27, front end, comparator and power switch extracted): kappa
  0.0101, 0.0092 and 0.0115 at tt, ss_cold and ff_hot without mismatch, 0.0090 to 0.0116 over
  the 12 samples of each; e2 0.25 mV at tt, where the release charge had made it 8.7 mV;
  temp_error 1.36 C worst (ss_cold, sample 4; 36 values from 0.43 C), temp_error_nominal 0.68 to
  0.86 C, model_state 0.28 mV at tt and 70 C.
