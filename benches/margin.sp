* Casrail open-loop phase margin at mid-supply common mode, one block drawn
* ----------------------------------------------------------------------------
* margin.sp  Loop gain at mid-supply for the block configurations
* ----------------------------------------------------------------------------
.include ip/casrail.spice
.include ip/casrail_bias.spice
.include ip/casrail_input.spice
.include ip/casrail_fold.spice
.include ip/casrail_output.spice
.include ip/casrail_trim.spice
.include ip/casrail_cal.spice
.include ip/casrail_shift.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* supplies and bias
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* inputs at mid-supply, through 1 kOhm
vcm    cm   0    {vdd/2}
vac    acp  cm   dc 0 ac 1
rsrcp  acp  inp  1k
rsrcn  srv  inn  1k

* slow DC servo holds the output at mid-supply
esrv   srv  cm   lp   0    1
elp    lpi  0    out  mid  1
rlp    lpi  lp   1k
clp    lp   0    1meg

* amplifier and load
xdut   inp  inn  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
echo "index vcm vout" > loop_vcm.txt
echo "0 $&v(cm) $&v(out)" >> loop_vcm.txt
ac dec 20 0.01 1g
let h = v(out)/(v(inp)-v(inn))
wrdata loop_ac_0.txt h
.endc
.end
