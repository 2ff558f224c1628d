* Casrail bias lines from enable rising, whole amplifier as the load
* ----------------------------------------------------------------------------
* bias_start.sp  Bias line settling from enable
* ----------------------------------------------------------------------------
.include ip/casrail.spice
.include ip/casrail_bias.spice
.include ip/casrail_input.spice
.include ip/casrail_fold.spice
.include ip/casrail_output.spice
.include ip/casrail_trim.spice
.include ip/casrail_cal.spice
.include ip/casrail_shift.spice

vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    ensrc 0   pwl(0 0 1u 0 1.01u {vdd})
renb   ensrc en  1k
ibias  vdd  ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 2n 16u 0 2n
wrdata bias_start.txt v(en) v(vdd) v(xdut.nb) v(xdut.nf) v(xdut.nc) v(xdut.pb) v(xdut.pc)
+ v(xdut.swn) v(xdut.swp) v(xdut.abn) v(xdut.abp) v(xdut.fbn) v(xdut.fbp)
.endc
.end
