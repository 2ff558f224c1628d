* Casrail summing and output stages fed with the input stage's currents
* ----------------------------------------------------------------------------
* stage.sp  Transimpedance from each drain port to the output
* ----------------------------------------------------------------------------

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

vsup   vdd  0    {vdd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
xbias   ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias
xfold   dn_p dn_m dp_p dp_m nf nc pc abn abp fbn fbp en enb gp gn vddf vssf casrail_fold
xoutput gp gn out vdd 0 casrail_output
xwires  nb nf nc pb pc swn swp abn abp fbn fbp enb dn_p dn_m dp_p dp_m gp gn 0 0 casrail_wires

* the fold's supply currents are those of its top mirror and its sinks
vmfdd  vdd  vddf 0
vmfss  vssf 0    0

* pair currents at each point, from the point's index on node pt, so that
* one DC sweep of vpt solves every point from its neighbour
vpt    pt   0    0
* @sources

* slow DC servo holds the output at mid-supply
gsrv   0    dn_p lp   0    1m
elp    lpi  0    out  mid  1
rlp    lpi  lp   1k
clp    lp   0    1meg

* test currents, one port at a time
itnp   dn_p 0    dc 0 ac 0
itnm   dn_m 0    dc 0 ac 0
itpp   0    dp_p dc 0 ac 0
itpm   0    dp_m dc 0 ac 0

rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
* @points
set base = $curplot
let last = npts - 1
set last = "$&last"

* Every point's operating point from one sweep, each from its neighbour's
* solution, because an operating point from scratch needs gmin stepping.
dc vpt 0 $last 1
if length(v(out)) ne npts
  echo "stage: the sweep stopped short of its $&npts points"
  quit 1
end
let vout = v(out)
let drain_n = v(dn_p)
let drain_p = v(dp_p)
let fold_idd = i(vmfdd)
let fold_iss = i(vmfss)
wrdata stage_op.txt vout drain_n drain_p fold_idd fold_iss
destroy
setplot $base

* each port's transimpedance at each point; each AC run solves its own
* operating point
let k = 0
while k < npts*acruns
  set kk = "$&k"
  alter vpt dc = k
  foreach port np nm pp pm
    alter @it{$port}[acmag] = 1
    ac dec 20 1 1g
    wrdata stage_{$kk}_{$port}.txt v(out)
    destroy
    setplot $base
    alter @it{$port}[acmag] = 0
  end
  let k = k + 1
end
.endc
.end
