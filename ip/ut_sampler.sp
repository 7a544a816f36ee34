* ut_sampler: switch phases, bs and reset latches, bottom-plate switches and sampling capacitors

.subckt ut_sampler vdd vss clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk

* Gates take the smallest width that drives their load (n 0.42/0.18, p 0.84/0.18), so each
* edge moves only a few femtofarads. Diffusions are 0.29 um long. The gates are 0.18 um long, not
* the 0.15 um minimum, because in sleep at ff and 70 C the 0.15 um gates leaked about 200 nA and
* the 0.18 um ones about 10 nA (doc/attempts, pd_current_fast). The bottom-plate switches are
* sized below; in sleep no voltage lies across them.

* CLOCK GATE
* pd stops the clock at the first gate. In sleep clk only toggles the gates of this NAND, and
* that charge is drawn from the clock's driver.
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkgbp1 clkgb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclkgbp2 clkgb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclkgbn1 clkgb clk clkgbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkgbn2 clkgbn pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR WINDOW
* While clk is high a 0.42/4 um PMOS charges six MIM units, so late rises about 55 ns (ff_hot)
* to 165 ns (ss_cold) after clk. S_o stays closed that long, so the amplifier absorbs the
* comparator's kickback. The delay tracks the amplifier's own speed, since both are set by the
* same overdrive. The ramp is discharged within a few ns when clk falls.
xrampp ramp clkgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrampn ramp clkgb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcramp1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcramp2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcramp3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcramp4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcramp5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcramp6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 1 um detector keeps the crowbar current on the slow ramp near 10 uA
xdetp det ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetn det ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* late = clk high and ramp charged: it falls with clk itself, while the ramp discharges
xlatep1 late1 det vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlatep2 late clkgb late1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlaten1 late det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlaten2 late clkgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NON-OVERLAPPING PHASES
* One ring of four phases (bottom-plate sampling). When clk falls: S_az opens, then the phi1 plate
* switches, then S_o closes, then the phi2 plate switches. Each step waits for the gate that drives
* the step before it, not for a delay: ph1 is azb inverted, so the plates leave phi1 only once az and
* azb have both switched and vg's charge is frozen. The plate switches' channel charge then stays
* on the bottom plates, which phi2 drives to vbe1 or vbe8 again, so none reaches Cint. When late
* rises the order is reversed: S_o opens, then the phi2 plate switches, then S_az closes, then the
* phi1 plate switches. The ring's state follows late and rstl alone, one static state for each.
* It runs in reset too, so the reset latch below still opens.
xlatebp lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatebn lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* azc = late and not ph2c: S_az closes once the phi2 plate switches are off
xazcp1 azc1 lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xazcp2 azc ph2c azc1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xazcn1 azc lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazcn2 azc ph2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazcbp azcb azc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazcbn azcb azc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* oec = not late and not ph1: S_o closes once the phi1 plate switches are off
xoecp1 oec1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xoecp2 oec late oec1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xoecn1 oec ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoecn2 oec late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoecbp oecb oec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoecbn oecb oec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ph2c = not oeb and not ph1, from S_o's own PMOS gate: the plates move only once S_o is closed, and
* when late rises they leave phi2 only once S_o is open, whatever load its gates carry
xph2cp1 ph2c1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xph2cp2 ph2c oeb ph2c1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xph2cn1 ph2c ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph2cn2 ph2c oeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph2cbp ph2cb ph2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xph2cbn ph2cb ph2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lat = clk high, azc and ph1: the latches below open only in phi1 with its plates connected, and
* close first when clk falls. In reset ph1 is held, and lat follows late.
xlatp1 lat1 clkgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlatp2 lat2 azcb lat1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlatp3 lat ph1b lat2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlatn1 lat clkgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatn2 lat azcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatn3 lat ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatbp latb lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatbn latb lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR CLOCK
* cclk is a pulse of 9 to 28 ns from each rising clk edge, long enough for the StrongARM to
* regenerate from a fraction of a millivolt. The comparator is then back in reset long before the
* window ends, and its reset kick lands while S_o is closed, where the amplifier absorbs it. Only
* the set-reset latch holds the decision through the window, with nothing switching around it
* when the window ends on a step that the solver may take large (design notes). A 0.42/4 um PMOS
* into 40 fF sets the width.
xcdlyp cdly clkgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdlyn cdly clkgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xccdly cdly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcclkp1 cclk1 clkgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcclkp2 cclk cdly cclk1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcclkn1 cclk clkgb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcclkn2 cclk cdly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RESET LATCH
* Open only in lat, where reset forces nothing the ring does not already hold (S_az closed,
* S_o open, plates in phi1), so reset starts and ends without a glitch. pd sets it without a
* clock. Static in both states: the hold gate closes the loop through rstl.
xrsttn rst lat rstin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsttp rst latb rstin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsthn rstl latb rstin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsthp rstl lat rstin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstbp1 rstb1 rstin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrstbp2 rstlb pd rstb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrstbn1 rstlb rstin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstbn2 rstlb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstlp rstl rstlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrstln rstl rstlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BS LATCH
* Open only in lat, after the decision has settled and while the plates sit in phi1. Through
* phi2 and the next comparator window the plates are selected by bsl, which is driven by an
* inverter through the hold gate, never left floating. An inverter isolates the comparator's
* latch: fed straight from bs, the hold loop pulled q down through the input gate as it opened
* and flipped the decision (design notes).
xbsnp bsn bs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbsnn bsn bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsttn bsn lat bsin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsttp bsn latb bsin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsthn bslb latb bsin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsthp bslb lat bsin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bsl = not (bsin or pd), so sleep leaves the latch in a defined state
xbslp1 bsl1 bsin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xbslp2 bsl pd bsl1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xbsln1 bsl bsin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsln2 bsl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbslbp bslb bsl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbslbn bslb bsl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bsb gets the same inverter load as bs, so the comparator's latch sees equal loads
xbsbp bsbload bsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbsbn bsbload bsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SWITCH DRIVERS
* Reset closes S_az and S_o together and holds the plates in phi1: oe = oec or rstl,
* az = azc or rstl, and ph1 follows az. Left floating through sleep, the plates followed vg up at
* wake and kicked it by 0.4 V when they first met vbe1 (design notes).
xoep1 oe oecb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoep2 oe rstlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoen1 oe oecb oen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoen2 oen rstlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoebp oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoebn oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

xazp1 az azcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazp2 az rstlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazn1 az azcb azn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazn2 azn rstlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazbp azb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazbn azb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ph1 = not azb, which is az delayed: in reset and sleep az is held, and so is ph1
xph1p ph1 azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xph1n ph1 azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph1bp ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xph1bn ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PLATE SELECTION
* Cdv on vbe1 in phi1, to vbe8 for bs = 0, and left on vbe1 for bs = 1. No plate floats in phi2: a
* floating plate would keep its switch's turn-off charge and hand it to Cint. Cv on vss in phi1 and
* for bs = 0, to vbe1 for bs = 1.
* sdv1 = ph1 or bsl: Cdv's vbe1 switch stays closed across the edge for bs = 1
xsdv1p1 sdv1 ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdv1p2 sdv1 bslb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdv1n1 sdv1 ph1b sdv1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv1n2 sdv1n bslb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv1bp sdv1b sdv1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdv1bn sdv1b sdv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sdv8 = ph2c and not bsl and not rstl
xsdv8p1 sdv81 ph2cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsdv8p2 sdv82 bsl sdv81 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsdv8p3 sdv8 rstl sdv82 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsdv8n1 sdv8 ph2cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv8n2 sdv8 bsl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv8n3 sdv8 rstl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv8bp sdv8b sdv8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdv8bn sdv8b sdv8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sv1 = ph2c and bsl and not rstl
xsv1p1 sv11 ph2cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsv1p2 sv12 bslb sv11 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsv1p3 sv1 rstl sv12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsv1n1 sv1 ph2cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1n2 sv1 bslb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1n3 sv1 rstl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1bp sv1b sv1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsv1bn sv1b sv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sv0 = ph1 or not bsl: Cv's vss switch stays closed across the edge for bs = 0
xsv0p1 sv0 ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsv0p2 sv0 bsl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsv0n1 sv0 ph1b sv0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv0n2 sv0n bsl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BOTTOM-PLATE SWITCHES
* LVT transmission gates at L = 0.35 um on the vbe nodes, which sit near 0.8 V, about mid-supply at
* 1.62 V. Standard-threshold gates of 1/0.15 and 2/0.15 um had so little overdrive there at ss_cold
* that the -VBE packet, with Cdv held on vbe1, settled in 473 ns (design notes). With bottom-plate
* sampling their channel charge stays on the bottom plates, so Cdv's gates are made 3 and 6 um wide
* at no cost in accuracy. Cv's vss switch has the full supply on its gate.
xmdv1n vbe1 sdv1 bdv vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdv1p vbe1 sdv1b bdv vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdv8n vbe8 sdv8 bdv vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdv8p vbe8 sdv8b bdv vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmv1n vbe1 sv1 bv vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmv1p vbe1 sv1b bv vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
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
