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
