# Power switch

ut_pwrsw feeds the two switched analog rails from the always-on vdd. Each rail has a
pfet_01v8_hvt header, whose gate is pd, and a minimum nfet_01v8 clamp on the same gate, which holds
the rail at vss in sleep so that no node of the integrator or the front end floats. The HVT headers
keep the sleep leakage low.

| Port | Description |
|---|---|
| vdd | always-on supply, sources and n-well of the headers |
| vss | ground, sources of the clamps |
| pd | power-down, high in sleep |
| vdda_fe | front-end rail, 2/0.15 um header |
| vdda_int | integrator rail, 8/0.15 um header |

## Rail currents

The headers' loads come from a whole-circuit run in conversion at 1 MHz with the logic as kit
cells, benches/rail_current.sp (benches/power.sp with the header currents saved, from 1 us after
en rises through four conversion cycles), run as `signoff sim benches/datasheet.toml rail_current
--corner tt,ss_cold,ff_hot --schematic -j 1` (2026-12-27, schematic). The largest current averaged
over 100 ns loads ut_pwrsw's own bench at each corner. The peaks come from the switching edges and
last under 2 ns a cycle.

| Corner | Integrator, largest 100 ns (uA) | average (uA) | peak (uA) | Front end, largest 100 ns (uA) | average (uA) | peak (uA) |
|---|---|---|---|---|---|---|
| tt | 13.74 | 13.55 | 21.5 | 4.09 | 4.07 | 4.57 |
| ss_cold | 5.35 | 5.10 | 10.8 | 2.84 | 2.80 | 3.18 |
| ff_hot | 26.24 | 26.09 | 36.7 | 5.93 | 5.91 | 6.27 |

The front end's two branches, each (vdd - VBE)/R, draw 4.1 uA at tt and 5.9 uA at ff_hot.

## Layout

layout/ut_pwrsw.tcl draws the block in Magic from the kit's device generators, and `make layout`
writes build/layout/ut_pwrsw.gds next to the integrator's. doc/ut_pwrsw_layout.png is made by
`$PYTHON_EXE tools/layout_png.py build/layout/ut_pwrsw.gds doc/ut_pwrsw_layout.png --width 420`.

![ut_pwrsw layout](ut_pwrsw_layout.png)

- The integrator's header and clamp form the left column, the front end's the right. Each column
  is mirrored so that its drains face a 1 um metal2 rail at the outer edge, reached by metal1
  straps across the guard rings.
- The headers share one n-well on vdd. Their sources meet between the columns and a metal1 spine
  takes them to a metal2 vdd bar along the top. The clamps' sources do the same to the vss bar along
  the bottom. Every guard ring takes its supply through contacts under the source strap.
- pd runs on metal1 from each header's gate contact down to its clamp's, and across the channel
  between the rows.
- Each device is one finger, so the headers keep the model bins of the schematic's 8 um and 2 um
  devices.

Area: 7.4 x 15.4 um (113.4 um2). Extracted wiring: 13.9 fF in all, 5.6 fF of it between vdd and vss.

## Sign-off

`signoff run signoff/ut_pwrsw.toml` (2026-12-27) ends SIGNOFF PASS. It reports no DRC violation
(KLayout deck and Magic's full rules), an LVS match of 4 devices and 5 ports, and the planted layout
fault (the front-end header drawn 8 um wide) caught by LVS.

benches/pwrsw_drop.sp holds pd low and loads each rail with the largest current above, then
raises pd, stops the loads and times each rail's fall to 0.1 V through its clamp alone. The rails
carry the capacitance that benches/rail_cap.sp reads at 1 MHz (`signoff sim
benches/datasheet.toml rail_cap --corner tt,ss_cold,ff_hot`, 2026-12-27, extracted integrator): at
most 231 fF from the integrator and 13 fF from the front end, with the route estimates of
ut_routes on top. The limits and their reasons are in signoff/ut_pwrsw.limits.toml.

| Row | Corner | Extracted | Schematic | Limit |
|---|---|---|---|---|
| pwrsw_drop_int (mV) | tt | 6.60 | 6.60 | 20 |
| | ss_cold | 3.32 | 3.32 | |
| | ff_hot | 11.18 | 11.18 | |
| pwrsw_drop_fe (mV) | tt | 8.25 | 8.25 | 15 |
| | ss_cold | 7.63 | 7.63 | |
| | ff_hot | 10.54 | 10.54 | |
| pwrsw_fall_int (ns) | tt | 3.51 | 3.46 | 1000 |
| | ss_cold | 4.81 | 4.73 | |
| | ff_hot | 2.91 | 2.86 | |
| pwrsw_fall_fe (ns) | tt | 0.58 | 0.55 | 1000 |
| | ss_cold | 0.75 | 0.72 | |
| | ff_hot | 0.47 | 0.45 | |

The extraction is of capacitance only, so the drops are the same on both netlists and are the
headers' own: 430 to 610 ohm for the 8 um header and 1.8 to 2.6 kohm for the 2 um header over the
three corners. The metal2 rails would add about 1.5 ohm. The fall is set by the clamps and the
load capacitance, and the extracted wiring slows it by 2 to 5 %.
