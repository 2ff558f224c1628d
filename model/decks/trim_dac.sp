* Casrail trim DAC current of each bit, for the model
* ----------------------------------------------------------------------------
* trim_dac.sp  Control part; the bench puts the trim bench's circuit in front
* ----------------------------------------------------------------------------

.control
* Each magnitude bit alone with trim6 high, and full scale, at the corner's
* temperature and at the three of the drift. Each comes from one temperature
* sweep from -40 C to 105 C in steps of 1 C, each point solved from its
* neighbour's solution, because full scale from scratch at 27 C with the
* fast transistors failed every stepping method (design note 47). Columns
* are temperature (0 for the corner's own), magnitude, current into dp_p and
* into dp_m.
let corner = $temp
let own = corner + 40
if abs(own - floor(own + 0.5)) gt 1e-6 | own lt 0 | own gt 145
  echo "trim_dac: the corner's temperature $&corner C is not a whole degree from -40 C to 105 C"
  quit 1
end
set own = "$&own"
echo "celsius magnitude into_p into_m" > trim_bits.txt
alterparam sign = 1
reset
foreach magnitude 1 2 4 8 16 32 63
  alter vmag dc = $magnitude
  dc temp -40 105 1
  if length(v(celsius)) ne 146
    echo "trim_dac: the temperature sweep stopped short of 105 C"
    quit 1
  end
  let own_p = i(vmp)[$own]
  let own_m = i(vmm)[$own]
  let cold_p = i(vmp)[0]
  let cold_m = i(vmm)[0]
  let room_p = i(vmp)[67]
  let room_m = i(vmm)[67]
  let hot_p = i(vmp)[145]
  let hot_m = i(vmm)[145]
  echo "0 $magnitude $&own_p $&own_m" >> trim_bits.txt
  echo "-40 $magnitude $&cold_p $&cold_m" >> trim_bits.txt
  echo "27 $magnitude $&room_p $&room_m" >> trim_bits.txt
  echo "105 $magnitude $&hot_p $&hot_m" >> trim_bits.txt
  destroy
end

* full scale with trim6 low, at the corner's temperature
echo "celsius magnitude into_p into_m" > trim_low_sign.txt
alterparam sign = 0
reset
alter vmag dc = 63
dc temp -40 105 1
let p = i(vmp)[$own]
let m = i(vmm)[$own]
echo "0 63 $&p $&m" >> trim_low_sign.txt
.endc
.end
