# extracted-comparator, attempt 1

- Aim: every whole-circuit bench (density, density_mismatch, conversion, power, wake, agree and the
  rest) holds the extracted netlists of ut_frontend, ut_comparator and ut_pwrsw beside the
  extracted integrator core, with every row met and CI under 45 minutes.
- Tried: the layout keys of the three blocks in the whole IP's configuration, as for the core.
- Run: `bash .ci/run` on a clean clone of 8cc9ee3 with an empty HOME, 2026-12-27.
- Figure: 22 of 24 row items met. int_stability gave no value at tt: the stab deck stopped with
  "Timestep too small" at 14 ps on the node that holds the core's switch gates low. model_state
  read 6.8206 mV against at most 5 at tt and 70 C (4.20 mV at 0 or 35 C); count_diff 0. The block
  configurations all ended in SIGNOFF PASS. CI took 61 minutes 32 s and 275 CPU-minutes; the
  conversion 2644 s of analysis, starting 14.8 minutes in.
- Analysis: model_state's difference falls 0.049 mV a cycle and each step follows the starting
  state (correlation 0.79), the state loss the model lacks (design notes, "The whole circuit on
  the drawn blocks"). The time is this machine's: about 2.9 ms an accepted point against about
  2.1 ms in the earlier runs of the same day, with 4.5 % of it from the extracted blocks.
