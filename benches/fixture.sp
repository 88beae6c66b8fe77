* Channel test fixture shared by the channel benches. The including deck sets
* vsup, vstart, ileak, gcode and bcode, and drives node tsrc (the test pulse generator).

xdut vdd 0 in test out iref gain0 gain1 gain2 gain3 gain4 base0 base1 base2 base3 base4 channel

* SUPPLY AND REFERENCE
* With vstart below vsup, vdd ramps over the first 10 us and the reference
* current follows over the next 10 us, as a reference with its own start-up.
vsupply vdd 0 dc {vsup} pwl(0 {vstart} 10u {vsup})
iref_src vdd iref dc 10u pwl(0 {10u*vstart/vsup} 10u {10u*vstart/vsup} 20u 10u)
rref_out vdd iref 100meg

* DETECTOR
cdet in 0 2p
ileak in 0 {ileak}

* TEST PULSE SOURCE IMPEDANCE
rtest tsrc test 50

* TRIM CODE PINS
* Static code levels follow vdd, as the logic beside the macro would.
egain0 g0 0 vdd 0 {floor(gcode/1)-2*floor(gcode/2)}
egain1 g1 0 vdd 0 {floor(gcode/2)-2*floor(gcode/4)}
egain2 g2 0 vdd 0 {floor(gcode/4)-2*floor(gcode/8)}
egain3 g3 0 vdd 0 {floor(gcode/8)-2*floor(gcode/16)}
egain4 g4 0 vdd 0 {floor(gcode/16)-2*floor(gcode/32)}
rgain0 g0 gain0 1k
rgain1 g1 gain1 1k
rgain2 g2 gain2 1k
rgain3 g3 gain3 1k
rgain4 g4 gain4 1k
ebase0 b0 0 vdd 0 {floor(bcode/1)-2*floor(bcode/2)}
ebase1 b1 0 vdd 0 {floor(bcode/2)-2*floor(bcode/4)}
ebase2 b2 0 vdd 0 {floor(bcode/4)-2*floor(bcode/8)}
ebase3 b3 0 vdd 0 {floor(bcode/8)-2*floor(bcode/16)}
ebase4 b4 0 vdd 0 {floor(bcode/16)-2*floor(bcode/32)}
rbase0 b0 base0 1k
rbase1 b1 base1 1k
rbase2 b2 base2 1k
rbase3 b3 base3 1k
rbase4 b4 base4 1k

* OUTPUT LOAD
cload out 0 2p

* THERMOMETER
* A 1 mA source into a 1 kohm resistor with tc1 = 0.01 reads the simulated
* temperature as 27 C + (V - 1 V) / 10 mV, which the benches print.
itherm 0 therm 1m
rtherm therm 0 1k tc1=0.01

* CONVERGENCE
* A 1 Tohm shunt on every node, 1 pA per volt, about the junction leakage of a
* small node when hot, keeps Newton out of the dead states of the nA loops.
* With the core extracted, many operating points fell back to source stepping,
* which ended on a state that moves by 5 to 8 mV at OUT within the first 2 us.
* Going straight to the gmin steps (noopiter) and a gmin of 1e-14 S in place of
* 1e-12 S gave operating points at rest in a case that always moved before.
.option rshunt=1e12 gmin=1e-14 noopiter
