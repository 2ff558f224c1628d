* ----------------------------------------------------------------------------
* casrail_shift.spice  Core to vdd level shifter with hold
* ----------------------------------------------------------------------------

.subckt casrail_shift in hold holdb out outb vddd vdd vss

* input inverter on the core supply
xip    inb   in    vddd  vddd  sg13_hv_pmos w=1u   l=0.5u  ; 2:1 for a mid-rail trip
xin    inb   in    vss   vss   sg13_hv_nmos w=0.5u l=0.5u  ; minimum

* latch, pull-downs ten times the pull-ups at 1.08 V of gate drive
* xcut opens the path of xdna while hold is high. A pin left high then cannot
* fight hold, and the latch has one state with no current from vdd.
xdna   a     in    na    vss   sg13_hv_nmos w=2u   l=0.5u  ; wins at 1.08 V, ss, -40 C
xcut   na    holdb vss   vss   sg13_hv_nmos w=4u   l=0.5u  ; twice xdna, so the stack keeps most of its drive
xdnb   b     inb   vss   vss   sg13_hv_nmos w=2u   l=0.5u  ; as xdna
xupa   a     b     vdd   vdd   sg13_hv_pmos w=0.3u l=1u    ; weak, long
xupb   b     a     vdd   vdd   sg13_hv_pmos w=0.3u l=1u    ; as xupa

* hold sets the latch to a low output
xhold  b     hold  vss   vss   sg13_hv_nmos w=0.5u l=0.5u  ; full vdd drive against xupb

* output drivers
xop    out   a     vdd   vdd   sg13_hv_pmos w=1u   l=0.5u  ; drives a few gates
xon    out   a     vss   vss   sg13_hv_nmos w=0.5u l=0.5u  ; as xop
xobp   outb  b     vdd   vdd   sg13_hv_pmos w=1u   l=0.5u  ; as xop
xobn   outb  b     vss   vss   sg13_hv_nmos w=0.5u l=0.5u  ; as xop

.ends casrail_shift
