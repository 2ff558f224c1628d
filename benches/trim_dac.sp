* Casrail trim DAC output current, leakage, supply current and hold
* ----------------------------------------------------------------------------
* trim_dac.sp  Trim DAC currents, supply and hold
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* code, cal, enable, core supply and pin level
.param sign=0 calin=0 enable=1 core=1 pins=1

* supplies and bias
vsup   vdd  0    {vdd}
vtrim  vddt 0    {vdd}
vcore  vddd 0    {core*vddd}
ven    en   0    {enable*vdd}
ibias  vdd  ibias 10u

xbias  ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias

* Code pins at the core level. The magnitude is a voltage, so that one DC
* sweep steps through every code. A separate operating point for each code
* needs gmin stepping and would take about 70 s.
vmag   mag  0    0
vt6    trim6 0   {pins*vddd*sign}
bt5    trim5 0   v = {pins*vddd}*(floor(v(mag)/32 + 1e-3) - 2*floor(v(mag)/64 + 1e-3))
bt4    trim4 0   v = {pins*vddd}*(floor(v(mag)/16 + 1e-3) - 2*floor(v(mag)/32 + 1e-3))
bt3    trim3 0   v = {pins*vddd}*(floor(v(mag)/8  + 1e-3) - 2*floor(v(mag)/16 + 1e-3))
bt2    trim2 0   v = {pins*vddd}*(floor(v(mag)/4  + 1e-3) - 2*floor(v(mag)/8  + 1e-3))
bt1    trim1 0   v = {pins*vddd}*(floor(v(mag)/2  + 1e-3) - 2*floor(v(mag)/4  + 1e-3))
bt0    trim0 0   v = {pins*vddd}*(floor(v(mag)    + 1e-3) - 2*floor(v(mag)/2  + 1e-3))
vcal   cal   0   {pins*vddd*calin}

xtrim  trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pb en dpp dpm vddd vddt 0 casrail_trim

* The folding nodes sit at the amplifier's operating point for code 0, which
* this line follows within 10 mV at the five corners. The meters read the
* current out of the DAC. A positive code (trim6 low) sends it into dp_m and
* raises the output, a negative one (trim6 high) into dp_p.
bfold  fold 0    v = 0.345 + 0.00085*(temper - 27)

* the run's temperature, to check the sweeps below
btemp  celsius 0 v = temper
vmp    dpp  fold 0
vmm    dpm  fold 0

.control

* Every stored value lives in the constants plot, because each analysis
* makes a new plot that hides the vectors made after the previous one.
let leak  = 0*vector(4)
let half  = 0*vector(2)
let idd   = 0*vector(4)
let fspos = 0*vector(2)
let hold  = 0*vector(2)
let neg   = 0*vector(64)

* Above -40 C every point is solved at -40 C and carried to the run's
* temperature by a temperature sweep in steps of at most 1 C, each point from
* its neighbour's solution, because the full-scale codes at fast_hot, and at
* 27 C with the fast transistors, failed every stepping method from scratch,
* and steps of 2.5 C lost code 27 at ff, 3.6 V, 105 C (design note 47). At
* -40 C each point is an operating point, and the magnitudes are one DC
* sweep.
let corner = $temp
set tc = "$&corner"
let span = corner + 40
let warm = span gt 0.5
set warm = "$&warm"
let steps = floor(span + 0.999)
let tstep = span/max(steps, 1)
set tstep = "$&tstep"

* Magnitude sweep of the negative sign, cal low. Both signs share the units
* and bit switches, so the positive sign is read at code 0 and full scale.
alterparam sign = 1
reset
if $warm = 1
  let k = 0
  while k < 64
    alter vmag dc = k
    dc temp -40 $tc $tstep
    let last = length(i(vmp)) - 1
    if abs(v(celsius)[last] - $tc) gt 0.01
      echo "trim_dac: the temperature sweep stopped short of $tc C"
      quit 1
    end
    let neg[k] = 1e9*i(vmp)[last]
    if k = 0
      let leak[0] = 1e9*(abs(i(vmp)[last]) + abs(i(vmm)[last]))
      let idd[0] = -i(vtrim)[last]
    end
    if k = 63
      let idd[1] = -i(vtrim)[last]
    end
    let k = k + 1
  end
else
  dc vmag 0 63 1
  let neg = 1e9*i(vmp)
  let leak[0] = 1e9*(abs(i(vmp)[0]) + abs(i(vmm)[0]))
  let idd[0] = -i(vtrim)[0]
  let idd[1] = -i(vtrim)[63]
  set sweep = $curplot
  setplot const
  let neg = {$sweep}.neg
end
setplot const

* Eight more points, one a column: code 0 and full scale of the positive
* sign, code 0 with cal high for each sign (the sign decision), the half step
* with cal high and magnitude 1 for each sign, and code 0 and full scale of
* the negative sign with en low. Each stores the currents into dp_p and dp_m
* and the trim block's supply current.
compose psign values 0 0  1 0 1 0 1 1
compose pcal  values 0 0  1 1 1 1 0 0
compose pen   values 1 1  1 1 1 1 0 0
compose pmag  values 0 63 0 0 1 1 0 63
let rp = 0*vector(8)
let rm = 0*vector(8)
let rt = 0*vector(8)
foreach point 0 1 2 3 4 5 6 7
  let setting = psign[$point]
  set setting = "$&setting"
  alterparam sign = $setting
  let setting = pcal[$point]
  set setting = "$&setting"
  alterparam calin = $setting
  let setting = pen[$point]
  set setting = "$&setting"
  alterparam enable = $setting
  reset
  alter vmag dc = pmag[$point]
  if $warm = 1
    dc temp -40 $tc $tstep
    let last = length(i(vmp)) - 1
    if abs(v(celsius)[last] - $tc) gt 0.01
      echo "trim_dac: the temperature sweep stopped short of $tc C"
      quit 1
    end
    let ip = i(vmp)[last]
    let im = i(vmm)[last]
    let it = i(vtrim)[last]
  else
    op
    let ip = i(vmp)
    let im = i(vmm)
    let it = i(vtrim)
  end
  let rp[$point] = ip
  let rm[$point] = im
  let rt[$point] = it
end
let leak[1] = 1e9*(abs(rp[0]) + abs(rm[0]))
let fspos[0] = 1e9*rm[1]
let leak[2] = 1e9*(abs(rp[2]) + abs(rm[2]))
let leak[3] = 1e9*(abs(rp[3]) + abs(rm[3]))
let half[0] = 63e9*rm[4]/neg[63]
let half[1] = 63e9*rp[5]/neg[63]
let idd[2] = -rt[6]
let idd[3] = -rt[7]

* vddd absent, full-scale code and cal, the pins at 0 V with the core logic
* The hold forces code 0, so this point is an operating point at every
* corner: from -40 C it failed at ff, 3.6 V, where vddd absent leaves the
* calibration block's detector on leakage (design note 47).
alterparam enable = 1
alterparam core = 0
alterparam calin = 1
alterparam pins = 0
reset
alter vmag dc = 63
op
let hold[0] = 1e9*(abs(i(vmp)) + abs(i(vmm)))

* figures, steps in units of the nominal step
let step = 63*(neg[1,63] - neg[0,62])/neg[63]
let leak_na = vecmax(leak)
let fs_pos_na = fspos[0]
let fs_neg_na = neg[63]
let step_min_lsb = vecmin(step)
let step_max_lsb = vecmax(step)
let idd_on = idd[0,1]
let idd_off = idd[2,3]
let idd_on_ua = 1e6*vecmax(idd_on)
let idd_off_na = 1e9*vecmax(idd_off)
let hold_na = hold[0]
print leak_na
print fs_pos_na
print fs_neg_na
print step_min_lsb
print step_max_lsb
let half_ratio = half[0]
print half_ratio
let half_ratio = half[1]
print half_ratio
print idd_on_ua
print idd_off_na
print hold_na
.endc
.end
