* inverter: operating point of the made-up inverter, models loaded by the test
{models}
.include "cells.spice"
vdd vdd 0 1.2
va a 0 0.59
x1 a vdd 0 y nokit_inv_1
.control
op
let vout = v(y)
let supply = i(vdd)
print vout supply
.endc
.end
