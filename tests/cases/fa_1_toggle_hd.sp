* fa_1 at tt 25 C: A toggling every 10 ns, B low, CIN high, 5 fF on COUT and SUM
* ------------------------------------------------------------------
* fa_1_toggle_hd.sp: average internal, switching and leakage power
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-15 method=gear

* A rises at 5 ns and falls at 15 ns of every 20 ns period, with 100 ps ramps
vpwr  vpwr 0 1.8
vgnd  vgnd 0 0
vpb   vpb  0 1.8
vnb   vnb  0 0
va    a    0 dc 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)
vb    b    0 0
vcin  cin  0 1.8
ccout cout 0 5f
csum  sum  0 5f
x1 a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1

.control
set num_threads=1
set numdgt=10

* leakage of the two states, each held half the time
op
let leak_low = -1.8 * (i(vpwr) + i(vpb))
alter va dc=1.8
op
let leak_high = -1.8 * (i(vpwr) + i(vpb))
alter va dc=0
let leakage = (op1.leak_low + leak_high) / 2

* The first period is left out, because it starts from the operating point.
* Four periods follow, each with one rise and one fall of both outputs.
tran 1p 100n 0 2p
meas tran q_vpwr integ i(vpwr) from=20n to=100n
meas tran q_vpb integ i(vpb) from=20n to=100n
meas tran cout_high find v(cout) at=34.9n
meas tran cout_low find v(cout) at=44.9n
let supply = -1.8 * (q_vpwr + q_vpb) / 80n
* the supply gives C V^2 to each load once a period, as it rises
let switching = 2 * 5f * 1.8 * 1.8 / 20n
let internal = supply - switching - op2.leakage
let energy = internal * 20n
let leakage = op2.leakage
print supply internal switching leakage energy cout_high cout_low
.endc
.end
