* sg13g2_a21oi_1 at typ 25 C: state A1&A2&!B1 by a plain operating point
* ------------------------------------------------------------------
* a21oi_op_sg13.sp: plain operating point of one leakage state
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25
.option gmin=1e-15

vdd vdd 0 1.2
vss vss 0 0
va1 a1  0 1.2
va2 a2  0 1.2
vb1 b1  0 0
x1 y a1 a2 b1 vdd vss sg13g2_a21oi_1

.control
set num_threads=1
set numdgt=10
op
let current_vdd = i(vdd)
let current_vss = i(vss)
let current_va1 = i(va1)
let current_va2 = i(va2)
let current_vb1 = i(vb1)
let output_y = v(y)
print current_vdd current_vss current_va1 current_va2 current_vb1 output_y
.endc
.end
