* Casrail follower input noise at mid-supply
* ----------------------------------------------------------------------------
* noise.sp  Input-referred noise density of a follower
* ----------------------------------------------------------------------------

vsup   vdd  0    {vdd}
vcore  vddd 0    {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* The source resistor is kept out of the noise sum so that the density is the
* amplifier's own.
vin    src  0    dc {vdd/2} ac 1
rsrc   src  inp  1k noisy=0

xdut   inp  out  out  en   ibias vdd 0 vddd 0 0 0 0 0 0 0 0 calout casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

* KLU gives wrong .noise results, so this deck stays on the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames
* the noise run solves its own operating point
noise v(out) vin dec 10 1 10meg
setplot noise1
let density = inoise_spectrum
wrdata noise_raw.txt density
.endc
.end
