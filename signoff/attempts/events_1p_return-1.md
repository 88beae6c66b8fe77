# events_1p_return, attempt 1

Amplifier at 1 uA, gain near 20. Events bench by hand at tt, extracted core: OUT
back within 1 mV 785 us after 1 pC, after a 1.5 mV lift that the holder adds
when it follows the core's undershoot. Met at tt.
