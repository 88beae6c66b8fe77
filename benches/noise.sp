noise: output noise of the channel with the 2 pF detector at 1 nA, and its gain
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* TEST PIN AND SIGNAL CHARGE
* The gain for the ENC comes from 5 fC drawn from IN as the detector delivers it.
* A step on the test pin carries the cap_cmim corner of Ct (+-10 %) into the charge.
vtest tsrc 0 dc 1.5 ac 1
iq in 0 pwl(0 0 2u 0 2.001u 0.5u 2.010u 0.5u 2.011u 0)

* LEAKAGE SHOT NOISE
* The ideal leakage source is silent. A resistor of 2kT/(qI) at 27 C with
* tc1 = 1/300.15 has 4kT/R = 2qI at every temperature, and its short-circuit
* noise current is copied into IN.
.param rshot={2*1.380649e-23*300.15/(1.602176634e-19*ileak)}
rshot nshot 0 {rshot} tc1={1/300.15}
vshot nshot 0 0
fshot in 0 vshot 1

* SHOT NOISE CHECK
* The same generator into 1 Mohm must read sqrt(2qI) x 1 Mohm.
rshchk nchk 0 {rshot} tc1={1/300.15}
vshchk nchk 0 0
fshchk 0 chk vshchk 1
rchkload chk 0 1meg noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let ileak_value = @ileak[dc]
let check_ohms = 1e6
wrdata op.dat v(out) v(therm) ileak_value check_ohms
noise v(out) vtest dec 20 1 100meg
setplot previous
wrdata onoise.dat onoise_spectrum
destroy all
noise v(chk) vtest dec 5 1k 10k
setplot previous
wrdata shotcheck.dat onoise_spectrum
destroy all
option method=gear
save out
tran 2n 11u 0 10n
wrdata pulse.dat v(out)
quit 0
.endc
.end
