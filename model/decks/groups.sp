* Casrail fold groups at their operating points
* ----------------------------------------------------------------------------
* groups.sp  Transconductance of one side of each fold group
* ----------------------------------------------------------------------------

* KLU solves this enabled amplifier's matrices in about half the time of the
* sparse solver, and every operating point here needs gmin stepping, so the
* first Newton attempt is skipped (design note 48).
.option klu noopiter

vsup   vdd  0    {vdd}

* Each side is one device of the side's whole width, its drain held at the
* folding node's voltage. The gate drive is swept, and the bench reads the
* transconductance where the current is the side's share of the fold's.
vsd    sd   0    {sink_drain}
vsg    sg   0    0
xsink  sd   sg   0    0    sg13_hv_nmos w={sink_w} l={sink_l}

vtd    td   0    {top_drain}
etg    tg   vdd  0    sg   1
xtop   td   tg   vdd  vdd  sg13_hv_pmos w={top_w} l={top_l}

.control
set wr_singlescale
set wr_vecnames
* the supply from its source; the sweep solves its own operating point
let supply = @vsup[dc]
save v(sg) i(vsd) i(vtd) @n.xsink.nsg13_hv_nmos[gm] @n.xtop.nsg13_hv_pmos[gm]
dc vsg 0 $&supply 2m
wrdata groups.txt i(vsd) @n.xsink.nsg13_hv_nmos[gm] i(vtd) @n.xtop.nsg13_hv_pmos[gm]
.endc
.end
