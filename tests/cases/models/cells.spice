* cells: one made-up inverter on the made-up devices
.subckt nokit_inv_1 A VDD VSS Y
XM1 Y A VSS VSS nokit_nfet
XM2 Y A VDD VDD nokit_pfet
.ends nokit_inv_1
