* Casrail follower tracking from 0.2 V to 0.2 V below the supply
* ----------------------------------------------------------------------------
* follower.sp  Follower tracking error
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
vin    src  0    0.2
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and the sweep below solves its own.
let top = @vsup[dc] - 0.2
dc vin 0.2 $&top 0.01
wrdata follower.txt v(out)
.endc
.end
