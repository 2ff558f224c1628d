* Casrail follower phase margin with the calibration gate in the loop
* ----------------------------------------------------------------------------
* follower_margin.sp  Follower loop broken at the inn pin
* ----------------------------------------------------------------------------
.include ip/casrail.spice
.include ip/casrail_bias.spice
.include ip/casrail_input.spice
.include ip/casrail_fold.spice
.include ip/casrail_output.spice
.include ip/casrail_trim.spice
.include ip/casrail_cal.spice
.include ip/casrail_shift.spice

* Gmin steps of a factor 2 on the sparse solver, because with KLU, or with
* steps of 1.5, the first point at slow_cold or at ss_bcs_cold found no
* operating point without the transient fallback (design note 48).
.option gminfactor=2

* supplies and bias
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* input at the common mode, through 1 kOhm
vcm    cm   0    {vdd/2}
rsrc   cm   inp  1k

* The loop is broken at the inn pin by a series test source, which keeps the
* follower closed at DC. The impedance behind the pin, the series gate and
* the pair gates, is far above the output's, so the return is read at out.
vtst   inn  out  dc 0 ac 1

* amplifier and load
xdut   inp  inn  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

* A second calibration block alone, its series gate between its own common
* mode and 1 mV above it, gives the gate's resistance from its port current.
* An extracted block has no device probes. Its own source leaves the
* follower at mid-supply while the gate's common mode is swept.
vgcm   gcm  0    {vdd/2}
vgate  ginn gcm  1m
xgate  ginn gcm  gcm  mid  0    en   gout vddd vdd 0 casrail_cal

.control
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and each run below solves its own.
set base = $curplot
let supply = @vsup[dc]
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = supply/2
let levels[2] = supply - 0.3

* loop gain at three common-mode levels
let k = 0
while k < 3
  alter vcm dc = levels[k]
  ac dec 20 1 1g
  strcmp same $curplot $base
  if $same = 0
    echo "follower_margin: AC run failed"
    quit 1
  end
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  if loop_db[0] < 60 | abs(loop_deg[0]) > 10
    echo "follower_margin: no loop gain at low frequency"
    quit 1
  end

  * A failed measure keeps its old value, so each one starts from a mark.
  let fu = -1
  let phase_u = 1
  meas ac fu when loop_db=0 fall=1 > /dev/null
  meas ac phase_u find loop_deg at=fu > /dev/null
  if fu < 0 | phase_u > 0
    echo "follower_margin: no unity-gain crossing"
    quit 1
  end
  let pm_deg = 180 + phase_u
  print pm_deg
  destroy
  setplot $base
  let k = k + 1
end

* series gate resistance across the common mode
let points = floor(supply/0.05)
set points = "$&points"
dc vgcm 0 $&supply 0.05
let gate = 1m/abs(i(vgate))
if length(gate) < $points
  echo "follower_margin: common-mode sweep stopped early"
  quit 1
end
let gate_kohm = vecmax(gate)/1000
print gate_kohm
.endc
.end
