// Dual memory behavioural model

`include "disciplines.vams"

// Sample, hold and read of the two cells
//
// The ports are those of the transistor-level cell, in the same order. Each held
// current lives on an internal node whose voltage is the current in uA. The input
// node sits at v_input behind r_input, so the sensor current is read from its voltage.
// vcas and park have no effect: the model assumes a biased cascode and a parked input.
module dual_memory_va(vss, iin, col, vcas, samp_a, samp_a_n, samp_b, samp_b_n,
                      in_a, in_b, read_a, read_b, park);
    inout vss, iin, col, vcas, samp_a, samp_a_n, samp_b, samp_b_n, in_a, in_b, read_a, read_b, park;
    electrical vss, iin, col, vcas, samp_a, samp_a_n, samp_b, samp_b_n, in_a, in_b, read_a, read_b, park;
    electrical held_a, held_b;

    // CDS slope and each cell's read offset
    parameter real gain = 1.0 from (0.5:1.5);
    parameter real offset_a = 0.0;
    parameter real offset_b = 0.0;

    // Droop of a held current, in A/s
    //
    // rate = droop + droop_level * (held - level) + droop_track * (held - input)
    // The held current falls by rate per second. droop_track carries the leak of the
    // storage-side switch when the input, and with it vhold, moves away from the held level.
    parameter real droop = 0.0;
    parameter real droop_level = 0.0;
    parameter real droop_track = 0.0;
    parameter real level = 1.1e-6 from (0:inf);

    // Sampling time constant, input node and clock threshold
    parameter real tau = 10e-9 from (0:inf);
    parameter real v_input = 0.4;
    parameter real r_input = 1e4 from (0:inf);
    parameter real threshold = 0.6;
    parameter real width = 0.02 from (0:inf);

    real sensed, sampling_a, sampling_b, reading_a, reading_b, rate_a, rate_b;

    analog begin
        // Sense the input current
        I(iin, vss) <+ (V(iin, vss) - v_input) / r_input;
        sensed = (V(iin, vss) - v_input) / r_input;

        // Find which switches conduct
        sampling_a = 0.5 * (1 + tanh((V(samp_a, vss) - threshold) / width));
        sampling_b = 0.5 * (1 + tanh((V(samp_b, vss) - threshold) / width));
        reading_a = 0.5 * (1 + tanh((V(read_a, vss) - threshold) / width));
        reading_b = 0.5 * (1 + tanh((V(read_b, vss) - threshold) / width));

        // Droop rates of the held currents
        rate_a = droop + droop_level * (1e-6 * V(held_a) - level) + droop_track * (1e-6 * V(held_a) - sensed);
        rate_b = droop + droop_level * (1e-6 * V(held_b) - level) + droop_track * (1e-6 * V(held_b) - sensed);

        // Track the input while sampling, droop while holding
        //
        // Each state node carries tau farads per volt and a conductance of one siemens while
        // sampling. The 1e-12 S floor keeps it defined at the operating point.
        I(held_a) <+ tau * ddt(V(held_a)) + sampling_a * (V(held_a) - 1e6 * sensed)
                     + (1 - sampling_a) * tau * 1e6 * rate_a + 1e-12 * V(held_a);
        I(held_b) <+ tau * ddt(V(held_b)) + sampling_b * (V(held_b) - 1e6 * sensed)
                     + (1 - sampling_b) * tau * 1e6 * rate_b + 1e-12 * V(held_b);

        // Sink each read current from the column
        I(col, vss) <+ reading_a * (gain * 1e-6 * V(held_a) + offset_a)
                       + reading_b * (gain * 1e-6 * V(held_b) + offset_b);
    end
endmodule
