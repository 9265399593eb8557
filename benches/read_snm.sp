Read static noise margin butterfly

* feed supplies and bitlines
Vdd vdd 0 {vdd}
Vnw vnw 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

xcell bl blb wl vdd vnw 0 bitcell

* force the storage nodes
* Each storage node has its own forcing source behind a resistor that is switched between
* 1 mohm and 1 Tohm, so both halves of the butterfly come from one instance and one mismatch draw.
Vforceq forceq 0 0
Rforceq forceq xcell.q 1e12
Vforceqb forceqb 0 0
Rforceqb forceqb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let rail = 0.9*v(vdd)
set supply = $&supply
set rail = $&rail

* sweep q, read qb
* Only the node driven high is checked, because the low node sits at the read bump, which is above
* 10% of the supply at tt.
alter rforceq resistance = 1e-3
dc Vforceq 0 $supply 1m
let start = v(xcell.qb)[0]
if start > $rail
  wrdata butterfly_q.txt v(xcell.q) v(xcell.qb)
else
  echo "qb is not at the rail with q forced low, no curve written"
end

* sweep qb, read q
alter rforceq resistance = 1e12
alter rforceqb resistance = 1e-3
dc Vforceqb 0 $supply 1m
let start = v(xcell.q)[0]
if start > $rail
  wrdata butterfly_qb.txt v(xcell.q) v(xcell.qb)
else
  echo "q is not at the rail with qb forced low, no curve written"
end
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
