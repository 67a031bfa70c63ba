Dual memory settling error and sampling time constants

* One cell samples a prior level at t0, the input steps half a spacing later,
* and the cell samples again in a window that ends one spacing and 200 ns after t0.
* Every window ends at the same instant, so that each sample is held equally long before its read.
* The spacing is 2.5 us rather than the 10 us frame. The drain node of the holding cell has
* fallen long before the next window opens, as it has in a frame, and each run takes a third
* of the time.
.param t0=1u spacing=2.5u prior=200n window=200n
.param cell=0 before=1u after=1.2u
.param bias=1.1u vref=0.4
.param finish={t0+spacing+200n} start={finish-window}
.param reading={t0+spacing+250n} step={t0+spacing/2}
.param high_a={vdd*(1-cell)} high_b={vdd*cell}

* Both cells sample together until warm, so that the operating point has no floating node.
* The cell that is not measured then holds for the rest of the run.
.param warm=20n

* Cells
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias

* Sensor stand-in, bias and column end
Vsupply supply 0 {vdd}
Isensor supply iin PWL(0 {before} {step} {before} {step+1n} {after})
Ibias supply vcas {bias}
Vcolumn col 0 {vref}

* Cell A clocks
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {t0} 0 {t0+1n} {high_a} {t0+prior} {high_a} {t0+prior+1n} 0
+ {start} 0 {start+1n} {high_a} {finish} {high_a} {finish+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {t0} {vdd} {t0+1n} {vdd-high_a} {t0+prior} {vdd-high_a} {t0+prior+1n} {vdd}
+ {start} {vdd} {start+1n} {vdd-high_a} {finish} {vdd-high_a} {finish+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {t0-3n} 0 {t0-2n} {high_a} {t0+prior+10n} {high_a} {t0+prior+11n} 0
+ {start-3n} 0 {start-2n} {high_a} {finish+10n} {high_a} {finish+11n} 0)
Vread_a read_a 0 PWL(0 0 {reading} 0 {reading+1n} {high_a} {reading+200n} {high_a} {reading+201n} 0)

* Cell B clocks
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0
+ {t0} 0 {t0+1n} {high_b} {t0+prior} {high_b} {t0+prior+1n} 0
+ {start} 0 {start+1n} {high_b} {finish} {high_b} {finish+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}
+ {t0} {vdd} {t0+1n} {vdd-high_b} {t0+prior} {vdd-high_b} {t0+prior+1n} {vdd}
+ {start} {vdd} {start+1n} {vdd-high_b} {finish} {vdd-high_b} {finish+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0
+ {t0-3n} 0 {t0-2n} {high_b} {t0+prior+10n} {high_b} {t0+prior+11n} 0
+ {start-3n} 0 {start-2n} {high_b} {finish+10n} {high_b} {finish+11n} 0)
Vread_b read_b 0 PWL(0 0 {reading} 0 {reading+1n} {high_b} {reading+200n} {high_b} {reading+201n} 0)

* Park, low from each sampling edge until 3 ns before the input switch opens
Vpark park 0 PWL(0 {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+prior+7n} 0 {t0+prior+8n} {vdd}
+ {start} {vdd} {start+1n} 0 {finish+7n} 0 {finish+8n} {vdd})

* Held charge leaks by pA, so abstol and chgtol sit far below their defaults
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

* Every tran caps its step at 2 ns. A 5 ns cap put the ideal stand-ins of tests/test_netlist.py
* 3 % off their hand figures. Against reltol 1e-5 with the 1 ns cap, these settings halve the
* run time at tt and raise the numerical floor of error_pct from about 0.002 % to 0.012 % of
* the step, 40 times under the limit, and moved tau_ratio by 0.0006 (hand runs on the R-C
* netlist of commit a098646)

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
let rising = vector(8)
let falling = vector(4)
let up = 0
let down = 0

* The read window is the last 100 ns of the read, 3.85 us to 3.95 us with t0 = 1 us

* A measure keeps seven digits, 1 pA of a 1 uA read, so each read is measured above 1 uA

* Run step up in each cell, windows of 2 us (reference), 200 ns, 15 ns and 30 ns
foreach cell 0 1
  foreach window 2u 200n 15n 30n
    alterparam cell = $cell
    alterparam window = $window
    alterparam before = 1u
    alterparam after = 1.2u
    reset
    tran 1n 4u 0 2n
    let excess = -i(vcolumn) - 1u
    meas tran excess_held avg excess from=3.85u to=3.95u
    let {$results}.rising[{$results}.up] = excess_held + 1u
    let {$results}.up = {$results}.up + 1
    destroy $curplot
  end
end

* Run step down in each cell, windows of 2 us (reference) and 200 ns
foreach cell 0 1
  foreach window 2u 200n
    alterparam cell = $cell
    alterparam window = $window
    alterparam before = 1.2u
    alterparam after = 1u
    reset
    tran 1n 4u 0 2n
    let excess = -i(vcolumn) - 1u
    meas tran excess_held avg excess from=3.85u to=3.95u
    let {$results}.falling[{$results}.down] = excess_held + 1u
    let {$results}.down = {$results}.down + 1
    destroy $curplot
  end
end
setplot $results

* Compare each window with the 2 us reference of the same cell and step
let errors = vector(4)
let errors[0] = rising[1] - rising[0]
let errors[1] = rising[5] - rising[4]
let errors[2] = falling[1] - falling[0]
let errors[3] = falling[3] - falling[2]
let short_a = (rising[2] - rising[0]) / (rising[3] - rising[0])
let short_b = (rising[6] - rising[4]) / (rising[7] - rising[4])

* Report figures, unless a read carried under half the lower level
if vecmin(rising) > 0.5u & vecmin(falling) > 0.5u
  let error_pct = vecmax(abs(errors)) / 200n * 100
  print error_pct
  if short_a > 1 & short_b > 1
    let tau_a_ns = 15 / ln(short_a)
    let tau_b_ns = 15 / ln(short_b)
    let tau_ratio = tau_a_ns / tau_b_ns
    print tau_a_ns tau_b_ns tau_ratio
  else
    echo "no tau_ratio: the 15 ns and 30 ns errors do not fall as one time constant would"
  end
else
  echo "no figures: a read carried under half the lower level"
end
.endc

.end
