* inv_8 at tt 25 C: state A, GIDL and junction current of every device
* ------------------------------------------------------------------
* inv_8_gidl_hd.sp: per-device n-well current with A high
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-15

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va   a    0 1.8
x1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8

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
let level_vpwr = v(vpwr)
let level_vgnd = v(vgnd)
let level_vpb  = v(vpb)
let level_vnb  = v(vnb)
let level_a    = v(a)
let level_y    = v(y)
print level_vpwr level_vgnd level_vpb level_vnb level_a level_y

* The braces in {$device} stop ngspice from reading the dot after it as part
* of the variable name.

* pfet_01v8_hvt
foreach device x1 x4 x5 x6 x7 x8 x9 x15
  let {$device}_igidl = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[igidl]
  let {$device}_igisl = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[igisl]
  let {$device}_ibd   = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[ibd]
  let {$device}_ibs   = @m.x1.{$device}.msky130_fd_pr__pfet_01v8_hvt[ibs]
  print {$device}_igidl {$device}_igisl {$device}_ibd {$device}_ibs
end

* nfet_01v8
foreach device x0 x2 x3 x10 x11 x12 x13 x14
  let {$device}_igidl = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[igidl]
  let {$device}_igisl = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[igisl]
  let {$device}_ibd   = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[ibd]
  let {$device}_ibs   = @m.x1.{$device}.msky130_fd_pr__nfet_01v8[ibs]
  print {$device}_igidl {$device}_igisl {$device}_ibd {$device}_ibs
end
.endc
.end
