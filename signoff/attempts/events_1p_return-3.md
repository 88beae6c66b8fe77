# events_1p_return, attempt 3

The follower drawing its drain current from a 50 nA source. Events bench through
signoff sim, extracted core: 697 us (tt) and 703 us (slow_cold), met; at
fast_hot OUT is 1.0 mV above rest at 2 ms, a 1.3 mV lift after the core's
16 mV undershoot.
