* Casrail follower step from 0.5 V to 0.5 V below the supply and back
* ----------------------------------------------------------------------------
* step.sp  Follower large-step settling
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
vin    src  0    pwl(0 0.5 1u 0.5 1.01u {vdd-0.5} 6u {vdd-0.5} 6.01u 0.5 11u 0.5)
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 2n
wrdata step.txt v(src) v(out)
.endc
.end
