* Casrail trim search, trimmed offset and its drift
* ----------------------------------------------------------------------------
* trim_search.sp  Successive-approximation trim of one mismatch sample
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* code bits and cal, low to start; the search sets each to the core supply
vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
vin    src  0    {vdd/2}
rsrc   src  inp  1k

vtrim6 trim6 0   0
vtrim5 trim5 0   0
vtrim4 trim4 0   0
vtrim3 trim3 0   0
vtrim2 trim2 0   0
vtrim1 trim1 0   0
vtrim0 trim0 0   0
vcal   cal  0    0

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
* The bits and cal are set by altering their sources, which keeps the
* sample's mismatch and the parsed circuit, so no trial re-reads the netlist.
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
let high_level = @vcore[dc]
set hi = "$&high_level"
alter vcal dc = $hi
op
let first = v(calout) gt v(vddd)/2
set first = "$&first"
set bit6 = $first
let typical = abs(v(celsius) - 27) lt 0.5
set typical = "$&typical"
destroy

* magnitude bits, most significant first
* A trial keeps its bit while calout still reads as it did at code 0, so
* while the trim has not yet passed the offset. The half-step unit, on during
* these trials, rounds the result to the nearest code.
alter vtrim6 dc = $bit6*$hi
foreach trial 5 4 3 2 1 0
  set bit$trial = 1
  alter vtrim{$trial} dc = $hi
  op
  let high = v(calout) gt v(vddd)/2
  if high ne $first
    set bit$trial = 0
    alter vtrim{$trial} dc = 0
  end
  destroy
end
let code = (1 - 2*$bit6)*(32*$bit5 + 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0)
print code
set codeword = "$&code"

* trimmed follower at mid-supply
* At 27 C the bench also reads the mid-supply code near each rail, and the
* code found at 27 C cold and hot, where the drift is defined. These come
* from sweeps whose points are each solved from their neighbour's solution:
* the input from 0.3 V to vdd - 0.3 V, through mid-supply, and the
* temperature from -40 C to 105 C, since an operating point from scratch at
* 105 C with some codes failed every stepping method (design note 47).
alter vcal dc = 0
echo "code trimmed_mv" > trim_result.txt
if $typical = 1
  let upper = @vsup[dc] - 0.3
  let middle = @vsup[dc]/2
  let centre = floor((middle - 0.3)/0.05 + 0.5)
  set upper = "$&upper"
  set middle = "$&middle"
  dc vin 0.3 $upper 0.05
  let offset = 1000*(v(out) - v(inp))
  let last = length(offset) - 1
  if abs(v(src)[last] - $upper) gt 1e-6 | abs(v(src)[centre] - $middle) gt 1e-6
    echo "trim_search: the input sweep does not reach 0.3 V, mid-supply and $upper V"
    quit 1
  end
  let trimmed_mv = abs(offset[centre])
  print trimmed_mv
  let signed_mv = offset[centre]
  echo "$codeword $&signed_mv" >> trim_result.txt
  let residual_mv = offset[0]
  print residual_mv
  let residual_mv = offset[last]
  print residual_mv
  destroy

  alter vin dc = $middle
  dc temp -40 105 2.5
  let offset = 1000*(v(out) - v(inp))
  let last = length(offset) - 1
  if abs(v(celsius)[0] + 40) gt 0.01 | abs(v(celsius)[last] - 105) gt 0.01
    echo "trim_search: the temperature sweep does not reach -40 C and 105 C"
    quit 1
  end
  let drift_mv = abs(offset[0])
  print drift_mv
  let drift_mv = abs(offset[last])
  print drift_mv
else
  op
  let trimmed_mv = 1000*abs(v(out) - v(inp))
  print trimmed_mv
  let signed_mv = 1000*(v(out) - v(inp))
  echo "$codeword $&signed_mv" >> trim_result.txt
end
.endc
.end
