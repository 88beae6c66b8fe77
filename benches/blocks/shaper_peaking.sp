shaper_peaking: peaking time of the shaper cell alone, 5 fC at the core's replica gain
.include cells/shaper.sp
.option method=gear reltol=1e-4

* The core delivers N x Q = 250 fC into SUM1 for 5 fC, with 3 pF of its own output on the
* node. The servo's 0.34 uA and the replica's 50 nA at 1 nA of leakage set the levels.
vdd vdd 0 {vdd}
vrs vrs 0 1.3
rref vrs vref 10k
ib1 ib1 0 10u
ib2 ib2 0 10u
ib3 ib3 0 10u
csum sum1 0 3p
iservo 0 sum1 0.34u
ireplica sum1 0 0.05u
ipulse sum1 0 pulse(0 8.3333u 2u 20n 20n 10n 1)
xdut sum1 v3 vref 0 0 0 0 vdd ib1 ib2 ib3 vdd 0 shaper
cbuffer v3 0 0.2p   ; buffer input

.control
set num_threads=1
save v(v3) v(sum1) v(vref) i(vdd)
op
let offset = v(sum1) - v(vref)
let op_converged = 0
if abs(offset) lt 0.005
  let op_converged = 1
end
echo "op_converged = $&op_converged"
let v3_dc = v(v3)
echo "v3_dc = $&v3_dc"

tran 1n 7u 0 2n
meas tran base avg v(v3) from=1.5u to=1.99u
meas tran peak max v(v3) from=2u to=5u
meas tran peak_at max_at v(v3) from=2u to=5u
let amplitude_mv = (peak - base) * 1e3
let gain_mv_fc = amplitude_mv / 5
let peaking_ns = (peak_at - 2.025u) * 1e9
let baseline_mv = base * 1e3
echo "baseline_mv = $&baseline_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "peaking_ns = $&peaking_ns"
.endc
.end
