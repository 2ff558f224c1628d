* ----------------------------------------------------------------------------
* casrail_output.spice  Class-AB common-source output with Miller compensation
* ----------------------------------------------------------------------------

.subckt casrail_output gp gn out vdd vss

* output PMOS, 30 units
xmp1  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; 10 uA each at quiescent
xmp2  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp3  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp4  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp5  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp6  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp7  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp8  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp9  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp10 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp11 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp12 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp13 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp14 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp15 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp16 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp17 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp18 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp19 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp20 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp21 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp22 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp23 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp24 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp25 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp26 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp27 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp28 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp29 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u
xmp30 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u

* output NMOS, 30 units
xmn1  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; 10 uA each at quiescent
xmn2  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn3  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn4  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn5  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn6  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn7  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn8  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn9  out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn10 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn11 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn12 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn13 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn14 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn15 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn16 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn17 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn18 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn19 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn20 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn21 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn22 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn23 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn24 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn25 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn26 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn27 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn28 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn29 out gn vss vss sg13_hv_nmos w=3u l=0.5u
xmn30 out gn vss vss sg13_hv_nmos w=3u l=0.5u

* Miller compensation
xcmp  out cp  cap_cmim w=20.8u l=20.8u           ; 0.65 pF, half of Cm
xrzp  cp  gp  vss rsil w=1u l=60u                ; near 1/gm of the output PMOS
xcmn  out cn  cap_cmim w=20.8u l=20.8u
xrzn  cn  gn  vss rsil w=1u l=60u

* wire loads, 20 um each
xwcp  cp  vss cparasitic c=3f
xwcn  cn  vss cparasitic c=3f

.ends casrail_output
