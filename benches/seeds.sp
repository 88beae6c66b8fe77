* Operating point seeds for the channel fixture. Newton fails from a zero start
* through the nA pseudo-resistors of the references and the servo integrator, so
* the nodes that those loops set are seeded from the trim codes and the leakage.
.param nodeset_out={0.3+0.005*(bcode-16)}
.param nodeset_v2={1.3+(1.3-nodeset_out)/4}
.param nodeset_v1={1.3-(nodeset_v2-1.3)/2}
.nodeset v(xdut.vref)=1.3 v(xdut.vref2)=1.3 v(xdut.vg1)=1.2 v(xdut.vg2)=1.8 v(xdut.vbl)={nodeset_out}
.nodeset v(in)=0.63 v(xdut.xcore.out1)={1.95+0.35*(ileak-1n)/9n} v(xdut.xcore.in2)=1.3 v(xdut.xcore.out2)={0.9-0.2*(ileak-1n)/9n}
.nodeset v(xdut.sum1)=1.3 v(xdut.xshaper.v1)={nodeset_v1} v(xdut.xshaper.v2)={nodeset_v2} v(xdut.v3)={nodeset_out} v(out)={nodeset_out}
.nodeset v(xdut.xservo.vint)={1.85-0.3*(ileak-1n)/9n}
