* Casrail follower swing, supply rejection and short-circuit current
* ----------------------------------------------------------------------------
* swing.sp  Follower swing, supply rejection and output short circuit
* ----------------------------------------------------------------------------
.include ip/casrail.spice


vsup   vdd  0    dc {vdd} ac 0
vneg   vss  0    dc 0 ac 0
vcore  vddd vss  {vddd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u
vin    src  0    0
rsrc   src  inp  1k

* the output pin is metered, so that its own current is read in a short
xdut   inp  pin  pin  en   ibias vdd vss vddd vss vss vss vss vss vss vss vss calout casrail
vmout  pin  out  0
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

* output shorts, open until the last runs
rsclo  out  vss  1e15
rschi  out  vdd  1e15

.control
set wr_singlescale
set wr_vecnames
* The supply is read from its source, since an operating point from scratch
* needs gmin stepping and the sweep below solves its own.
let supply = @vsup[dc]
let half = supply/2
set half = "$&half"
set top = "$&supply"
dc vin 0 $top 0.01
wrdata swing.txt v(out)

* follower at mid-supply, supply current and offset from a transient
alter vin dc = $half
tran 10n 20u
wrdata quiescent.txt i(vsup) v(inp) v(out)

* supply rejection of the follower at mid-supply, from vdd and then from vss
* (each AC run solves its own operating point)
alter @vsup[acmag] = 1
ac dec 10 0.1 10k
wrdata psrr_vdd.txt v(out)
alter @vsup[acmag] = 0
alter @vneg[acmag] = 1
ac dec 10 0.1 10k
wrdata psrr_vss.txt v(out)
alter @vneg[acmag] = 0

* short-circuit current, sourcing into out held at vss and sinking from out
* held at vdd, the input driven to the other rail
echo "index current vout" > shorts.txt
alter rsclo = 1m
alter vin dc = $top
op
echo "0 $&i(vmout) $&v(out)" >> shorts.txt
alter rsclo = 1e15
alter rschi = 1m
alter vin dc = 0
op
echo "1 $&i(vmout) $&v(out)" >> shorts.txt
.endc
.end
