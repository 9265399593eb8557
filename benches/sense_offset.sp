Sense amplifier input offset on precharged floating bitlines

.csparam supply = {vdd}
.option method=gear reltol=1e-4

* supply
VDD VDD 0 {vdd}

* precharge
* Each line is charged to its own level and floats from 0.3 ns on, so the input is the
* difference of the two levels. The switches are drawn without mismatch (mm_ok=0), because
* their charge injection belongs to the column and not to the amplifier.
VPCH pch_in 0 pulse(0 {vdd} 0.2n 100p 100p 5n 10n)
XPCHBUF PCH_B pch_in VDD 0 sg13g2_buf_2
VBL bl_supply 0 dc {vdd}
VBLB blb_supply 0 dc {vdd}

* Each lower level is set by a drop below VDD rather than by its own value, because alter takes
* six significant digits and 1.2 V would then move in 10 uV steps.
VBLDROP bl_supply bl_level dc 0
VBLBDROP blb_supply blb_level dc 0

* precharge switches
XPBL BL PCH_B bl_level VDD sg13_lv_pmos w=0.5u l=0.13u mm_ok=0
XPBLB BLB PCH_B blb_level VDD sg13_lv_pmos w=0.5u l=0.13u mm_ok=0

* column blocks on the line
* The column's own precharge is off and its write driver idle with both data inputs low, as in a
* read. Both are cells with layouts, so the sign-off simulates their extracted netlists.
XPRE BL BLB VDD VDD precharge
XWRITE BL BLB 0 0 0 0 write_driver

* array
* The extracted array's lines at ff, cap_bl0 and cap_blb0 of bitline_cap in the array's sign-off
* (20.55 and 18.17 fF at tt, 20.69 and 18.31 fF at ss). The lightest corner is taken, because a
* lighter line moves more under the amplifier's kickback. The three extracted blocks here add
* 10.45 and 9.63 fF at tt, within 0.2 fF of what the core's slice_load adds to an even column's
* BL and BLB, so an even column has no slice wire outside its blocks. The odd column's crossing
* over the upper amplifier adds 5.8 fF to its BL and 7.4 fF to its BLB, and is left off for the
* same reason.
XCBL BL 0 cparasitic c=20.43f
XCBLB BLB 0 cparasitic c=18.05f

* sense enable
* 35 fF stands in for the other fifteen tails and the wire, so that SAE rises in 125 ps
* (10% to 90%, tt) as the sense timer drives it in the macro.
VSAE sae_in 0 pulse(0 {vdd} 0.8n 100p 100p 5n 10n)
XSAEBUF SAE sae_in VDD 0 sg13g2_buf_2
XCSAE SAE 0 cparasitic c=35f

* device under test
XSA BL BLB SAE Q VDD 0 sense_amp
.ic v(xsa.latch_q)=0 v(xsa.latch_qb)={vdd}

* Q load, wire estimated at 10 fF
XQLOAD q_load Q VDD 0 sg13g2_buf_1
XCQ Q 0 cparasitic c=10f

.control
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let reset = 0.99 * supply
let lo = -0.08
let hi = 0.08
let resolution = 2e-5
let runs = 0
let broken = 0
let sense = -1
let resolve = -1
let sense_to_q = -1
let going = 1

* check both ends of the range, then bisect until the interval is below the resolution
dowhile going = 1
  if runs = 0
    let input = lo
  end
  if runs = 1
    let input = hi
  end
  if runs > 1
    let input = (lo + hi) / 2
  end

  * precharge the higher line to VDD and the other one lower by the input
  if input > 0
    let bl_drop = 0
    let blb_drop = input
  else
    let bl_drop = -input
    let blb_drop = 0
  end
  alter vbldrop dc = $&bl_drop
  alter vblbdrop dc = $&blb_drop
  tran 10p 5.2n

  * check the line levels, the reset nodes and the latch before sense enable
  let q_start = -99
  let qb_start = -99
  let bl_start = -99
  let blb_start = -99
  let drain_start = -99
  let drain_b_start = -99
  let out_start = -99
  let out_b_start = -99
  let tail_start = -99
  meas tran q_start find v(xsa.latch_q) at=0.75n > /dev/null
  meas tran qb_start find v(xsa.latch_qb) at=0.75n > /dev/null
  meas tran bl_start find v(bl) at=0.75n > /dev/null
  meas tran blb_start find v(blb) at=0.75n > /dev/null
  meas tran drain_start find v(xsa.drain_bl) at=0.75n > /dev/null
  meas tran drain_b_start find v(xsa.drain_blb) at=0.75n > /dev/null
  meas tran out_start find v(xsa.out_bl) at=0.75n > /dev/null
  meas tran out_b_start find v(xsa.out_blb) at=0.75n > /dev/null
  meas tran tail_start find v(xsa.tail) at=0.75n > /dev/null
  if q_start > low and q_start < high
    let broken = 1
  end
  if qb_start > low and qb_start < high
    let broken = 1
  end
  if q_start < -1 or qb_start < -1
    let broken = 1
  end
  if drain_start < reset or drain_b_start < reset or out_start < reset or out_b_start < reset
    let broken = 1
  end

  * The tail floats with SAE low, from about 40 mV to 150 mV under the lower line as the input
  * pair's size and mismatch go. Only a tail already pulled below half supply, by a sense
  * enable that fired early, is refused.
  if tail_start < half
    let broken = 1
  end

  * The lines must hold their precharge difference within 2 mV when sense enable rises.
  if abs(bl_start - blb_start - input) > 0.002
    let broken = 1
  end

  * A step is unresolved when the amplifier's outputs are still within half the supply of each
  * other 1 ns before the end, and then the trip point lies within that step. The run stops at
  * 5.2 ns, before precharge returns at 5.3 ns, because a window to 4 ns left most samples at ss
  * with a step unresolved 20 to 40 uV from the trip point.
  let apart = abs(v(xsa.out_bl) - v(xsa.out_blb))
  let apart_late = -1
  meas tran apart_late find apart at=4.2n > /dev/null
  let last = length(time) - 1
  let q_end = v(xsa.latch_q)[last]
  let qb_end = v(xsa.latch_qb)[last]
  let out_end = v(q)[last]
  let resolved = 1
  if apart_late < half
    let resolved = 0
  end

  * read the decision from Q and check it against the latch, which must sit at its rails
  let decision = 0
  if out_end > half
    let decision = 1
  end
  if resolved = 1
    if q_end > low and q_end < high
      let broken = 1
    end
    if qb_end > low and qb_end < high
      let broken = 1
    end
    if (q_end > half) ne decision
      let broken = 1
    end
    if (qb_end > half) eq decision
      let broken = 1
    end
  end

  * time the step's decision from sense enable
  if runs = 0
    meas tran sense when v(sae)=$&half rise=1 > /dev/null
  end
  let step_ps = -1
  if resolved = 1 and sense > 0
    let decided = -1
    meas tran decided when apart=$&half rise=1 > /dev/null
    let step_ps = (decided - sense) * 1e12
  end
  let input_mv = input * 1000
  echo "run $&runs input $&input_mv mV decision $&decision resolve $&step_ps ps"

  * time the read of a 1 at the top of the range
  if runs = 1 and resolved = 1
    meas tran resolve trig v(sae) val=$&half rise=1 targ v(xsa.out_bl) val=$&half fall=1 > /dev/null
    meas tran sense_to_q trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1 > /dev/null
  end

  * both ends must decide apart
  if runs < 2 and resolved = 0
    let broken = 1
  end
  if runs = 0 and decision = 1
    let broken = 1
  end
  if runs = 1 and decision = 0
    let broken = 1
  end

  * close the interval on an unresolved step, else bisect
  if runs > 1 and resolved = 0 and broken = 0
    let lo = input
    let hi = input
    echo "run $&runs unresolved at the end of the window, trip point taken at $&input_mv mV"
  end
  if runs > 1 and resolved = 1
    if decision = 1
      let hi = input
    else
      let lo = input
    end
  end
  destroy $curplot
  let runs = runs + 1
  if runs > 1 and hi - lo <= resolution
    let going = 0
  end
  if broken = 1 or runs > 40
    let broken = 1
    let going = 0
  end
end

if broken = 0 and resolve > 0 and sense_to_q > 0
  let offset = (lo + hi) / 2 * 1000
  let resolve_ps = resolve * 1e12
  let q_ps = sense_to_q * 1e12
  echo "offset_mv = $&offset"
  echo "resolve_ps = $&resolve_ps"
  echo "q_ps = $&q_ps"
else
  echo "no offset: decision did not flip inside the range, a latch or reset node was not at its rail or a line lost its level"
end
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
