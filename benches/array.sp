Dual memory array CDS gain error under a flat field

* The 2 x 2 array runs the cds sequence with every pixel at the same current, so that each pixel
* sees its neighbours resample while it holds. Both rows sample in the same frame and are read
* one after the other. The gain error is the worst pixel's, over both sampling orders.

* Timing of the frame, which starts at t0
* The cell sampled second takes one sample of the pedestal 2 us before the frame, as the frames
* before would leave it. Both cells sample together until warm.
.param t0=2.5u frame=10u window=200n warm=20n lead=2u
.param order=0 signal=0
.param pedestal=1u vref=0.4 bias=1.1u
.param sample_a={t0+order*frame} sample_b={t0+(1-order)*frame}
.param prior={t0-lead} prior_a={order} prior_b={1-order}
.param second={t0+frame} step={t0+frame/2}

* Read of each row, the first-sampled cell first; row 1 follows row 0
.param reading_a_0={second+250n+order*250n} reading_b_0={second+250n+(1-order)*250n}
.param reading_a_1={reading_a_0+500n} reading_b_1={reading_b_0+500n}

* Array, with one cascode_bias and one column end for each column
Xarray 0 iin_0_0 iin_0_1 iin_1_0 iin_1_1 col_0 col_1 vcas_0 vcas_1
+ samp_a samp_a_n samp_b samp_b_n in_a in_b read_a_0 read_b_0 park
+ samp_a samp_a_n samp_b samp_b_n in_a in_b read_a_1 read_b_1 park dual_memory_quad
Xbias_0 vcas_0 0 cascode_bias
Xbias_1 vcas_1 0 cascode_bias

* Supply, bias currents and column ends
Vsupply supply 0 {vdd}
Ibias_0 supply vcas_0 {bias}
Ibias_1 supply vcas_1 {bias}
Vcolumn_0 col_0 0 {vref}
Vcolumn_1 col_1 0 {vref}

* Flat field, every pixel stepping by the signal at mid-frame
Isensor_0_0 supply iin_0_0 PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Isensor_0_1 supply iin_0_1 PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Isensor_1_0 supply iin_1_0 PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Isensor_1_1 supply iin_1_1 PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})

* Cell A clocks of both rows
* Only the cell sampled second takes the prior sample, whose pulses have no height in the other.
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior} 0 {prior+1n} {vdd*prior_a} {prior+window} {vdd*prior_a} {prior+window+1n} 0
+ {sample_a} 0 {sample_a+1n} {vdd} {sample_a+window} {vdd} {sample_a+window+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior} {vdd} {prior+1n} {vdd*(1-prior_a)} {prior+window} {vdd*(1-prior_a)} {prior+window+1n} {vdd}
+ {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window} 0 {sample_a+window+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior-3n} 0 {prior-2n} {vdd*prior_a} {prior+window+10n} {vdd*prior_a} {prior+window+11n} 0
+ {sample_a-3n} 0 {sample_a-2n} {vdd} {sample_a+window+10n} {vdd} {sample_a+window+11n} 0)

* Cell B clocks of both rows
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior} 0 {prior+1n} {vdd*prior_b} {prior+window} {vdd*prior_b} {prior+window+1n} 0
+ {sample_b} 0 {sample_b+1n} {vdd} {sample_b+window} {vdd} {sample_b+window+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior} {vdd} {prior+1n} {vdd*(1-prior_b)} {prior+window} {vdd*(1-prior_b)} {prior+window+1n} {vdd}
+ {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window} 0 {sample_b+window+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior-3n} 0 {prior-2n} {vdd*prior_b} {prior+window+10n} {vdd*prior_b} {prior+window+11n} 0
+ {sample_b-3n} 0 {sample_b-2n} {vdd} {sample_b+window+10n} {vdd} {sample_b+window+11n} 0)

* Park of both rows, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 PWL(0 {vdd}
+ {prior} {vdd} {prior+1n} 0 {prior+window+7n} 0 {prior+window+8n} {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}
+ {second} {vdd} {second+1n} 0 {second+window+7n} 0 {second+window+8n} {vdd})

* Reads, row by row
Vread_a_0 read_a_0 0 PWL(0 0 {reading_a_0} 0 {reading_a_0+1n} {vdd} {reading_a_0+200n} {vdd} {reading_a_0+201n} 0)
Vread_b_0 read_b_0 0 PWL(0 0 {reading_b_0} 0 {reading_b_0+1n} {vdd} {reading_b_0+200n} {vdd} {reading_b_0+201n} 0)
Vread_a_1 read_a_1 0 PWL(0 0 {reading_a_1} 0 {reading_a_1+1n} {vdd} {reading_a_1+200n} {vdd} {reading_a_1+201n} 0)
Vread_b_1 read_b_1 0 PWL(0 0 {reading_b_1} 0 {reading_b_1+1n} {vdd} {reading_b_1+200n} {vdd} {reading_b_1+201n} 0)

* Held charge leaks by pA, as in the cds bench
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot

* CDS output of each pixel, indexed pixel * 4 + order * 2 + signal step
let cds = vector(16)
let held = vector(32)
let run = 0

* Read windows are the last 100 ns of each read, with t0 = 2.5 us and the second sample at 12.5 us
* row 0: first-sampled cell 12.85 to 12.95 us, second-sampled cell 13.10 to 13.20 us
* row 1: first-sampled cell 13.35 to 13.45 us, second-sampled cell 13.60 to 13.70 us

* Run both sampling orders without and with the signal
foreach order 0 1
  foreach signal 0 200n
    alterparam order = $order
    alterparam signal = $signal
    reset
    tran 1n 13.75u 0 20n
    let excess_0 = -i(vcolumn_0) - 1u
    let excess_1 = -i(vcolumn_1) - 1u
    meas tran first_0_0 avg excess_0 from=12.85u to=12.95u
    meas tran second_0_0 avg excess_0 from=13.10u to=13.20u
    meas tran first_0_1 avg excess_1 from=12.85u to=12.95u
    meas tran second_0_1 avg excess_1 from=13.10u to=13.20u
    meas tran first_1_0 avg excess_0 from=13.35u to=13.45u
    meas tran second_1_0 avg excess_0 from=13.60u to=13.70u
    meas tran first_1_1 avg excess_1 from=13.35u to=13.45u
    meas tran second_1_1 avg excess_1 from=13.60u to=13.70u

    * Keep each pixel's CDS output and both reads
    let {$results}.cds[0 + {$results}.run] = second_0_0 - first_0_0
    let {$results}.cds[4 + {$results}.run] = second_0_1 - first_0_1
    let {$results}.cds[8 + {$results}.run] = second_1_0 - first_1_0
    let {$results}.cds[12 + {$results}.run] = second_1_1 - first_1_1
    let {$results}.held[8 * {$results}.run + 0] = first_0_0 + 1u
    let {$results}.held[8 * {$results}.run + 1] = second_0_0 + 1u
    let {$results}.held[8 * {$results}.run + 2] = first_0_1 + 1u
    let {$results}.held[8 * {$results}.run + 3] = second_0_1 + 1u
    let {$results}.held[8 * {$results}.run + 4] = first_1_0 + 1u
    let {$results}.held[8 * {$results}.run + 5] = second_1_0 + 1u
    let {$results}.held[8 * {$results}.run + 6] = first_1_1 + 1u
    let {$results}.held[8 * {$results}.run + 7] = second_1_1 + 1u
    let {$results}.run = {$results}.run + 1
    destroy $curplot
  end
end
setplot $results

* Report figures, unless a read carried under half the pedestal
if vecmin(held) > 0.5u
  * Take each pixel's gain error in each order from the 200 nA step
  let errors = vector(8)
  let index = 0
  while index < 8
    let errors[index] = abs((cds[2 * index + 1] - cds[2 * index]) / 200n - 1) * 100
    let index = index + 1
  end
  let gain_error_0_0_a_first_pct = errors[0]
  let gain_error_0_0_b_first_pct = errors[1]
  let gain_error_0_1_a_first_pct = errors[2]
  let gain_error_0_1_b_first_pct = errors[3]
  let gain_error_1_0_a_first_pct = errors[4]
  let gain_error_1_0_b_first_pct = errors[5]
  let gain_error_1_1_a_first_pct = errors[6]
  let gain_error_1_1_b_first_pct = errors[7]
  print gain_error_0_0_a_first_pct gain_error_0_0_b_first_pct gain_error_0_1_a_first_pct gain_error_0_1_b_first_pct
  print gain_error_1_0_a_first_pct gain_error_1_0_b_first_pct gain_error_1_1_a_first_pct gain_error_1_1_b_first_pct

  * Name the worst pixel as row, column and order, 0 for A first and 1 for B first
  let worst = 0
  let index = 1
  while index < 8
    if errors[index] > errors[worst]
      let worst = index
    end
    let index = index + 1
  end
  let gain_error_pct = errors[worst]
  let worst_row = floor(worst / 4)
  let worst_column = floor(worst / 2) - 2 * worst_row
  let worst_order = worst - 2 * floor(worst / 2)
  print gain_error_pct worst_row worst_column worst_order

  * Print the worst pixel's CDS output without the signal, in nA
  let worst_offset_na = cds[2 * worst] * 1e9
  print worst_offset_na
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
