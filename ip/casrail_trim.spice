* ----------------------------------------------------------------------------
* casrail_trim.spice  Offset trim DAC with level shifters
* ----------------------------------------------------------------------------

.subckt casrail_trim trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pb en dp_p dp_m vddd vdd vss

* hold, high while vddd is absent or en is low
* The pull-down needs both vddd and en, so with en low hold rests high and no
* path conducts. The pull-up's gate sits on vddd, so it is weakest while vddd
* is present. Its source is on vdd, so a conducting channel holds hold high
* even while no current flows; a diode in series once left that node on
* leakage alone, and operating points with vddd absent then failed (design
* note 47).
xhup   hold  vddd  vdd   vdd   sg13_hv_pmos w=0.3u l=10u   ; weak pull-up, 1.7 uA at fast_cold, hold at 13 mV at ss, 3.6 V, -40 C
xhdn   hold  vddd  hn    vss   sg13_hv_nmos w=1u   l=0.5u  ; holds hold near vss from vddd = 1.08 V
xhen   hn    en    vss   vss   sg13_hv_nmos w=1u   l=0.5u  ; full vdd drive, no path while en is low
xhkp   holdb hold  vdd   vdd   sg13_hv_pmos w=1u   l=0.5u  ; inverter for the shifters' cut
xhkn   holdb hold  vss   vss   sg13_hv_nmos w=0.5u l=0.5u  ; as xhkp

* level shifters
xls6   trim6 hold holdb sign  signb  vddd vdd vss casrail_shift
xls5   trim5 hold holdb bit5  bit5b  vddd vdd vss casrail_shift
xls4   trim4 hold holdb bit4  bit4b  vddd vdd vss casrail_shift
xls3   trim3 hold holdb bit3  bit3b  vddd vdd vss casrail_shift
xls2   trim2 hold holdb bit2  bit2b  vddd vdd vss casrail_shift
xls1   trim1 hold holdb bit1  bit1b  vddd vdd vss casrail_shift
xls0   trim0 hold holdb bit0  bit0b  vddd vdd vss casrail_shift
xlsc   cal   hold holdb calh  calhb  vddd vdd vss casrail_shift

* binary weighted sources
* A unit of 0.5 um by 18 um copies pb at about 1/780 of 10 uA, 12.9 nA at
* fast_cold, so the full scale of 63 units is 0.81 uA there. Its area gives
* 1.5 mV of threshold sigma at 4.5 mV um (IHP SG13G2 open PDK, ngspice MOS
* model library, mismatch parameters of the HV PMOS), about 2 % of current,
* so the midscale step of 63 units keeps a sigma of 0.16 steps.
* units typed out by scripts/trim_units.py, do not edit
xu5_01 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_02 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_03 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_04 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_05 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_06 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_07 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_08 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_09 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_10 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_11 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_12 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_13 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_14 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_15 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_16 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_17 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_18 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_19 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_20 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_21 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_22 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_23 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_24 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_25 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_26 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_27 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_28 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_29 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_30 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_31 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu5_32 u5    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold

xu4_01 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_02 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_03 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_04 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_05 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_06 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_07 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_08 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_09 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_10 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_11 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_12 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_13 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_14 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_15 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu4_16 u4    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold

xu3_01 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_02 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_03 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_04 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_05 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_06 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_07 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu3_08 u3    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold

xu2_01 u2    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu2_02 u2    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu2_03 u2    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu2_04 u2    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold

xu1_01 u1    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
xu1_02 u1    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold

xu0_01 u0    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=18u   ; one step, 12.9 nA at fast_cold
* end of the typed units

* half-step source
xuh    uh    pb   vdd  vdd  sg13_hv_pmos w=0.5u l=36u   ; twice a unit's length, half its current

* bit switches
* Every switch passes nA into a node near 0.35 V with its gate at 0 V, so it
* runs as a cascode near threshold and its source settles about 1 V up. The
* units keep more than 1.3 V across them at vdd = 3.0 V.
xsw5   dac   bit5b u5   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off
xsw4   dac   bit4b u4   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off
xsw3   dac   bit3b u3   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off
xsw2   dac   bit2b u2   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off
xsw1   dac   bit1b u1   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off
xsw0   dac   bit0b u0   vdd  sg13_hv_pmos w=0.5u l=1u    ; long for low leakage when off

* bit dumps
* A bit that is off sends its current to vss rather than leaving its source
* without a path. A source node with no path floats on leakage alone, and
* the operating point of the disabled amplifier then failed to converge.
xdm5   u5    bit5b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; on while bit5 is low, holding u5 at vss
xdm4   u4    bit4b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; as xdm5
xdm3   u3    bit3b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; as xdm5
xdm2   u2    bit2b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; as xdm5
xdm1   u1    bit1b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; as xdm5
xdm0   u0    bit0b vss  vss  sg13_hv_nmos w=0.5u l=1u    ; as xdm5

* half-step enable, cal high and some magnitude bit set
xzp5   z5    bit5  vdd  vdd  sg13_hv_pmos w=1u   l=0.5u  ; NOR of the magnitude bits, six in series
xzp4   z4    bit4  z5   vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xzp5
xzp3   z3    bit3  z4   vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xzp5
xzp2   z2    bit2  z3   vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xzp5
xzp1   z1    bit1  z2   vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xzp5
xzp0   zero  bit0  z1   vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xzp5
xzn5   zero  bit5  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; NOR pull-down
xzn4   zero  bit4  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xzn5
xzn3   zero  bit3  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xzn5
xzn2   zero  bit2  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xzn5
xzn1   zero  bit1  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xzn5
xzn0   zero  bit0  vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xzn5
xhep1  he1   calhb vdd  vdd  sg13_hv_pmos w=1u   l=0.5u  ; NOR of calhb and zero
xhep2  halfon zero he1  vdd  sg13_hv_pmos w=1u   l=0.5u  ; as xhep1
xhen1  halfon calhb vss vss  sg13_hv_nmos w=0.5u l=0.5u  ; NOR pull-down
xhen2  halfon zero vss  vss  sg13_hv_nmos w=0.5u l=0.5u  ; as xhen1
xhip   halfoff halfon vdd vdd sg13_hv_pmos w=1u   l=0.5u  ; inverter
xhin   halfoff halfon vss vss sg13_hv_nmos w=0.5u l=0.5u  ; as xhip

* half-step steering
* The half step always has a path, to the DAC or to vss, because a source
* left without one floats up to vdd and stops a transient when it is joined
* to the DAC again.
xswh   half  halfoff uh  vdd  sg13_hv_pmos w=0.5u l=1u    ; as the bit switches
xdump  uh    halfoff vss vss  sg13_hv_nmos w=0.5u l=1u    ; as the bit dumps

* The DAC node carries six bit switches and the half-step node one, so five
* off dummies give dp_p and dp_m the same load at every code.
xdh1   half  vdd   vss  vdd  sg13_hv_pmos w=0.5u l=1u    ; off, biased as a bit switch whose bit is low
xdh2   half  vdd   vss  vdd  sg13_hv_pmos w=0.5u l=1u    ; as xdh1
xdh3   half  vdd   vss  vdd  sg13_hv_pmos w=0.5u l=1u    ; as xdh1
xdh4   half  vdd   vss  vdd  sg13_hv_pmos w=0.5u l=1u    ; as xdh1
xdh5   half  vdd   vss  vdd  sg13_hv_pmos w=0.5u l=1u    ; as xdh1

* sign steering, the half step to the other side
* trim6 high steers the DAC into dp_p, which lowers the output.
xsp    dp_p  signb dac  vdd  sg13_hv_pmos w=0.5u l=1u    ; as the bit switches
xsm    dp_m  sign  dac  vdd  sg13_hv_pmos w=0.5u l=1u    ; as xsp
xhp    dp_p  sign  half vdd  sg13_hv_pmos w=0.5u l=1u    ; as xsp
xhm    dp_m  signb half vdd  sg13_hv_pmos w=0.5u l=1u    ; as xsp

.ends casrail_trim
