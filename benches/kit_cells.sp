* KIT CELLS OF THE BLOCKS
* signoff extracts only the kit cells a deck instantiates, and the plain netlist leaves the latch
* nodes in ut_sampler with almost no capacitance, so a closed latch can settle in its other state.
* One instance of each here comes first in the netlist, and ngspice ignores the later plain copy.
* Their own supply pin keeps them out of any measured current.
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
