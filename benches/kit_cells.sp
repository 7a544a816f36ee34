* Kit cells used inside the blocks, one instance of each, for every bench that runs ut_sampler.
* signoff supplies extracted netlists of the kit cells (junction areas and wiring capacitance)
* only for those a deck instantiates itself. The cells inside ut_sampler would otherwise reach
* ngspice from the kit's plain netlist, whose storage nodes carry almost no capacitance, and a
* closed latch could then settle in its other state. ngspice keeps the first definition of a
* subcircuit and ignores the later plain one (its log says "redefinition of .subckt ... ignored"),
* so these instances give the cells inside the block the extracted netlists. Inputs are tied low,
* outputs are left open, and the cells sit on their own supply pin so that they add nothing to a
* measured supply current.
.subckt ut_kit_cells vkit vss
xinv1 vss vss vss vkit vkit inv1 sky130_fd_sc_hd__inv_1
xinv2 vss vss vss vkit vkit inv2 sky130_fd_sc_hd__inv_2
xbuf2 vss vss vss vkit vkit buf2 sky130_fd_sc_hd__buf_2
xnor2 vss vss vss vss vkit vkit nor2 sky130_fd_sc_hd__nor2_1
xor2 vss vss vss vss vkit vkit or2 sky130_fd_sc_hd__or2_1
xand2 vss vss vss vss vkit vkit and2 sky130_fd_sc_hd__and2_1
xa21o vss vss vss vss vss vkit vkit a21o sky130_fd_sc_hd__a21o_1
xdly vss vss vss vkit vkit dly sky130_fd_sc_hd__dlygate4sd3_1
xdlxbp vss vss vss vss vkit vkit dlxq dlxqb sky130_fd_sc_hd__dlxbp_1
xdlrtp vss vss vkit vss vss vkit vkit dlrq sky130_fd_sc_hd__dlrtp_1
.ends ut_kit_cells
