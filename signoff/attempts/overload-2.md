# overload, attempt 2

50 nA bleeds into NA, NB and NR, so that NA does not collapse while OUT clips and
the pair comes out of saturation without the spike. Overload bench through
signoff sim at fast_hot, extracted core: still not within 1 mV by the end of the
246 us run.
