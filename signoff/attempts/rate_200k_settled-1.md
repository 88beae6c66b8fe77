# rate_200k_settled, attempt 1

Amplifier at 1 uA, gain near 20. Rate bench by hand at tt, extracted core, a
1 ms train: the level changed 1.87 mV over the last two 100 us intervals.
