* Casrail follower 100 mV steps at low, middle and high common mode
* ----------------------------------------------------------------------------
* stability.sp  Follower 100 mV step overshoot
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
vin    src  0    pwl(0 0.45 2u 0.45 2.01u 0.55 4u 0.55 4.01u 0.45 6u 0.45
+                    7u {vdd/2-0.05} 9u {vdd/2-0.05} 9.01u {vdd/2+0.05} 11u {vdd/2+0.05} 11.01u {vdd/2-0.05} 13u {vdd/2-0.05}
+                    14u {vdd-0.55} 16u {vdd-0.55} 16.01u {vdd-0.45} 18u {vdd-0.45} 18.01u {vdd-0.55} 20u {vdd-0.55})
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 2n
wrdata stability.txt v(src) v(out)
.endc
.end
