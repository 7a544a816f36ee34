# density, attempt 1

- Miss: density_err 0.0160 at ff_hot and 35 C, 0.0155 at ff_hot and 70 C (limit 0.012), from
  `signoff sim signoff/ulutherm.toml density -j 3` on the schematic, every corner and
  temperature. tt and ss_cold met, 0.0020 to 0.0043.
- Analysis: the state sequence of the ff_hot, 35 C run showed five wrong-sized packets, each
  after the bs latch inside ut_sampler changed state with its gate closed (design notes,
  "Density 0.016 high at ff_hot").
- Tried: the same deck with one top-level instance of each kit cell used inside ut_sampler, so
  that the block's cells take signoff's extracted netlists.
- Run: `signoff sim` of the density bench with those instances, ff_hot, temp = 35, schematic.
- Figure: density_err 0.00039 (ones 56 of 128, mu 0.43711). The change is now in every bench
  that runs ut_sampler (benches/kit_cells.sp); the other corners are judged by the sign-off run.
