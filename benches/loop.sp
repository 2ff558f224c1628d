* Casrail open-loop gain and common-mode rejection across the common-mode range
* ----------------------------------------------------------------------------
* loop.sp  Open-loop gain and common-mode rejection across the common mode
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
vcm    cm   0    dc 0 ac 0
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
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and every run below solves its own.
set base = $curplot
let supply = @vsup[dc]
let step = 0.05
let k = 0
let npts = floor(supply/step + 1e-6) + 1
let last = (npts - 1)*step
set last = "$&last"
echo "index vcm vout" > loop_vcm.txt
echo "index vcm" > loop_cm.txt

* The servoed output at every common-mode point comes from one DC sweep,
* because each operating point from scratch needs gmin stepping.
dc vcm 0 $last 0.05
let vsweep = v(out)
set sweep = $curplot
setplot $base
let vouts = {$sweep}.vsweep
destroy $sweep
setplot $base

* One AC run per common-mode point. Every fourth point and the last also get
* a run with the common mode alone driven, for the common-mode rejection,
* which has no row; cmevery = 0 leaves those runs out.
let cmevery = 4
while k < npts
  let vcm = k*step
  alter vcm dc = vcm
  set kk = "$&k"
  let cmrun = 0
  if cmevery > 0
    let cmrun = (k - cmevery*floor(k/cmevery)) eq 0
    if k = npts - 1
      let cmrun = 1
    end
  end
  set cmrun = "$&cmrun"
  let vpoint = vouts[k]
  set vout = "$&vpoint"
  ac dec 20 0.01 1g
  let h = v(out)/(v(inp)-v(inn))
  wrdata loop_ac_{$kk}.txt h
  if $cmrun = 1
    wrdata loop_dm_{$kk}.txt v(inp) v(inn) v(out)
  end
  destroy
  setplot $base

  if $cmrun = 1
    alter @vcm[acmag] = 1
    alter @vac[acmag] = 0
    ac dec 1 0.1 1meg
    wrdata loop_cm_{$kk}.txt v(inp) v(inn) v(out)
    destroy
    setplot $base
    alter @vcm[acmag] = 0
    alter @vac[acmag] = 1
    echo "$&k $&vcm" >> loop_cm.txt
  end
  echo "$&k $&vcm $vout" >> loop_vcm.txt
  let k = k + 1
end
.endc
.end
