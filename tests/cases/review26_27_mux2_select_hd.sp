* sky130_fd_sc_hd__mux2_1 at tt 125 C: S edges with A0 and A1 equal, X steady
* ------------------------------------------------------------------
* review26_27_mux2_select_hd.sp: supply energy of select edges that move no output
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 125

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va0  a0   0 $DATA
va1  a1   0 $DATA

* S rises at 1 ns and falls at 4 ns
vs   s    0 pwl(0 0 1n 0 {1n + $RAMP} 1.8 4n 1.8 {4n + $RAMP} 0)
cx   x    0 0.5f

x1 a0 a1 s vgnd vnb vpb vpwr x sky130_fd_sc_hd__mux2_1

.control
set num_threads=1
set numdgt=10
tran 1p 7.5n 0 1p
meas tran x_low min v(x) from=1n to=7n
meas tran x_high max v(x) from=1n to=7n
* static current of each state from the settled ends of its half
meas tran i_low avg i(vpwr) from=0.5n to=0.9n
meas tran ib_low avg i(vpb) from=0.5n to=0.9n
meas tran i_high avg i(vpwr) from=3.5n to=3.9n
meas tran ib_high avg i(vpb) from=3.5n to=3.9n
meas tran q_rise integ i(vpwr) from=1n to=4n
meas tran qb_rise integ i(vpb) from=1n to=4n
meas tran q_fall integ i(vpwr) from=4n to=7n
meas tran qb_fall integ i(vpb) from=4n to=7n
let rise_energy = -1.8 * (q_rise + qb_rise) + 1.8 * 3n * (i_high + ib_high)
let fall_energy = -1.8 * (q_fall + qb_fall) + 1.8 * 3n * (i_low + ib_low)
print x_low
print x_high
print rise_energy
print fall_energy
.endc
.end
