* Casrail summing and output stages fed with the input stage's currents
* ----------------------------------------------------------------------------
* stage.sp  Transimpedance from each drain port to the output
* ----------------------------------------------------------------------------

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

* pair currents at the operating point
idnp   dn_p 0    5u
idnm   dn_m 0    5u
idpp   0    dp_p 5u
idpm   0    dp_m 5u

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
let npts = length(n_half)
let k = 0
echo "index vout drain_n drain_p fold_idd fold_iss" > stage_op.txt

while k < npts
  set kk = "$&k"
  alter idnp dc = n_half[k]
  alter idnm dc = n_half[k]
  alter idpp dc = p_half[k]
  alter idpm dc = p_half[k]
  op
  echo "$&k $&v(out) $&v(dn_p) $&v(dp_p) $&i(vmfdd) $&i(vmfss)" >> stage_op.txt
  destroy
  setplot $base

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
