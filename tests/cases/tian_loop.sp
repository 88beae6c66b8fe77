tian probe on an ideal loop with a known return ratio
* Inverting gain of 1000 through 1 kohm into 1 nF, fed back by a 90k/10k divider.
e1 a 0 0 fb 1000
rout a x 1k
cl x 0 1n
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0
rf1 y fb 90k
rf2 fb 0 10k
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let v1 = v(x)
let i1 = i(vprobe)
wrdata loop_v.dat v1 i1
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 100meg
let v2 = v(x)
let i2 = i(vprobe)
wrdata loop_i.dat v2 i2
quit 0
.endc
.end
