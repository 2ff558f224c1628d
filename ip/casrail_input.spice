* ----------------------------------------------------------------------------
* casrail_input.spice  Constant-gm input pairs with current switches
* ----------------------------------------------------------------------------

* Units as drawn, one instance each. Every unit has its own diffusion, so the
* kit's subcircuit computes the drawn junction areas and none is given here.
* Dummies are shorted to their well and have no line.

.subckt casrail_input inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd vss

* N pair, cross-quad
xnp1   dn_p  inp  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; gm/Id near 7 at 5 uA, flattens the N-side peak
xnp2   dn_p  inp  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; quarter of xnp
xnp3   dn_p  inp  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; quarter of xnp
xnp4   dn_p  inp  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; quarter of xnp
xnm1   dn_m  inn  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; matched to xnp
xnm2   dn_m  inn  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; matched to xnp
xnm3   dn_m  inn  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; matched to xnp
xnm4   dn_m  inn  ntail vss   sg13_hv_nmos w=2.5u l=6u   ; matched to xnp

* N tail
xntail1 ntail nb  vss   vss   sg13_hv_nmos w=5u l=2u     ; Ib, 0.12 V overdrive, quarter unit
xntail2 ntail nb  vss   vss   sg13_hv_nmos w=5u l=2u     ; quarter unit
xntail3 ntail nb  vss   vss   sg13_hv_nmos w=5u l=2u     ; quarter unit
xntail4 ntail nb  vss   vss   sg13_hv_nmos w=5u l=2u     ; quarter unit

* P pair, cross-quad in its own well on the common source
xpp1   dp_p  inp  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; gm/Id near 8 at 5 uA
xpp2   dp_p  inp  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; quarter of xpp
xpp3   dp_p  inp  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; quarter of xpp
xpp4   dp_p  inp  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; quarter of xpp
xpm1   dp_m  inn  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; matched to xpp
xpm2   dp_m  inn  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; matched to xpp
xpm3   dp_m  inn  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; matched to xpp
xpm4   dp_m  inn  ptail ptail sg13_hv_pmos w=3.75u l=2u  ; matched to xpp

* P tail
xptail1 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; Ib, 0.12 V overdrive, eighth unit
xptail2 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail3 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail4 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail5 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail6 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail7 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit
xptail8 ptail pb  vdd   vdd   sg13_hv_pmos w=7u l=2u     ; eighth unit

* low switch
xswn   mp    swn  ntail vss   sg13_hv_nmos w=2u l=3u     ; strong inversion widens the hand-over, same as the swn replica

* 1:3 PMOS mirror into the P tail, half units B B A B B A B B
xmp0a  mp    mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; mirror unit, diode half
xmp0b  mp    mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; diode half
xmp1a  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half
xmp1b  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half
xmp2a  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half
xmp2b  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half
xmp3a  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half
xmp3b  ptail mp   vdd   vdd   sg13_hv_pmos w=10u l=1u    ; output half

* high switch, in the ptail well
xswp1  mn    swp  ptail ptail sg13_hv_pmos w=2u l=3u     ; strong inversion widens the hand-over, half the swp replica
xswp2  mn    swp  ptail ptail sg13_hv_pmos w=2u l=3u     ; half unit

* 1:3 NMOS mirror into the N tail, half units B B A B B A B B
xmn0a  mn    mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; mirror unit, diode half
xmn0b  mn    mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; diode half
xmn1a  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half
xmn1b  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half
xmn2a  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half
xmn2b  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half
xmn3a  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half
xmn3b  ntail mn   vss   vss   sg13_hv_nmos w=5u l=1u     ; output half

.ends casrail_input
