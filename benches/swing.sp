* Casrail follower output swing into 10 kOhm and its mid-supply supply current
* ----------------------------------------------------------------------------
* swing.sp  Follower swing, supply current and offset at mid-supply
* ----------------------------------------------------------------------------
.include ip/casrail.spice

vsup   vdd  0    {vdd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
vin    src  0    0
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let half = supply/2
set half = "$&half"
dc vin 0 $&supply 0.01
wrdata swing.txt v(out)

* follower at mid-supply, supply current and offset from a transient
alter vin dc = $half
tran 10n 20u
wrdata quiescent.txt i(vsup) v(inp) v(out)
.endc
.end
