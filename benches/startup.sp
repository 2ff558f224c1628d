* Casrail follower start-up from enable, load returned to ground
* ----------------------------------------------------------------------------
* startup.sp  Start-up from enable
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* the load returns to vss, so a dead output reads 0 V and never enters the band
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    ensrc 0   pwl(0 0 1u 0 1.01u {vdd})
renb   ensrc en  1k
ibias  vdd  ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  0    10k
cload  out  0    10p

.control
set wr_singlescale
set wr_vecnames
tran 2n 16u 0 2n
wrdata startup.txt v(en) v(inp) v(out)
.endc
.end
