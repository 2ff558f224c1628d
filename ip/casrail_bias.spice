* ----------------------------------------------------------------------------
* casrail_bias.spice  Cascoded bias distribution and enable decode
* ----------------------------------------------------------------------------

.subckt casrail_bias ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd vss

* reference diode
xrin   ibias nb   vss  rsil w=1u l=10u                 ; pin series resistor, about 80 Ohm
xmref  nb    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit, 0.12 V overdrive at 10 uA

* enable decode
xinvp  enb   en   vdd  vdd  sg13_hv_pmos w=2u  l=0.5u
xinvn  enb   en   vss  vss  sg13_hv_nmos w=1u  l=0.5u

* pb: PMOS rail
* pb, nc and pc are fed without cascodes. Each cascode needs another of these
* lines, so cascoded feeds would hold all three off after enable.
xsk1   pb    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit
xpb    pb    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit, 0.12 V overdrive at 10 uA

* nf: fold sink line
xsr1   r1    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u
xrc1   nf    pc   r1   vdd  sg13_hv_pmos w=20u l=1u     ; PMOS cascode unit
xnf    nf    nf   vss  vss  sg13_hv_nmos w=8u  l=9.5u   ; fold sink unit, 0.45 V overdrive

* nc: NMOS cascode gate, self-cascode stack
xsr2   nc    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u
xnca   nc    nc   y3   vss  sg13_hv_nmos w=10u l=1u     ; cascode replica
xncb   y3    nc   vss  vss  sg13_hv_nmos w=1u  l=2.6u   ; holds y3 near 0.6 V, sink edge plus margin

* pc: PMOS cascode gate, self-cascode stack
xsk2   pc    nb   vss  vss  sg13_hv_nmos w=20u l=2u
xpca   pc    pc   y4   vdd  sg13_hv_pmos w=20u l=1u     ; cascode replica
xpcb   y4    pc   vdd  vdd  sg13_hv_pmos w=1.5u l=1.5u  ; holds y4 near vdd - 0.7 V

* swn: low switch reference
xsr3   r3    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u
xrc3   swn   pc   r3   vdd  sg13_hv_pmos w=20u l=1u
xswna  swn   swn  y1   vss  sg13_hv_nmos w=10u l=1u     ; switch replica at the full tail current
xswnb  y1    swn  vss  vss  sg13_hv_nmos w=2u  l=1u     ; holds y1 near 0.2 V, tail edge plus margin

* swp: high switch reference
xsk3   k3    nb   vss  vss  sg13_hv_nmos w=20u l=2u
xkc3   swp   nc   k3   vss  sg13_hv_nmos w=10u l=1u
xswpa  swp   swp  y2   vdd  sg13_hv_pmos w=20u l=1u     ; switch replica
xswpb  y2    swp  vdd  vdd  sg13_hv_pmos w=5u  l=1u     ; holds y2 near vdd - 0.2 V

* abn: class-AB NMOS loop
xsr4   r4    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u
xrc4   abn   pc   r4   vdd  sg13_hv_pmos w=20u l=1u
xabna  abn   abn  z1   vss  sg13_hv_nmos w=10u l=1u     ; control device unit
xabnb  z1    z1   vss  vss  sg13_hv_nmos w=3u  l=0.5u   ; output NMOS unit

* abp: class-AB PMOS loop
xsk4   k4    nb   vss  vss  sg13_hv_nmos w=20u l=2u
xkc4   abp   nc   k4   vss  sg13_hv_nmos w=10u l=1u
xabpa  abp   abp  z2   z2   sg13_hv_pmos w=20u l=1u     ; control device unit, own well
xabpb  z2    z2   vdd  vdd  sg13_hv_pmos w=6u  l=0.5u   ; output PMOS unit

* fbn: floating source NMOS
xsr5   r5    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u
xrc5   fbn   pc   r5   vdd  sg13_hv_pmos w=20u l=1u
xfbna  fbn   fbn  z3   vss  sg13_hv_nmos w=10u l=1u     ; floating NMOS unit
xfbnb  z3    z3   vss  vss  sg13_hv_nmos w=3u  l=0.5u   ; output NMOS unit

* fbp: floating source PMOS
xsk5   k5    nb   vss  vss  sg13_hv_nmos w=20u l=2u
xkc5   fbp   nc   k5   vss  sg13_hv_nmos w=10u l=1u
xfbpa  fbp   fbp  z4   z4   sg13_hv_pmos w=20u l=1u     ; floating PMOS unit, own well
xfbpb  z4    z4   vdd  vdd  sg13_hv_pmos w=12u l=4u     ; fold mirror unit

* disable clamps
xoffnb nb    enb  vss  vss  sg13_hv_nmos w=2u  l=0.5u   ; also sinks the ibias current
xoffnf nf    enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u
xoffnc nc    enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u
xoffsn swn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u
xoffan abn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u
xofffn fbn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u
xoffpb pb    en   vdd  vdd  sg13_hv_pmos w=2u  l=0.5u
xoffpc pc    en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u
xoffsp swp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u
xoffap abp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u
xofffp fbp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u

.ends casrail_bias
