# holder_agreement, attempt 3

The model's follower rise bounded by its steepest climb after the block's
return, measured at each corner. Model bench in the CI run: 0.42 mV (tt),
1.26 mV (slow_cold), 0.02 mV (fast_hot). With the follower's 50 nA drain source
that the design then had, the same bound measured 8.8 mV/us at slow_cold and left
1.515 mV. A follower law that passes from weak to moderate inversion is the next
step.
