.subckt dewtrip_decoder vdd vss code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

* code complements
xinv0 code0 vss vss vdd vdd code0_n sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd code1_n sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd code2_n sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd code3_n sky130_fd_sc_hd__inv_1

* sel k is high when every input is low, so bit i takes code i_n where k has a one
xnor0 code0 code1 code2 code3 vss vss vdd vdd sel0 sky130_fd_sc_hd__nor4_1
xnor1 code0_n code1 code2 code3 vss vss vdd vdd sel1 sky130_fd_sc_hd__nor4_1
xnor2 code0 code1_n code2 code3 vss vss vdd vdd sel2 sky130_fd_sc_hd__nor4_1
xnor3 code0_n code1_n code2 code3 vss vss vdd vdd sel3 sky130_fd_sc_hd__nor4_1
xnor4 code0 code1 code2_n code3 vss vss vdd vdd sel4 sky130_fd_sc_hd__nor4_1
xnor5 code0_n code1 code2_n code3 vss vss vdd vdd sel5 sky130_fd_sc_hd__nor4_1
xnor6 code0 code1_n code2_n code3 vss vss vdd vdd sel6 sky130_fd_sc_hd__nor4_1
xnor7 code0_n code1_n code2_n code3 vss vss vdd vdd sel7 sky130_fd_sc_hd__nor4_1
xnor8 code0 code1 code2 code3_n vss vss vdd vdd sel8 sky130_fd_sc_hd__nor4_1
xnor9 code0_n code1 code2 code3_n vss vss vdd vdd sel9 sky130_fd_sc_hd__nor4_1
xnor10 code0 code1_n code2 code3_n vss vss vdd vdd sel10 sky130_fd_sc_hd__nor4_1
xnor11 code0_n code1_n code2 code3_n vss vss vdd vdd sel11 sky130_fd_sc_hd__nor4_1
xnor12 code0 code1 code2_n code3_n vss vss vdd vdd sel12 sky130_fd_sc_hd__nor4_1
xnor13 code0_n code1 code2_n code3_n vss vss vdd vdd sel13 sky130_fd_sc_hd__nor4_1
xnor14 code0 code1_n code2_n code3_n vss vss vdd vdd sel14 sky130_fd_sc_hd__nor4_1
xnor15 code0_n code1_n code2_n code3_n vss vss vdd vdd sel15 sky130_fd_sc_hd__nor4_1
.ends dewtrip_decoder
