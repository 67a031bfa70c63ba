Dual memory CDS offset, gain error and input headroom

* The equal-input frames run at both ends of the sensor current, 1.0 uA and 1.2 uA, in both
* sampling orders, and the offset is the worst of the four. Mm's gate current and gm both rise with
* the held current, so the top of the range can give the larger offset. The signals run on the
* 1 uA pedestal, as the gain error row asks.

* Timing, cells, sources, clocks and park of the nominal frame
.include $ROOT/benches/nominal_frame.inc

* Every tran caps its step at 20 ns, and reltol is 1e-4 where the settling deck keeps 1e-5.
* Against reltol 1e-5 with ngspice's default step cap of 1 ns, this runs about three times
* faster and moved the offset by at most 0.03 nA and the gain error by at most 0.04 % at tt
* and ff_hot (hand runs on the R-C netlist of commit a098646)

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
compose signals values 0 50n 100n 150n 200n
compose levels values 1u 1u 1.2u 1.2u
let cds = vector(5)
let offsets = vector(4)
let held = vector(16)
let peaks = vector(8)
let run = 0

* Read windows are the last 100 ns of each read, with t0 = 1 us
* first read, of the cell sampled first: 11.35 us to 11.45 us
* second read, of the cell sampled second: 11.60 us to 11.70 us

* A measure keeps seven digits, 1 pA of a 1 uA read, so each read is measured above 1 uA

* Run both sampling orders at equal input, at each end of the range
foreach level 1u 1.2u
  foreach order 0 1
    alterparam pedestal = $level
    alterparam order = $order
    alterparam signal = 0
    reset
    tran 1n 11.75u 0 20n
    let excess = -i(vcolumn) - 1u
    meas tran excess_first avg excess from=11.35u to=11.45u
    meas tran excess_second avg excess from=11.60u to=11.70u
    meas tran iin_peak max v(iin)
    let {$results}.held[2 * {$results}.run] = excess_first + 1u
    let {$results}.held[2 * {$results}.run + 1] = excess_second + 1u
    let {$results}.offsets[{$results}.run] = (1 - 2 * $order) * (excess_second - excess_first)
    let {$results}.peaks[{$results}.run] = iin_peak
    let {$results}.run = {$results}.run + 1
    destroy $curplot
  end
end
setplot $results
let cds[0] = offsets[0]

* Run the signals, A sampled first at the pedestal and B one frame later
alterparam pedestal = 1u
let point = 1
foreach signal 50n 100n 150n 200n
  alterparam order = 0
  alterparam signal = $signal
  reset
  tran 1n 11.75u 0 20n
  let excess = -i(vcolumn) - 1u
  meas tran excess_first avg excess from=11.35u to=11.45u
  meas tran excess_second avg excess from=11.60u to=11.70u
  meas tran iin_peak max v(iin)
  let {$results}.held[2 * {$results}.run] = excess_first + 1u
  let {$results}.held[2 * {$results}.run + 1] = excess_second + 1u
  let {$results}.cds[{$results}.point] = excess_second - excess_first
  let {$results}.peaks[{$results}.run] = iin_peak
  let {$results}.run = {$results}.run + 1
  let {$results}.point = {$results}.point + 1
  destroy $curplot
end
setplot $results

* Fit the CDS slope by least squares
let dx = signals - mean(signals)
let slope = mean(dx * (cds - mean(cds))) / mean(dx * dx)

* Report figures, unless a read carried under half the pedestal
if vecmin(held) > 0.5u
  let offset_na = offsets[0] * 1e9
  let offset_b_first_na = offsets[1] * 1e9
  let offset_high_na = offsets[2] * 1e9
  let offset_high_b_first_na = offsets[3] * 1e9
  let offset_abs_na = vecmax(abs(offsets)) * 1e9

  * Name the input level of the worst offset, in uA
  let worst = 0
  let index = 1
  while index < 4
    if abs(offsets[index]) > abs(offsets[worst])
      let worst = index
    end
    let index = index + 1
  end
  let offset_worst_level_ua = levels[worst] * 1e6
  let cds_slope = slope
  let gain_error_pct = abs(slope - 1) * 100
  let iin_max_v = vecmax(peaks)
  print offset_na offset_b_first_na offset_high_na offset_high_b_first_na offset_abs_na offset_worst_level_ua
  print cds_slope gain_error_pct iin_max_v

  * Print the CDS output at each signal, in nA, for the datasheet's transfer curve
  let transfer_0_na = cds[0] * 1e9
  let transfer_50_na = cds[1] * 1e9
  let transfer_100_na = cds[2] * 1e9
  let transfer_150_na = cds[3] * 1e9
  let transfer_200_na = cds[4] * 1e9
  print transfer_0_na transfer_50_na transfer_100_na transfer_150_na transfer_200_na
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
