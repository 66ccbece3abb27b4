* ------------------------------------------------------------------
* bridge_no_transistor.spice: a21oi_1 ports with resistors only
* ------------------------------------------------------------------
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
R0 a_199_47# VGND 1e6
R1 a_113_297# VPWR 1e6
R2 Y a_113_297# 1e6
R3 VGND Y 1e6
.ends
