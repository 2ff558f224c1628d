* Casrail trim DAC current of each bit, for the model
* ----------------------------------------------------------------------------
* trim_dac.sp  Control part; the bench puts the trim bench's circuit in front
* ----------------------------------------------------------------------------

.control
* One operating point a bit, each magnitude bit alone with trim6 high, at
* the corner's temperature and then at the three of the drift. Columns are
* temperature (0 for the corner's own), magnitude, current into dp_p and
* into dp_m.
echo "celsius magnitude into_p into_m" > trim_bits.txt
alterparam sign = 1
reset
foreach celsius 0 -40 27 105
  if $celsius ne 0
    option temp = $celsius
  end
  foreach magnitude 1 2 4 8 16 32 63
    alter vmag dc = $magnitude
    op
    echo "$celsius $magnitude $&i(vmp) $&i(vmm)" >> trim_bits.txt
  end
end

* full scale with trim6 low, at the corner's temperature
echo "celsius magnitude into_p into_m" > trim_low_sign.txt
alterparam sign = 0
reset
alter vmag dc = 63
op
echo "0 63 $&i(vmp) $&i(vmm)" >> trim_low_sign.txt
.endc
.end
