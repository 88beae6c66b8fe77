bias block levels, sink currents, vref noise and start-up from a vdd ramp

.option method=gear reltol=1e-4 sparse

Vdd vdd 0 {vdd} pwl(0 0 10u {vdd})
Iref vdd iref dc 10u ac 1
xbias iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd 0 bias

* CONSUMER DIODES
xload_a1 load_a1 load_a1 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_a1 load_a1 ib_a1 0
xload_a2 load_a2 load_a2 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_a2 load_a2 ib_a2 0
xload_s1 load_s1 load_s1 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s1 load_s1 ib_s1 0
xload_s2 load_s2 load_s2 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s2 load_s2 ib_s2 0
xload_s3 load_s3 load_s3 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s3 load_s3 ib_s3 0
xload_buf load_buf load_buf vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_buf load_buf ib_buf 0
xload_servo load_servo load_servo vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_servo load_servo ib_servo 0
xload_dac load_dac load_dac vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_dac load_dac ib_dac 0

.control
set num_threads=1

* OPERATING POINT
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
let vref2_v = v(vref2)
echo "vref2_v = $&vref2_v"
let vg1_v = v(vg1)
echo "vg1_v = $&vg1_v"
let vg2_v = v(vg2)
echo "vg2_v = $&vg2_v"
let port_a1_v = v(ib_a1)
echo "port_a1_v = $&port_a1_v"
let sinks = 0
let sink_a1_ua = i(vsense_a1)*1e6
echo "sink_a1_ua = $&sink_a1_ua"
let sinks = sinks+sink_a1_ua
let sink_a2_ua = i(vsense_a2)*1e6
echo "sink_a2_ua = $&sink_a2_ua"
let sinks = sinks+sink_a2_ua
let sink_s1_ua = i(vsense_s1)*1e6
echo "sink_s1_ua = $&sink_s1_ua"
let sinks = sinks+sink_s1_ua
let sink_s2_ua = i(vsense_s2)*1e6
echo "sink_s2_ua = $&sink_s2_ua"
let sinks = sinks+sink_s2_ua
let sink_s3_ua = i(vsense_s3)*1e6
echo "sink_s3_ua = $&sink_s3_ua"
let sinks = sinks+sink_s3_ua
let sink_buf_ua = i(vsense_buf)*1e6
echo "sink_buf_ua = $&sink_buf_ua"
let sinks = sinks+sink_buf_ua
let sink_servo_ua = i(vsense_servo)*1e6
echo "sink_servo_ua = $&sink_servo_ua"
let sinks = sinks+sink_servo_ua
let sink_dac_ua = i(vsense_dac)*1e6
echo "sink_dac_ua = $&sink_dac_ua"
let sinks = sinks+sink_dac_ua
let supply_ua = -i(vdd)*1e6
let own_ua = supply_ua-sinks-10
echo "supply_ua = $&supply_ua"
echo "own_ua = $&own_ua"
let t1_v = v(xbias.t1)
let t2_v = v(xbias.t2)
let gate_vref_v = v(xbias.gr)
let ncas_v = v(xbias.ncas)
let sink_drain_v = v(xbias.sink_a1)
let iref_v = v(iref)
echo "t1_v = $&t1_v"
echo "t2_v = $&t2_v"
echo "gate_vref_v = $&gate_vref_v"
echo "ncas_v = $&ncas_v"
echo "sink_drain_v = $&sink_drain_v"
echo "iref_v = $&iref_v"

* NOISE
noise v(vref) iref dec 1 30k 3meg
setplot previous
let vref_nv_30k = onoise_spectrum[0]*1e9
let vref_nv_300k = onoise_spectrum[1]*1e9
let vref_nv_3meg = onoise_spectrum[2]*1e9
echo "vref_nv_30k = $&vref_nv_30k"
echo "vref_nv_300k = $&vref_nv_300k"
echo "vref_nv_3meg = $&vref_nv_3meg"
noise v(vref) iref dec 1 100k 1meg
setplot previous
let vref_nv_100k = onoise_spectrum[0]*1e9
echo "vref_nv_100k = $&vref_nv_100k"
noise v(vref2) iref dec 1 30k 3meg
setplot previous
let vref2_nv_30k = onoise_spectrum[0]*1e9
echo "vref2_nv_30k = $&vref2_nv_30k"

* START-UP
* The operating point of a transient takes each source's DC value, so vdd starts from zero only after this.
alter @vdd[dc]=0
tran 2u 20m
meas tran vref_5us find v(vref) at=5u
meas tran vref_10ms find v(vref) at=10m
meas tran vg1_10ms find v(vg1) at=10m
meas tran vg2_10ms find v(vg2) at=10m
meas tran sink_a1_100us find i(vsense_a1) at=100u
let err_vref = abs(v(vref)-op1.vref_v)
meas tran t_vref when err_vref=1m cross=last
let settle_vref_ms = t_vref*1e3
echo "settle_vref_ms = $&settle_vref_ms"
let err_vref2 = abs(v(vref2)-op1.vref2_v)
meas tran t_vref2 when err_vref2=1m cross=last
let settle_vref2_ms = t_vref2*1e3
echo "settle_vref2_ms = $&settle_vref2_ms"
let err_vg1 = abs(v(vg1)-op1.vg1_v)
meas tran t_vg1 when err_vg1=1m cross=last
let settle_vg1_ms = t_vg1*1e3
echo "settle_vg1_ms = $&settle_vg1_ms"
let err_vg2 = abs(v(vg2)-op1.vg2_v)
meas tran t_vg2 when err_vg2=1m cross=last
let settle_vg2_ms = t_vg2*1e3
echo "settle_vg2_ms = $&settle_vg2_ms"
.endc
.end
