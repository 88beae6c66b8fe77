# events_1p_return, attempt 2

Amplifier at 4 uA, follower drain on vdd. Events bench through signoff sim at
fast_hot, extracted core: not within 1 mV by 2 ms. A spike of node A as the pair
left saturation was held by the follower as a peak, which lifted OUT 2.2 mV
(seen after 150 fC as well).
