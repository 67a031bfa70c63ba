Cascode mirror ratio at 1 uA over the output range

* The mirror copies 1 uA while its output moves from 0.4 V to vdd
.param reference=1u lowest=0.4

* Cascode bias, a diode-connected kit NMOS fed from 1 uA, as a column bias would make it.
* At 0.5 um / 8 um its gate voltage tracks the cascodes over process and temperature. On the
* mirror's schematic it puts the lower drains at 0.23 V at ss_cold and 0.27 V at ff_hot, and
* leaves the output cascode 0.12 V at 0.4 V at ff_hot. Diodes of 0.15 um to 1 um by 1 um to
* 10 um gave larger worst errors there.
.param bias_w=0.5u bias_l=8u

* Cell
Xdut input output vcas 0 mirror_cascode

* Supply and reference current, read through a sense source
Vsupply supply 0 {vdd}
Ireference supply feed {reference}
Vreference feed input 0

* Bias diode
Ibias supply vcas {reference}
Xbias vcas vcas 0 0 sg13_lv_nmos w={bias_w} l={bias_l} ng=1

* Output, swept by ramp from 0 to 1 over the range and read through a sense source
Vramp ramp 0 0
Boutput drive 0 V = {lowest} + v(ramp) * ({vdd} - {lowest})
Voutput drive output 0

.control
set num_threads=1

* Sweep the output
dc vramp 0 1 0.01

* Ratio of output to input current at each point
let ratio = i(voutput) / i(vreference)
let error_pct = 100 * (ratio - 1)

* Find the largest error and the output voltage where it occurs
let magnitude = abs(error_pct)
let worst = vecmax(magnitude)
let point = 0
let worst_point = 0
while point < length(magnitude)
  if magnitude[point] >= worst
    let worst_point = point
  end
  let point = point + 1
end

* Find the last point at or below 0.6 V, for the signed error that the mismatch rows read
let probe_v = 0.6
let below = 0
let point = 0
while point < length(magnitude) - 1
  if v(output)[point] <= probe_v
    let below = point
  end
  let point = point + 1
end

* Interpolate the signed error between that point and the next
let step_v = v(output)[below + 1] - v(output)[below]
let fraction = (probe_v - v(output)[below]) / step_v
let probe_error_pct = error_pct[below] + fraction * (error_pct[below + 1] - error_pct[below])

* Check that the input settles inside the supply and the output current flows the right way
let headroom = v(supply) - v(input)
let lowest_ratio = vecmin(ratio)
let highest_ratio = vecmax(ratio)

* Report figures, unless the input ran into the supply or the copy was lost
if vecmin(headroom) > 0.1
  if lowest_ratio > 0.5
    if highest_ratio < 1.5
      let ratio_error_pct = worst
      let worst_error_pct = error_pct[worst_point]
      let worst_output_v = v(output)[worst_point]
      let error_lowest_pct = error_pct[0]
      let error_highest_pct = error_pct[length(error_pct) - 1]
      let input_v = v(input)[0]
      let vcas_v = v(vcas)[0]
      print input_v vcas_v error_lowest_pct error_highest_pct
      print worst_error_pct worst_output_v ratio_error_pct
      let error_600mv_pct = probe_error_pct
      print error_600mv_pct
    else
      echo "no figures: the output carries over 1.5 times the input"
    end
  else
    echo "no figures: the output carries under half the input"
  end
else
  echo "no figures: the input node runs within 0.1 V of the supply"
end
.endc

.end
