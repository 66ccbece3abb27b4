* a21oi_1 at tt 25 C: state !A1&!A2&B1 by a plain operating point
* ------------------------------------------------------------------
* a21oi_op_hd.sp: plain operating point of one leakage state
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-15

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va1  a1   0 0
va2  a2   0 0
vb1  b1   0 1.8
x1 a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_1

.control
set num_threads=1
set numdgt=10
op
let current_vpwr = i(vpwr)
let current_vgnd = i(vgnd)
let current_vpb = i(vpb)
let current_vnb = i(vnb)
let output_y = v(y)
print current_vpwr current_vgnd current_vpb current_vnb output_y
.endc
.end
