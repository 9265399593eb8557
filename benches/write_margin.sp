Write margin by bitline ramp

* feed supplies, wordline and BLB
Vdd vdd 0 {vdd}
Vnw vnw 0 {vdd}
Vwl wl 0 {vdd}
Vblb blb 0 {vdd}

* ramp BL from its driver
* The ramp takes 200 ns, slow enough to count as a DC sweep, so the flip voltage does not depend
* on the 1 kohm source resistance.
Vbl bldrive 0 pwl(0 {vdd} 2n {vdd} 202n 0)
Rbl bldrive bl 1k

xcell bl blb wl vdd vnw 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 50p 202n

* check the stored 1
meas tran qstart find v(xcell.q) at=2n
let rail = 0.9*v(vdd)[0]
if qstart < rail
  echo "q is not at the rail as the ramp starts, no figure"
  quit 1
end

* find the flip
let tflip = -1
meas tran tflip when v(xcell.q)=v(xcell.qb) fall=1
if tflip < 2n
  echo "the cell never flipped, no figure"
  quit 1
end
meas tran vflip find v(bl) at=tflip
let margin = vflip*1e3
echo "margin_mv = $&margin"
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
