* Casrail disabled state: supply current and output leakage
* ----------------------------------------------------------------------------
* disabled.sp  Disabled supply current and output leakage
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* the bias source has its own supply, so only the vdd pin is counted
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
vbsup  bsup 0    {vdd}
ven    en   0    0
ibias  bsup ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

* output forced to each rail in turn, the rail picked by a swept fraction
xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
vout   out  forced 0
bforce forced 0  v = {vdd}*v(rail)
vrail  rail 0    0

.control
* Both rails in one DC sweep, because each operating point of the disabled
* amplifier from scratch needs source stepping.
dc vrail 0 1 1
let idd = -1e6*i(vsup)
let leak = 1e9*abs(i(vout))
let idd_ua = idd[0]
let leak_na = leak[0]
print idd_ua leak_na
let idd_ua = idd[1]
let leak_na = leak[1]
print idd_ua leak_na
.endc
.end
