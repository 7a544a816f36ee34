Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases
through the plan and its budgets by hand, and no circuit was simulated for the review. A second
reading of the plan later added cases 9 to 12. Case 13 came later from the measured run times of
the benches. Cases 14 to 18 come from a review of the first working circuit, which read its
netlists, benches and wake measurement and ran the density deck under several simulator settings.
Cases 19 and 20 came from trials of looser simulator settings and from the stability bench's run
time. Cases 21 to 23 came from the first runs of the model's fit deck against the density bench's
packets. Cases 24 to 29 come from a review of the built circuit and of the supply-readout plan,
which traced the ring's gate levels, the model and its fit, the wire loads and the control logic
by hand on the netlists. Cases 30 to 34 came from drawing the front end, the comparator and the
power switch and running their extracted netlists. Each row below gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - en rises just after a clk edge. If pd waited for the two-flop synchroniser, the integrator
       would settle about 3 us after en, against 2 us. A bench that stepped pd from a source would
       still report about 1 us.
     - serious
     - pd is NOT(en AND rst_n) through one kit nand2, asynchronous both ways. The synchroniser
       releases rst only.
     - wake bench: ut_ctrl as kit cells, en stepped 5 ns after a falling clk edge, timed from en.
   * - 2
     - The comparator read vo about 1 ns after S_az closed, when vo had shared its charge with vg
       and kept about 6% of the state. Replica and comparator offset then became about 170 mV of
       state error.
     - serious
     - One ordered chain for each clk edge in ut_sampler. cclk fires while S_o is still closed and
       an RC window holds S_o closed at least 50 ns longer. ut_ctrl samples bs on the falling edge.
     - settle bench prints cclk_oe_ns and oe_az_ns at every corner.
   * - 3
     - At ff_hot the magnitude of Vtp of the lvt input device falls to about 0.3 V, so a wide residue range pushes
       the cascode out of saturation and int_gain fails there.
     - serious
     - Cint of 11 units (residue about +56/-72 mV), long input devices, cascodes sized for small
       Vdsat at the ff_hot current.
     - gain bench over -105/+90 mV around the self-bias point at every corner, and the density
       bench's residue rows.
   * - 4
     - The self-bias current spreads 6 to 12 times over the corners, so sizing at ss_cold with a
       2x margin put the tt total at 45 to 88 uW against 60 uW.
     - serious
     - Inverter sized at ss_cold for about 40 uS of gm, replica at 1/8 scale.
     - tools/size_inverter.py prints current, gain and Vdsat at every corner; power bench at tt.
   * - 5
     - A synchroniser on the free-running clock and the clock-gate cell cost 74 to 84 nA in sleep
       against 50 nA.
     - serious
     - Raw en enables the kit clock-gate cell ahead of every flop. The synchroniser sits behind the
       gate and is cleared by en low.
     - pdcurrent bench with the clock running, logic as kit cells.
   * - 6
     - The two-point trim magnifies the quantisation of its own readings at the band ends, and
       the budget summed to 1.93 K.
     - moderate
     - osr settings of 2048 and 4096 cycles with two more LSBs (frac) for the trim readings.
     - model_error bench: trim readings at 4096 cycles (osr = 5) at 10 and 60 C, then row
       temp_error at 1024 cycles, for each corner and sample.
   * - 7
     - At 128 and 256 cycles quantisation alone exceeds 2.0 C, while temp_error judges 1024 cycles
       only.
     - moderate
     - The limit is claimed at 1024 cycles and longer. The datasheet gives the model's error at
       every osr setting.
     - model_error bench prints the trimmed error at every osr setting (error_128_c to
       error_4096_c); the datasheet's "Error at each conversion length" gives them.
   * - 8
     - The kit's pnp at 1.5 uA gives VBE of 0.794, 0.748 and 0.674 V at 0, 27 and 70 C, about
       90 mV above the first estimate, so the -Cu·VBE step left the residue window.
     - moderate
     - Budgets and the residue window use the kit's figures.
     - density bench prints mu from the same deck's DC VBE and dVBE.
   * - 9
     - After reset the comparator's new decision reached the bottom-plate switches while they were
       still in phi2, so the packet just integrated was rewritten (vo at about -144 mV at 0 C).
       Total charge still nearly balances, so the density row alone would not show it.
     - serious
     - ut_sampler latches bs only while the plates sit in their phi1 position (after S_az has
       closed), and holds it through phi2.
     - density bench: tools/measure_density.py prints the integrator state (vo - vg) at each
       rising clk edge, and the project's rows residue_top and residue_bottom hold it inside the
       gain bench's range of +90/-105 mV at every corner and at 0, 35 and 70 C.
   * - 10
     - rst released on a falling clk edge drained part of a counted packet through S_az, and on a
       rising edge integrated an uncounted one. Either costs up to 0.62 count.
     - serious
     - ut_sampler latches rst in the same phi1 window as bs, and is forced into reset by pd. ut_ctrl
       releases rst on a rising edge and counts bs from the next falling edge.
     - density and convert benches, where the count comes from the logic and the packets from the
       sampler.
   * - 11
     - A system that drops en as soon as valid rises, with clk low, leaves valid high through sleep,
       so the next wake shows an old code as new.
     - moderate
     - en low clears valid and busy asynchronously. code and frac are kept.
     - Icarus test of ut_ctrl: en dropped during valid, then woken again.
   * - 12
     - The wake bench with a converting modulator saw vo at the residue at 20 us, so a first-entry
       measure passed a slow circuit and a last-exit measure failed a good one.
     - moderate
     - The wake bench holds the sampler and integrator in reset from a source for the whole record,
       with pd still from ut_ctrl, and times the last exit from the 1 mV band.
     - wake bench and tools/measure_wake.py with its tests.
   * - 13
     - The longest run. One conversion of 1024 cycles on transistors took 2.6 hours on one core
       (1140 accepted time points a cycle over 453 MOSFETs, reltol 1e-4, and the trtol of 1 that
       d_cosim brings), while CI has two hours for every bench.
     - serious
     - ut_sampler rebuilt from hand-written gates (123 MOSFETs, no kit cells, so benches/kit_cells.sp
       went away), gear integration, and a 100 ns largest step that the circuit does not depend on.
       The conversion bench now runs whole in CI. The 400 points a cycle aimed at were not reached
       (design notes, "Time points a cycle").
     - convert bench in CI; the step test of the density deck at 100 and 500 ns (design notes).
   * - 14
     - The packet stayed exposed through the comparator window. S_o stayed closed about 88 ns after
       clk rose, the plates were still selected by a kit latch, and the new decision sat at its
       input. At a 10 ns step the latch, the StrongARM and the NOR latch flipped in one 0.67 ns step
       and the state stuck at +96 mV.
     - serious
     - Opening the plates inside the window would put their switches' channel charge into Cint,
       a different amount for each decision, so the plates stay on their phi2 sources until S_o
       has opened. They are selected by a hand-written static latch whose hold loop is always
       driven, opened only after both phi2 plate switches are off. In this cut the plates left
       phi1 while S_az still held vg, and that turn-off charge did reach Cint (row 24).
     - settle bench (packets of +50.5 and -68.9 mV at tt against +51.0 and -69.3 mV from VBE and
       dVBE); density bench at 100 and 500 ns largest steps, same decisions, states within 1 uV.
   * - 15
     - The wake figure was the 300 ns blanking window: en came 5 ns after a rising clk edge and
       every sample within 300 ns of a rising edge was left out, with rst from a source and vm
       not timed.
     - moderate
     - ut_ctrl (kit cells) drives rst. vo and vm are timed from en to the last quiet sample before
       ut_ctrl releases rst, en comes 5 ns after a falling clk edge so that the first 500 ns are
       seen, and only 150 ns after each cclk edge is blanked; the script prints the longest kick
       (kick_ns) and fails the run if it outlasts the blanking. A settling that ends inside a
       blanked window reads as that window's end.
     - wake bench at every corner; the measurement's tests, with settling that ends inside a
       blanked window.
   * - 16
     - mu was computed from a second front end in the deck, which draws its own mismatch, so a
       mismatch run compared the density with another die's mu.
     - serious
     - tools/measure_density.py takes VBE and dVBE from the converting front end itself, 20 ns
       before each counted falling clk edge, where both emitters have recovered from every kick.
     - density, density_mismatch and convert benches; the measurement's tests with kicked
       emitters.
   * - 17
     - The stability bench grounded the sampling capacitors' bottom plates, which in phi2 sit
       behind their switches and the front-end nodes.
     - moderate
     - The loop is loaded by ut_pwrsw, ut_frontend and ut_sampler held in phi2 for bs = 0 and
       bs = 1; pm_deg is the worse. While Cdv floated for bs = 1 the feedback factor neared 0.9
       and that margin was the lower one; since row 25 both packets load vg alike.
     - stab bench at every corner.
   * - 18
     - The integrator's switches were nfet_01v8_lvt at L of 0.15 um, below the 0.35 um that the
       specification asks of the integrator's LVT devices.
     - moderate
     - S_az and S_o at L = 0.35 um, the PMOS twice as wide as the NMOS so that their channel
       charges roughly cancel near the self-bias point.
     - LVS of the drawn core against ip/ut_integrator.sp (signoff/ut_integrator.toml).
   * - 19
     - The phase ring had a second static state. While clk was high, held = NOR(late, ph1c) let
       the ring hold itself in phi1 with late still low, and under looser truncation limits one
       4.6 ns time step at ss_cold landed there 13 ns before the window ended, taking a double
       packet.
     - moderate
     - held masks its ph1c term with clkgb, so while clk is high it follows late alone and the
       ring has one static state for each input. The truncation limits stay at the sign-off's.
     - density bench at every corner (residue rows); the ring fix and the trial of looser limits
       are in the design notes.
   * - 20
     - The stability bench's phasing transient took about 25 minutes at ss_cold, the longest
       bench after the conversion, because its 1 F injection capacitor reached 1e13 S at the
       clock edge's small steps and Newton failed to converge point after point.
     - minor
     - The transient runs with that capacitor at 1 pF; the AC copies keep 1 F.
     - stab bench at every corner, each run under 1.5 minutes.
   * - 21
     - The model's fit deck, with no XSPICE device, ran at ngspice's trtol of 7. Its steps spanned
       the phase chain's edges at the end of the comparator window, and the packets read 1.5
       times those of the density bench (+67 against +43.5 mV at tt and 0 C), so every fitted
       packet parameter would have been wrong.
     - serious
     - model/blocks.sp sets trtol 1, as d_cosim does in the whole-circuit benches.
     - fit deck packets against the density bench (design notes); agree bench at tt and 0, 35
       and 70 C, 0 counts apart.
   * - 22
     - A DC sweep of the loop's own integrator found the sampler's phase ring at mid-supply, so
       S_az was half on and the gain read 5, and every point needed gmin stepping.
     - moderate
     - The gain sweep runs on the integrator alone, loaded by a comparator, as a second circuit
       of the same ngspice run. Its mismatch draw is its own.
     - fit tests in tests/test_fit.py; model_error bench at every corner and sample.
   * - 23
     - The fit's packets followed one chain built from the design's packet sizes. A circuit with
       other packets (one Cdv unit, a low-gain integrator) walks out of the integrator's range
       within a few packets and the fit reads compressed packets.
     - moderate
     - Two chains of three packets from reset, 0 1 0 and 1 0 0, so the state stays within one
       packet of zero whatever the packets are.
     - tests/test_fit.py fits a synthetic run of the bench back to known parameters.
   * - 24
     - When clk fell, ph1 fell at the fourth gate level after clkgb and az at the sixth, so the
       phi1 plate switches opened while S_az still held vg. Their channel charge, which depends on
       vbe1 and vdd, was frozen on vg when S_az opened and went into Cint in phi2. The fit read
       alpha-packet errors of about -1.0 mV, and the reading moved 1.65 K from 1.62 to 1.98 V.
     - serious
     - Bottom-plate sampling. The ring opens S_az first, and ph1 is azb inverted, so the plates
       leave phi1 only after az and azb have both switched; then S_o closes and the plates move.
       Each step waits on the gate that drives the step before it. When late rises S_o opens
       first and the phi2 plate switches wait for its PMOS gate.
     - fit and conversions at 1.62 and 1.98 V before and after (design notes, "The plates left
       phi1 before S_az opened"); edge times at tt, ss_cold and ff_hot there; density, conversion
       and model_state rows in CI.
   * - 25
     - Cdv floated in phi2 for bs = 1. With S_az opening first, the turn-off charge of its vbe1
       switch would stay on its bottom plate and reach Cint in phi2, about -6.7e-3 of density at
       tt.
     - serious
     - No plate floats in phi2: Cdv's vbe1 switch stays closed for bs = 1 (sdv1 = ph1 or bsl). The
       -VBE packet then settled in 473 ns at ss_cold, past the 400 ns limit, until the bottom-plate
       switches became LVT transmission gates (design notes).
     - settle bench (int_settle) and stab bench at every corner; vbe1's recovery at ss_cold in
       the design notes.
   * - 26
     - model_agreement allows 2 counts in 128 cycles, about 12 K, while temp_error claims 0.6 C
       on the model, and the fit read both packets with one feedback factor although Cdv floated
       for bs = 1.
     - serious
     - The model and the fit take each packet's feedback factor from the capacitor units that sit
       on driven nodes in phi2 (beta0, beta1). The agree bench sets the model's integrator states,
       run along the transistors' own 128 bits, against vo - vg at each decision.
     - own row model_state (agree.state_diff_mv) at tt and 0, 35 and 70 C; tests/test_fit.py fits
       packets read with two different factors.
   * - 27
     - vg, vo, vm, az, azb, oe, oeb and vdda_int ran bare in the whole-circuit decks and the fit,
       while the stability deck loaded them, and no coupling from the switch drives to vg was
       modelled.
     - moderate
     - ut_routes in ip/ulutherm_afe.sp holds estimated route loads, with 0.1 fF from each of az
       and azb to vg, sized from Magic's extraction of parallel metal3 wires on the kit. The
       stability, settling and fit decks instance the same subcircuit.
     - every whole-circuit bench and the fit; stab bench at every corner.
   * - 28
     - osr was read at every count, so osr moved during a conversion gave a result of no length,
       and valid still flagged it; taken as a trim reading it would mis-trim the part for life.
     - serious
     - ut_ctrl loads osr into flops at each falling edge while rst is high and holds it through the
       conversion. The datasheet says when osr is read.
     - logic bench: osr moved inside conversions and just after the loading edge, each result
       checked against the length held at its start (logic_bench); the same bench run once on
       ut_ctrl of commit a41a2ab, which read osr at every count, failed 15 checks.
   * - 29
     - Lesser: row 1 said that the wake bench steps en after a rising clk edge; the pdcurrent bench
       charged the clk pin from a separate driver supply, so the clock's share of sleep current
       was not in the figure.
     - minor
     - Row 1 corrected. The clock's last kit inverter runs from the IP's supply in the pdcurrent
       bench.
     - pdcurrent bench (pd_current, pd_current_fast).
   * - 30
     - The drawn comparator, each net on its own metal3 track with columns at the block's edges,
       carried 16.9 fF of wiring on x1 against 16.4 fF on x2 and 28.8 fF on each output, where the
       schematic has a few femtofarads of device capacitance. Extracted, it resolved 2 mV at tt
       and 5 mV at ff_hot, and decided nothing within 9 ns at ss_cold.
     - serious
     - The StrongARM's PMOS in an n-well island on each side of the lower row, both halves mirror
       images with paired nets on tracks of equal span between supply tracks: x1 and x2 carry 8.29
       and 8.28 fF, outn and outp 12.66 and 12.67 fF. The decision row takes each corner's own
       pulse, the sampler's cclk there less a quarter (11.1, 21.1 and 6.8 ns), where 9 ns at every
       corner had held ss_cold to a third of the 28 ns it gets. Design notes, "The drawn comparator
       decided late and off centre".
     - cmp_resolution and cmp_decide_time on the extracted block at every corner
       (signoff/ut_comparator.toml); own rows cclk_pulse_tt, cclk_pulse_ss_cold and
       cclk_pulse_ff_hot hold the settle run's shortest cclk to at least that pulse.
   * - 31
     - The schematic's input devices were single 2/0.3 um devices, the drawn quad two 1/0.3 um
       halves of each. The kit bins its models by finger width, so the schematic and the extracted
       block would have simulated different models.
     - moderate
     - ip/ut_comparator.sp draws each input device as the two halves the layout has.
     - LVS of ut_comparator against ip/ut_comparator.sp (signoff/ut_comparator.toml).
   * - 32
     - ut_pwrsw's comments gave about 150 ohm and 4 mV at 30 uA for the integrator header and under
       4 uA for the front end; the rail current bench reads up to 26.2 and 5.9 uA at ff_hot, and
       the header's extracted drop is 11.2 mV there.
     - minor
     - Comments corrected to 0.4 to 0.6 kohm and 11 mV at 26 uA. The drop rows take each corner's
       largest 100 ns rail current from the rail current bench (outside CI, doc/pwrsw.md).
     - pwrsw_drop_int, pwrsw_drop_fe, pwrsw_fall_int and pwrsw_fall_fe on the extracted block
       (signoff/ut_pwrsw.toml); the currents are parameters of its corners, so a larger load needs
       the rail current bench run again by hand.
   * - 33
     - The drawn front end could mismatch its two branches by a gradient or by the resistor strips'
       edges, which no whole-circuit row isolates.
     - moderate
     - Nine pnp units in a 3 x 3 array with Q1 at the centre; R1 and R8 as single strips side by
       side between shorted dummy strips.
     - dvbe_error on the extracted block at 27 C at every corner (signoff/ut_frontend.toml) and
       every whole-circuit row on the extracted front end (signoff/ulutherm.toml) check the ratio
       and the strips' wiring. No bench models a gradient: the placement is set by the script and
       shown in the layout plot only.
   * - 34
     - The model's integrator had no state loss, where on transistors each packet moves by about
       1 % of the state it starts from. Its trimmed error read 0.55 C where the same corners and
       samples read 1.59 C with the loss, and on the extracted comparator model_state read
       6.82 mV against 5.
     - serious
     - kappa in model/ut_modulator.sv's integrator, fitted by model/fit.py from each packet's
       starting state in the fit's chains, with the first packet after a release left out.
       Design notes, "The model's state loss".
     - model_state at tt and 0, 35 and 70 C on the extracted blocks; temp_error and
       temp_error_nominal on the model with the loss; tests/test_fit.py fits back known losses.
   * - 35
     - The datasheet gave twelve fixed-seed samples' worst error (1.4 C; 1.1 C at 2048 and 4096
       cycles) as a mismatch bound.
     - minor
     - It quotes ±2.0 C as the bound, those figures as the samples' worst.
     - None; samples are fixed.
