# events_1p, attempt 2

Amplifier at 4 uA with a 705 kOhm load, gain near 20. Events bench through
signoff sim at tt, extracted core: -16.6 mV 50 us after the event, the same
undershoot; it is the core's recovery after the preamplifier clips, not the
holder's.
