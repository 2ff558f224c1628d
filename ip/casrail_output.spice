* ----------------------------------------------------------------------------
* casrail_output.spice  Class-AB common-source output with Miller compensation
* ----------------------------------------------------------------------------

.subckt casrail_output gp gn out vdd vss

* output PMOS, 30 units
xmp1  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; 10 uA each at quiescent
xmp2  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp3  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp4  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp5  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp6  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp7  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp8  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp9  out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp10 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp11 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp12 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp13 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp14 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp15 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp16 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp17 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp18 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp19 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp20 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp21 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp22 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp23 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp24 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp25 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp26 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp27 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp28 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp29 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1
xmp30 out gp vdd vdd sg13_hv_pmos w=6u l=0.5u    ; as xmp1

* output NMOS, 30 units
xmn1  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; 10 uA each at quiescent
xmn2  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn3  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn4  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn5  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn6  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn7  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn8  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn9  out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn10 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn11 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn12 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn13 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn14 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn15 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn16 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn17 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn18 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn19 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn20 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn21 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn22 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn23 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn24 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn25 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn26 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn27 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn28 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn29 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1
xmn30 out gn vss vss sg13_hv_nmos w=3u l=0.5u    ; as xmn1

* Miller compensation
xcmp  out cp  cap_cmim w=20.8u l=20.8u           ; 0.65 pF, half of Cm
xrzp  cp  gp  vss rsil w=1u l=60u                ; near 1/gm of the output PMOS
xcmn  out cn  cap_cmim w=20.8u l=20.8u           ; as xcmp
xrzn  cn  gn  vss rsil w=1u l=60u                ; as xrzp

.ends casrail_output
