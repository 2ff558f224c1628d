* Casrail systematic offset across the common-mode range
* ----------------------------------------------------------------------------
* cmshift.sp  Systematic offset across the common mode
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* supplies and bias
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* inputs at the common mode, through 1 kOhm
vcm    cm   0    0
rsrcp  cm   inp  1k
rsrcn  srv  inn  1k

* DC servo holds the output at mid-supply
esrv   srv  cm   out  mid  1

* amplifier and load
xdut   inp  inn  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and the sweep below solves its own.
let supply = @vsup[dc]
dc vcm 0 $&supply 0.01
let vos = v(inp)-v(inn)
wrdata cmshift.txt vos
.endc
.end
