# fault-model, attempt 2

- Tried: the NMOS cascode's gate on vbp instead of vbn, in ip/ut_integrator.sp and in
  layout/ut_integrator.tcl (one net name typed from the PMOS line above).
- Run: `signoff sim signoff/ulutherm.toml model_error --corner tt,ff_hot,ss_cold --at vdd=1.8
  --samples 0` on a patched copy with the layout rebuilt (2026-12-26, extracted core, fit deck
  with one ten-packet chain).
- Figures: gain_ref 83 at ff_hot; temp_error 0.81, 0.59 and 1.61 C at tt, ss_cold and ff_hot.
  The gain bench read 32.1 dB at ff_hot and 1.8 V on the schematic.
- Result: not a fault for the model; the model's error stays within 2.0 C.
