* Casrail input stage across the common mode, swept up and down
* ----------------------------------------------------------------------------
* input.sp  Input pair currents from the drain ports
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped. Gmin steps of a factor 2, because with
* 1.5 one mismatch sample at slow_cold lost its first point (design note 48).
.option klu noopiter gminfactor=2

vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* inputs at the common mode, DC servo holds the output at mid-supply
* The common mode follows a triangle of t, up from 0 V to vdd and back, so
* that one DC sweep gives both directions from one operating point.
vt     t    0    0
bcm    cm   0    v = {vdd} - abs(v(t) - {vdd})
rsrcp  cm   inp  1k
rsrcn  srv  inn  1k
esrv   srv  cm   out  mid  1

* The amplifier is wired here from its blocks, as in casrail.spice, so that
* 0 V sources can meter the four drain nets. The extracted input stage has
* no device probes.
xbias   ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias
xinput  inp inm nb pb swn swp dn_p dn_m dp_p dp_m vdd 0 casrail_input
vmdnp   dn_p_f dn_p 0
vmdnm   dn_m_f dn_m 0
vmdpp   dp_p dp_p_f 0
vmdpm   dp_m dp_m_f 0
xfold   dn_p_f dn_m_f dp_p_f dp_m_f nf nc pc abn abp fbn fbp en enb gp gn vdd 0 casrail_fold
xoutput gp gn out vdd 0 casrail_output
xtrim   0 0 0 0 0 0 0 0 pb en dp_p_f dp_m_f vddd vdd 0 casrail_trim
xcal    inn inm inp out 0 en calout vddd vdd 0 casrail_cal

xwires  nb nf nc pb pc swn swp abn abp fbn fbp enb dn_p dn_m dp_p dp_m gp gn inm 0 casrail_wires

rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and the sweep below solves its own.
let supply = @vsup[dc]
let half = floor(supply/0.02 + 0.5)
let full = 2*half
let turn = 2*supply + 0.001
set half = "$&half"
set full = "$&full"
set turn = "$&turn"

* N pair current flows out of the fold into dn_p and dn_m, P pair current
* from dp_p and dp_m into the fold
* Steps of 20 mV place the transition centres within a few mV and halve the
* time of the 60 mismatch runs.
dc vt 0 $turn 0.02
let vc = v(cm)
let i_n = i(vmdnp) + i(vmdnm)
let i_p = i(vmdpp) + i(vmdpm)
set sweep = $curplot

setplot new
let vcm = {$sweep}.vc[0,$half]
let i_n = {$sweep}.i_n[0,$half]
let i_p = {$sweep}.i_p[0,$half]
setscale vcm
wrdata input_up.txt i_n i_p

setplot new
let vcm = {$sweep}.vc[$half,$full]
let i_n = {$sweep}.i_n[$half,$full]
let i_p = {$sweep}.i_p[$half,$full]
setscale vcm
wrdata input_down.txt i_n i_p
.endc
.end
