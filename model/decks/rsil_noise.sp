* rsil thermal noise against 4kTR
* ----------------------------------------------------------------------------
* rsil_noise.sp  Noise of one kit poly resistor
* ----------------------------------------------------------------------------

vsup   vdd  0    {vdd}
itest  0    top  dc 10u ac 1
xres   top  0    0    rsil w=1u l=60u     ; as the Miller nulling resistors

* KLU gives wrong .noise results, so this deck stays on the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
let resistance = v(top)/10u
set resistance = "$&resistance"
noise v(top) itest lin 3 1k 3k
setplot noise1
let density = onoise_spectrum[1]
echo "resistance density" > rsil_noise.txt
echo "$resistance $&density" >> rsil_noise.txt
.endc
.end
