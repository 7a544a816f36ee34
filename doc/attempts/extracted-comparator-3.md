# extracted-comparator, attempt 3

- Tried: the model's state loss kappa (design notes, "The model's state loss"), with the front
  end, comparator and power switch all extracted in the whole-circuit benches, and the stab deck's
  transients on KLU.
- Run: `signoff sim signoff/ulutherm.toml agree --corner tt --at temp=70`, the same at 0 and 35 C,
  `signoff sim signoff/ulutherm.toml model_error --corner tt,ss_cold,ff_hot --at vdd=1.8
  --samples 12` and `signoff sim signoff/ulutherm.toml stab --corner tt,ss_cold,ff_hot`, on the
  working tree with the comparator's layout key, 2026-12-27.
- Figure: model_state 0.1471, 0.4348 and 0.2754 mV at tt and 0, 35 and 70 C (4.20 to 6.8206 mV
  without the loss), count_diff 0; int_stability 109.7, 110.66 and 106.55 deg;
  temp_error 1.3628 C worst (ss_cold, sample 4), temp_error_nominal 0.6752 to 0.8636 C.
- Result: both rows that attempt 1 missed are met on the extracted comparator; the whole-circuit
  benches hold it, and the pending row is closed.
