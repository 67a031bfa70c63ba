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

* Timing, cells, sources, clocks and park of the nominal frame, the cell read through Vcolumn
.include $ROOT/benches/nominal_frame.inc
.param integration=100n capacitance=1p

* Model, with a sensor stand-in and a column source of its own
Xmodel 0 iin_model col_model vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory_model
Isensor_model supply iin_model PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Vcolumn_model col_model 0 {vref}

* Column integrators on ideal capacitors
*
* Each column source holds its column at vref, and its current, signed by the window source,
* charges a capacitor. Each window is negative over the first read and positive over the second,
* and closes as its read clock starts to fall, so that no falling read current is taken in.
* The reset conductance holds both outputs at vref until the first read starts.
Bcharge 0 out I=-i(Vcolumn)*v(sign)
Breset out reference I=v(reset)*(v(out)-v(reference))/1k
Cintegrate out reference {capacitance}
Bcharge_model 0 out_model I=-i(Vcolumn_model)*v(sign)
Breset_model out_model reference I=v(reset)*(v(out_model)-v(reference))/1k
Cintegrate_model out_model reference {capacitance}
Vreference reference 0 {vref}
Vsign sign 0 PWL(0 0 {reading_a+199n-integration} 0 {reading_a+200n-integration} -1
+ {reading_a+199n} -1 {reading_a+200n} 0
+ {reading_b+199n-integration} 0 {reading_b+200n-integration} 1 {reading_b+199n} 1 {reading_b+200n} 0)
Vreset reset 0 PWL(0 1 {reading_a} 1 {reading_a+1n} 0)

* The include holds the cds deck's tolerances, which resolve its offset to well under 1 nA.
* Its sampling order stays at A first, and each run sets the pedestal and the signal.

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
