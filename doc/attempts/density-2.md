# density, attempt 2

- Miss: with the extracted kit cells of attempt 1, the sign-off run of 2026-12-25 (`bash .ci/run`
  on a clean clone, schematic) gave density_err 0.339 at ss_cold and 70 C, and the residue rows
  read +902 and -115 mV there and +114 mV at ff_hot and 70 C. The other seven points met
  (0.0004 to 0.0077).
- Analysis: a 12-cycle rerun at ss_cold and 70 C reproduced the event at 17.616 us. In one time
  step vdda_fe fell from 1.61 to -1.76 V and vbe1 rose to 2.69 V, with every logic node steady,
  and the simulator went on from that state (design notes, "The front-end rail jumped to
  -1.8 V"). The same 12 cycles were clean with a 2 ns maximum step, with gear integration and with
  reltol 1e-5, and not with rshunt = 1e12 or trtol = 1.
- Tried: the density bench with a maximum time step of 2 ns instead of 5 ns (`tran 2n 140u`),
  nothing else changed.
- Run: `signoff sim` of that deck at every corner and at 0, 35 and 70 C, schematic, reltol 1e-4.
- Figure (`signoff sim` of that deck, schematic), density_err with the residue rows' highest and
  lowest state in mV:

  | Corner | 0 C | 35 C | 70 C |
  |---|---|---|---|
  | tt | 0.00299 (+56.4/-61.5) | 0.00242 (+66.7/-52.1) | 0.00200 (+77.6/-42.4) |
  | ss_cold | 0.00332 (+52.9/-63.0) | 0.00394 (+63.5/-53.3) | 0.00431 (+75.8/-41.0) |
  | ff_hot | 0.00106 (+57.8/-57.9) | 0.00039 (+69.4/-50.6) | 0.00012 (+78.4/-41.8) |

  tt and ss_cold from `signoff sim` of a copy of the density deck with only the step changed;
  ff_hot from `signoff sim signoff/ulutherm.toml density --corner ff_hot` once the step was in the
  density deck itself. All nine points meet density (max 0.012) and the residue rows (max 90 mV,
  min -105 mV); the highest state, +78.4 mV at ff_hot and 70 C, replaces the +114.3 mV glitch
  packet of the 5 ns run there.
