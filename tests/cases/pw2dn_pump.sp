Kit p-well to deep n-well card pumping a kicked floating node
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

* NODES
* Each node is a 4.0 x 3.0 um isolated p-well with 158 fF on it, 165 fF in all, kicked through 1 fF by a
* 125 MHz square wave. The first sits on the kit's card, the second on a linear capacitor of the card's
* 7 fF at 1.5 V of reverse bias, the third on the card without the kick.
vdnw dnw 0 1.8
vkick kick 0 pulse(0 1.8 4n 100p 100p 3.9n 8n)

xwell_card well_card dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=12 perim=14
cnode_card well_card 0 158f
ckick_card kick well_card 1f

cwell_linear well_linear dnw 7f
cnode_linear well_linear 0 158f
ckick_linear kick well_linear 1f

xwell_still well_still dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=12 perim=14
cnode_still well_still 0 158f

.ic v(well_card)=0 v(well_linear)=0 v(well_still)=0

* RUNS
* The same 1.5 us at two largest steps. Each rise is a node's mean over its last kick period less that
* over its first; a real leak gives the same rise at both steps.
.control
set num_threads=1
foreach step 20p 5p
  tran 1p 1.5u 0 $step
  meas tran card_first avg v(well_card) from=4n to=12n
  meas tran card_last avg v(well_card) from=1.488u to=1.496u
  meas tran linear_first avg v(well_linear) from=4n to=12n
  meas tran linear_last avg v(well_linear) from=1.488u to=1.496u
  meas tran still_first avg v(well_still) from=4n to=12n
  meas tran still_last avg v(well_still) from=1.488u to=1.496u
  let card_rise_mv = 1000 * (card_last - card_first)
  let linear_rise_mv = 1000 * (linear_last - linear_first)
  let still_rise_mv = 1000 * (still_last - still_first)
  echo "largest step $step"
  print card_rise_mv linear_rise_mv still_rise_mv
end
.endc
.end
