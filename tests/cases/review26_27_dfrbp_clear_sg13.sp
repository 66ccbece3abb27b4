* sg13g2_dfrbp_1 at typ 125 C: RESET_B edges after a clocked history, Q held at 0
* ------------------------------------------------------------------
* review26_27_dfrbp_clear_sg13.sp: supply energy of clear edges that move no output
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125

vdd  vdd 0 1.2
vss  vss 0 0

* a clock pulse at 1 ns stores D's 0 and D rises at 4 ns; with the clock low
* RESET_B falls at 6 ns and rises at 9 ns; it falls again at 12 ns, the clock
* rises at 13 ns under the clear, and RESET_B rises at 15 ns and falls at
* 18 ns with the clock high
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0 13n 0 13.05n 1.2)
vd   d   0 pwl(0 0 4n 0 4.05n 1.2)
vrst rst 0 pwl(0 1.2 6n 1.2 {6n + $RAMP} 0 9n 0 {9n + $RAMP} 1.2 12n 1.2 12.05n 0 15n 0 {15n + $RAMP} 1.2 18n 1.2 {18n + $RAMP} 0)
cq   q   0 1f
cqn  qn  0 1f
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 1p 21n 0 1p
meas tran q_low min v(q) from=4n to=21n
meas tran q_high max v(q) from=4n to=21n
* static current of each state from the settled end before the next edge
meas tran i_1 avg i(vdd) from=8.5n to=8.9n
meas tran i_2 avg i(vdd) from=11.5n to=11.9n
meas tran i_3 avg i(vdd) from=17.5n to=17.9n
meas tran i_4 avg i(vdd) from=20.5n to=20.9n
meas tran q_1 integ i(vdd) from=6n to=9n
meas tran q_2 integ i(vdd) from=9n to=12n
meas tran q_3 integ i(vdd) from=15n to=18n
meas tran q_4 integ i(vdd) from=18n to=21n
let low_fall = -1.2 * (q_1 - 3n * i_1)
let low_rise = -1.2 * (q_2 - 3n * i_2)
let high_rise = -1.2 * (q_3 - 3n * i_3)
let high_fall = -1.2 * (q_4 - 3n * i_4)
print q_low
print q_high
print low_fall
print low_rise
print high_rise
print high_fall
.endc
.end
