* Casrail level shifters and vddd detectors solved from both latch states
* ----------------------------------------------------------------------------
* latch_state.sp  One DC state for every pin state
* ----------------------------------------------------------------------------
.include ip/casrail.spice

* pin state, and the side every latch and hold node starts from
.param enable=1 core=1 pins=0 side=0

* supplies and bias
vsup   vdd  0    {vdd}
vcore  vddd 0    {core*vddd}
ven    en   0    {enable*vdd}
ibias  vdd  ibias 10u

xbias  ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd 0 casrail_bias

* every code pin and cal at the same level
vpin   pin  0    {pins*vddd}

* trim block into folding nodes held at the amplifier's operating point
xtrim  pin pin pin pin pin pin pin pin pb en dpp dpm vddd vdd 0 casrail_trim
bfold  fold 0    v = 0.345 + 0.00085*(temper - 27)
vmp    dpp  fold 0
vmm    dpm  fold 0

* calibration block with its pins held, out below mid-supply so that the
* readout has a definite input while it is powered
vin    inp  0    {vdd/2}
vout   out  0    {0.4*vdd}
rinn   inn  inp  1k
xcal   inn  inm  inp  out  pin  en   calout vddd vdd 0 casrail_cal

* one shifter alone, its hold from the calibration block's detector
xshift pin  xcal.hold xcal.holdb sout soutb vddd vdd 0 casrail_shift

* Newton starts with every latch, shifter output and hold node on one side,
* then on the other. A nodeset only starts Newton, so both solutions are the
* circuit's own and must agree.
.nodeset v(xshift.a)={side*vdd} v(xshift.b)={(1-side)*vdd}
.nodeset v(sout)={(1-side)*vdd} v(soutb)={side*vdd}
.nodeset v(xtrim.hold)={side*vdd} v(xtrim.holdb)={(1-side)*vdd}
.nodeset v(xcal.hold)={side*vdd} v(xcal.holdb)={(1-side)*vdd}
.nodeset v(xtrim.sign)={side*vdd} v(xtrim.signb)={(1-side)*vdd}
.nodeset v(xtrim.bit5)={side*vdd} v(xtrim.bit5b)={(1-side)*vdd}
.nodeset v(xtrim.bit4)={side*vdd} v(xtrim.bit4b)={(1-side)*vdd}
.nodeset v(xtrim.bit3)={side*vdd} v(xtrim.bit3b)={(1-side)*vdd}
.nodeset v(xtrim.bit2)={side*vdd} v(xtrim.bit2b)={(1-side)*vdd}
.nodeset v(xtrim.bit1)={side*vdd} v(xtrim.bit1b)={(1-side)*vdd}
.nodeset v(xtrim.bit0)={side*vdd} v(xtrim.bit0b)={(1-side)*vdd}
.nodeset v(xtrim.calh)={side*vdd} v(xtrim.calhb)={(1-side)*vdd}
.nodeset v(xcal.calh)={side*vdd} v(xcal.calhb)={(1-side)*vdd}

.control
let worst = 0
let solved = 0

* Pin states: en, vddd present, pins high. Pins are high only with vddd
* present, because the core drives them.
foreach enable 1 0
foreach core 1 0
foreach pins 0 1
if $core ge $pins
  foreach start 0 1
    alterparam enable=$enable
    alterparam core=$core
    alterparam pins=$pins
    alterparam side=$start
    reset
    op
    let nodes = vector(34)
    let nodes[0] = v(xshift.a)
    let nodes[1] = v(xshift.b)
    let nodes[2] = v(sout)
    let nodes[3] = v(soutb)
    let nodes[4] = v(xtrim.hold)
    let nodes[5] = v(xtrim.holdb)
    let nodes[6] = v(xcal.hold)
    let nodes[7] = v(xcal.holdb)
    let nodes[8] = v(xtrim.sign)
    let nodes[9] = v(xtrim.signb)
    let nodes[10] = v(xtrim.bit5)
    let nodes[11] = v(xtrim.bit5b)
    let nodes[12] = v(xtrim.bit4)
    let nodes[13] = v(xtrim.bit4b)
    let nodes[14] = v(xtrim.bit3)
    let nodes[15] = v(xtrim.bit3b)
    let nodes[16] = v(xtrim.bit2)
    let nodes[17] = v(xtrim.bit2b)
    let nodes[18] = v(xtrim.bit1)
    let nodes[19] = v(xtrim.bit1b)
    let nodes[20] = v(xtrim.bit0)
    let nodes[21] = v(xtrim.bit0b)
    let nodes[22] = v(xtrim.calh)
    let nodes[23] = v(xtrim.calhb)
    let nodes[24] = v(xcal.calh)
    let nodes[25] = v(xcal.calhb)
    let nodes[26] = v(calout)
    let nodes[27] = v(inm)
    let nodes[28] = v(pb)
    let nodes[29] = v(nb)
    let nodes[30] = 1e3*i(vmp)
    let nodes[31] = 1e3*i(vmm)
    let nodes[32] = 1e3*i(vsup)
    let nodes[33] = 1e3*i(vcore)
    set run = $curplot
    setplot const
    if $start eq 0
      let first = {$run}.nodes
    end
    if $start eq 1
      let change = vecmax(abs({$run}.nodes - first))
      if change gt worst
        let worst = change
      end
      let solved = solved + 1
    end
  end
end
end
end
end

* Voltages in V and currents in mA, so 1 mV and 1 uA weigh alike.
let latch_diff_mv = 1000*worst
let states_solved = solved
print states_solved
print latch_diff_mv
.endc
.end
