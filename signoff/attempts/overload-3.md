# overload, attempt 3

The follower drew its drain current from a 50 nA source, so it rose at most
22 mV/us and could not hold a spike of A. Overload bench through signoff sim,
extracted core: 7.9, 8.6 and 8.0 us at tt, slow_cold and fast_hot, met. It was
withdrawn: with that current source the stability rig, built on the schematic,
found no operating point at tt with any seeds or steps tried (full seeds, rough
seeds, gmin 1e-14, more Newton iterations, more gmin and source steps).
