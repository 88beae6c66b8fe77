# rate_200k, attempt 3

Amplifier at 4 uA with a 705 kOhm load (same 1.41 V drop, gain near 20, node A
in 120 ns), one-device V-to-I and one-pair boost. Rate bench through signoff sim
at each corner, extracted core, a 600 us train: steady level -13.9 mV at tt and
-10.4 mV at fast_hot; at slow_cold the level was still moving 1.8 mV an
interval, so no steady figure could be read. The follower rides the lowest
points of OUT, which never comes within n U_T / G_d of rest between pulses at
this rate; the paper's own figure for this occupancy calls for a gain near 50.
