# events_150f_return, attempt 1

Holder follower with its drain on vdd, one-pair boost. Events bench through
signoff sim at fast_hot, extracted core: OUT not within 1 mV of rest by 2 ms
after 150 fC; a spike of A held by the follower lifted it 2.2 mV. Met at tt
(17 us) and slow_cold (58 us).
