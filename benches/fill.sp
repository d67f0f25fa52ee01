flint12t fill_1 supplies
* A filler holds no device, so it draws no current between its four pins
* at the levels a row gives them.

xdut vgnd vnb vpb vpwr flint12t__fill_1
vgnd vgnd 0 0
vnb vnb 0 0
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}

.control
op
let leak = (abs(i(vpwr)) + abs(i(vpb))) * 1e12
echo "leak_pA = $&leak"
.endc
.end
