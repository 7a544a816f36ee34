* ut_integrator: self-biased cascoded-inverter integrator with replica, Cint and its two switches

.subckt ut_integrator vdda_int vdd vss vg vo vm az azb oe oeb

* INPUT PAIR
* Two unit fingers each. The overdrive sum is fixed by VDD and the thresholds, so the current is set
* by W/L alone: 4.2 uA and 57 uS at ss_cold, 11 uA at tt, 21 uA at ff_hot. L of 1.2 um keeps the
* current in budget at the 0.42 um minimum width and keeps the gate load on vg near 10 fF.
xmp1a p1 vg vdda_int vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b p1 vg vdda_int vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1a n1 vg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1b n1 vg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODES
* Wide for a small Vdsat at the ff_hot current (0.16 V p, 0.10 V n at 21 uA), because the room
* above the self-bias point there is only |Vtp| of Mp1, about 0.2 V.
xmp2 vo vbp p1 vdda_int sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 vo vbn n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REPLICA
* One eighth of the main inverter: the same unit fingers, four in series instead of two in
* parallel, and cascodes at W/8. Input and output are tied, so vm is the self-bias point.
* The stack settles 7 to 11 mV below the main self-bias point over the corners.
xmp1r1 rp1 vm vdda_int vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1r2 rp2 vm rp1 vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1r3 rp3 vm rp2 vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1r4 pr vm rp3 vdda_int sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2r vm vbp pr vdda_int sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2r vm vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmn1r4 nr vm rn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1r3 rn3 vm rn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1r2 rn2 vm rn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1r1 rn1 vm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIAS
* Two skewed diode pairs, each an inverter with input tied to output, so there is no zero-current
* state and no start-up loop. Their trip points track the input pair's overdrive.
* vbp sits 0.12 to 0.22 V below vm with the NMOS at twice the W/L of the PMOS.
xmbpp vbp vbp vdda_int vdda_int sky130_fd_pr__pfet_01v8_lvt w=0.5 l=9.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbpn vbp vbp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbn sits 0.12 to 0.31 V above vm with the PMOS at 14 times the W/L of the NMOS.
xmbnp vbn vbn vdda_int vdda_int sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbnn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=19.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATING CAPACITOR
* Cint of 11 units keeps the residue to +56/-72 mV, top plates on vg
xcint1 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint2 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint3 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint4 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint5 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint6 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint7 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint8 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint9 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint10 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint11 vg vint sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SWITCHES
* LVT transmission gates at L = 0.35 um. Standard-threshold gates leave a dead zone around
* mid-supply at ss_cold, and the resulting S_o resistance made the step ring for 270 ns.
* The PMOS is twice as wide because near the self-bias point, with its well on vdd, its overdrive
* is about half the NMOS one, so the two channel charges roughly cancel when a switch opens.
xsazn vg az vo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsazp vg azb vo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xson vint oe vo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsop vint oeb vo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REPLICA DECOUPLING
* Six units on vm match the roughly 330 fF that vo sees in phi2, so the comparator's kickback moves
* both inputs alike during its decision.
xcm1 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm2 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm3 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm4 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm5 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm6 vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends ut_integrator
