Untrained trip of one sense slice without mismatch, with its inputs held and floating

* INPUTS
* Each input is set through a switch that opens 0.2 ns before SEN, or stays shut when hold is 1. Both
* inputs carry the same matchline load, so any trip comes from the slice itself.
.param level={vdd} offset=0 hold=0
.model input_switch sw vt=0.5 vh=0 ron=1 roff=1e15
vml_set ml_set 0 {level}
vref_set ref_set 0 {level + offset}
vopen open 0 pwl(0 1 1n 1 1.01n {hold})
sml ml_set ml open 0 input_switch
sref ref_set ref open 0 input_switch
cml ml 0 33f $ 16 cells and 120 um of met1, without the sense gate
cref ref 0 33f $ the same load, so the lines differ only inside the slice

* STROBE AND CONTROLS
* Training idle: bodies floating on their capacitors, packets parked, matchline precharge off.
vsupply vdd 0 {vdd}
vsen sen_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
rsen sen_src sen 200 $ SEN buffer
csen sen 0 15f $ 100 um of met2 across 16 slices
xslice ml ref sen 0 0 vdd 0 0 vdd out outb vdd 0 sense_slice
cload_out out 0 2f $ gate of the row latch's input inverter
cload_outb outb 0 2f
.ic v(xslice.body_ref)=0 v(xslice.body_ml)=0
.csparam supply={vdd}

.control
* Cases: 0 held at VDD, 1 floating at VDD, 2 floating at VDD - 0.4 V, where the product decides.
let vh = supply
let valid = 1
let trips = vector(3)
let case = 0
while case lt 3
  let level = supply
  let hold = 0
  if case eq 0
    let hold = 1
  end
  if case eq 2
    let level = supply - 0.4
  end
  alterparam level = $&level
  alterparam hold = $&hold

  * BISECTION
  * REF minus ML at SEN's start (1.2 ns, point 600 of the 2 ps grid); a match (OUTB falls after 1.3 ns)
  * lies below the trip and a miss (OUT falls) above it. The two ends are simulated first and must give a
  * match and a miss. A strobe that leaves the latch unresolved lies at the trip itself and ends the search;
  * it must lie between the highest match and the lowest miss.
  let low = -0.064
  let high = 0.064
  let highest_match = -1
  let lowest_miss = 1
  let unresolved = 0
  let unresolved_level = 0
  let step = 0
  while step lt 14
    if step eq 0
      let set = low
    else
      if step eq 1
        let set = high
      else
        let set = (low + high) / 2
      end
    end
    alterparam offset = $&set
    reset
    tran 2p 4.5n
    linearize v(ref) v(ml) v(out) v(outb)
    if length(time) ne 2251
      echo "slice trip: case $&case has $&length(time) points on its 2 ps grid"
      let valid = 0
    end
    let level_at = v(ref)[600] - v(ml)[600]
    let out_min = vecmin(v(out)[650,2250])
    let outb_min = vecmin(v(outb)[650,2250])
    let out_low = out_min lt vh / 4
    let outb_low = outb_min lt vh / 4
    if out_low eq outb_low
      if step lt 2
        echo "slice trip: case $&case left the latch unresolved at an end of its range"
        let valid = 0
      end
      let unresolved = 1
      let unresolved_level = level_at
      let step = 13
    end
    if outb_low and not out_low
      if level_at gt highest_match
        let highest_match = level_at
      end
      let low = set
      if step eq 1
        echo "slice trip: case $&case matched at the top of its range"
        let valid = 0
      end
    end
    if out_low and not outb_low
      if level_at lt lowest_miss
        let lowest_miss = level_at
      end
      let high = set
      if step eq 0
        echo "slice trip: case $&case missed at the bottom of its range"
        let valid = 0
      end
    end
    let step = step + 1
  end
  if highest_match gt lowest_miss
    echo "slice trip: case $&case has a match above a miss"
    let valid = 0
  end
  let trips[case] = 1000 * (highest_match + lowest_miss) / 2
  if unresolved
    if unresolved_level lt highest_match or unresolved_level gt lowest_miss
      echo "slice trip: case $&case has an unresolved strobe outside its match and miss"
      let valid = 0
    end
    let trips[case] = 1000 * unresolved_level
  end
  let case = case + 1
end

if valid
  let trip_held_mv = trips[0]
  let trip_floating_mv = trips[1]
  let trip_floating_low_mv = trips[2]
  print trip_held_mv
  print trip_floating_mv
  print trip_floating_low_mv
end
.endc
.end
