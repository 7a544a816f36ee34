# fault-model, attempt 1

- Aim: a planted circuit slip that the fit carries into the model, so that temp_error (max 2.0 C
  after trim) or model_agreement (max 2 counts) fails.
- Tried: the integrator's input pair at L = 0.35 um instead of 1.2 um, in ip/ut_integrator.sp and
  in layout/ut_integrator.tcl (the length of the integrator's switches typed on the input pair).
- Run: `signoff sim signoff/ulutherm.toml model_error --corner tt,ff_hot --at vdd=1.8 --samples 0`
  and `agree --corner tt --at temp=0,35,70` on a patched copy with the layout rebuilt
  (2026-12-26, extracted core, fit deck with one ten-packet chain).
- Figures: the fit carried the slip (gain_ref 140 at tt and 101 at ff_hot against 454 and 392,
  threshold -86 mV against +6 mV, from the replica's offset). temp_error 0.82 C at tt and 1.28 C
  at ff_hot, untrimmed_c 5.9 and 10.8 C. model_agreement 1 count at 0, 35 and 70 C. int_gain read
  29.8 dB at ff_hot, so the int_gain row does catch this slip.
- Result: not a fault for the model. The two-point trim takes out the gain error, and the model
  follows the transistors.
