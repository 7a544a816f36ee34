# pd_current_fast, attempt 1

- Miss: the stretch row (max 200 nA at ff_hot and 70 C, printed, gating nothing) read 272 nA on
  the circuit with the hand-written sampler (`signoff sim signoff/ulutherm.toml pdcurrent --corner
  ff_hot`, extracted integrator core, 2026-12-26). The first cut, with kit cells in the sampler,
  read 113.4 nA.
- Analysis: a copy of the pdcurrent deck with the sampler, the comparator, the power switches and
  the rest on separate supplies read 204 nA in the sampler (and the integrator's switch wells),
  42 nA in the comparator, 26 nA in the logic and 0.03 nA in the power switches. The sampler's
  123 MOSFETs are standard-threshold devices at the smallest size, and at ff and 70 C each off
  device leaks about 1 to 3 nA. At tt the same copy read 2.3 nA in the sampler and 19.4 nA in all
  (pd_current, max 50 nA, met).
- Tried: nothing yet beyond finding where the current flows. Stacked off devices in the gates
  that idle in sleep, longer channels, or a switched rail for the sampler's gates would cut it;
  none was run.
