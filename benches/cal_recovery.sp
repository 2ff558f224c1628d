* Casrail follower recovery from calibration mode
* ----------------------------------------------------------------------------
* cal_recovery.sp  Follower through a calibration pulse
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* Open loop, the systematic offset alone takes the output to the rail in
* about 1.5 ms, so cal stays high for 2 ms before it falls.
.param trise = 5u
.param tfall = 2005u
.param tstop = 2025u
.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tstop = {tstop}

* supplies and bias
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* input at mid-supply through 1 kOhm, metered
vin    src  0    {vdd/2}
rsrc   src  inp  1k

* Calibration pulse at the core level. Its edges take 50 ns, which the level
* shifters square up.
vcal   cal  0    pwl(0 0 {trise} 0 {trise+50n} {vddd} {tfall} {vddd} {tfall+50n} 0)

* follower and load
xdut   inp  out  out  en   ibias vdd 0 vddd cal 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
* A tighter truncation-error bound than the default keeps the step from
* collapsing where the level shifters switch.
option trtol=1
save v(out) v(calout) i(vin)
tran 50n $&tstop 0 500n
* current into inp within 0.5 us of each edge, across the non-overlap gap
let iinp = abs(i(vin))
let rise_end = trise + 0.5u
let fall_end = tfall + 0.5u
let tail = tstop - 5u

* A failed measure keeps its old value, so each one starts from a mark.
let idle_before = -1
let idle_after = -1
let peak_rise = -1
let peak_fall = -1
let settled = -1
let out_fall = -1
let final = -1
meas tran idle_before find v(calout) at=$&trise > /dev/null
meas tran idle_after find v(calout) at=$&tstop > /dev/null
meas tran peak_rise max iinp from=$&trise to=$&rise_end > /dev/null
meas tran peak_fall max iinp from=$&tfall to=$&fall_end > /dev/null
meas tran final avg v(out) from=$&tail to=$&tstop > /dev/null
meas tran out_fall find v(out) at=$&tfall > /dev/null
if idle_before < -0.5 | idle_after < -0.5 | peak_rise < 0 | peak_fall < 0 | out_fall < 0 | final < 0
  echo "cal_recovery: a measure failed"
  quit 1
end

* recovery, from the last exit of the 1 mV band after cal falls
let error = abs(v(out) - final)
if abs(out_fall - final) < 1m
  echo "cal_recovery: output did not leave the band in calibration"
  quit 1
end
meas tran settled when error=1m cross=last from=$&tfall > /dev/null
if settled < tfall
  echo "cal_recovery: output did not settle"
  quit 1
end

let recovery_us = 1e6*(settled - tfall)
let iinp_rise_ua = 1e6*peak_rise
let iinp_fall_ua = 1e6*peak_fall
print recovery_us iinp_rise_ua iinp_fall_ua
let calout_idle_v = abs(idle_before)
print calout_idle_v
let calout_idle_v = abs(idle_after)
print calout_idle_v
.endc
.end
