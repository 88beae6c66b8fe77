# rate_200k_settled, attempt 3

The follower drawing its drain current from a 50 nA source. Rate bench in the
CI run, extracted core: the level still moves by more than 0.5 mV an interval
after 600 us at every corner. A train that settles at 200 kcps takes several
milliseconds of transient at each corner, beyond the CI budget; the model's
rate record carries the long trains.
