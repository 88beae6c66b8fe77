# rate_200k, attempt 2

Amplifier at 1 uA with a 2.82 MOhm load (gain near 20) and a fixed reference
string. Rate bench by hand at tt, extracted core, a 1 ms train: the level sank
to -11.0 mV at the end, and the integrator's remaining error puts the steady
level at -50.5 mV. A 5.64 MOhm load with a bleed (gain near 40) was tried as
well; its own capacitance slowed node A, and 100 kcps alone gave -15 mV.
