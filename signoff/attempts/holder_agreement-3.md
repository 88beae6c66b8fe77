# holder_agreement, attempt 3

The model's follower rises no faster than its 50 nA drain source allows
(8.8 mV/us at slow_cold, measured in the block run). Model bench at slow_cold:
1.515 mV, unchanged; the cap does not bind on the 20-pulse train. A follower law
that passes from weak to moderate inversion is the next step.
