Dual memory supply current over three frames

* Timing of three nominal frames, the first starting at t0.
* Each frame samples one cell, A first, and then reads both, the older sample first.
* The sensor carries 1.2 uA, the top of its range, where the sensor and both reads draw most.
.param t0=1u frame=10u window=200n
.param sensor=1.2u vref=0.4 bias=1.1u
.param first={t0} second={t0+frame} third={t0+2*frame}
.param older=250n newer=500n

* Both cells sample together until warm, so that the operating point has no floating node.
* Each then takes one sample of the sensor current alone, B last, so that the first frame reads B first.
.param warm=20n prior=100n gap=400n
.param prior_a={prior} prior_b={prior+gap}

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, bias and column end.
* The bias diode has a supply of its own, so that its share can be counted apart.
Vsupply supply 0 {vdd}
Isensor supply iin {sensor}
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply vcas {bias}
Vcolumn col 0 {vref}

* Cell A clocks, sampling in the first and third frames
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_a} 0 {prior_a+1n} {vdd} {prior_a+window} {vdd} {prior_a+window+1n} 0
+ {first} 0 {first+1n} {vdd} {first+window} {vdd} {first+window+1n} 0
+ {third} 0 {third+1n} {vdd} {third+window} {vdd} {third+window+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_a} {vdd} {prior_a+1n} 0 {prior_a+window} 0 {prior_a+window+1n} {vdd}
+ {first} {vdd} {first+1n} 0 {first+window} 0 {first+window+1n} {vdd}
+ {third} {vdd} {third+1n} 0 {third+window} 0 {third+window+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_a-3n} 0 {prior_a-2n} {vdd} {prior_a+window+10n} {vdd} {prior_a+window+11n} 0
+ {first-3n} 0 {first-2n} {vdd} {first+window+10n} {vdd} {first+window+11n} 0
+ {third-3n} 0 {third-2n} {vdd} {third+window+10n} {vdd} {third+window+11n} 0)
Vread_a read_a 0 PWL(0 0
+ {first+newer} 0 {first+newer+1n} {vdd} {first+newer+200n} {vdd} {first+newer+201n} 0
+ {second+older} 0 {second+older+1n} {vdd} {second+older+200n} {vdd} {second+older+201n} 0
+ {third+newer} 0 {third+newer+1n} {vdd} {third+newer+200n} {vdd} {third+newer+201n} 0)

* Cell B clocks, sampling in the second frame
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_b} 0 {prior_b+1n} {vdd} {prior_b+window} {vdd} {prior_b+window+1n} 0
+ {second} 0 {second+1n} {vdd} {second+window} {vdd} {second+window+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_b} {vdd} {prior_b+1n} 0 {prior_b+window} 0 {prior_b+window+1n} {vdd}
+ {second} {vdd} {second+1n} 0 {second+window} 0 {second+window+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_b-3n} 0 {prior_b-2n} {vdd} {prior_b+window+10n} {vdd} {prior_b+window+11n} 0
+ {second-3n} 0 {second-2n} {vdd} {second+window+10n} {vdd} {second+window+11n} 0)
Vread_b read_b 0 PWL(0 0
+ {first+older} 0 {first+older+1n} {vdd} {first+older+200n} {vdd} {first+older+201n} 0
+ {second+newer} 0 {second+newer+1n} {vdd} {second+newer+200n} {vdd} {second+newer+201n} 0
+ {third+older} 0 {third+older+1n} {vdd} {third+older+200n} {vdd} {third+older+201n} 0)

* Park, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 PWL(0 {vdd}
+ {prior_a} {vdd} {prior_a+1n} 0 {prior_a+window+7n} 0 {prior_a+window+8n} {vdd}
+ {prior_b} {vdd} {prior_b+1n} 0 {prior_b+window+7n} 0 {prior_b+window+8n} {vdd}
+ {first} {vdd} {first+1n} 0 {first+window+7n} 0 {first+window+8n} {vdd}
+ {second} {vdd} {second+1n} 0 {second+window+7n} 0 {second+window+8n} {vdd}
+ {third} {vdd} {third+1n} 0 {third+window+7n} 0 {third+window+8n} {vdd})

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults.
* reltol and the largest step are those of the mismatch deck. At tt on the R-C netlist
* of commit a098646 reltol 1e-5 with the 1 ns default step gave 1.10935 uA in place of 1.10937 uA, in 67 s in place of 11 s.
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Frames run from 1 us to 31 us, with t0 = 1 us.
* Reads start 250 ns (older sample) and 500 ns (newer sample) into each frame,
* and each read is checked over its last 100 ns.

* Run the three frames
tran 1n 31.1u 0 20n

* Measure the mean current that each source delivers over the frames
let sensor = -i(vsupply)
let column = -i(vcolumn)
let diode = -i(vbias_supply)
meas tran sensor_mean avg sensor from=1u to=31u
meas tran column_mean avg column from=1u to=31u
meas tran diode_mean avg diode from=1u to=31u

* Measure each read, to check that every read carries its sample
let excess = column - 1u
meas tran excess_1 avg excess from=1.35u to=1.45u
meas tran excess_2 avg excess from=1.60u to=1.70u
meas tran excess_3 avg excess from=11.35u to=11.45u
meas tran excess_4 avg excess from=11.60u to=11.70u
meas tran excess_5 avg excess from=21.35u to=21.45u
meas tran excess_6 avg excess from=21.60u to=21.70u
let reads = vector(6)
let reads[0] = excess_1 + 1u
let reads[1] = excess_2 + 1u
let reads[2] = excess_3 + 1u
let reads[3] = excess_4 + 1u
let reads[4] = excess_5 + 1u
let reads[5] = excess_6 + 1u

* Share the bias diode, one per column, among the 16 pixels of the column tile.
* Clock drivers sit outside the pixel and are not counted.

* Report figures, unless a read carried under half the pedestal
if vecmin(reads) > 0.5u
  let sensor_ua = sensor_mean * 1e6
  let read_ua = column_mean * 1e6
  let bias_share_ua = diode_mean / 16 * 1e6
  let supply_ua = sensor_ua + read_ua + bias_share_ua
  print supply_ua sensor_ua read_ua bias_share_ua
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
