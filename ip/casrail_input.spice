* ----------------------------------------------------------------------------
* casrail_input.spice  Constant-gm input pairs with current switches
* ----------------------------------------------------------------------------

.subckt casrail_input inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd vss

* N pair
xnp    dn_p  inp  ntail vss  sg13_hv_nmos w=10u l=6u    ; gm/Id near 7 at 5 uA, flattens the N-side peak
xnm    dn_m  inn  ntail vss  sg13_hv_nmos w=10u l=6u    ; matched to xnp
xntail ntail nb   vss   vss  sg13_hv_nmos w=20u l=2u    ; Ib, 0.12 V overdrive

* P pair, own well on the common source
xpp    dp_p  inp  ptail ptail sg13_hv_pmos w=15u l=2u   ; gm/Id near 8 at 5 uA
xpm    dp_m  inn  ptail ptail sg13_hv_pmos w=15u l=2u   ; matched to xpp
xptail ptail pb   vdd   vdd   sg13_hv_pmos w=56u l=2u   ; Ib, 0.12 V overdrive

* low switch and 1:3 PMOS mirror into the P tail
xswn   mp    swn  ntail vss  sg13_hv_nmos w=2u  l=3u    ; strong inversion widens the hand-over, same as the swn replica
xmp0   mp    mp   vdd   vdd  sg13_hv_pmos w=20u l=1u    ; mirror unit
xmp1   ptail mp   vdd   vdd  sg13_hv_pmos w=20u l=1u
xmp2   ptail mp   vdd   vdd  sg13_hv_pmos w=20u l=1u
xmp3   ptail mp   vdd   vdd  sg13_hv_pmos w=20u l=1u

* high switch and 1:3 NMOS mirror into the N tail
xswp   mn    swp  ptail ptail sg13_hv_pmos w=4u  l=3u   ; strong inversion widens the hand-over, same as the swp replica
xmn0   mn    mn   vss   vss  sg13_hv_nmos w=10u l=1u    ; mirror unit
xmn1   ntail mn   vss   vss  sg13_hv_nmos w=10u l=1u
xmn2   ntail mn   vss   vss  sg13_hv_nmos w=10u l=1u
xmn3   ntail mn   vss   vss  sg13_hv_nmos w=10u l=1u

* wire loads, 20 um each
xwnt   ntail vss  cparasitic c=3f
xwpt   ptail vss  cparasitic c=3f
xwmp   mp    vss  cparasitic c=3f
xwmn   mn    vss  cparasitic c=3f

.ends casrail_input
