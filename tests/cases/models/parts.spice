* parts: made-up devices, one of them unused and one nested
.subckt nokit_nfet d g s b
mmain d g s b nokit_nmos l=1u w=2u
.ends nokit_nfet

.subckt nokit_pfet d g s b
xcore d g s b nokit_pfet_core
.ends nokit_pfet

.subckt nokit_pfet_core d g s b
mmain d g s b nokit_pmos l=1u w=4u
.ends nokit_pfet_core

.subckt nokit_unused a b
r1 a b 1k
.ends nokit_unused

.model nokit_nmos nmos level=1 vto={0.5+nokit_shift} kp=100u lambda=0.02
.model nokit_pmos pmos level=1 vto={-0.5-nokit_shift} kp=40u lambda=0.02
.end
