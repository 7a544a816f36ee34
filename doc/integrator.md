# Integrator

The integrator amplifier is a cascoded CMOS inverter in nfet_01v8_lvt and pfet_01v8_lvt that
biases itself. In phi1 S_az ties vg to vo, so the inverter sits at its own trip point and the
summing node holds the true virtual ground. In phi2 S_o closes and the charge packet moves from vg
onto Cint (11 unit cap_mim_m3_1, top plates on vg). There is no bias reference and no start-up
loop, because every branch is a pair of devices conducting from rail to rail.

| Port | Description |
|---|---|
| vdda_int | switched analog rail from ut_pwrsw |
| vdd | always-on rail, wells of the switch PMOS |
| vss | ground |
| vg | summing node, top plates of Cint, Cdv and Cv |
| vo | amplifier output, comparator inp |
| vm | replica self-bias point, comparator inn |
| az, azb | S_az control and complement (1 closes vg to vo) |
| oe, oeb | S_o control and complement (1 closes vint to vo) |

## Sizing

With input and output tied, VGS of Mn1 plus VSG of Mp1 equals VDD, so the overdrive is set by
the supply and the thresholds and W/L only scales the current. We sized the input pair for about
40 uS of gm at ss_cold, which gives a closed-loop time constant near 20 ns with the 300 fF of load
seen in phi2, and then read the power at tt. tools/size_inverter.py prints the result in the
power and overdrive domain of "Basic Op Amp Design: Single Stage Low Gain Op Amps" (EE 435,
Lecture 2), section "Parameter domains for characterizing amplifier performance".

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Mp1 | pfet_01v8_lvt | 2 x 1/1.2 | 4.2 uA at ss_cold, 11 uA at tt |
| Mn1 | nfet_01v8_lvt | 2 x 0.42/1.2 | minimum width, trip point near mid-supply |
| Mp2 | pfet_01v8_lvt | 20/0.5 | Vdsat 0.16 V at the ff_hot current |
| Mn2 | nfet_01v8_lvt | 10/0.5 | Vdsat 0.11 V at the ff_hot current |
| Replica | as above | 4 x 1/1.2 and 4 x 0.42/1.2 in series, cascodes W/8 | one eighth of the main current |
| vbp pair | both LVT | p 0.5/9.6, n 0.42/4 | vbp 0.12 to 0.22 V below vm |
| vbn pair | both LVT | p 0.5/1.6, n 0.42/19.2 | vbn 0.12 to 0.31 V above vm |
| S_az, S_o | both LVT | n 0.42/0.35, p 0.84/0.35 | no dead zone at ss_cold, L of the integrator's LVT devices, channel charges roughly equal |

Mn1 is already at the minimum width, so a replica at W/8 cannot be drawn. The replica is made
from the same unit fingers instead, four in series where the main devices have two in parallel. The stack settles 7 to 11 mV below the main self-bias
point, which moves the residue window relative to the comparator threshold by that much.

Headroom binds at ff_hot. There |Vtp| of Mp1 is about 0.2 V, and the stack above vo holds only
VSG of Mp1. The cascode bias pairs are skewed diode-connected inverters, whose trip points move
with the input overdrive. We balanced them so that Mp1 and Mn1 keep 70 to 80 mV above Vdsat at the
self-bias point. Mp2 then keeps 0.12 V at ff_hot, which is above the 90 mV upward swing that the gain bench covers.

The switches are LVT because standard-threshold gates have a dead zone around mid-supply at
ss_cold. With them, S_o had a resistance high enough to make a +44 mV step overshoot by 0.2 V
and ring for 270 ns. LVT switches carry more channel charge, so their injection should be
checked in the density bench.

## Results

Schematic, no mismatch. Gain and phase margin come from benches/gain.sp and benches/stab.sp run
through signoff, currents from tools/size_inverter.py.

| Corner | I inverter (uA) | I total (uA) | gm (uS) | gain_db | pm_deg | UGF (MHz) |
|---|---|---|---|---|---|---|
| tt | 11.1 | 13.8 | 97 | 52.6 | 87.4 | 23 |
| ss_cold | 4.2 | 5.2 | 57 | 53.2 | 86.0 | 12 |
| ff_hot | 21.4 | 26.6 | 134 | 46.2 | 87.3 | 36 |

Settling to 0.1% of a step, from a separate transient that is not part of the project benches:
Cdv and Cv on vg, bottom plates stepped from sources through 1 kohm with 1 ns edges.

| Corner | +44 mV step (ns) | -72 mV step (ns) |
|---|---|---|
| tt | 50 | 51 |
| ss_cold | 80 | 92 |
| ff_hot | 33 | 33 |

## Benches

benches/gain.sp finds the self-bias point as the crossing of vo and vg in an open-loop sweep,
then sweeps vg over 8 mV around it in 1 uV steps. gain_db is the least |dvo/dvg| while vo is
within -105/+90 mV of the self-bias point: the largest packets of the settle bench plus 30 mV for
the comparator's threshold offset, which moves the residue window. The deck stops with an
error if the sweep does not cover that window.

benches/stab.sp breaks the loop at vg with three instances, because the loop closes inside the
subcircuit. The forward instance has S_o open, its vg driven through 1 F and held at the
self-bias point by a 1 GH inductor from vo. The feedback instance has S_o closed, its vo follows
the forward vo through a controlled source, and its vg is the return node with Cdv and Cv on it.
A third instance with S_o open and the same gate signal takes away the amplifier's own output
current, so the forward vo carries the current into S_o and Cint alone. pm_deg is read where
|v(return)/v(vg)| crosses 0 dB.

## Layout

layout/ut_integrator.tcl draws the block in Magic from the kit's device generators, with every
device, size and net of ip/ut_integrator.sp, and `make layout` writes
build/layout/ut_integrator.gds (never committed). doc/ut_integrator_layout.png is made from it by
`$PYTHON_EXE tools/layout_png.py build/layout/ut_integrator.gds doc/ut_integrator_layout.png`.

![ut_integrator layout](ut_integrator_layout.png)

Floorplan, bottom to top: a channel of metal3 tracks for the NMOS sources and drains; the NMOS row;
a channel for the gates; the PMOS row; a channel for the PMOS sources and drains; the capacitor
array. Every terminal reaches its track on a straight metal2 stub, and a net with tracks in more
than one channel is joined by a metal2 column at the left edge. S_az and S_o sit at the left end of
both rows, next to the vg column, so the vg tracks end at the input pair. vg runs at the outer edge
of each channel beside its row, with vss or vdda_int between it and vm; az, oe, azb and oeb meet in
the middle of the gate channel. The switch PMOS have their own n-well on vdd, 2.2 um from the
amplifier's n-well on vdda_int. Every device has its own guard ring, tied to vss (NMOS), vdda_int
or vdd.

Matching:

- Input pair and replica, in both rows: dummy, R1, A, R2, R3, B, R4, dummy, all the same unit
  finger in the same orientation. The two main fingers and the four replica fingers have the same
  centroid. The dummies have every terminal on the rail.
- Cint: 11 units in the middle two rows of an 8 x 4 array of 5 x 5 um units. The six vm units fill
  the bottom row, and shorted dummy units on vss fill the rest of the ring and the twelfth middle
  place. The top plates of Cint join a metal4 strap between the two rows, and the bottom plates
  (vint) join on metal3 with two narrow bridges under it.
- Mp2 is two fingers of 10 um and Mn2 one of 10 um. The kit's models are binned by finger width.
  In a first draft, fingers of 2.5 um took another bin than the schematic's 20 um and 10 um
  devices, and int_gain at ff_hot fell from 44.5 dB to 41.8 dB.

Area: 77.3 x 84.9 um (6562 um2); the capacitor array takes 69.9 x 25.2 um of it, and the routing
channels most of the rest. Extracted wiring: 417 fF in all. On vg it is 69 fF: 36.5 fF to vint (29 fF of it is the fringe that Magic finds
around the 11 MIM units, 2.6 fF a unit, on top of the kit model), 19 fF to vss, 2.8 fF to vm and
2.2 fF to vo. vo has 41 fF, vm 79 fF (36 fF to vss), vint 75 fF (26 fF to vss, mostly the bottom
plates to the substrate).

The estimated wire loads on the integrator's own ports (cw_vg, cw_vo, cw_vm, cw_az, cw_azb, cw_oe,
cw_oeb, cw_int) are gone from ip/ulutherm_afe.sp and benches/settle.sp. signoff/ulutherm.toml
gives ut_integrator its layout, so every whole-circuit bench simulates the extracted core.

Sign-off of the block alone: `signoff run signoff/ut_integrator.toml` (2026-12-26) ends SIGNOFF
PASS. It reports no DRC violation (KLayout deck and Magic's full rules), an LVS match of 41
devices and 10 ports, and the layout fault caught by LVS. int_gain on the extracted core is
shown below. Its bench, benches/gain_core.sp, is benches/gain.sp without the comparator, which is
not drawn yet and loads vo and vm with bare gates only at DC.

| Corner | int_gain extracted (dB) | schematic (dB) |
|---|---|---|
| tt | 52.25 | 52.26 |
| ss_cold | 53.00 | 53.05 |
| ff_hot | 44.45 | 44.50 |

Whole circuit at tt with the extracted core: `signoff sim signoff/ulutherm.toml gain --corner tt` gives
gain_db 52.25 dB. `signoff sim signoff/ulutherm.toml stab --corner tt` gives pm_deg 86.1 deg with the
UGF at 18.8 MHz, against 87.2 deg and 23.1 MHz on the schematic (`--schematic`). The UGF falls by the
parasitics on vg, vo and the Cint bottom plate. At the other corners, with `--corner ss_cold,ff_hot`,
pm_deg is 85.7 and 86.0 deg, with the UGF at 10.0 and 28.8 MHz. These stab figures are from the
bench that grounded the plates; the reworked bench, with the sampler holding phi2, reads 80.3, 69.8
and 78.8 deg in the sign-off run (README, Results). `signoff sim signoff/ulutherm.toml
settle` read 110.7 ns at tt and 351.1 ns at ss_cold, against 105.2 and
344.1 ns on the schematic with the estimated loads, and a limit of 400 ns.

## Not yet run

- The gain_core bench of signoff/ut_integrator.toml at the crossed corners. The benches of the
  whole circuit ran there with the drawn core ("Crossed corners" in doc/).
