# fault-model, attempt 4

- Tried: some of Cdv's ten unit capacitors with their bottom plates on Cv's node (bv) in
  ip/ut_sampler.sp, as a copied Cv line would leave them. The fit then reads alpha near
  (10 - n)/(1 + n).
- Runs: the model alone with the nominal fit and alpha and cu_over_cint set for n = 0 to 5 (1024
  cycles after a 4096-cycle trim, 2026-12-26): 0.43, 0.96, 1.25, 2.19, 2.50 and 2.97 C at tt.
  Then `signoff sim signoff/ulutherm.toml model_error --corner tt,ss_cold,ff_hot --at vdd=1.8
  --samples 0` on patched copies (schematic sampler, extracted integrator core).
- Figures: n = 3 read alpha 1.65 and temp_error 1.74, 1.63 and 1.81 C at tt, ss_cold and ff_hot.
  n = 4 read alpha 1.10 and temp_error 3.10, 2.62 and 2.44 C.
- Result: n = 4 is the planted fault cdv_plates_on_cv (tests/faults/cdv_plates_on_cv.patch).
  temp_error caught it in the CI run of 844cfc9 (2026-12-26). It is judged on the own row
  temp_error_nominal, the same bench and limit at each corner without mismatch, so that its
  three fits stand in for 36 within CI's time. The pending row fault-model is closed.
