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

* output forced to each rail in turn
xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
vout   out  0    0

.control
op
set top = "$&v(vdd)"
let idd_ua = -1e6*i(vsup)
let leak_na = 1e9*abs(i(vout))
print idd_ua leak_na
alter vout dc = $top
op
let idd_ua = -1e6*i(vsup)
let leak_na = 1e9*abs(i(vout))
print idd_ua leak_na
.endc
.end
