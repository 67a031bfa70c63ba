NPN array delta Vbe at equal collector currents

* Each branch carries what a temperature-monitor branch carries, and both collectors sit
* headroom below vdd, where the monitor's PMOS current sources hold them
.param bias=0.3u headroom=0.1
.param loop_gain=1e4

* Cell
Xdut collector_unit collector_array base emitter_unit emitter_array 0 npn_centroid

* Collector currents, equal in both branches
Vsupply supply 0 {vdd}
Iunit supply collector_unit {bias}
Iarray supply collector_array {bias}
Vtarget target 0 {vdd-headroom}

* The unit's emitter is on ground and a loop drives the common base until the unit's collector
* sits on target. A second loop lifts the array's emitter until its collector does, so that the
* array's emitter stands at delta Vbe, where the monitor's resistor would sit.
Vemitter emitter_unit 0 0
Ebase base 0 collector_unit target {loop_gain}
Eemitter emitter_array 0 target collector_array {loop_gain}

* Circuit temperature in degrees C, as a node voltage
Btemperature temperature 0 V = temper

.control
set num_threads=1

* Solve the operating point
op

* Hold the run sound: both collectors on target within 1 mV
let unit_miss = abs(v(collector_unit) - v(target))
let array_miss = abs(v(collector_array) - v(target))

* Compare delta Vbe with kT/q ln 8 at the run's temperature
if unit_miss < 1m & array_miss < 1m
  let thermal_voltage = 8.617333262e-5 * (v(temperature) + 273.15)
  let dvbe_mv = (v(emitter_array) - v(emitter_unit)) * 1000
  let ideal_mv = thermal_voltage * ln(8) * 1000
  let dvbe_error_signed_mv = dvbe_mv - ideal_mv
  let dvbe_error_mv = abs(dvbe_error_signed_mv)
  let temperature_c = v(temperature)
  let vbe_unit_v = v(base) - v(emitter_unit)
  print temperature_c vbe_unit_v dvbe_mv ideal_mv dvbe_error_signed_mv dvbe_error_mv
else
  echo "no figures: a collector missed its target by 1 mV or more"
end
.endc

.end
