Dual memory offset for the Monte Carlo

* Timing of the nominal frame, which starts at t0, with A sampled first
.param t0=1u frame=10u window=200n
.param vref=0.4 bias=1.1u

* The sensor carries 1.2 uA, the end of its range where the cds deck's systematic offset is the
* larger at all three corners (2.31, 1.19 and 4.71 nA at tt, ss_cold and ff_hot, against 1.89,
* 0.98 and 3.04 nA at 1.0 uA, A first, on the R-C netlist in .ci/run at commit 97789e4)
.param level=1.2u
.param sample_a={t0} sample_b={t0+frame}
.param reading_a={t0+frame+250n} reading_b={t0+frame+500n}

* Both cells sample together until warm, so that the operating point has no floating node.
* Each then takes one sample of the sensor current alone, A first, as the frames before would leave it.
.param warm=20n prior=100n gap=400n
.param prior_a={prior} prior_b={prior+gap}

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, bias and column end
Vsupply supply 0 {vdd}
Isensor supply iin {level}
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

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults.
* The Monte Carlo repeats this deck 120 times, so it runs with reltol 1e-4 and a
* 20 ns largest step, in place of reltol 1e-5 and the 1 ns step that tran 1n takes
* by default. By hand on the R-C netlist of commit a098646, one core each, with the sensor at
* 1 uA as the deck then ran, the offset and the time moved so.
*   tt nominal      1.8949 nA in 21.9 s (1e-5, 1 ns)    1.9319 nA in 5.7 s
*   ff_hot nominal  3.2306 nA in 22.4 s                 3.2147 nA in 5.6 s
*   tt seed 1       1.6126 nA                           1.7212 nA
*   tt seed 2       3.8458 nA                           3.7653 nA
* Per seed the offset moved by up to 0.11 nA, against a sigma of 1.7 nA over 40 seeds at tt.
* iin_max_v moved by under 0.1 mV in each of these runs.
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Read windows are the last 100 ns of each read, with t0 = 1 us
* first read, of cell A: 11.35 us to 11.45 us
* second read, of cell B: 11.60 us to 11.70 us

* A measure keeps seven digits, 1 pA of a 1 uA read, so each read is measured above 1 uA

* Run the nominal sequence once at equal input
tran 1n 11.75u 0 20n
let excess = -i(vcolumn) - 1u
meas tran excess_a avg excess from=11.35u to=11.45u
meas tran excess_b avg excess from=11.60u to=11.70u
meas tran iin_peak max v(iin)

* Report figures, unless a read carried under half the pedestal
if (excess_a > -0.5u) & (excess_b > -0.5u)
  let offset_na = (excess_b - excess_a) * 1e9
  let iin_max_v = iin_peak
  print offset_na iin_max_v
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
