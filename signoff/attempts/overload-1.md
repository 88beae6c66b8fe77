# overload, attempt 1

Holder follower with its drain on vdd. Overload bench through signoff sim,
extracted core, 60 fC through Ct: back within 1 mV in 7.9 us (tt) and 8.6 us
(slow_cold); at fast_hot OUT was 2.3 mV high 200 us after the step. As the pair
came out of saturation, node A spiked upward, and the follower rose with it at
full strength and held the peak, so the integrator took in a large error.
