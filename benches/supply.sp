* Casrail supply current of a follower at mid-supply
* ----------------------------------------------------------------------------
* supply.sp  Supply current of a follower
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* the bias current is drawn from the same supply, so it is counted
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
tran 10n 20u
meas tran idd avg i(vsup) from=10u to=20u
let idd_ua = -1e6*idd
print idd_ua
.endc
.end
