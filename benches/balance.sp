flint12t clkbuf_4 edge balance
* A clock buffer must delay both edges alike, or the duty cycle drifts along
* a tree. The figure is the rise and fall delay difference over the larger
* of the two, at an 80 fF load, with a 0.1 ns input ramp.

xdut a vgnd vnb vpb vpwr x flint12t__clkbuf_4
vgnd vgnd 0 0
vnb vnb 0 0
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 4n 10n)
cload x 0 80f

.control
tran 2p 10n
let half = v(vpwr)[0] / 2
meas tran rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
let skew = 100 * abs(rise - fall) / max(rise, fall)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "skew_pct = $&skew"
.endc
.end
