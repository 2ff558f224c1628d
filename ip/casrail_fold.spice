* ----------------------------------------------------------------------------
* casrail_fold.spice  Folded-cascode summing stage with class-AB control
* ----------------------------------------------------------------------------

.subckt casrail_fold dn_p dn_m dp_p dp_m nf nc pc abn abp fbn fbp en enb gp gn vdd vss

* bottom sinks, 6 units each of two 22 um fingers
xsl1   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; 0.31 V saturation at 105 C, length for offset
xsl2   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsl3   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsl4   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsl5   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsl6   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr1   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr2   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr3   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr4   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr5   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1
xsr6   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2   ; as xsl1

* NMOS cascodes, 2 units each of four 7.5 um fingers
xcnl1  lb    nc   dp_m vss  sg13_hv_nmos w=30u l=0.8u ng=4  ; half of W/L 75, 0.18 V saturation at 64 uA
xcnl2  lb    nc   dp_m vss  sg13_hv_nmos w=30u l=0.8u ng=4  ; as xcnl1
xcnr1  gn    nc   dp_p vss  sg13_hv_nmos w=30u l=0.8u ng=4  ; matched to xcnl1
xcnr2  gn    nc   dp_p vss  sg13_hv_nmos w=30u l=0.8u ng=4  ; as xcnl1

* top mirror, 6 units each, input on the left branch
xtl1   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; W/L 4.6 for headroom at 86 uA, area for offset
xtl2   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtl3   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtl4   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtl5   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtl6   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr1   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr2   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr3   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr4   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr5   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1
xtr6   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u      ; as xtl1

* PMOS cascodes, 2 units each of four 12.5 um fingers
xcpl1  lt    pc   dn_m vdd  sg13_hv_pmos w=50u l=0.8u ng=4  ; half of W/L 125, 0.20 V saturation at 64 uA
xcpl2  lt    pc   dn_m vdd  sg13_hv_pmos w=50u l=0.8u ng=4  ; as xcpl1
xcpr1  gp    pc   dn_p vdd  sg13_hv_pmos w=50u l=0.8u ng=4  ; matched to xcpl1
xcpr2  gp    pc   dn_p vdd  sg13_hv_pmos w=50u l=0.8u ng=4  ; as xcpl1

* floating current source, left branch
xfp1   lb    fbp  lt   lt   sg13_hv_pmos w=20u l=1u         ; 2 units, 20 uA, own well
xfp2   lb    fbp  lt   lt   sg13_hv_pmos w=20u l=1u         ; as xfp1
xfn1   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u         ; 3 units, takes the rest
xfn2   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u         ; as xfn1
xfn3   lt    fbn  lb   vss  sg13_hv_nmos w=10u l=1u         ; as xfn1

* class-AB control, right branch
xap1   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u         ; 3 units, 30 uA nominal, own well
xap2   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u         ; as xap1
xap3   gn    abp  gp   gp   sg13_hv_pmos w=20u l=1u         ; as xap1
xan1   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u         ; 3 units, 30 uA nominal
xan2   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u         ; as xan1
xan3   gp    abn  gn   vss  sg13_hv_nmos w=10u l=1u         ; as xan1

* disable clamps
xoffgp gp    en   vdd  vdd  sg13_hv_pmos w=2u l=0.5u        ; output PMOS off
xofflt lt    en   vdd  vdd  sg13_hv_pmos w=1u l=0.5u        ; holds the mirror gate off
xoffgn gn    enb  vss  vss  sg13_hv_nmos w=2u l=0.5u        ; output NMOS off

* start-up clamp
* While nf is still charging the sink gates, this device draws current from lb
* through the floating source, so the top mirror is near its operating point
* when the sinks turn on. Without it the output overshoots by about 0.6 V.
xclb   vss   nf   lb   lb   sg13_hv_pmos w=4u l=1u          ; gate at or above its source once nf settles, own well

.ends casrail_fold
