# events_150f_return, attempt 3

Drain back on vdd, the design as built. Events bench through signoff sim at
fast_hot, extracted core: the excursion stays at +2.2 mV (met, under 10 mV), but
OUT is still beyond 1 mV of rest at 2 ms.
