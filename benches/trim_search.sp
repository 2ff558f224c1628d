* Casrail trim search, trimmed offset and its drift
* ----------------------------------------------------------------------------
* trim_search.sp  Successive-approximation trim of one mismatch sample
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* code bits and cal, each 0 or 1 of the core supply
.param bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 calon=0

vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

vtrim6 trim6 0   {bit6*vddd}
vtrim5 trim5 0   {bit5*vddd}
vtrim4 trim4 0   {bit4*vddd}
vtrim3 trim3 0   {bit3*vddd}
vtrim2 trim2 0   {bit2*vddd}
vtrim1 trim1 0   {bit1*vddd}
vtrim0 trim0 0   {bit0*vddd}
vcal   cal  0    {calon*vddd}

* the run's temperature, to read the drift and residuals only at 27 C
btemp  celsius 0 v = temper

* In calibration the series gate opens and inm follows inp, so the same
* follower wiring serves the search and the trimmed offset.
xdut   inp  out  out  en   ibias vdd 0 vddd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 calout
+      casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set bit6 = 0
set bit5 = 0
set bit4 = 0
set bit3 = 0
set bit2 = 0
set bit1 = 0
set bit0 = 0

* sign from the untrimmed amplifier in calibration
* calout reads high while the output sits above mid-supply, where a negative
* code, trim6 set, pulls it down.
alterparam calon=1
reset
op
let first = v(calout) gt v(vddd)/2
set first = "$&first"
set bit6 = $first

* magnitude bits, most significant first
* A trial keeps its bit while calout still reads as it did at code 0, so
* while the trim has not yet passed the offset. The half-step unit, on during
* these trials, rounds the result to the nearest code.
foreach trial 5 4 3 2 1 0
  set bit$trial = 1
  alterparam bit6=$bit6
  alterparam bit5=$bit5
  alterparam bit4=$bit4
  alterparam bit3=$bit3
  alterparam bit2=$bit2
  alterparam bit1=$bit1
  alterparam bit0=$bit0
  reset
  op
  let high = v(calout) gt v(vddd)/2
  if high ne $first
    set bit$trial = 0
  end
end
let code = (1 - 2*$bit6)*(32*$bit5 + 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0)
print code
set codeword = "$&code"

* trimmed follower at mid-supply
alterparam calon=0
alterparam bit6=$bit6
alterparam bit5=$bit5
alterparam bit4=$bit4
alterparam bit3=$bit3
alterparam bit2=$bit2
alterparam bit1=$bit1
alterparam bit0=$bit0
reset
op
let trimmed_mv = 1000*abs(v(out) - v(inp))
print trimmed_mv
let signed_mv = 1000*(v(out) - v(inp))
echo "code trimmed_mv" > trim_result.txt
echo "$codeword $&signed_mv" >> trim_result.txt

* The mid-supply code near each rail, and the code found at 27 C cold and
* hot. These are read only in runs at 27 C, where the drift is defined.
let typical = abs(v(celsius) - 27) lt 0.5
if typical
  let upper = v(vdd) - 0.3
  let middle = v(vdd)/2
  set upper = "$&upper"
  set middle = "$&middle"
  alter vin dc = 0.3
  op
  let residual_mv = 1000*(v(out) - v(inp))
  print residual_mv
  alter vin dc = $upper
  op
  let residual_mv = 1000*(v(out) - v(inp))
  print residual_mv
  alter vin dc = $middle
  option temp = -40
  op
  let drift_mv = 1000*abs(v(out) - v(inp))
  print drift_mv
  option temp = 105
  op
  let drift_mv = 1000*abs(v(out) - v(inp))
  print drift_mv
end
.endc
.end
