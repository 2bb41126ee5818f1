* Radtank vwin bench: window comparator trip points, power and the en = 0 state
* =====================================================================================================
* vwin.sp: window comparator trips, power, off state
* =====================================================================================================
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
