* ----------------------------------------------------------------------------
* casrail_cal.spice  Calibration gates, drive sequencing and readout
* ----------------------------------------------------------------------------

.subckt casrail_cal inn inm inp out cal en calout vddd vdd vss

* ----------------------------------------------------------------------------
* Mode decode
* ----------------------------------------------------------------------------

* enable inverter
xenp   enb   en    vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; static, minimum drive
xenn   enb   en    vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; static, minimum drive

* vddd detect, hold high while vddd is absent or en is low
* The pull-down needs both vddd and en, so with en low hold rests high and no
* path conducts. The pull-up's gate sits on vddd, so it is weakest while vddd
* is present, and the diode takes one more threshold off its drive.
xhdi   hu    hu    vdd   vdd   sg13_hv_pmos w=0.3u l=1u     ; diode, one threshold off the drive
xhup   hold  vddd  hu    vdd   sg13_hv_pmos w=0.3u l=10u    ; weak pull-up, about 0.2 uA at fast_cold
xhdn   hold  vddd  hn    vss   sg13_hv_nmos w=1u   l=0.5u   ; holds hold near vss from vddd = 1.08 V
xhen   hn    en    vss   vss   sg13_hv_nmos w=1u   l=0.5u   ; full vdd drive, no path while en is low
xhkp   holdb hold  vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; inverter for the shifter's cut
xhkn   holdb hold  vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xhkp

* cal to the vdd domain
xshift cal   hold  holdb calh  calhb vddd vdd vss casrail_shift

* ----------------------------------------------------------------------------
* Break-before-make gate drives
* ----------------------------------------------------------------------------

* Every gate is driven from calhb alone, which reads high in normal use.

* calhb delay chain
xdp1   cd1   calhb vdd   vdd   sg13_hv_pmos w=0.5u l=8u     ; slow stage
xdn1   cd1   calhb vss   vss   sg13_hv_nmos w=0.3u l=8u     ; as xdp1
xdp2   cd2   cd1   vdd   vdd   sg13_hv_pmos w=0.5u l=8u     ; as xdp1
xdn2   cd2   cd1   vss   vss   sg13_hv_nmos w=0.3u l=8u     ; as xdp1
xdp3   cd3   cd2   vdd   vdd   sg13_hv_pmos w=0.5u l=8u     ; as xdp1
xdn3   cd3   cd2   vss   vss   sg13_hv_nmos w=0.3u l=8u     ; as xdp1
xdp4   cd4   cd3   vdd   vdd   sg13_hv_pmos w=0.5u l=8u     ; as xdp1
xdn4   cd4   cd3   vss   vss   sg13_hv_nmos w=0.3u l=8u     ; as xdp1

* Each gate opens on the undelayed edge of calhb and closes only once the
* delayed copy agrees, so one gate is open before the other closes.

* series gate drive, on while calhb and its delayed copy are both high
xsap   serp  calhb vdd   vdd   sg13_hv_pmos w=1u   l=4u     ; NAND, slow edges on the series PMOS gate
xsbp   serp  cd4   vdd   vdd   sg13_hv_pmos w=1u   l=4u     ; as xsap
xsan   serp  calhb sa1   vss   sg13_hv_nmos w=1u   l=4u     ; as xsap, two in series
xsbn   sa1   cd4   vss   vss   sg13_hv_nmos w=1u   l=4u     ; as xsan
xsp1   sern  serp  vdd   vdd   sg13_hv_pmos w=1u   l=4u     ; slow edges on the series NMOS gate
xsn1   sern  serp  vss   vss   sg13_hv_nmos w=0.5u l=4u     ; as xsp1

* shunt gate drive, on while calhb and its delayed copy are both low
xhap   ha1   calhb vdd   vdd   sg13_hv_pmos w=2u   l=0.5u   ; NOR, two in series
xhbp   ha    cd4   ha1   vdd   sg13_hv_pmos w=2u   l=0.5u   ; as xhap
xhan   ha    calhb vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; NOR pull-down
xhbn   ha    cd4   vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xhan
xhp1   shnp  ha    vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; drives the small shunt PMOS gate
xhn1   shnp  ha    vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xhp1
xhp2   shnn  shnp  vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; drives the small shunt NMOS gate
xhn2   shnn  shnp  vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xhp2

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------

* series gate, inn pin to the pair gates
xsern  inn   sern  inm   vss   sg13_hv_nmos w=10u  l=0.5u   ; under 3 kOhm with xserp at every level
xserp  inn   serp  inm   vdd   sg13_hv_pmos w=10u  l=0.5u   ; as xsern

* shunt gate, pair gates to inp
xshnn  inm   shnn  inp   vss   sg13_hv_nmos w=1u   l=0.5u   ; only gate charge flows, kept small
xshnp  inm   shnp  inp   vdd   sg13_hv_pmos w=1u   l=0.5u   ; as xshnn

* ----------------------------------------------------------------------------
* Readout
* ----------------------------------------------------------------------------

* readout enable, shunt gate on and en high
xrap   rdb   shnn  vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; static NAND
xrbp   rdb   en    vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; as xrap
xran   rdb   shnn  ra    vss   sg13_hv_nmos w=1u   l=0.5u   ; as xrap
xrbn   ra    en    vss   vss   sg13_hv_nmos w=1u   l=0.5u   ; as xrap
xrip   rd    rdb   vdd   vdd   sg13_hv_pmos w=1u   l=0.5u   ; static inverter
xrin   rd    rdb   vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xrip

* comparator inverter on vdd, switched supply
xcps   ctop  rdb   vdd   vdd   sg13_hv_pmos w=4u   l=0.5u   ; supply switch, small drop
xcp    cmp   out   ctop  vdd   sg13_hv_pmos w=1.5u l=1u     ; 3:1 for a threshold near mid-supply
xcn    cmp   out   cbot  vss   sg13_hv_nmos w=0.5u l=1u     ; as xcp, long to limit the crossing current
xcns   cbot  rd    vss   vss   sg13_hv_nmos w=2u   l=0.5u   ; supply switch, small drop
xclr   cmp   rdb   vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; holds cmp low while off

* While the readout is off, ctop and cbot would rest between two off devices,
* so both are tied to vss, where cmp is held. A tie of ctop to vdd would pass
* current through xcp into xclr whenever out is low.
xctk   ctop  rdb   vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; on while the readout is off
xcbk   cbot  rdb   vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xctk

* calout, NOR on vddd
* calout is high when out is high in calibration, which is a positive input
* offset (a follower's output above its input).
xop1   co1   cmp   vddd  vddd  sg13_hv_pmos w=2u   l=0.5u   ; series pull-up from 1.08 V
xop2   calout rdb  co1   vddd  sg13_hv_pmos w=2u   l=0.5u   ; as xop1
xon1   calout cmp  vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; pull-down
xon2   calout rdb  vss   vss   sg13_hv_nmos w=0.5u l=0.5u   ; as xon1

.ends casrail_cal
