Switch and dummy residual step on a 100 fF hold node

* The switch closes from mid to store until its clock falls at edge over the memory's 1 ns.
* The dummy's clock rises 0.2 ns before that edge in one instance and 0.2 ns after it in the other.
.param edge=10n rise=1n skew=0.2n
.param storage=0.4 hold=100f

* Once both edges are over, mid moves down by 0.1 V. An open switch keeps store where it settled.
.param probe={edge+10n} drop=0.1

* Cells
Xearly store_early mid clock clock_n_early 0 switch_dummy
Xlate store_late mid clock clock_n_late 0 switch_dummy

* Hold capacitors
Chold_early store_early 0 {hold}
Chold_late store_late 0 {hold}

* Storage voltage, as the memory samples it
Vmid mid 0 PWL(0 {storage} {probe} {storage} {probe+rise} {storage-drop})

* Clocks, falling from vdd on the switch and rising on each dummy
Vclock clock 0 PWL(0 {vdd} {edge} {vdd} {edge+rise} 0)
Vclock_n_early clock_n_early 0 PWL(0 0 {edge-skew} 0 {edge-skew+rise} {vdd})
Vclock_n_late clock_n_late 0 PWL(0 0 {edge+skew} 0 {edge+skew+rise} {vdd})

* A step of 0.5 mV on 0.4 V is about 1e-3 of the node, so reltol sits two decades below that
* and the step is capped at 10 ps through the edges
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* Sample times, with edge = 10 ns
* before both edges: 9.5 ns, settled after both: 15 ns, after mid has moved: 30 ns

* Run the edges and the probe of the open switch
tran 10p 30n 0 10p
meas tran mid_before find v(mid) at=9.5n
meas tran early_before find v(store_early) at=9.5n
meas tran early_settled find v(store_early) at=15n
meas tran early_probed find v(store_early) at=30n
meas tran late_before find v(store_late) at=9.5n
meas tran late_settled find v(store_late) at=15n
meas tran late_probed find v(store_late) at=30n

* Check that each switch held store at mid before its edge, within 1 mV
let tracking = vector(2)
let tracking[0] = abs(early_before - mid_before)
let tracking[1] = abs(late_before - mid_before)

* Check that each switch opened, so that store moved under 1 mV of mid's 0.1 V
let leaking = vector(2)
let leaking[0] = abs(early_probed - early_settled)
let leaking[1] = abs(late_probed - late_settled)

* Report figures, unless a switch failed to close or to open
if vecmax(tracking) < 1m
  if vecmax(leaking) < 1m
    let step_early_mv = (early_settled - early_before) * 1e3
    let step_late_mv = (late_settled - late_before) * 1e3
    let steps = vector(2)
    let steps[0] = step_early_mv
    let steps[1] = step_late_mv
    let step_mv = vecmax(abs(steps))
    print step_early_mv step_late_mv step_mv
  else
    echo "no figures: a switch did not open, store followed mid"
  end
else
  echo "no figures: a switch did not hold store at mid before its edge"
end
.endc

.end
