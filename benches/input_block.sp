* Casrail input stage transconductance across the common mode, drains held
* ----------------------------------------------------------------------------
* input_block.sp  Input stage gm ratio with the drains held
* ----------------------------------------------------------------------------
.include ip/casrail_bias.spice

* KLU solves this enabled input stage's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* supplies and bias
vsup   vdd  0    {vdd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
xbias  ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias

* inputs at the common mode, balanced drive through 1 kOhm
vcm    cm   0    0
vacp   acp  cm   dc 0 ac 0.5
vacn   acn  cm   dc 0 ac -0.5
rsrcp  acp  inp  1k
rsrcn  acn  inn  1k

* drains held at the fold's operating point (typ, whole amplifier, 1.65 V common mode)
vdnp   dn_p 0    {vdd-0.48}
vdnm   dn_m 0    {vdd-0.48}
vdpp   dp_p 0    0.48
vdpm   dp_m 0    0.48

xdut   inp  inn  nb   pb   swn  swp  dn_p dn_m dp_p dp_m vdd 0 casrail_input

.control
set wr_singlescale
set wr_vecnames
* The supply is read from its source, since each AC run below solves its
* own operating point.
set base = $curplot
let supply = @vsup[dc]
let npts = floor(supply/0.05 + 1e-6) + 1
let k = 0
let gm_max = 0
let gm_min = 1
echo "vcm gm_n gm_p" > input_block_gm.txt

* One AC point per common-mode step. The N pair draws from dn_p when inp
* rises and the P pair gives less to dp_p, and the fold adds both, so each
* contribution is taken as the minus-side current less the plus-side one.
while k < npts
  let vcm = k*0.05
  alter vcm dc = vcm
  ac lin 1 1k 1k
  strcmp same $curplot $base
  if $same = 0
    echo "input_block: AC run failed at point $&k"
    quit 1
  end
  let gn = real(i(vdnm) - i(vdnp))
  let gp = real(i(vdpm) - i(vdpp))
  set gn_s = "$&gn"
  set gp_s = "$&gp"
  destroy
  setplot $base
  let gm = $gn_s + $gp_s
  if gm > gm_max
    let gm_max = gm
  end
  if gm < gm_min
    let gm_min = gm
  end
  echo "$&vcm $gn_s $gp_s" >> input_block_gm.txt
  let k = k + 1
end

if gm_min <= 0
  echo "input_block: transconductance not positive across the sweep"
  quit 1
end
let gm_ratio = gm_max/gm_min
echo "gm_ratio = $&gm_ratio"
.endc
.end
