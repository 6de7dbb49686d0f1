* two cells in the kit's port order, for the netlist converter tests
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK
+ D RESET_B VDD VSS
XI0 Q Q_N CLK D RESET_B VDD VSS flop_core
.ends

.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XI0 GCLK CLK GATE VDD VSS gate_core
.ends
