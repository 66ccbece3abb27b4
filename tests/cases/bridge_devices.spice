* ------------------------------------------------------------------
* bridge_devices.spice: a21oi_1 ports with a special and an unknown device
* ------------------------------------------------------------------
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A2 a_199_47# VNB sky130_fd_pr__unknown_device w=650000u l=150000u
.ends
