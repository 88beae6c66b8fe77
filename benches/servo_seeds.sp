* Servo internals at rest (servo block at tt). The series strings of the integrator
* mirror and V-to-I need seeds too, or Newton falls back to gmin stepping.
.nodeset v(xdut.xservo.a)=2.3273
.nodeset v(xdut.xservo.aref)=2.3475
.nodeset v(xdut.xservo.c)=2.1145
.nodeset v(xdut.xservo.cl)=0.6085
.nodeset v(xdut.xservo.ct)=2.1163
.nodeset v(xdut.xservo.d)=1.4969
.nodeset v(xdut.xservo.da)=0.4752
.nodeset v(xdut.xservo.db)=0.4786
.nodeset v(xdut.xservo.f)=1.4334
.nodeset v(xdut.xservo.fr)=1.4501
.nodeset v(xdut.xservo.g)=0.0025
.nodeset v(xdut.xservo.na)=0.7304
.nodeset v(xdut.xservo.nb)=0.7340
.nodeset v(xdut.xservo.np)=0.5285
.nodeset v(xdut.xservo.nt)=0.6578
.nodeset v(xdut.xservo.pm)=2.7876
.nodeset v(xdut.xservo.pm0)=3.2634
.nodeset v(xdut.xservo.pm1)=3.2815
.nodeset v(xdut.xservo.pm2)=3.2922
.nodeset v(xdut.xservo.po0)=3.2634
.nodeset v(xdut.xservo.po1)=3.2815
.nodeset v(xdut.xservo.po2)=3.2922
.nodeset v(xdut.xservo.rd0)=2.0770
.nodeset v(xdut.xservo.rd1)=2.0739
.nodeset v(xdut.xservo.rd2)=2.0708
.nodeset v(xdut.xservo.sa)=2.0801
.nodeset v(xdut.xservo.sb)=2.0677
.nodeset v(xdut.xservo.sw)=0.0000
.nodeset v(xdut.xservo.t)=1.1224
.nodeset v(xdut.xservo.ta)=0.9170
.nodeset v(xdut.xservo.tgate)=1.8712
.nodeset v(xdut.xservo.vi0)=3.2315
.nodeset v(xdut.xservo.vi1)=3.1533
.nodeset v(xdut.xservo.vi2)=3.0595
.nodeset v(xdut.xservo.vi3)=2.9351
