* sg13g2_dfrbp_1 at typ 125 C: CLK at 100 MHz, D held high or D = !Q, 5 fF on Q and Q_N
* ------------------------------------------------------------------
* dfrbp_clocked_sg13.sp: mean supply power of a clocked flip-flop
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125
.option gmin=1e-15 method=gear

* CLK rises at 5 ns of every 10 ns period and falls at 10 ns, with 50 ps
* ramps. RESET_B clears Q until 2 ns. D starts high and, 2.5 ns after
* each clock fall, moves to D_LOW and back on alternate periods, so with
* D_LOW at 0 every rise stores the other bit, and at 1.2 D stays high.
vdd  vdd 0 1.2
vss  vss 0 0
vclk clk 0 dc 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vrst rst 0 dc 0 pwl(0 0 2n 0 2.05n 1.2)
vd   d   0 dc 1.2 pulse(1.2 $D_LOW 12.5n 50p 50p 9.95n 20n)
cq   q   0 5f
cqn  qn  0 5f
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

* The leakage operating points need the stored 1, which RESET_B high
* leaves open, so the slave and master loops are started at Q high.
.nodeset v(q)=1.2 v(qn)=0 v(x1.net5)=1.2 v(x1.net2)=0 v(x1.net4)=1.2 v(x1.net6)=0

.control
set num_threads=1
set numdgt=10

* leakage of the held state, D, RESET_B and Q high, at each clock level
alter vrst dc=1.2
op
let leak_low = -1.2 * i(vdd)
let q_leak_low = v(q)
alter vclk dc=1.2
op
let leak_high = -1.2 * i(vdd)
let q_leak_high = v(q)
alter vclk dc=0
alter vrst dc=0
let leakage = (op1.leak_low + leak_high) / 2

* Two periods settle, and four whole periods from 20 ns are measured.
tran 1p 60n 0 2p
meas tran q_vdd integ i(vdd) from=20n to=60n
let supply = -1.2 * q_vdd / 40n

* Q and Q_N just before each rise of the window and at its end
meas tran q_1 find v(q) at=24.9n
meas tran q_2 find v(q) at=34.9n
meas tran q_3 find v(q) at=44.9n
meas tran q_4 find v(q) at=54.9n
meas tran q_5 find v(q) at=59.9n
meas tran qn_1 find v(qn) at=24.9n
meas tran qn_2 find v(qn) at=34.9n
meas tran qn_3 find v(qn) at=44.9n
meas tran qn_4 find v(qn) at=54.9n
meas tran qn_5 find v(qn) at=59.9n

* Every rise of an output inside the window draws C V^2 from the supply.
let n = length(time)
let within = (time gt 20n) and (time le 60n)
let q_up = v(q) gt 0.6
let qn_up = v(qn) gt 0.6
let q_rises = mean((q_up[1,n-1] gt q_up[0,n-2]) and within[1,n-1]) * (n - 1)
let qn_rises = mean((qn_up[1,n-1] gt qn_up[0,n-2]) and within[1,n-1]) * (n - 1)
let switching = 5f * 1.2 * 1.2 * (q_rises + qn_rises) / 40n
let leakage = op2.leakage
let internal = supply - switching - leakage
let q_leak_low = op1.q_leak_low
let q_leak_high = op2.q_leak_high
print supply internal switching leakage q_rises qn_rises q_leak_low q_leak_high
print q_1 q_2 q_3 q_4 q_5
print qn_1 qn_2 qn_3 qn_4 qn_5
.endc
.end
