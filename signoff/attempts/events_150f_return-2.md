# events_150f_return, attempt 2

The follower drawing its drain current from a 50 nA source. Events bench through
signoff sim at fast_hot, extracted core: back within 1 mV in 15 us. Withdrawn with
the current source, for the stability rig's operating point (see the overload
row's third attempt).
