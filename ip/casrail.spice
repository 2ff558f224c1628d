* ----------------------------------------------------------------------------
* casrail.spice  Casrail amplifier top level
* ----------------------------------------------------------------------------

.subckt casrail inp inn out en ibias vdd vss vddd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ calout

xbias   ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd vss casrail_bias
xinput  inp inm nb pb swn swp dn_p dn_m dp_p dp_m vdd vss casrail_input
xfold   dn_p dn_m dp_p dp_m nf nc pc abn abp fbn fbp en enb gp gn vdd vss casrail_fold
xoutput gp gn out vdd vss casrail_output

* offset trim and calibration
xtrim   trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pb en dp_p dp_m vddd vdd vss casrail_trim
xcal    inn inm inp out cal en calout vddd vdd vss casrail_cal

xwires  nb nf nc pb pc swn swp abn abp fbn fbp enb dn_p dn_m dp_p dp_m gp gn inm vss casrail_wires

.ends casrail

* wire loads between blocks, 100 um each
.subckt casrail_wires nb nf nc pb pc swn swp abn abp fbn fbp enb dn_p dn_m dp_p dp_m gp gn inm vss
xwnb    nb    vss cparasitic c=15f
xwnf    nf    vss cparasitic c=15f
xwnc    nc    vss cparasitic c=15f
xwpb    pb    vss cparasitic c=15f
xwpc    pc    vss cparasitic c=15f
xwswn   swn   vss cparasitic c=15f
xwswp   swp   vss cparasitic c=15f
xwabn   abn   vss cparasitic c=15f
xwabp   abp   vss cparasitic c=15f
xwfbn   fbn   vss cparasitic c=15f
xwfbp   fbp   vss cparasitic c=15f
xwenb   enb   vss cparasitic c=15f
xwdnp   dn_p  vss cparasitic c=15f
xwdnm   dn_m  vss cparasitic c=15f
xwdpp   dp_p  vss cparasitic c=15f
xwdpm   dp_m  vss cparasitic c=15f
xwgp    gp    vss cparasitic c=15f
xwgn    gn    vss cparasitic c=15f
xwinm   inm   vss cparasitic c=15f
.ends casrail_wires
