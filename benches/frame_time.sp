Dual memory offset against frame time

* The equal-input offset, A sampled first, with the sensor at 1.2 uA, the end of the input range
* where the cds deck's offset was the larger at every corner in the runs at 97789e4 and e09d480.
* The frame sets how much longer the first sample holds before its read. The 10 us frame is the
* cds deck's run at 1.2 uA with A first, the same sources, options and tran, so both decks must
* give the same offset there.

* Timing, cells, sources, clocks and park of the nominal frame
.include $ROOT/benches/nominal_frame.inc

.control
set num_threads=1

* Keep results in a plot of their own, since each run opens a new one
setplot new
set results = $curplot
compose frames values 2u 5u 10u 20u
let offsets = vector(4)
let held = vector(8)
let run = 0

* Each run stops 750 ns after the second sample starts, at t0 + frame + 750 ns with t0 = 1 us.
* Read windows are the last 100 ns of each read, counted back from the stop.
* first read, of cell A: 400 ns to 300 ns before the stop
* second read, of cell B: 150 ns to 50 ns before the stop

* A measure keeps seven digits, 1 pA of a 1 uA read, so each read is measured above 1 uA

* Run the equal-input frame at 1.2 uA, A first, at each frame time
alterparam pedestal = 1.2u
alterparam order = 0
alterparam signal = 0
foreach length 2u 5u 10u 20u
  setplot $results
  let stop = 1u + frames[run] + 750n
  let first_from = stop - 400n
  let first_to = stop - 300n
  let second_from = stop - 150n
  let second_to = stop - 50n
  set stop_time = "$&stop"
  set first_from = "$&first_from"
  set first_to = "$&first_to"
  set second_from = "$&second_from"
  set second_to = "$&second_to"

  alterparam frame = $length
  reset
  tran 1n $stop_time 0 20n
  let excess = -i(vcolumn) - 1u
  meas tran excess_first avg excess from=$first_from to=$first_to
  meas tran excess_second avg excess from=$second_from to=$second_to
  let {$results}.held[2 * {$results}.run] = excess_first + 1u
  let {$results}.held[2 * {$results}.run + 1] = excess_second + 1u
  let {$results}.offsets[{$results}.run] = excess_second - excess_first
  let {$results}.run = {$results}.run + 1
  destroy $curplot
end
setplot $results

* Report figures, unless a read carried under half the pedestal
if vecmin(held) > 0.5u
  let offset_2us_na = offsets[0] * 1e9
  let offset_5us_na = offsets[1] * 1e9
  let offset_10us_na = offsets[2] * 1e9
  let offset_20us_na = offsets[3] * 1e9
  print offset_2us_na offset_5us_na offset_10us_na offset_20us_na
else
  echo "no figures: a read carried under half the pedestal"
end
.endc

.end
