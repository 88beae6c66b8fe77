# events_1p, attempt 3

The follower drawing its drain current from a 50 nA source, 150 fF on that
node. Events bench through signoff sim, extracted core: -16.6 mV (tt), -16.0 mV
(fast_hot), and at slow_cold OUT was still clipped 59 us after the event
(+2246 mV). A clamp on the preamplifier output in the core is needed.
