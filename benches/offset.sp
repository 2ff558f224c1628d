* Casrail input offset of a follower at mid-supply
* ----------------------------------------------------------------------------
* offset.sp  Follower offset at mid-supply
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
op
let vos_mv = 1000*(v(out)-v(inp))
print vos_mv
.endc
.end
