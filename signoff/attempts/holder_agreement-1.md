# holder_agreement, attempt 1

Model holder by the follower's device law, parameters from servo block runs;
the servo's reference levels came from the pair's own currents. Model bench at
tt and slow_cold: 9.2 and 10.5 mV apart. The reference follower held the peaks
of AREF, which rose for 2 us after each pulse, and pumped FR up by 8 mV.
