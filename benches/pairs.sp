Matched pairs drain-current balance at equal bias

* Each pair runs as a differential pair at balance. A 20 uA tail pulls its shared source,
* so that each half carries 10 uA at every corner whatever the threshold, and the current
* that one half loses to its wiring the other half gains. Gates sit at 0.7 V, which keeps
* the source above vss. Drains sit 0.3 V below vdd, where a PMOS load would hold them, which
* keeps both halves in saturation.
.param tail=20u gate=0.7 load=0.3

* Cells
Xinterdigitated drain_inter_a drain_inter_b gate gate source_inter 0 pair_interdigitated
Xcentroid drain_centroid_a drain_centroid_b gate gate source_centroid 0 pair_centroid

* Gates of both halves and both pairs
Vgate gate 0 {gate}

* Drains, one source a half to read its current
Vdrain_inter_a drain_inter_a 0 {vdd-load}
Vdrain_inter_b drain_inter_b 0 {vdd-load}
Vdrain_centroid_a drain_centroid_a 0 {vdd-load}
Vdrain_centroid_b drain_centroid_b 0 {vdd-load}

* Tails, each read through a sense source
Vtail_inter source_inter tail_inter 0
Itail_inter tail_inter 0 {tail}
Vtail_centroid source_centroid tail_centroid 0
Itail_centroid tail_centroid 0 {tail}

.control
set num_threads=1

* Solve the operating point
op

* Read each half's drain current
let inter_a = -i(vdrain_inter_a)
let inter_b = -i(vdrain_inter_b)
let centroid_a = -i(vdrain_centroid_a)
let centroid_b = -i(vdrain_centroid_b)

* Check that each half carries over a quarter of its tail
let halves = vector(4)
let halves[0] = inter_a / i(vtail_inter)
let halves[1] = inter_b / i(vtail_inter)
let halves[2] = centroid_a / i(vtail_centroid)
let halves[3] = centroid_b / i(vtail_centroid)

* Check that the drains deliver the tail within 1 %, so that no current leaves through a gate or the substrate
let losses = vector(2)
let losses[0] = abs(inter_a + inter_b - i(vtail_inter)) / i(vtail_inter)
let losses[1] = abs(centroid_a + centroid_b - i(vtail_centroid)) / i(vtail_centroid)

* Report figures, unless a half starved or the tail leaked
if vecmin(halves) > 0.25
  if vecmax(losses) < 0.01
    let inter_imbalance_pct = 100 * (inter_a - inter_b) / ((inter_a + inter_b) / 2)
    let centroid_imbalance_pct = 100 * (centroid_a - centroid_b) / ((centroid_a + centroid_b) / 2)
    let imbalances = vector(2)
    let imbalances[0] = inter_imbalance_pct
    let imbalances[1] = centroid_imbalance_pct
    let imbalance_pct = vecmax(abs(imbalances))
    let inter_a_ua = inter_a * 1e6
    let inter_b_ua = inter_b * 1e6
    let centroid_a_ua = centroid_a * 1e6
    let centroid_b_ua = centroid_b * 1e6
    let inter_source_v = v(source_inter)
    let centroid_source_v = v(source_centroid)
    print inter_a_ua inter_b_ua centroid_a_ua centroid_b_ua inter_source_v centroid_source_v
    print inter_imbalance_pct centroid_imbalance_pct imbalance_pct
  else
    echo "no figures: the drains of a pair do not deliver its tail"
  end
else
  echo "no figures: a half of a pair carries under a quarter of its tail"
end
.endc

.end
