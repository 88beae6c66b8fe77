# events_1p, attempt 1

Holder with a fixed reference string, gain near 13. Events bench by hand at tt,
extracted core, 1 pC as a 100 ns current pulse at IN: OUT was -16.5 mV from its
rest 50 us after the event. IN came back 3 mV high and decayed over about 60 us;
the servo's integrator moved by 0.05 mV over the same time.
