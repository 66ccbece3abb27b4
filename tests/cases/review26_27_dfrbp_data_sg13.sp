* sg13g2_dfrbp_1 at typ 125 C: D edges after a clocked history, Q held at 0
* ------------------------------------------------------------------
* review26_27_dfrbp_data_sg13.sp: supply energy of data edges that move no output
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125

vdd  vdd 0 1.2
vss  vss 0 0
vrst rst 0 1.2

* a clock pulse at 1 ns stores D's 0; D rises at 5 ns and falls at 8 ns with
* the clock low; the clock rises at 11 ns, storing 0 again; D rises at 13 ns
* and falls at 16 ns with the clock high
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0 11n 0 11.05n 1.2)
vd   d   0 pwl(0 0 5n 0 {5n + $RAMP} 1.2 8n 1.2 {8n + $RAMP} 0 13n 0 {13n + $RAMP} 1.2 16n 1.2 {16n + $RAMP} 0)
cq   q   0 1f
cqn  qn  0 1f
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 1p 19n 0 1p
meas tran q_low min v(q) from=4n to=19n
meas tran q_high max v(q) from=4n to=19n
* static current of each state from the settled end before the next edge
meas tran i_1 avg i(vdd) from=7.5n to=7.9n
meas tran i_2 avg i(vdd) from=10.5n to=10.9n
meas tran i_3 avg i(vdd) from=15.5n to=15.9n
meas tran i_4 avg i(vdd) from=18.5n to=18.9n
meas tran q_1 integ i(vdd) from=5n to=8n
meas tran q_2 integ i(vdd) from=8n to=11n
meas tran q_3 integ i(vdd) from=13n to=16n
meas tran q_4 integ i(vdd) from=16n to=19n
let low_rise = -1.2 * (q_1 - 3n * i_1)
let low_fall = -1.2 * (q_2 - 3n * i_2)
let high_rise = -1.2 * (q_3 - 3n * i_3)
let high_fall = -1.2 * (q_4 - 3n * i_4)
print q_low
print q_high
print low_rise
print low_fall
print high_rise
print high_fall
.endc
.end
