leakage_noise: held baseline with and without the leakage's shot noise at 10 nA
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=10n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* SHOT NOISE AT IN
* A Gaussian held for 50 ns has the density 2 sigma^2 50 ns at low frequency, so
* sigma^2 = q I / 50 ns gives the leakage's 2 q I (0.18 nA rms at 10 nA), flat past
* the shaper's poles. The seeded trrandom repeats from run to run.
.param shot=1 shot_step=50n
vnoise noise 0 dc 0 trrandom(2 {shot_step} 0 {sqrt(1.602176634e-19*ileak/shot_step)} 0)
bshot in 0 i = {shot} * v(noise)

vtest tsrc 0 1.5

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save out
tran 50n 10m 0 50n
wrdata noisy.dat v(out)
destroy all
alterparam shot = 0
reset
tran 50n 10m 0 50n
wrdata quiet.dat v(out)
quit 0
.endc
.end
