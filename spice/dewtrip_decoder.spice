.subckt dewtrip_decoder vquiet vdd vss code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b

* code latches
* the pins follow vdd, so they enter through level shifters from the vdd domain. a plain gate on
* vquiet would draw microamperes from the held rail while a pin passes mid level, and the
* cross-coupled stage keeps the code without current while vdd is gone
xshift0 code0 vdd vss vquiet vquiet code0_p sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
xshift1 code1 vdd vss vquiet vquiet code1_p sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
xshift2 code2 vdd vss vquiet vquiet code2_p sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
xshift3 code3 vdd vss vquiet vquiet code3_p sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
xinvert0 code0_p vss vss vquiet vquiet code0_n sky130_fd_sc_hd__inv_1
xinvert1 code1_p vss vss vquiet vquiet code1_n sky130_fd_sc_hd__inv_1
xinvert2 code2_p vss vss vquiet vquiet code2_n sky130_fd_sc_hd__inv_1
xinvert3 code3_p vss vss vquiet vquiet code3_n sky130_fd_sc_hd__inv_1

* supply sense
* the only gate on vquiet whose input follows vdd. its four-high nmos stack keeps the current
* from vquiet near 2 nA at tt while vdd sits at 0.5 V. enable rises near half of vquiet
xsense vdd vdd vdd vdd vss vss vquiet vquiet off sky130_fd_sc_hd__nand4_1
xenable off vss vss vquiet vquiet enable sky130_fd_sc_hd__inv_1

* low pair predecode with enable
xlow0 enable code0_n code1_n vss vss vquiet vquiet low0_n sky130_fd_sc_hd__nand3_1
xlow1 enable code0_p code1_n vss vss vquiet vquiet low1_n sky130_fd_sc_hd__nand3_1
xlow2 enable code0_n code1_p vss vss vquiet vquiet low2_n sky130_fd_sc_hd__nand3_1
xlow3 enable code0_p code1_p vss vss vquiet vquiet low3_n sky130_fd_sc_hd__nand3_1

* high pair predecode
xhigh0 code2_n code3_n vss vss vquiet vquiet high0_n sky130_fd_sc_hd__nand2_1
xhigh1 code2_p code3_n vss vss vquiet vquiet high1_n sky130_fd_sc_hd__nand2_1
xhigh2 code2_n code3_p vss vss vquiet vquiet high2_n sky130_fd_sc_hd__nand2_1
xhigh3 code2_p code3_p vss vss vquiet vquiet high3_n sky130_fd_sc_hd__nand2_1

* one-hot outputs
xsel0 low0_n high0_n vss vss vquiet vquiet sel0 sky130_fd_sc_hd__nor2_1
xsel1 low1_n high0_n vss vss vquiet vquiet sel1 sky130_fd_sc_hd__nor2_1
xsel2 low2_n high0_n vss vss vquiet vquiet sel2 sky130_fd_sc_hd__nor2_1
xsel3 low3_n high0_n vss vss vquiet vquiet sel3 sky130_fd_sc_hd__nor2_1
xsel4 low0_n high1_n vss vss vquiet vquiet sel4 sky130_fd_sc_hd__nor2_1
xsel5 low1_n high1_n vss vss vquiet vquiet sel5 sky130_fd_sc_hd__nor2_1
xsel6 low2_n high1_n vss vss vquiet vquiet sel6 sky130_fd_sc_hd__nor2_1
xsel7 low3_n high1_n vss vss vquiet vquiet sel7 sky130_fd_sc_hd__nor2_1
xsel8 low0_n high2_n vss vss vquiet vquiet sel8 sky130_fd_sc_hd__nor2_1
xsel9 low1_n high2_n vss vss vquiet vquiet sel9 sky130_fd_sc_hd__nor2_1
xsel10 low2_n high2_n vss vss vquiet vquiet sel10 sky130_fd_sc_hd__nor2_1
xsel11 low3_n high2_n vss vss vquiet vquiet sel11 sky130_fd_sc_hd__nor2_1
xsel12 low0_n high3_n vss vss vquiet vquiet sel12 sky130_fd_sc_hd__nor2_1
xsel13 low1_n high3_n vss vss vquiet vquiet sel13 sky130_fd_sc_hd__nor2_1
xsel14 low2_n high3_n vss vss vquiet vquiet sel14 sky130_fd_sc_hd__nor2_1
xsel15 low3_n high3_n vss vss vquiet vquiet sel15 sky130_fd_sc_hd__nor2_1

* complements for the pmos halves
xselb0 sel0 vss vss vquiet vquiet sel0b sky130_fd_sc_hd__inv_1
xselb1 sel1 vss vss vquiet vquiet sel1b sky130_fd_sc_hd__inv_1
xselb2 sel2 vss vss vquiet vquiet sel2b sky130_fd_sc_hd__inv_1
xselb3 sel3 vss vss vquiet vquiet sel3b sky130_fd_sc_hd__inv_1
xselb4 sel4 vss vss vquiet vquiet sel4b sky130_fd_sc_hd__inv_1
xselb5 sel5 vss vss vquiet vquiet sel5b sky130_fd_sc_hd__inv_1
xselb6 sel6 vss vss vquiet vquiet sel6b sky130_fd_sc_hd__inv_1
xselb7 sel7 vss vss vquiet vquiet sel7b sky130_fd_sc_hd__inv_1
xselb8 sel8 vss vss vquiet vquiet sel8b sky130_fd_sc_hd__inv_1
xselb9 sel9 vss vss vquiet vquiet sel9b sky130_fd_sc_hd__inv_1
xselb10 sel10 vss vss vquiet vquiet sel10b sky130_fd_sc_hd__inv_1
xselb11 sel11 vss vss vquiet vquiet sel11b sky130_fd_sc_hd__inv_1
xselb12 sel12 vss vss vquiet vquiet sel12b sky130_fd_sc_hd__inv_1
xselb13 sel13 vss vss vquiet vquiet sel13b sky130_fd_sc_hd__inv_1
xselb14 sel14 vss vss vquiet vquiet sel14b sky130_fd_sc_hd__inv_1
xselb15 sel15 vss vss vquiet vquiet sel15b sky130_fd_sc_hd__inv_1

* n-well of the cell row on vquiet, about 120 um of cells
xwell vss vquiet sky130_fd_pr__model__parasitic__diode_ps2nw area=170 perim=245
.ends dewtrip_decoder
