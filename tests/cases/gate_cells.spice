* cell port lists for the gate netlist writer test
.subckt sky130_fd_sc_hd__and2_0 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
