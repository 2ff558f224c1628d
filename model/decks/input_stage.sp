* Casrail input stage driven as in the loop bench, drains held
* ----------------------------------------------------------------------------
* input_stage.sp  Input stage port currents for the model
* ----------------------------------------------------------------------------

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

vsup   vdd  0    {vdd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
xbias  ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias
xinput inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd 0 casrail_input
xwires nb nf nc pb pc swn swp abn abp fbn fbp enb dn_p dn_m dp_p dp_m gp gn inn 0 casrail_wires

* fold-side nets of the bias block and wires, unused here
vnf    nf   0    0
vgp    gp   0    0
vgn    gn   0    0

* inp driven alone through 1 kOhm, inn held at the common mode
vcm    cm   0    0
vac    acp  cm   dc 0 ac 1
rsrcp  acp  inp  1k
rsrcn  cm   inn  1k

* drains held at the summing stage's input voltages
vdnp   dn_p 0    {drain_n}
vdnm   dn_m 0    {drain_n}
vdpp   dp_p 0    {drain_p}
vdpm   dp_m 0    {drain_p}

.control
set wr_singlescale
set wr_vecnames
* the supply from its source; the sweep and each AC run solve their own
* operating points
set base = $curplot
let supply = @vsup[dc]
set top = "$&supply"

* pair currents: N drawn from its drains, P pushed into them
dc vcm 0 $top 0.01
let n_plus = -i(vdnp)
let n_minus = -i(vdnm)
let p_plus = i(vdpp)
let p_minus = i(vdpm)
wrdata input_dc.txt n_plus n_minus p_plus p_minus
setplot $base

let k = 0
let npts = floor(supply/0.1 + 1e-6) + 1
while k < npts
  let vcm = k*0.1
  alter vcm dc = vcm
  set kk = "$&k"
  ac dec 20 1k 1g
  let n_plus = -i(vdnp)
  let n_minus = -i(vdnm)
  let p_plus = i(vdpp)
  let p_minus = i(vdpm)
  wrdata input_ac_{$kk}.txt n_plus n_minus p_plus p_minus
  destroy
  setplot $base
  let k = k + 1
end
.endc
.end
