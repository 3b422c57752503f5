* clamp: leakage inside the linear swing and the swing where it carries an overload
.include ip/clamp.sp

vcm vcm 0 0.8
vin in 0 0.8
vout out 0 0.8
xclamp in out vcm 0 clamp

.control
* the fixed junction leakage at in is taken off, so what is left is the clamp's conduction
dc vout 0 1.6 2m
let clamp = -i(vin)
meas dc rest find clamp at=0.8
let conduction = clamp - rest
meas dc down_100mv find conduction at=0.7
meas dc up_100mv find conduction at=0.9
let leak_down_fa = down_100mv * 1e15
let leak_up_fa = -up_100mv * 1e15
let rest_fa = rest * 1e15
meas dc out_down_1na find v(out) when conduction=1n
meas dc out_up_1na find v(out) when conduction=-1n
let swing_down_1na_v = out_down_1na - 0.8
let swing_up_1na_v = out_up_1na - 0.8
print rest_fa leak_down_fa leak_up_fa swing_down_1na_v swing_up_1na_v
quit
.endc
.end
