Write margin by bitline ramp, both sides

* feed supplies and wordline
Vdd vdd 0 {vdd}
Vnw vnw 0 {vdd}
Vwl wl 0 {vdd}

* ramp BL, then BLB, from their drivers
* Each ramp takes 200 ns, slow enough to count as a DC sweep, so the flip voltage does not depend
* on the 1 kohm source resistance. The BL ramp writes a 0 into the stored 1, and BL then returns
* to VDD with the wordline still on, so the BLB ramp writes the 1 back on the same mismatch draw.
Vbl bldrive 0 pwl(0 {vdd} 2n {vdd} 202n 0 204n 0 206n {vdd})
Rbl bldrive bl 1k
Vblb blbdrive 0 pwl(0 {vdd} 210n {vdd} 410n 0)
Rblb blbdrive blb 1k

xcell bl blb wl vdd vnw 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 50p 410n
let rail = 0.9*v(vdd)[0]

* check the stored 1
meas tran qstart find v(xcell.q) at=2n
if qstart < rail
  echo "q is not at the rail as the BL ramp starts, no figure"
  quit 1
end

* find the flip on BL
let tflip_bl = -1
meas tran tflip_bl when v(xcell.q)=v(xcell.qb) fall=1
if tflip_bl < 2n
  echo "the cell never flipped on BL, no figure"
  quit 1
end
meas tran vflip_bl find v(bl) at=tflip_bl

* check the stored 0
meas tran qbstart find v(xcell.qb) at=210n
if qbstart < rail
  echo "qb is not at the rail as the BLB ramp starts, no figure"
  quit 1
end

* find the flip on BLB
let tflip_blb = -1
meas tran tflip_blb when v(xcell.q)=v(xcell.qb) rise=1
if tflip_blb < 210n
  echo "the cell never flipped on BLB, no figure"
  quit 1
end
meas tran vflip_blb find v(blb) at=tflip_blb

* report the smaller side
let margin_bl = vflip_bl*1e3
let margin_blb = vflip_blb*1e3
let margin = margin_bl
if margin_blb < margin_bl
  let margin = margin_blb
end
echo "margin_mv = $&margin"
echo "margin_bl_mv = $&margin_bl"
echo "margin_blb_mv = $&margin_blb"
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
