* Operating point seeds for the channel fixture. Newton fails from a zero start
* through the nA pseudo-resistors of the references and the servo integrator, so
* the nodes that those loops set are seeded from the trim codes and the leakage.
* A deck that has found the levels of a run can set the seed_ values to them
* (alterparam, then reset) before it starts the next run.
.param seed_vref=1.3 seed_vref2=1.3 seed_vg1=1.2 seed_vg2=1.8 seed_in=0.63 seed_in2=1.3 seed_sum1=1.3
.param seed_out1={1.95+0.35*(ileak-1n)/9n} seed_out2={0.9-0.2*(ileak-1n)/9n} seed_vint={1.85-0.3*(ileak-1n)/9n}
.param nodeset_out={0.3+0.005*(bcode-16)}
.param nodeset_v2={1.3+(1.3-nodeset_out)/4}
.param nodeset_v1={1.3-(nodeset_v2-1.3)/2}
.nodeset v(xdut.vref)={seed_vref} v(xdut.vref2)={seed_vref2} v(xdut.vg1)={seed_vg1} v(xdut.vg2)={seed_vg2} v(xdut.vbl)={nodeset_out}
.nodeset v(in)={seed_in} v(xdut.xcore.out1)={seed_out1} v(xdut.xcore.in2)={seed_in2} v(xdut.xcore.out2)={seed_out2}
.nodeset v(xdut.sum1)={seed_sum1} v(xdut.xshaper.v1)={nodeset_v1} v(xdut.xshaper.v2)={nodeset_v2} v(xdut.v3)={nodeset_out} v(out)={nodeset_out}
.nodeset v(xdut.xservo.vint)={seed_vint}
