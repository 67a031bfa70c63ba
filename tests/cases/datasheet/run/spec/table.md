| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| systematic difference between the two held samples at equal input, the second taken one 10 us frame after the first, worse of both sampling orders | at most 10 | 4.7149 | nA | ff_hot | 1.1913 | 4.7149 | met |
| mismatch sigma of the difference between the two held samples at equal input, one frame apart, at every corner | at most 15 | 2.3427 | nA | ff_hot, sigma of 40 samples | 1.4747 | 2.3427 | met |
| error of the held current after a 200 ns sampling window, as a share of a 200 nA input step, worse of both step directions | at most 0.5 | 0.01265 | % | ff_hot | 0.000121 | 0.01265 | met |
| average current per pixel from the supply over the nominal frame, sensor stand-in and column read current included | at most 3 | 1.3173 | uA | tt | 1.317 | 1.3173 | met |
| deviation of the fitted CDS slope from unity over a 0 to 200 nA signal on a 1 uA pedestal, samples one frame apart | at most 2 | 1.1765 | % | ff_hot | 0.3868 | 1.1765 | met |
| layout area of the dual memory cell, guard ring included | at most 400 | 376.07 | um2 | the bounding box of dual_memory | 376.07 | 376.07 | met |
| behavioural model against the transistor-level cell, both read by a column integrator on ideal capacitors | at most 2 |  | % |  |  |  | not measured |
| reads outside 10 nA plus 2 % of the written value in the write-and-read pattern on the column array | at most 0 |  |  |  |  |  | not measured |
| area for a 15 um pixel pitch | at most 225 | 376.07 | um2 | the bounding box of dual_memory | 376.07 | 376.07 | missed (stretch) |
| change of the held current after a 20 us hold, worse of both cells | at most 10 | 9.5249 | nA | ff_hot | 2.0485 | 9.5249 | met (stretch) |
| rms CDS output noise from transient noise runs, sources sized against .noise and kT/C | at most 10 | 4.2496 | nA | ss_cold | 2.9794 | 4.2496 | met (stretch) |
| highest voltage of the input node, steady or at a change-over; leaves the sensor 0.33 V at the slow corner's 1.08 V supply | at most 0.75 | 0.51111 | V | ss_cold | 0.39224 | 0.51111 | met |
| sampling time constant of cell A over that of cell B, from held-current errors after 15 ns and 30 ns windows; a halved storage capacitor gave 0.65, 0.51 and 0.66 at tt, ss_cold and ff_hot in a fault run at a098646 | at least 0.9, at most 1.1 | 0.98577 |  | ss_cold | 0.98577 | 0.99282 | met |
| signed sum of each cell's own clock edges after its sampling ends, cell A minus cell B, as a magnitude; 20 aF is the 3 nA coupling share of the offset budget | at most 20 | 0.03 | aF | tt | 0.03 | 0.03 | met |
| largest ratio between Magic and klayout-pex over the clock-to-storage couplings above 5 aF; a missing entry or an unread line fails the bench | at most 1.5 | 1.3668 |  | tt | 1.3668 | 1.3668 | met |
| offset at equal input, 1.2 uA and A sampled first, in the 10 us frame of the frame_time bench, which also runs frames of 2, 5 and 20 us | at least -10, at most 10 | 4.7149 | nA | ff_hot | 1.1913 | 4.7149 | met |
