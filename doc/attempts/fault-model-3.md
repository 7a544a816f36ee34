# fault-model, attempt 3

- Tried, on the model alone: the parameters that a slip would have to move for temp_error to fail,
  with the typical corner's fit and the ss_cold and ff_hot fits at 1.8 V (model/transfer.py,
  1024-cycle sweep after a 4096-cycle trim, 2026-12-26).
  - Amplifier gain: 454 gives 0.48 C, 100 gives 1.02 C; the swapped cascode bias of the int_gain
    fault, run through the fit on transistors, gave gain_ref 39 to 46 and 0.93 to 1.41 C.
  - alpha: near 1 (Cdv of one unit) gives 1.8 to 3.0 C, because one code at 1024 cycles grows to
    about 2.6 K. A Cdv written as one instance with m=10 is not such a slip: ngspice applied the
    m of the kit's capacitor, and the fit read alpha 9.6.
- Also run on the schematic gain bench at 1.8 V: cascode widths cut tenfold, cascode gates on a
  supply or on the other bias. Each left 33 to 48 dB, because the long input devices keep much of
  the gain alone. A cascode gate on vo (a diode) breaks the amplifier outright, and the layout
  script cannot draw it.
- Result: no single slip found moves the model's figures past the limits. The fault stays in
  signoff/pending.
