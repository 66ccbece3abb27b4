* sky130_fd_sc_hd__sdfxtp_1 at tt 25 C: SCE rise at an offset from the CLK rise, seven plain transients at once
* ------------------------------------------------------------------
* sdfxtp_sce_hd.sp: second deck for SCE's setup at both bits
* ------------------------------------------------------------------

* The tt section's FET parameters and models are included, with the kit's
* special FETs that the cell uses, and not the section's bipolar, resistor,
* capacitor and other legacy models, which take most of its 12 s load.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* Each probe k is one flip-flop with its own D, SCD and SCE on a shared
* clock. D and SCD hold opposite levels throughout, SCD at the probe's bit,
* so the clock pulse at 0.1 ns stores the other bit from D with SCE low.
* SCE then rises with its 50 % point the probe's lead ahead of 1.7 ns,
* and the measured CLK rise, whose 50 % point is at 1.7 ns, must store
* the bit from SCD. Ramps of up to 0.4 ns keep the clock low at 1.5 ns,
* where Q's old bit is read.
.param ramp = $RAMP
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.8 0.5n 1.8 0.55n 0 {1.7n - ramp / 2} 0 {1.7n + ramp / 2} 1.8)

.param lead1 = $LEAD1
vd1   d1   0 {1.8 * (1 - $BIT1)}
vscd1 scd1 0 {1.8 * $BIT1}
vsce1 sce1 0 pwl(0 0 {1.7n - lead1 - ramp / 2} 0 {1.7n - lead1 + ramp / 2} 1.8)
cq1   q1   0 5f
x1 clk d1 scd1 sce1 vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__sdfxtp_1

.param lead2 = $LEAD2
vd2   d2   0 {1.8 * (1 - $BIT2)}
vscd2 scd2 0 {1.8 * $BIT2}
vsce2 sce2 0 pwl(0 0 {1.7n - lead2 - ramp / 2} 0 {1.7n - lead2 + ramp / 2} 1.8)
cq2   q2   0 5f
x2 clk d2 scd2 sce2 vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__sdfxtp_1

.param lead3 = $LEAD3
vd3   d3   0 {1.8 * (1 - $BIT3)}
vscd3 scd3 0 {1.8 * $BIT3}
vsce3 sce3 0 pwl(0 0 {1.7n - lead3 - ramp / 2} 0 {1.7n - lead3 + ramp / 2} 1.8)
cq3   q3   0 5f
x3 clk d3 scd3 sce3 vgnd vnb vpb vpwr q3 sky130_fd_sc_hd__sdfxtp_1

.param lead4 = $LEAD4
vd4   d4   0 {1.8 * (1 - $BIT4)}
vscd4 scd4 0 {1.8 * $BIT4}
vsce4 sce4 0 pwl(0 0 {1.7n - lead4 - ramp / 2} 0 {1.7n - lead4 + ramp / 2} 1.8)
cq4   q4   0 5f
x4 clk d4 scd4 sce4 vgnd vnb vpb vpwr q4 sky130_fd_sc_hd__sdfxtp_1

.param lead5 = $LEAD5
vd5   d5   0 {1.8 * (1 - $BIT5)}
vscd5 scd5 0 {1.8 * $BIT5}
vsce5 sce5 0 pwl(0 0 {1.7n - lead5 - ramp / 2} 0 {1.7n - lead5 + ramp / 2} 1.8)
cq5   q5   0 5f
x5 clk d5 scd5 sce5 vgnd vnb vpb vpwr q5 sky130_fd_sc_hd__sdfxtp_1

.param lead6 = $LEAD6
vd6   d6   0 {1.8 * (1 - $BIT6)}
vscd6 scd6 0 {1.8 * $BIT6}
vsce6 sce6 0 pwl(0 0 {1.7n - lead6 - ramp / 2} 0 {1.7n - lead6 + ramp / 2} 1.8)
cq6   q6   0 5f
x6 clk d6 scd6 sce6 vgnd vnb vpb vpwr q6 sky130_fd_sc_hd__sdfxtp_1

.param lead7 = $LEAD7
vd7   d7   0 {1.8 * (1 - $BIT7)}
vscd7 scd7 0 {1.8 * $BIT7}
vsce7 sce7 0 pwl(0 0 {1.7n - lead7 - ramp / 2} 0 {1.7n - lead7 + ramp / 2} 1.8)
cq7   q7   0 5f
x7 clk d7 scd7 sce7 vgnd vnb vpb vpwr q7 sky130_fd_sc_hd__sdfxtp_1

.control
set num_threads=1
set numdgt=10
tran 1p $STOP 0 1p

* Q's old bit, its end, and clock-to-Q where Q ends on the side of its
* bit; Q moves one way only after 1.5 ns, so its first crossing there is
* the capture

meas tran q1_before find v(q1) at=1.5n
let q1_end = v(q1)[length(time) - 1]
print q1_end
if abs(q1_end - 1.8 * $BIT1) < 0.9
meas tran clock_to_q1 trig v(clk) val=0.9 rise=2 targ v(q1) val=0.9 cross=1 td=1.5n
print clock_to_q1
end

meas tran q2_before find v(q2) at=1.5n
let q2_end = v(q2)[length(time) - 1]
print q2_end
if abs(q2_end - 1.8 * $BIT2) < 0.9
meas tran clock_to_q2 trig v(clk) val=0.9 rise=2 targ v(q2) val=0.9 cross=1 td=1.5n
print clock_to_q2
end

meas tran q3_before find v(q3) at=1.5n
let q3_end = v(q3)[length(time) - 1]
print q3_end
if abs(q3_end - 1.8 * $BIT3) < 0.9
meas tran clock_to_q3 trig v(clk) val=0.9 rise=2 targ v(q3) val=0.9 cross=1 td=1.5n
print clock_to_q3
end

meas tran q4_before find v(q4) at=1.5n
let q4_end = v(q4)[length(time) - 1]
print q4_end
if abs(q4_end - 1.8 * $BIT4) < 0.9
meas tran clock_to_q4 trig v(clk) val=0.9 rise=2 targ v(q4) val=0.9 cross=1 td=1.5n
print clock_to_q4
end

meas tran q5_before find v(q5) at=1.5n
let q5_end = v(q5)[length(time) - 1]
print q5_end
if abs(q5_end - 1.8 * $BIT5) < 0.9
meas tran clock_to_q5 trig v(clk) val=0.9 rise=2 targ v(q5) val=0.9 cross=1 td=1.5n
print clock_to_q5
end

meas tran q6_before find v(q6) at=1.5n
let q6_end = v(q6)[length(time) - 1]
print q6_end
if abs(q6_end - 1.8 * $BIT6) < 0.9
meas tran clock_to_q6 trig v(clk) val=0.9 rise=2 targ v(q6) val=0.9 cross=1 td=1.5n
print clock_to_q6
end

meas tran q7_before find v(q7) at=1.5n
let q7_end = v(q7)[length(time) - 1]
print q7_end
if abs(q7_end - 1.8 * $BIT7) < 0.9
meas tran clock_to_q7 trig v(clk) val=0.9 rise=2 targ v(q7) val=0.9 cross=1 td=1.5n
print clock_to_q7
end
.endc
.end
