# pd_current_fast, attempt 2

- Tried, each on a patched copy of the sampler with the pdcurrent bench at ff_hot (`signoff sim
  signoff/ulutherm.toml pdcurrent --corner ff_hot`, extracted integrator core, 2026-12-26):
  - every MOSFET of ut_sampler at L = 0.18 um instead of 0.15 um, widths unchanged: 77.0 nA;
  - every PMOS of ut_sampler as pfet_01v8_hvt, lengths unchanged: 68.4 nA.
- Analysis: against 272 nA with the 0.15 um standard-threshold devices, both cut the sampler's
  share from about 204 nA to under 10 nA, so its leakage was subthreshold current at the shortest
  channel, where drain-induced barrier lowering is largest at ff and 70 C.
- Kept: the gates at L = 0.18 um. The hvt PMOS would slow the window's 0.42/4 um ramp and every
  pull-up at ss_cold and 1.62 V, where the window already takes 165 ns of the 500 ns half period,
  so it was not run further. With the bottom-plate switches at 0.18 um as well, int_settle read
  379.1 ns at ss_cold (CI run of 23a4955, limit 400 ns), so the switches stay at 0.15 um, which
  reads 351.3 ns there and still 77.0 nA at ff_hot.
- Verified on the circuit as kept: the whole of CI and the crossed corners (doc/crossings.md).
