# conversion, attempt 1

- Miss: no conversion run of the current circuit has reached its end, in CI or outside it. The
  earlier estimate was five to six hours of CPU for the 1040 us run, against CI's two hours for
  every bench, and a CI run with the conversion bench at a 600-minute time-out did not finish.
- Analysis: the run is bound by the clock edges, about 720 accepted time points a cycle at tt,
  each a Newton solve over every MOSFET in the deck. ngspice's trtol is 1 because of the
  co-simulated logic, and trtol 2, 3 and 7 gave wrong integrator steps (design notes, "The
  conversion run does not fit in CI").
- Tried: KLU in the density and conversion decks; code, frac, valid and busy read at the bridge
  without their 14 kit buffers; device bypass and a 20 ns largest step (both left out, about 10%
  each); trtol 2, 3 and 7 (wrong steps); gear integration (slower).
- Run: 16 us of the density deck at tt and 35 C for each change, with ngspice's rusage and the
  integrator state at each decision; density at ss_cold and 70 C with the kept changes
  (`signoff sim signoff/ulutherm.toml density --corner ss_cold --at temp=70`, schematic).
- Figure: the kept changes leave the state steps unchanged (+52.29 and -67.61 mV at tt and 35 C)
  and density at ss_cold and 70 C at 0.00431, the figure before them. They cut the 16 us from
  177 to 135 s in one batch of runs at a 5 ns step; at the 2 ns step that the conversion bench
  now takes, the 16 us took 174 s, about three hours for the 1040 us. So CI stops the convert
  bench at a 40-minute time-out, and the row stands in signoff/pending.
- Outside CI: `make convert TEMP=27` reached its end after 9433 s on one core: code 435, mu
  0.42425, density_err 0.00056 (max 0.012), fe_min 1.790 V. A copy of its deck at a 5 ns largest
  step gave the same code in 8226 s. The row is met there, on the schematic, and stays pending
  because CI cannot run it whole.
- Since then: with the hand-written sampler, gear integration and a 100 ns largest step the
  conversion runs whole in CI and the row is met there (README, Results); it is no longer pending.
