Dual memory droop over a 20 us hold

* Each cell samples one end of the sensor current's range, A at t0 and B half a microsecond later.
* Each is read 250 ns after its sampling edge and again 20 us after that read.
* Between the two reads the input moves to the other end of the range, as it may in a frame, so
* that the replica holds vhold away from the stored gate voltage and the storage-side series
* switch has a voltage across it. The first reads come before the input moves, so that the droop
* also holds the step that the moving vhold couples onto the storage node.
* The deck runs twice, holding 1.0 uA while the input rises to 1.2 uA, and holding 1.2 uA while
* the input falls to 1.0 uA.
.param t0=1u window=200n hold=20u
.param lowest=1u highest=1.2u falling=0
.param held={lowest+falling*(highest-lowest)} moved={highest-falling*(highest-lowest)}
.param vref=0.4 bias=1.1u
.param sample_a={t0} sample_b={t0+500n}
.param early_a={sample_a+250n} early_b={sample_b+250n}
.param change={early_b+220n}
.param late_a={early_a+hold} late_b={early_b+hold}

* Both cells sample together until warm, so that the operating point has no floating node
.param warm=20n

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, moving in 10 ns once both cells hold
Vsupply supply 0 {vdd}
Isensor supply iin PWL(0 {held} {change} {held} {change+10n} {moved})
Ibias supply vcas {bias}
Vcolumn col 0 {vref}

* Cell A clocks
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {sample_a} 0 {sample_a+1n} {vdd} {sample_a+window} {vdd} {sample_a+window+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window} 0 {sample_a+window+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {sample_a-3n} 0 {sample_a-2n} {vdd} {sample_a+window+10n} {vdd} {sample_a+window+11n} 0)
Vread_a read_a 0 PWL(0 0
+ {early_a} 0 {early_a+1n} {vdd} {early_a+200n} {vdd} {early_a+201n} 0
+ {late_a} 0 {late_a+1n} {vdd} {late_a+200n} {vdd} {late_a+201n} 0)

* Cell B clocks
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {sample_b} 0 {sample_b+1n} {vdd} {sample_b+window} {vdd} {sample_b+window+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window} 0 {sample_b+window+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {sample_b-3n} 0 {sample_b-2n} {vdd} {sample_b+window+10n} {vdd} {sample_b+window+11n} 0)
Vread_b read_b 0 PWL(0 0
+ {early_b} 0 {early_b+1n} {vdd} {early_b+200n} {vdd} {early_b+201n} 0
+ {late_b} 0 {late_b+1n} {vdd} {late_b+200n} {vdd} {late_b+201n} 0)

* Park, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 PWL(0 {vdd}
+ {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window+7n} 0 {sample_a+window+8n} {vdd}
+ {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window+7n} 0 {sample_b+window+8n} {vdd})

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults.
* reltol and the largest step are those of the mismatch deck. At ff_hot on the R-C netlist
* of commit a098646 reltol 1e-5 with the 1 ns default step gave 5.8174 nA in place of 5.8169 nA, in 43 s in place of 7 s,
* on the earlier form of this deck that held 1 uA with the input unchanged.
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
compose levels values 1u 1u 1.2u 1.2u
let droops = vector(4)
let reads = vector(8)
let run = 0

* Read windows are the last 100 ns of each read, with t0 = 1 us
* early read of A: 1.35 us to 1.45 us, of B: 1.85 us to 1.95 us
* late read of A: 21.35 us to 21.45 us, of B: 21.85 us to 21.95 us
* The input moves from 1.97 us to 1.98 us.

* A measure keeps seven digits, 1 pA of a 1 uA read, so each read is measured above 1 uA

* Run both holds, the input rising and then falling
foreach falling 0 1
  alterparam falling = $falling
  reset
  tran 1n 22u 0 20n
  let excess = -i(vcolumn) - 1u
  meas tran early_read_a avg excess from=1.35u to=1.45u
  meas tran early_read_b avg excess from=1.85u to=1.95u
  meas tran late_read_a avg excess from=21.35u to=21.45u
  meas tran late_read_b avg excess from=21.85u to=21.95u
  let {$results}.reads[4 * {$results}.run] = early_read_a + 1u
  let {$results}.reads[4 * {$results}.run + 1] = early_read_b + 1u
  let {$results}.reads[4 * {$results}.run + 2] = late_read_a + 1u
  let {$results}.reads[4 * {$results}.run + 3] = late_read_b + 1u
  let {$results}.droops[2 * {$results}.run] = late_read_a - early_read_a
  let {$results}.droops[2 * {$results}.run + 1] = late_read_b - early_read_b
  let {$results}.run = {$results}.run + 1
  destroy $curplot
end
setplot $results

* Report figures, unless a read carried under half the pedestal
if vecmin(reads) > 0.5u
  let droop_a_rising_na = droops[0] * 1e9
  let droop_b_rising_na = droops[1] * 1e9
  let droop_a_falling_na = droops[2] * 1e9
  let droop_b_falling_na = droops[3] * 1e9
  let droop_abs_na = vecmax(abs(droops)) * 1e9

  * Name the held level of the worst droop, in uA
  let worst = 0
  let index = 1
  while index < 4
    if abs(droops[index]) > abs(droops[worst])
      let worst = index
    end
    let index = index + 1
  end
  let droop_worst_held_ua = levels[worst] * 1e6
  print droop_a_rising_na droop_b_rising_na droop_a_falling_na droop_b_falling_na droop_abs_na droop_worst_held_ua
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
