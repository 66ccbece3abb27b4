* sg13g2_ebufn_2 at typ 125 C: A edges while disabled, Z held by a bus or floating
* ------------------------------------------------------------------
* review26_27_ebufn_data_sg13.sp: supply energy of data edges that move no output
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125

vdd  vdd  0 1.2
vss  vss  0 0
vte  te_b 0 1.2

* A rises at 1 ns and falls at 4 ns
va   a    0 pwl(0 0 1n 0 {1n + $RAMP} 1.2 4n 1.2 {4n + $RAMP} 0)

* another driver holds Z at LEVEL through 1 ohm when BUS is 1, or Z floats
vhold hold 0 $LEVEL
vctl  ctl  0 $BUS
shold hold z ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
cz   z    0 1f

x1 z a te_b vdd vss sg13g2_ebufn_2

.control
set num_threads=1
set numdgt=10
tran 1p 7.5n 0 1p
meas tran z_first find v(z) at=0.9n
meas tran z_low min v(z) from=1n to=7n
meas tran z_high max v(z) from=1n to=7n
* static current of each state from the settled ends of its half
meas tran i_low avg i(vdd) from=0.5n to=0.9n
meas tran i_high avg i(vdd) from=3.5n to=3.9n
meas tran q_rise integ i(vdd) from=1n to=4n
meas tran q_fall integ i(vdd) from=4n to=7n
let rise_energy = -1.2 * q_rise + 1.2 * 3n * i_high
let fall_energy = -1.2 * q_fall + 1.2 * 3n * i_low
print z_first
print z_low
print z_high
print rise_energy
print fall_energy
.endc
.end
