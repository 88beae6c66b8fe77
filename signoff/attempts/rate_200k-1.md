# rate_200k, attempt 1

Holder with the amplifier at 1 uA and a 1.88 MOhm load (gain near 13), reference
levels from the pair's own currents. Rate bench by hand at tt, extracted core,
10 fC at 200 kcps for 0.6 ms: the level between pulses was still falling 0.9 mV
per 50 us at the end of the train, with the follower 160 mV below its rest.
No steady state within 5 mV was in reach.
