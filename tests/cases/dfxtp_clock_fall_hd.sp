* sky130_fd_sc_hd__dfxtp_1 at tt 125 C: supply energy of one CLK fall that moves no output
* ------------------------------------------------------------------
* dfxtp_clock_fall_hd.sp: second deck for the input pins' own energy
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 125

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
* D high throughout; a clock rise at 1 ns stores 1, and the clock fall at 6 ns is measured
vclk clk  0 pwl(0 0 1n 0 1.1n 1.8 6n 1.8 {6n + $RAMP} 0)
vd   d    0 1.8
cq   q    0 $LOAD
x1 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set numdgt=10
tran 0.5p 10n 0 2p
meas tran q_high find v(q) at=5.9n
meas tran q_after find v(q) at=10n
* static current of each state, from the settled ends of the transient
meas tran i_before avg i(vpwr) from=5.5n to=5.9n
meas tran ib_before avg i(vpb) from=5.5n to=5.9n
meas tran i_after avg i(vpwr) from=9.5n to=10n
meas tran ib_after avg i(vpb) from=9.5n to=10n
meas tran q_vpwr integ i(vpwr) from=6n to=10n
meas tran q_vpb integ i(vpb) from=6n to=10n
let crossing = 6n + $RAMP / 2
let static = -1.8 * ((i_before + ib_before) * (crossing - 6n) + (i_after + ib_after) * (10n - crossing))
let fall_energy = -1.8 * (q_vpwr + q_vpb) - static
print q_high q_after fall_energy static
.endc
.end
