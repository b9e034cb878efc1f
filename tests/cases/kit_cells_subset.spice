* Port lists of three sky130_fd_sc_hd cells, in the kit's order

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
.ends
