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

* code bits, each 0 or 1 of the core supply
.param bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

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
set bit6 = 1
set bit5 = 0
set bit4 = 0
set bit3 = 0
set bit2 = 0
set bit1 = 0
set bit0 = 0

* code 0
op
let moved = v(out) - v(inp)
set zero = "$&moved"

* each bit alone with trim6 set, a negative code
foreach bit 0 1 2 3 4 5
  set bit$bit = 1
  alterparam bit6=$bit6
  alterparam bit5=$bit5
  alterparam bit4=$bit4
  alterparam bit3=$bit3
  alterparam bit2=$bit2
  alterparam bit1=$bit1
  alterparam bit0=$bit0
  reset
  op
  let moved = v(out) - v(inp) - $zero
  set move$bit = "$&moved"
  set bit$bit = 0
end

* codes -63 and 63 read whole
alterparam bit5=1
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
op
let moved = v(out) - v(inp) - $zero
set whole63 = "$&moved"
alterparam bit6=0
reset
op
let moved = v(out) - v(inp) - $zero
set positive63 = "$&moved"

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
