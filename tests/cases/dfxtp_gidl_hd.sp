* dfxtp_1 at tt 25 C: state !CLK&!D&!Q, GIDL and junction current of every device
* ------------------------------------------------------------------
* dfxtp_gidl_hd.sp: per-device n-well current of a stored 0
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-15

* slave holds Q=0 while CLK is low
.nodeset v(x1.a_891_413#)=0 v(x1.a_1059_315#)=1.8

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
vclk clk  0 0
vd   d    0 0
x1 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set numdgt=10
op

* supply currents
let current_vpwr = i(vpwr)
let current_vgnd = i(vgnd)
let current_vpb  = i(vpb)
let current_vnb  = i(vnb)
print current_vpwr current_vgnd current_vpb current_vnb

* node levels
let level_vpwr       = v(vpwr)
let level_vgnd       = v(vgnd)
let level_vpb        = v(vpb)
let level_vnb        = v(vnb)
let level_clk        = v(clk)
let level_d          = v(d)
let level_q          = v(q)
let level_a_27_47    = v(x1.a_27_47#)
let level_a_193_47   = v(x1.a_193_47#)
let level_a_381_47   = v(x1.a_381_47#)
let level_a_466_413  = v(x1.a_466_413#)
let level_a_561_413  = v(x1.a_561_413#)
let level_a_592_47   = v(x1.a_592_47#)
let level_a_634_159  = v(x1.a_634_159#)
let level_a_891_413  = v(x1.a_891_413#)
let level_a_975_413  = v(x1.a_975_413#)
let level_a_1017_47  = v(x1.a_1017_47#)
let level_a_1059_315 = v(x1.a_1059_315#)
print level_vpwr level_vgnd level_vpb level_vnb level_clk level_d level_q
print level_a_27_47 level_a_193_47 level_a_381_47 level_a_466_413 level_a_561_413 level_a_592_47
print level_a_634_159 level_a_891_413 level_a_975_413 level_a_1017_47 level_a_1059_315

* The braces in {$device} stop ngspice from reading the dot after it as part
* of the variable name.

* pfet_01v8_hvt
foreach device x0 x2 x3 x4 x5 x6 x9 x10 x11 x19 x20 x22
  let {$device}_igidl = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[igidl]
  let {$device}_igisl = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[igisl]
  let {$device}_ibd   = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[ibd]
  let {$device}_ibs   = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[ibs]
  print {$device}_igidl {$device}_igisl {$device}_ibd {$device}_ibs
end

* nfet_01v8
foreach device x1 x7 x8 x14 x16 x18 x21 x23
  let {$device}_igidl = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[igidl]
  let {$device}_igisl = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[igisl]
  let {$device}_ibd   = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[ibd]
  let {$device}_ibs   = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[ibs]
  print {$device}_igidl {$device}_igisl {$device}_ibd {$device}_ibs
end

* special_nfet_01v8
foreach device x12 x13 x15 x17
  let {$device}_igidl = @m.x1.{$device}.msky130_fd_pr__special_nfet_01v8[igidl]
  let {$device}_igisl = @m.x1.{$device}.msky130_fd_pr__special_nfet_01v8[igisl]
  let {$device}_ibd   = @m.x1.{$device}.msky130_fd_pr__special_nfet_01v8[ibd]
  let {$device}_ibs   = @m.x1.{$device}.msky130_fd_pr__special_nfet_01v8[ibs]
  print {$device}_igidl {$device}_igisl {$device}_ibd {$device}_ibs
end
.endc
.end
