# rate_200k_settled, attempt 2

Amplifier at 4 uA with a 705 kOhm load. Rate bench through signoff sim, extracted
core, a 600 us train: 1.11 mV (tt), 1.85 mV (slow_cold) and 0.89 mV (fast_hot)
over the last two intervals.
