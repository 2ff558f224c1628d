* Casrail input transconductance at mid-supply over temperature
* ----------------------------------------------------------------------------
* trim_gm.sp  Control part; the bench puts the input stage's circuit in front
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
* the supply from its source; each AC run solves its own operating point
let middle = @vsup[dc]/2
alter vcm dc = $&middle
foreach celsius -40 27 105
  option temp = $celsius
  ac lin 1 1k 1k
  let n_plus = -i(vdnp)
  let n_minus = -i(vdnm)
  let p_plus = i(vdpp)
  let p_minus = i(vdpm)
  wrdata trim_gm_{$celsius}.txt n_plus n_minus p_plus p_minus
end
.endc
.end
