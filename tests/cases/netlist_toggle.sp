* toggle, kit cells from netlist_toggle.json
.subckt toggle clk d q qb vdd vss
xu0 clk d vss vss vdd vdd state sky130_fd_sc_hd__dfxtp_1
xu1 state vss vss vdd vdd net7 sky130_fd_sc_hd__inv_1
xq_driver state vss vss vdd vdd q sky130_fd_sc_hd__buf_2
xqb_driver net7 vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
.ends toggle
