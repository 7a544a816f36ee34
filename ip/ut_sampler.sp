* ut_sampler: ordered switch phases, bs and reset latches, bottom-plate switches and sampling capacitors

.subckt ut_sampler vdd vss clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk

* CLOCK GATE
* clk is stopped by pd at the first gate, so in sleep only clkb toggles
xclkinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xgate clkb pd vss vss vdd vdd cg sky130_fd_sc_hd__nor2_1
xcgbuf cg vss vss vdd vdd cgd sky130_fd_sc_hd__buf_2
xcgn cg vss vss vdd vdd cgn sky130_fd_sc_hd__inv_1

* COMPARATOR WINDOW DELAY
* S_o must stay closed at least 50 ns after cclk so the amplifier absorbs the comparator's kickback.
* 700 kohm of res_xhigh_po into four unit caps, about 90 ns at tt and 70 ns at the fast corner.
xrd1 cgd rd1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xrd2 rd1 rd2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xrd3 rd2 rd3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xrd4 rd3 ramp vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xcd1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ramp is cleared at once when clk falls, so the next window starts from zero
xmclr ramp cgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long-channel detector limits crowbar current on the slow ramp to about 1 uA
xmpdet rampb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmndet rampb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwin rampb cgn vss vss vdd vdd win sky130_fd_sc_hd__nor2_1
xwinb win vss vss vdd vdd winb sky130_fd_sc_hd__inv_1

* COMPARATOR CLOCK
* cclk rises with clk while S_o is closed and falls once S_az has closed. The comparator's reset
* kick then lands in phi1, where the amplifier absorbs it long before S_az opens again.
xcclkn cgn azd vss vss vdd vdd cclkp sky130_fd_sc_hd__nor2_1
xcclk cclkp vss vss vdd vdd cclk sky130_fd_sc_hd__buf_2

* NON-OVERLAPPING PHASES
* oe falls before az rises and az falls before oe rises; feedback is taken after the drivers
xoec win azd vss vss vdd vdd oec sky130_fd_sc_hd__nor2_1
xazc winb oed vss vss vdd vdd azc sky130_fd_sc_hd__nor2_1
xoed oec vss vss vdd vdd oed sky130_fd_sc_hd__dlygate4sd3_1
xazd azc vss vss vdd vdd azd sky130_fd_sc_hd__dlygate4sd3_1
xazdb azd vss vss vdd vdd azdb sky130_fd_sc_hd__inv_1
xoedb oed vss vss vdd vdd oedb sky130_fd_sc_hd__inv_1

* plates return only after S_az has closed, and move to the packet only after S_o has closed
xph1c azdb ph2d vss vss vdd vdd ph1c sky130_fd_sc_hd__nor2_1
xph2c oedb ph1d vss vss vdd vdd ph2c sky130_fd_sc_hd__nor2_1
xph1d ph1c vss vss vdd vdd ph1d sky130_fd_sc_hd__dlygate4sd3_1
xph2d ph2c vss vss vdd vdd ph2d sky130_fd_sc_hd__dlygate4sd3_1

* BS AND RESET LATCHES
* Both are open only while the plates sit in their phi1 position. A new decision at cclk can then
* never move a packet already under way, and reset starts or ends only in phi1.
xbslat bs ph1d vss vss vdd vdd bsl bslb sky130_fd_sc_hd__dlxbp_1
xbsbload bsb vss vss vdd vdd bsbdummy sky130_fd_sc_hd__inv_1
xrstinv rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
* sleep forces the reset state without a clock
xrstlat rstb ph1d pdb vss vss vdd vdd rstlb sky130_fd_sc_hd__dlrtp_1
xrstl rstlb vss vss vdd vdd rstl sky130_fd_sc_hd__inv_1

* SWITCH DRIVERS
* reset closes S_az and S_o together and holds the plates in phi1
xazo azd rstl vss vss vdd vdd azp sky130_fd_sc_hd__or2_1
xoeo oed rstl vss vss vdd vdd oep sky130_fd_sc_hd__or2_1
xazbuf azp vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xazinv azp vss vss vdd vdd azb sky130_fd_sc_hd__inv_2
xoebuf oep vss vss vdd vdd oe sky130_fd_sc_hd__buf_2
xoeinv oep vss vss vdd vdd oeb sky130_fd_sc_hd__inv_2
xph1o ph1d rstl vss vss vdd vdd ph1 sky130_fd_sc_hd__or2_1
xph2o ph2d rstlb vss vss vdd vdd ph2 sky130_fd_sc_hd__and2_1

* plate selection: Cdv to vbe1 in phi1 and to vbe8 for bs = 0. For bs = 1 Cdv floats, which moves no
* charge, and keeps its 530 fF off vbe1 while Cv draws its packet from that node.
xsdv8 ph2 bslb vss vss vdd vdd sdv8 sky130_fd_sc_hd__and2_1
xsv0 ph2 bslb ph1 vss vss vdd vdd sv0 sky130_fd_sc_hd__a21o_1
xsv1 ph2 bsl vss vss vdd vdd sv1 sky130_fd_sc_hd__and2_1
xsdv1b ph1 vss vss vdd vdd sdv1b sky130_fd_sc_hd__inv_1
xsdv8b sdv8 vss vss vdd vdd sdv8b sky130_fd_sc_hd__inv_1
xsv1b sv1 vss vss vdd vdd sv1b sky130_fd_sc_hd__inv_1

* BOTTOM-PLATE SWITCHES
* transmission gates on the vbe nodes, which sit near 0.8 V; about 3 kohm, under 2 ns against Cdv
xmdv1n vbe1 ph1 bdv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdv1p vbe1 sdv1b bdv vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdv8n vbe8 sdv8 bdv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdv8p vbe8 sdv8b bdv vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv1n vbe1 sv1 bv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmv1p vbe1 sv1b bv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmv0n bv sv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SAMPLING CAPACITORS
* Cdv is ten units (alpha), Cv one unit; top plates on vg
xcdv0 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv1 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv2 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv3 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv4 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv5 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv6 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv7 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv8 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv9 vg bdv sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcv vg bv sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends ut_sampler
