Dual memory behavioural model against the transistor-level cell

* The extracted cell and its Verilog-A model run side by side on the same clocks, each fed by its
* own sensor stand-in and read by its own column integrator. Cell A samples the pedestal and
* cell B samples the pedestal plus the signal one 10 us frame later, as in the cds deck. Each
* integrator holds its column at vref and integrates the second read less the first over the
* last 100 ns of each read, so Vout = vref + dI T / C with T = 100 ns and C = 1 pF. The first
* 100 ns of a read, in which the drain node of the transistor cell charges to vref, are left out
* as the integrator's own settling phase.
*
* The signals of 50, 100 and 200 nA run at both ends of the 1.0 to 1.2 uA input range, on a
* pedestal of 1.0 uA and on one of 1.2 uA less the signal (the 200 nA signal spans the range).
* The figure is the largest difference of the two outputs as a share of dI T / C.

* Timing of the nominal frame, which starts at t0
.param t0=1u frame=10u window=200n
.param pedestal=1u signal=100n vref=0.4 bias=1.1u
.param sample_a={t0} sample_b={t0+frame}
.param reading_a={t0+frame+250n} reading_b={t0+frame+500n}
.param step={t0+frame/2}
.param integration=100n capacitance=1p

* Both cells sample together until warm, so that the operating point has no floating node.
* Each then takes one sample of the pedestal alone, in the frame's order, as the frames before would leave it.
.param warm=20n prior=100n gap=400n
.param prior_a={prior} prior_b={prior+gap}

* Column integrator on an ideal capacitor
*
* The column is held at vref by a source whose current, signed by the window source, charges
* the capacitor. The reset conductance holds the output at vref until the first read starts.
.subckt column_integrator col out sign reset params: vref=0.4 capacitance=1p
Vhold col 0 {vref}
Bcharge 0 out I=-i(Vhold)*v(sign)
Breset out reference I=v(reset)*(v(out)-v(reference))/1k
Cintegrate out reference {capacitance}
Vreference reference 0 {vref}
.ends

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias
Xmodel 0 iin_model col_model vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory_model

* Sensor stand-ins and bias
Vsupply supply 0 {vdd}
Isensor supply iin PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Isensor_model supply iin_model PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Ibias supply vcas {bias}

* Column integrators, negative over the first read's window and positive over the second's.
* Each window closes as its read clock starts to fall, so that no falling read current is taken in.
Xintegrator col out sign reset column_integrator vref={vref} capacitance={capacitance}
Xintegrator_model col_model out_model sign reset column_integrator vref={vref} capacitance={capacitance}
Vsign sign 0 PWL(0 0 {reading_a+199n-integration} 0 {reading_a+200n-integration} -1
+ {reading_a+199n} -1 {reading_a+200n} 0
+ {reading_b+199n-integration} 0 {reading_b+200n-integration} 1 {reading_b+199n} 1 {reading_b+200n} 0)
Vreset reset 0 PWL(0 1 {reading_a} 1 {reading_a+1n} 0)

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

* Tolerances of the cds deck, whose offset this bench must resolve to well under 1 nA
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
compose signals values 50n 100n 200n 50n 100n
compose pedestals values 1u 1u 1u 1.15u 1.1u
let errors = vector(5)
let outputs = vector(5)
let outputs_model = vector(5)
let firsts = vector(10)
let run = 0

* Integration windows, with t0 = 1 us and the deck's T = 100 ns and C = 1 pF
* first read: 11.35 us to 11.45 us, read out at 11.50 us
* second read: 11.60 us to 11.70 us, read out at 11.72 us

* Run each signal on each pedestal
while run < 5
  let signal_now = signals[run]
  let pedestal_now = pedestals[run]
  alterparam signal = $&signal_now
  alterparam pedestal = $&pedestal_now
  reset
  tran 1n 11.75u 0 20n
  meas tran first find v(out) at=11.5u
  meas tran first_model find v(out_model) at=11.5u
  meas tran output find v(out) at=11.72u
  meas tran output_model find v(out_model) at=11.72u
  let {$results}.firsts[2 * {$results}.run] = first
  let {$results}.firsts[2 * {$results}.run + 1] = first_model
  let {$results}.outputs[{$results}.run] = output
  let {$results}.outputs_model[{$results}.run] = output_model
  destroy $curplot
  setplot $results
  let errors[run] = (outputs[run] - outputs_model[run]) / (signals[run] * 100n / 1p)
  let run = run + 1
end

* Report figures, unless a first read integrated under half the pedestal
if vecmax(firsts) < 0.35
  let worst = 0
  let index = 1
  while index < 5
    if abs(errors[index]) > abs(errors[worst])
      let worst = index
    end
    let index = index + 1
  end
  let error_pct = abs(errors[worst]) * 100
  let error_signed_pct = errors[worst] * 100
  let error_worst_signal_na = signals[worst] * 1e9
  let error_worst_pedestal_ua = pedestals[worst] * 1e6

  * Give each output as a current, dI = (Vout - vref) C / T
  let cds_na = (outputs - 0.4) * 1p / 100n * 1e9
  let model_na = (outputs_model - 0.4) * 1p / 100n * 1e9
  let cell_50_on_1000_na = cds_na[0]
  let cell_100_on_1000_na = cds_na[1]
  let cell_200_on_1000_na = cds_na[2]
  let cell_50_on_1150_na = cds_na[3]
  let cell_100_on_1100_na = cds_na[4]
  let model_50_on_1000_na = model_na[0]
  let model_100_on_1000_na = model_na[1]
  let model_200_on_1000_na = model_na[2]
  let model_50_on_1150_na = model_na[3]
  let model_100_on_1100_na = model_na[4]
  print error_pct error_signed_pct error_worst_signal_na error_worst_pedestal_ua
  print cell_50_on_1000_na cell_100_on_1000_na cell_200_on_1000_na cell_50_on_1150_na cell_100_on_1100_na
  print model_50_on_1000_na model_100_on_1000_na model_200_on_1000_na model_50_on_1150_na model_100_on_1100_na
else
  echo "no figures: a first read integrated under half the pedestal"
end
.endc

.end
