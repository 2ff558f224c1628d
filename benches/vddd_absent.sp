* Casrail follower offset without the core supply and with a late one
* ----------------------------------------------------------------------------
* vddd_absent.sp  Offset with vddd absent or rising after vdd
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* The operating points hold every supply at its DC value. In the transient
* the core supply and the trim pins stay at 0 V until 11 us, while the
* amplifier's own supply is up from 1 us.
vsup   vdd  0    dc {vdd}  pwl(0 0 1u {vdd})
vcore  vddd 0    dc {vddd} pwl(0 0 11u 0 12u {vddd})
ven    en   0    dc {vdd}  pwl(0 0 1u {vdd})
ibias  vdd  ibias dc 10u   pwl(0 0 1u 10u)
vin    src  0    dc {vdd/2} pwl(0 0 1u {vdd/2})
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    dc {vdd/2} pwl(0 0 1u {vdd/2})

.control
* code 0 with the core supply present
op
let reference = v(out) - v(inp)
set reference = "$&reference"

* core supply at 0 V
alter vcore dc = 0
op
let absent_mv = 1000*abs(v(out) - v(inp) - $reference)
print absent_mv

* core supply rising 10 us after vdd, read just before it rises and at the end
* A tighter truncation-error bound than the default keeps the step from
* collapsing where the level shifters switch.
option trtol=1
tran 5n 30u 0 20n
meas tran before find v(out) at=10.5u > /dev/null
meas tran before_in find v(inp) at=10.5u > /dev/null
meas tran after find v(out) at=30u > /dev/null
meas tran after_in find v(inp) at=30u > /dev/null
let absent_mv = 1000*abs(before - before_in - $reference)
print absent_mv
let absent_mv = 1000*abs(after - after_in - $reference)
print absent_mv
.endc
.end
