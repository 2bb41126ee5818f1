* Radtank vwin bench: window comparator trip points, power and the en = 0 state
* vctrl is swept slowly (DC, 0.5 mV steps) from 0 to vdd with en = 1; a trip point is where the
* output crosses vdd/2. Power is taken with vctrl at vdd/2 (inside the window).
* Figures: vlo_trip_v (vlo falls as vctrl rises past it, target 0.35 V), vhi_trip_v (vhi rises,
* target vdd - 0.35 V), vwin_power_uw (en = 1), vwin_off_ua (vdd current with en = 0),
* off_ok (1 when en = 0 holds vlo = vhi = 0 with vctrl at 0 and at vdd).
.options method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 0.6
Xdut vctrl en vlo vhi vdd 0 vwin
* the logic's inputs
Clo vlo 0 5f
Chi vhi 0 5f

.control
set num_threads=1
op
let vd = v(vdd)
let half = vd/2
set vdv = $&vd
set hv = $&half
alter vc dc = $hv
op
let pw = -i(vdd)*v(vdd)*1e6
set pwv = $&pw
dc vc 0 $vdv 0.5m
meas dc vlo_trip_v when v(vlo)=$hv fall=1
meas dc vhi_trip_v when v(vhi)=$hv rise=1
echo "vwin_power_uw = $pwv"
alter ven dc = 0
alter vc dc = 0
op
let lo0 = v(vlo)
let hi0 = v(vhi)
let ioff = -i(vdd)*1e6
set lo0v = $&lo0
set hi0v = $&hi0
set ioffv = $&ioff
alter vc dc = $vdv
op
let lo1 = v(vlo)
let hi1 = v(vhi)
let ok = ($lo0v lt 0.05) and ($hi0v lt 0.05) and (lo1 lt 0.05) and (hi1 lt 0.05)
echo "vwin_off_ua = $ioffv"
echo "off_ok = $&ok"
.endc
.end
