# holder_agreement, attempt 2

Fixed reference string, amplifier at 4 uA. Model bench in the CI run: 0.58 mV
(tt), 1.515 mV (slow_cold), 0.138 mV (fast_hot). The model's own error at
slow_cold: the follower leaves weak inversion at a few times I_P, where it
carries less than the exponential, and node A's large-signal return lags the
small-signal fit.
