* sky130_fd_sc_hd__sdfxtp_1 at tt 25 C: D rise at the setup threshold before one CLK rise, by a plain transient
* ------------------------------------------------------------------
* window_setup_sdfxtp_hd.sp: second deck for the window's reference current
* ------------------------------------------------------------------
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* Gear integration, as the window report's runs, with steps of at most 1 ps
.options method=gear

* SCE and SCD stay low, so D is the data. A clock pulse at 0.1 ns stores 0
* with D low. The measured CLK rise has its 50 % point at 2 ns, and D rises
* with its 50 % point {SETUP_PS} ps ahead of it. Ramps are linear, their
* 20 % to 80 % time the slew, so the whole ramp is the slew / 0.6.
.param clock_slew = {CLOCK_SLEW_PS}p
.param data_slew = {DATA_SLEW_PS}p
.param setup = {SETUP_PS}p
.param cramp = {clock_slew / 0.6}
.param dramp = {data_slew / 0.6}
.param clock_at = 2n
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.8 0.5n 1.8 0.55n 0 {clock_at - cramp / 2} 0 {clock_at + cramp / 2} 1.8)
vd   d    0 pwl(0 0 {clock_at - setup - dramp / 2} 0 {clock_at - setup + dramp / 2} 1.8)
vscd scd  0 0
vsce sce  0 0
cq   q    0 5f
x1 clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 1p
let q_end = v(q)[length(time) - 1]
print q_end
if q_end > 0.9
meas tran clock_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1.5n
print clock_to_q
end
wrdata window_setup.txt i(vpwr) i(vpb) v(q) v(clk) v(d)
.endc
.end
