MIM pair capacitance and match of the two inner capacitors

* Drive of the tops, 1 V of AC on top_a with which=0 and on top_b with which=1
.param which=0

* Cells
Xdut top_a top_b bottom 0 mim_pair

* Sources. Both tops sit at half the supply over a grounded bottom, as held nodes would, and the
* undriven top and bottom are held at AC ground. The kit's cap_cmim has no voltage coefficient,
* so the bias moves no figure.
Vtop_a top_a 0 dc {vdd / 2} ac {1 - which}
Vtop_b top_b 0 dc {vdd / 2} ac {which}
Vbottom bottom 0 dc 0

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
let plates = vector(2)
let totals = vector(2)
let run = 0

* The current into the held bottom is j omega times the capacitance from the driven top to bottom,
* the MIM and the wiring between the two nets. The current out of the driving source is the
* driven top's whole capacitance, to bottom, to the other top and to vss.

* Drive each top in turn at 1 MHz, where the model's 55 mohm series resistance is negligible
foreach which 0 1
  alterparam which = $which
  reset
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  let driven = -(i(vtop_a) * (1 - $which) + i(vtop_b) * $which)
  let {$results}.plates[{$results}.run] = imag(i(vbottom)) / omega
  let {$results}.totals[{$results}.run] = imag(driven) / omega
  let {$results}.run = {$results}.run + 1
  destroy $curplot
end
setplot $results

* Report figures, unless a top reaches its bottom through under 1 fF or the totals fall short
* of the plates, which an open top or a swapped source would give
if (vecmin(plates) > 1f) & (vecmin(totals - plates) > -1e-19)
  let cap_a_ff = plates[0] * 1e15
  let cap_b_ff = plates[1] * 1e15
  let cap_a_total_ff = totals[0] * 1e15
  let cap_b_total_ff = totals[1] * 1e15

  * Difference of B from A over their mean, so that either order gives the same magnitude
  let difference_pct = (plates[1] - plates[0]) / mean(plates) * 100
  let ratio_error_pct = abs(difference_pct)
  let total_difference_pct = (totals[1] - totals[0]) / mean(totals) * 100
  print cap_a_ff cap_b_ff cap_a_total_ff cap_b_total_ff difference_pct ratio_error_pct total_difference_pct
else
  echo "no figures: a top reaches bottom through under 1 fF, or its total is below its plate capacitance"
end
.endc

.end
