Dual memory CDS output noise

* The cell's own noise enters as current sources at its ports, sized from a .noise analysis.
* In the sampling state of cell A the input-referred current noise at iin is, at low frequency,
* the channel noise of the memory transistor Mm, white plus 1/f. One noise process stands for
* the Mm of each cell. It flows out of iin while that cell samples, since the copier cannot tell
* it from input current, and into col while that cell is read, where Mm's channel current leaves.
* Using one process at both ports keeps the 1/f noise correlated between a cell's sample and its
* read, so that the copier cancels the slow part as it does in silicon.
*
* Sizing. The control section splits the input-referred density S(f) = white + flicker / f
* exactly at 10 Hz and 1 MHz, where the loop still follows its input. Each white source then
* carries a value of sqrt(white / (2 dt)) every dt, and each trnoise source a 1/f amplitude of
* sqrt(pi flicker). The deck also prints the noise of one held sample, the white density over
* the loop's own noise bandwidth, which the tests compare with kT/C by hand.
*
* Cost. The white noise needs points a few ns apart, and trnoise and trrandom set a time step at
* every point through the whole 11.75 us. On the R-C netlist at tt a run took 52 s with trrandom
* points 2 ns apart and 36 s with trnoise points 5 ns apart, against 13 s with the 1/f source
* alone, so the white points lie only in the windows that matter, the sampling window and the
* read window of each cell. Seven runs fit about 150 s of one core. The rms of seven runs is
* known to about 1 / sqrt(2 x 6), or 29 %, at one standard deviation.
*
* Seeds. The white points come from sgauss and repeat under signoff's seed. The 1/f sources are
* trnoise, the only source in ngspice that makes 1/f noise, and ngspice draws trnoise afresh in
* every session whatever the seed, so the figure moves from one sign-off run to the next by the
* 1/f share of the spread. trnoise makes its 1/f noise as a sequence that repeats after
* 512 x 40 ns = 20.5 us, which leaves out the 1/f noise below about 50 kHz.

* Timing of the nominal frame, as in the cds bench, at equal input with A sampled first.
* The sensor carries 1.2 uA, the top of its range, where Mm's gm and so every noise current
* that it passes are largest.
.param t0=1u frame=10u window=200n
.param level=1.2u vref=0.4 bias=1.1u
.param sample_a={t0} sample_b={t0+frame}
.param reading_a={t0+frame+250n} reading_b={t0+frame+500n}
.param warm=20n prior=100n gap=400n
.param prior_a={prior} prior_b={prior+gap}

* Noise runs and source steps
* Straight lines between white points 2 ns apart keep about 94 % of the white noise that the
* sampling loop, with its pole near 12 MHz, integrates.
.param runs=7 white_step=2n flicker_step=40n
.csparam runs={runs}
.csparam white_step={white_step}
.csparam sample_a={sample_a}
.csparam sample_b={sample_b}
.csparam reading_a={reading_a}
.csparam reading_b={reading_b}
.csparam window={window}

* Source amplitude of the 1/f noise, set by the control section from the .noise analysis
.param flicker_amp=0

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, bias and column end
Vsupply supply 0 {vdd}
Isensor supply iin dc {level} ac 1
Ibias supply vcas {bias}
Vcolumn col 0 {vref}

* Noise of each cell's Mm, in nA on a node of its own
* The white sources are piecewise linear lists that the control section fills for each run.
Vwhite_a white_a 0 dc 0 PWL(0 0 1 0)
Vflicker_a flicker_a 0 dc 0 trnoise(0 {flicker_step} 1 {flicker_amp})
Vwhite_b white_b 0 dc 0 PWL(0 0 1 0)
Vflicker_b flicker_b 0 dc 0 trnoise(0 {flicker_step} 1 {flicker_amp})

* Noise currents at the ports, gated by the sampling and read clocks
Bsample iin 0 I = 1e-9 * ((v(white_a) + v(flicker_a)) * v(samp_a) + (v(white_b) + v(flicker_b)) * v(samp_b)) / {vdd}
Bread col 0 I = 1e-9 * ((v(white_a) + v(flicker_a)) * v(read_a) + (v(white_b) + v(flicker_b)) * v(read_b)) / {vdd}

* Clocks
* Each clock source carries the sampling state of cell A as its dc value, for the .noise analysis.
* The transient starts from the value at time zero instead.

* Cell A clocks
Vsamp_a samp_a 0 dc {vdd} PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_a} 0 {prior_a+1n} {vdd} {prior_a+window} {vdd} {prior_a+window+1n} 0
+ {sample_a} 0 {sample_a+1n} {vdd} {sample_a+window} {vdd} {sample_a+window+1n} 0)
Vsamp_a_n samp_a_n 0 dc 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_a} {vdd} {prior_a+1n} 0 {prior_a+window} 0 {prior_a+window+1n} {vdd}
+ {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window} 0 {sample_a+window+1n} {vdd})
Vin_a in_a 0 dc {vdd} PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_a-3n} 0 {prior_a-2n} {vdd} {prior_a+window+10n} {vdd} {prior_a+window+11n} 0
+ {sample_a-3n} 0 {sample_a-2n} {vdd} {sample_a+window+10n} {vdd} {sample_a+window+11n} 0)
Vread_a read_a 0 dc 0 PWL(0 0 {reading_a} 0 {reading_a+1n} {vdd} {reading_a+200n} {vdd} {reading_a+201n} 0)

* Cell B clocks
Vsamp_b samp_b 0 dc 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {prior_b} 0 {prior_b+1n} {vdd} {prior_b+window} {vdd} {prior_b+window+1n} 0
+ {sample_b} 0 {sample_b+1n} {vdd} {sample_b+window} {vdd} {sample_b+window+1n} 0)
Vsamp_b_n samp_b_n 0 dc {vdd} PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {prior_b} {vdd} {prior_b+1n} 0 {prior_b+window} 0 {prior_b+window+1n} {vdd}
+ {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window} 0 {sample_b+window+1n} {vdd})
Vin_b in_b 0 dc 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {prior_b-3n} 0 {prior_b-2n} {vdd} {prior_b+window+10n} {vdd} {prior_b+window+11n} 0
+ {sample_b-3n} 0 {sample_b-2n} {vdd} {sample_b+window+10n} {vdd} {sample_b+window+11n} 0)
Vread_b read_b 0 dc 0 PWL(0 0 {reading_b} 0 {reading_b+1n} {vdd} {reading_b+200n} {vdd} {reading_b+201n} 0)

* Park, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 dc 0 PWL(0 {vdd}
+ {prior} {vdd} {prior+1n} 0 {prior+window+7n} 0 {prior+window+8n} {vdd}
+ {prior+gap} {vdd} {prior+gap+1n} 0 {prior+gap+window+7n} 0 {prior+gap+window+8n} {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}
+ {t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+7n} 0 {t0+frame+window+8n} {vdd})

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults, as in the cds bench
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
* The figures are made here first, since let cannot add a new vector to another plot.
setplot new
set results = $curplot
let white = 0
let flicker = 0
let gm = 0
let loop_bandwidth = 0

* Find the input-referred noise of cell A while it samples
* The sweep runs in 10 points a decade from 1 Hz, so point 10 is 10 Hz, 30 is 1 kHz, 60 is 1 MHz.
* Its spectra land in noise1, since it is the session's first noise analysis.
noise v(xdut.store_a) isensor dec 10 1 1g
setplot noise1
let density = inoise_spectrum^2
let gain = onoise_spectrum / inoise_spectrum
let low = frequency[10]
let high = frequency[60]

* Split the density into white and 1/f parts, exactly at 10 Hz and 1 MHz
let flicker = (density[10] - density[60]) / (1 / low - 1 / high)
let white = density[60] - flicker / high

* Integrate the noise gain to the storage node over the sweep, each point standing for a tenth of a decade
let transconductance = 1 / gain[30]
let band = frequency * (10^0.05 - 10^(-0.05))
let loop_bandwidth = mean((gain * transconductance)^2 * band) * length(band)

* Keep the sizing figures
let {$results}.white = white
let {$results}.flicker = flicker
let {$results}.gm = transconductance
let {$results}.loop_bandwidth = loop_bandwidth
setplot $results

* Report the sizing, unless the analysis gave no usable density
if white > 0 and flicker >= 0 and gm > 0
  let white_pa_rthz = sqrt(white) * 1e12
  let flicker_corner_khz = flicker / white / 1e3
  let gm_us = gm * 1e6
  let loop_bandwidth_mhz = loop_bandwidth / 1e6
  let sample_noise_na = sqrt(white * loop_bandwidth) * 1e9
  print white_pa_rthz flicker_corner_khz gm_us loop_bandwidth_mhz sample_noise_na

  * Run the noise transients, unless the deck asks for the sizing alone
  if runs > 1
    * Size the sources in nA
    * Values of sigma each dt apart, joined by straight lines, give a one-sided density of 2 sigma^2 dt.
    * A trnoise 1/f amplitude a gives a one-sided density of a^2 / (pi f).
    let white_sigma = sqrt(white / (2 * white_step)) * 1e9
    let flicker_amp = sqrt(pi * flicker) * 1e9
    print white_sigma flicker_amp

    alterparam flicker_amp = $&flicker_amp
    reset
    setplot $results

    * Lay out the white points of each cell as time and value pairs, its sampling window and then its read window
    * Each window holds one point a step from its start to its end and a zero a step outside it at each end.
    * Round the count of points, since 200n / 2n is a hair under 100 in floating point
    let points = floor(window / white_step + 1.5)
    let count = 2 * points + 4
    let position = vector(2 * count)
    let odd = position - 2 * floor(position / 2)
    let point = (position - odd) / 2
    let first = point lt (points + 1.5)
    let inside = (point gt 0.5) * (point lt (points + 0.5)) + (point gt (points + 2.5)) * (point lt (count - 1.5))
    let times_a = first * (sample_a + (point - 1) * white_step) + (1 - first) * (reading_a + (point - points - 3) * white_step)
    let times_b = first * (sample_b + (point - 1) * white_step) + (1 - first) * (reading_b + (point - points - 3) * white_step)

    * Run the nominal sequence, each run with new noise
    let differences = vector(runs)
    let held = vector(2 * runs)
    let run = 0
    repeat $&runs

      * Draw the white noise of this run
      setplot $results
      let list_a = (1 - odd) * times_a + odd * inside * white_sigma * sgauss(position)
      let list_b = (1 - odd) * times_b + odd * inside * white_sigma * sgauss(position)
      alter @vwhite_a[pwl] = list_a
      alter @vwhite_b[pwl] = list_b

      tran 1n 11.75u 0 20n
      let excess = -i(vcolumn) - 1u
      meas tran excess_first avg excess from=11.35u to=11.45u
      meas tran excess_second avg excess from=11.60u to=11.70u
      let {$results}.held[2 * {$results}.run] = excess_first + 1u
      let {$results}.held[2 * {$results}.run + 1] = excess_second + 1u
      let {$results}.differences[{$results}.run] = excess_second - excess_first
      let {$results}.run = {$results}.run + 1
      destroy $curplot
    end
    setplot $results

    * Report the spread over the runs, unless a read carried under half the pedestal
    if vecmin(held) > 0.5u
      let spread = sqrt(mean((differences - mean(differences))^2) * runs / (runs - 1))
      let cds_noise_na = spread * 1e9
      let cds_mean_na = mean(differences) * 1e9
      let noise_runs = runs
      print noise_runs cds_mean_na cds_noise_na
    else
      echo "no figures: a read carried under half the pedestal"
    end
  else
    echo "no figures: fewer than two noise runs"
  end
else
  echo "no figures: the noise analysis gave no usable density"
end
.endc

.end
