Dual memory CDS offset, gain error and input headroom

* The equal-input frames run at both ends of the sensor current, 1.0 uA and 1.2 uA, in both
* sampling orders, and the offset is the worst of the four. Mm's gate current and gm both rise with
* the held current, so the top of the range can give the larger offset. The signals run on the
* 1 uA pedestal, as the gain error row asks.

* Timing of the nominal frame, which starts at t0
.param t0=1u frame=10u window=200n
.param order=0 signal=0
.param pedestal=1u vref=0.4 bias=1.1u
.param sample_a={t0+order*frame} sample_b={t0+(1-order)*frame}
.param reading_a={t0+frame+250n+order*250n} reading_b={t0+frame+250n+(1-order)*250n}
.param step={t0+frame/2}

* Both cells sample together until warm, so that the operating point has no floating node.
* Each then takes one sample of the pedestal alone, in the frame's order, as the frames before would leave it.
.param warm=20n prior=100n gap=400n
.param prior_a={prior+order*gap} prior_b={prior+(1-order)*gap}

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, bias and column end
Vsupply supply 0 {vdd}
Isensor supply iin PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Ibias supply vcas {bias}
Vcolumn col 0 {vref}

* Cell A clocks
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_a} 0 {prior_a+1n} {vdd} {prior_a+window} {vdd} {prior_a+window+1n} 0
+ {sample_a} 0 {sample_a+1n} {vdd} {sample_a+window} {vdd} {sample_a+window+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_a} {vdd} {prior_a+1n} 0 {prior_a+window} 0 {prior_a+window+1n} {vdd}
+ {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window} 0 {sample_a+window+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_a-3n} 0 {prior_a-2n} {vdd} {prior_a+window+10n} {vdd} {prior_a+window+11n} 0
+ {sample_a-3n} 0 {sample_a-2n} {vdd} {sample_a+window+10n} {vdd} {sample_a+window+11n} 0)
Vread_a read_a 0 PWL(0 0 {reading_a} 0 {reading_a+1n} {vdd} {reading_a+200n} {vdd} {reading_a+201n} 0)

* Cell B clocks
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_b} 0 {prior_b+1n} {vdd} {prior_b+window} {vdd} {prior_b+window+1n} 0
+ {sample_b} 0 {sample_b+1n} {vdd} {sample_b+window} {vdd} {sample_b+window+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_b} {vdd} {prior_b+1n} 0 {prior_b+window} 0 {prior_b+window+1n} {vdd}
+ {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window} 0 {sample_b+window+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_b-3n} 0 {prior_b-2n} {vdd} {prior_b+window+10n} {vdd} {prior_b+window+11n} 0
+ {sample_b-3n} 0 {sample_b-2n} {vdd} {sample_b+window+10n} {vdd} {sample_b+window+11n} 0)
Vread_b read_b 0 PWL(0 0 {reading_b} 0 {reading_b+1n} {vdd} {reading_b+200n} {vdd} {reading_b+201n} 0)

* Park, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 PWL(0 {vdd}
+ {prior} {vdd} {prior+1n} 0 {prior+window+7n} 0 {prior+window+8n} {vdd}
+ {prior+gap} {vdd} {prior+gap+1n} 0 {prior+gap+window+7n} 0 {prior+gap+window+8n} {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}
+ {t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+7n} 0 {t0+frame+window+8n} {vdd})

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults,
* which move the offset by about 1 nA
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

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
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
