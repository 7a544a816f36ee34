# extracted-comparator, attempt 2

- Tried: the two rows that attempt 1 missed, one block at a time. The comparator back on its
  schematic in the whole-circuit benches, the front end and power switch extracted; the stab deck
  with KLU for its transients.
- Run: `signoff sim signoff/ulutherm.toml agree --corner tt --at temp=70`, `signoff sim
  signoff/ulutherm.toml agree --corner tt --at temp=0,35` and `signoff sim signoff/ulutherm.toml
  stab --corner tt,ss_cold,ff_hot`, each on a clone of 8cc9ee3 with the comparator's layout key
  taken out, 2026-12-27.
- Figure: model_state 0.6727, 0.9703 and 2.6213 mV at tt and 0, 35 and 70 C (4.20 to 6.8206 mV
  with the extracted comparator),
  count_diff 0; the fitted comparator threshold +9.0 mV against -1.6 mV with the extracted
  comparator. With Sparse the stab deck still stopped at tt, at 450 ns where clk falls; with KLU
  for its transients it read 109.89, 110.95 and 106.68 deg at tt, ss_cold and ff_hot.
- Analysis: the drift comes with the drawn comparator, so the model needs the state loss (and
  perhaps the comparator's kickback onto vo) before the extracted comparator can stand in the
  whole-circuit benches. The stop is the solver's: KLU runs the same deck through.
