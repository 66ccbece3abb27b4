* a21oi_1 at tt 25 C: 1 kohm across X2, state !A1&!A2&B1 by a plain operating point
* ------------------------------------------------------------------
* a21oi_bridge_hd.sp: bridged copy of a21oi_1 in one state
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option gmin=1e-15

* the kit's a21oi_1 with X2's drain and source joined through 1 kohm
.subckt a21oi_1_x2_bridged A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_113_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR A2 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
rbridge Y a_113_297# 1000
.ends

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va1  a1   0 0
va2  a2   0 0
vb1  b1   0 1.8
x1 a1 a2 b1 vgnd vnb vpb vpwr y a21oi_1_x2_bridged

.control
set num_threads=1
set numdgt=10
op
let current_vpwr = i(vpwr)
let current_vgnd = i(vgnd)
let current_vpb = i(vpb)
let current_vnb = i(vnb)
let output_y = v(y)
let node_a_113_297 = v(x1.a_113_297#)
print current_vpwr current_vgnd current_vpb current_vnb output_y node_a_113_297
.endc
.end
