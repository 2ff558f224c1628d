* Casrail input stage across the common mode, swept up and down
* ----------------------------------------------------------------------------
* input.sp  Input stage switch currents and transconductance
* ----------------------------------------------------------------------------
.include ip/casrail.spice

vsup   vdd  0    {vdd}
ven    en   0    {vdd}
ibias  vdd  ibias 10u

* inputs at the common mode, DC servo holds the output at mid-supply
vcm    cm   0    0
rsrcp  cm   inp  1k
rsrcn  srv  inn  1k
esrv   srv  cm   out  mid  1

xdut   inp  inn  out  en   ibias vdd 0 casrail
rload  out  mid  10k
cload  out  0    10p
vmid   mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames
save all @n.xdut.xinput.xswn.nsg13_hv_nmos[ids] @n.xdut.xinput.xswp.nsg13_hv_pmos[ids]
save @n.xdut.xinput.xnp.nsg13_hv_nmos[gm] @n.xdut.xinput.xnm.nsg13_hv_nmos[gm]
save @n.xdut.xinput.xpp.nsg13_hv_pmos[gm] @n.xdut.xinput.xpm.nsg13_hv_pmos[gm]
op
let supply = v(vdd)
set top = "$&supply"

* each pair transconductance is that of one of its devices
dc vcm 0 $top 0.01
let i_swn = abs(@n.xdut.xinput.xswn.nsg13_hv_nmos[ids])
let i_swp = abs(@n.xdut.xinput.xswp.nsg13_hv_pmos[ids])
let gm = (@n.xdut.xinput.xnp.nsg13_hv_nmos[gm] + @n.xdut.xinput.xnm.nsg13_hv_nmos[gm])/2 + (@n.xdut.xinput.xpp.nsg13_hv_pmos[gm] + @n.xdut.xinput.xpm.nsg13_hv_pmos[gm])/2
wrdata input_up.txt i_swn i_swp gm

dc vcm $top 0 -0.01
let i_swn = abs(@n.xdut.xinput.xswn.nsg13_hv_nmos[ids])
let i_swp = abs(@n.xdut.xinput.xswp.nsg13_hv_pmos[ids])
let gm = (@n.xdut.xinput.xnp.nsg13_hv_nmos[gm] + @n.xdut.xinput.xnm.nsg13_hv_nmos[gm])/2 + (@n.xdut.xinput.xpp.nsg13_hv_pmos[gm] + @n.xdut.xinput.xpm.nsg13_hv_pmos[gm])/2
wrdata input_down.txt i_swn i_swp gm
.endc
.end
