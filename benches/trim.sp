* Casrail trim transfer of a follower at mid-supply
* ----------------------------------------------------------------------------
* trim.sp  Follower offset against the trim code
* ----------------------------------------------------------------------------
.include ip/casrail.spice
.include ip/casrail_bias.spice
.include ip/casrail_input.spice
.include ip/casrail_fold.spice
.include ip/casrail_output.spice
.include ip/casrail_trim.spice
.include ip/casrail_cal.spice
.include ip/casrail_shift.spice

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

* code bits, low to start; the control part sets each to the core supply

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

* the run's temperature, for the sweeps from 27 C below
btemp  celsius 0 v = temper

xdut   inp  out  out  en   ibias vdd 0 vddd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 calout
+      casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

* Each operating point of the amplifier needs gmin stepping, so the bench
* reads code 0, each magnitude bit alone and two full codes, about 3 s
* each, instead of all 127 codes. Every other code is the sum of its bits'
* offset moves. The bits' units and switches are independent current
* sources, and the full code -63, read whole, checks that sum. A
* positive code is the same bits steered to the other folding node, so its
* moves are those of trim6 high scaled by the ratio of the two full scales.
.control
* The bits are set by altering their sources, which keeps the sample's
* mismatch and the parsed circuit.
let high_level = @vcore[dc]
set hi = "$&high_level"

* code 0 at the run's temperature
op
let moved = v(out) - v(inp)
set zero = "$&moved"
let corner = v(celsius)
set tc = "$&corner"
let span = corner - 27
let warm = abs(span) gt 0.5
set warm = "$&warm"
let steps = floor(abs(span)/2.5 + 0.999)
let tstep = span/max(steps, 1)
set tstep = "$&tstep"
destroy

* Away from 27 C each code is solved at 27 C and carried to the run's
* temperature by a temperature sweep, each point from its neighbour's
* solution, because codes -63 and 63 at slow_hot failed every stepping
* method from scratch (design note 47).

* Points 0 to 5 are each magnitude bit alone with trim6 set, a negative
* code; point 6 is code -63 and point 7 code 63, read whole.
foreach point 0 1 2 3 4 5 6 7
  foreach bit 0 1 2 3 4 5
    let on = ($bit = $point) | ($point gt 5)
    alter vtrim{$bit} dc = on*$hi
  end
  let sign = $point lt 7
  alter vtrim6 dc = sign*$hi
  if $warm = 1
    dc temp 27 $tc $tstep
    let last = length(v(out)) - 1
    if abs(v(celsius)[last] - $tc) gt 0.01
      echo "trim: the temperature sweep stopped short of $tc C"
      quit 1
    end
    let moved = v(out)[last] - v(inp)[last] - $zero
  else
    op
    let moved = v(out) - v(inp) - $zero
  end
  set move$point = "$&moved"
  destroy
end
set whole63 = $move6
set positive63 = $move7

* offset moves for the datasheet's transfer curve, in V
echo "code move" > trim_moves.txt
echo "-1 $move0" >> trim_moves.txt
echo "-2 $move1" >> trim_moves.txt
echo "-4 $move2" >> trim_moves.txt
echo "-8 $move3" >> trim_moves.txt
echo "-16 $move4" >> trim_moves.txt
echo "-32 $move5" >> trim_moves.txt
echo "-63 $whole63" >> trim_moves.txt
echo "63 $positive63" >> trim_moves.txt

* every negative code from its bits, magnitude m from 0 to 63
let m = vector(64)
let neg = (m - 2*floor(m/2))*$move0 + (floor(m/2) - 2*floor(m/4))*$move1
+       + (floor(m/4) - 2*floor(m/8))*$move2 + (floor(m/8) - 2*floor(m/16))*$move3
+       + (floor(m/16) - 2*floor(m/32))*$move4 + (floor(m/32) - 2*floor(m/64))*$move5
let scale = -$positive63/neg[63]

* steps from code -63 up to 0, and from 0 up to 63
let step_neg = 1000*(neg[0,62] - neg[1,63])
let step_max_mv = vecmax(step_neg)*max(1, scale)
let step_min_mv = vecmin(step_neg)*min(1, scale)
let range_mv = -1000*$whole63
print range_mv
let range_mv = 1000*$positive63
print range_mv
print step_max_mv step_min_mv
let additivity_mv = 1000*abs($whole63 - neg[63])
print additivity_mv
.endc
.end
