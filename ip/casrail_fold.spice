* ----------------------------------------------------------------------------
* casrail_fold.spice  Folded-cascode summing stage with class-AB control
* ----------------------------------------------------------------------------

.subckt casrail_fold dn_p dn_m dp_p dp_m nf nc pc abn abp fbn fbp en enb gp gn vdd vss

* bottom sinks, 6 units each
xsl1   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u    ; 0.45 V overdrive, area for offset
xsl2   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsl3   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsl4   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsl5   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsl6   dp_m  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr1   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr2   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr3   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr4   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr5   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u
xsr6   dp_p  nf   vss  vss  sg13_hv_nmos w=8u l=9.5u

* NMOS cascodes
xcnl   lb    nc   dp_m vss  sg13_hv_nmos w=50u l=1u     ; bias replica density at 50 uA
xcnr   gn    nc   dp_p vss  sg13_hv_nmos w=50u l=1u     ; matched to xcnl

* top mirror, 6 units each, input on the left branch
xtl1   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u      ; 0.35 V overdrive at 60 uA, area for offset
xtl2   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtl3   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtl4   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtl5   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtl6   dn_m  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr1   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr2   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr3   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr4   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr5   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u
xtr6   dn_p  lt   vdd  vdd  sg13_hv_pmos w=12u l=4u

* PMOS cascodes
xcpl   lt    pc   dn_m vdd  sg13_hv_pmos w=100u l=1u    ; bias replica density at 50 uA
xcpr   gp    pc   dn_p vdd  sg13_hv_pmos w=100u l=1u    ; matched to xcpl

* floating current source, left branch
xfp1   lb    fbp  lt   lt   sg13_hv_pmos w=20u l=1u     ; 2 units, 20 uA, own well
xfp2   lb    fbp  lt   lt   sg13_hv_pmos w=20u l=1u
xfn1   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u     ; 3 units, takes the rest
xfn2   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u
xfn3   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u

* class-AB control, right branch
xap1   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u     ; 3 units, 30 uA nominal, own well
xap2   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u
xap3   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u
xan1   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u     ; 3 units, 30 uA nominal
xan2   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u
xan3   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u

* disable clamps
xoffgp gp    en   vdd  vdd  sg13_hv_pmos w=2u l=0.5u    ; output PMOS off
xofflt lt    en   vdd  vdd  sg13_hv_pmos w=1u l=0.5u    ; holds the mirror gate off
xoffgn gn    enb  vss  vss  sg13_hv_nmos w=2u l=0.5u    ; output NMOS off

* wire loads, 20 um each
xwlt   lt    vss  cparasitic c=3f
xwlb   lb    vss  cparasitic c=3f

.ends casrail_fold
