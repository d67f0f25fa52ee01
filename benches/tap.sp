flint12t tap_1 ties
* The n-well junction lies between VPWR and VGND only when the n-well is tied
* to VPWR and the substrate to VGND. A VPWR ramp then pushes the junction's
* charge through the VGND source, so one figure measures both ties.

xdut vgnd vpwr flint12t__tap_1
vgnd vgnd 0 0
vpwr vpwr 0 pwl(0 0 1n 0 2n {vdd} 4n {vdd})

.control
tran 1p 4n
meas tran charge integ i(vgnd) from=0.5n to=3.5n
meas tran swing find v(vpwr) at=3.5n
let cap = charge / swing * 1e15
echo "tie_cap_fF = $&cap"
.endc
.end
