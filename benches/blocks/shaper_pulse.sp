shaper pulse response, trim range and linearity

.include cells/shaper.sp
.option method=gear reltol=1e-4

* COPY A, CODE 16, 5 FC
vdda vdda 0 {vdd}
vra vrsa 0 1.3
rra vrsa vrefa 10k
iba1 iba1 0 10u
iba2 iba2 0 10u
iba3 iba3 0 10u
csuma suma 0 3p
iina 0 suma 0.34u
iouta suma 0 0.05u
ipa suma 0 pulse(0 8.3333u 2u 20n 20n 10n 1)
xa suma v3a vrefa 0 0 0 0 vdda iba1 iba2 iba3 vdda 0 shaper
cbufa v3a 0 0.2p

* COPY B, CODE 0, 5 FC
vddb vddb 0 {vdd}
vrb vrsb 0 1.3
rrb vrsb vrefb 10k
ibb1 ibb1 0 10u
ibb2 ibb2 0 10u
ibb3 ibb3 0 10u
csumb sumb 0 3p
iinb 0 sumb 0.34u
ioutb sumb 0 0.05u
ipb sumb 0 pulse(0 8.3333u 2u 20n 20n 10n 1)
xb sumb v3b vrefb 0 0 0 0 0 ibb1 ibb2 ibb3 vddb 0 shaper
cbufb v3b 0 0.2p

* COPY C, CODE 31, 5 FC
vddc vddc 0 {vdd}
vrc vrsc 0 1.3
rrc vrsc vrefc 10k
ibc1 ibc1 0 10u
ibc2 ibc2 0 10u
ibc3 ibc3 0 10u
csumc sumc 0 3p
iinc 0 sumc 0.34u
ioutc sumc 0 0.05u
ipc sumc 0 pulse(0 8.3333u 2u 20n 20n 10n 1)
xc sumc v3c vrefc vddc vddc vddc vddc vddc ibc1 ibc2 ibc3 vddc 0 shaper
cbufc v3c 0 0.2p

* COPY D, CODE 16, 12 FC
vddd vddd 0 {vdd}
vrd vrsd 0 1.3
rrd vrsd vrefd 10k
ibd1 ibd1 0 10u
ibd2 ibd2 0 10u
ibd3 ibd3 0 10u
csumd sumd 0 3p
iind 0 sumd 0.34u
ioutd sumd 0 0.05u
ipd sumd 0 pulse(0 20u 2u 20n 20n 10n 1)
xd sumd v3d vrefd 0 0 0 0 vddd ibd1 ibd2 ibd3 vddd 0 shaper
cbufd v3d 0 0.2p

.control
save v(v3a) v(v3b) v(v3c) v(v3d) v(xa.v1) v(xa.v2) v(xd.v1) v(xd.v2) v(suma) v(vrefa) i(vdda)
op
let offset = v(suma) - v(vrefa)
let op_converged = 0
if abs(offset) lt 0.005
  let op_converged = 1
end
echo "op_converged = $&op_converged"
let v1_dc = v(xa.v1)
let v2_dc = v(xa.v2)
let v3_dc = v(v3a)
echo "v1_dc = $&v1_dc"
echo "v2_dc = $&v2_dc"
echo "v3_dc = $&v3_dc"

tran 1n 7u 0 2n
meas tran idd_a avg i(vdda) from=1u to=1.9u
let supply_current_ua = -idd_a * 1e6
echo "supply_current_ua = $&supply_current_ua"

* CODE 16, 5 FC
meas tran base_a avg v(v3a) from=1.5u to=1.99u
meas tran top_a max v(v3a) from=2u to=5u
meas tran tpk_a max_at v(v3a) from=2u to=5u
let amplitude_mv = (top_a - base_a) * 1e3
let peaking_ns = (tpk_a - 2.025u) * 1e9
let gain_mv_fc = amplitude_mv / 5
echo "amplitude_mv = $&amplitude_mv"
echo "peaking_ns = $&peaking_ns"
echo "gain_mv_fc = $&gain_mv_fc"

* TRIM RANGE
meas tran base_b avg v(v3b) from=1.5u to=1.99u
meas tran top_b max v(v3b) from=2u to=5u
meas tran base_c avg v(v3c) from=1.5u to=1.99u
meas tran top_c max v(v3c) from=2u to=5u
let amplitude_code0_mv = (top_b - base_b) * 1e3
let amplitude_code16_mv = amplitude_mv
let amplitude_code31_mv = (top_c - base_c) * 1e3
let trim_low_pct = (amplitude_code0_mv / amplitude_mv - 1) * 100
let trim_high_pct = (amplitude_code31_mv / amplitude_mv - 1) * 100
echo "amplitude_code0_mv = $&amplitude_code0_mv"
echo "amplitude_code16_mv = $&amplitude_code16_mv"
echo "amplitude_code31_mv = $&amplitude_code31_mv"
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"

* LINEARITY AT 12 FC
meas tran base_d avg v(v3d) from=1.5u to=1.99u
meas tran top_d max v(v3d) from=2u to=5u
meas tran tpk_d max_at v(v3d) from=2u to=5u
meas tran v1top_d max v(xd.v1) from=2u to=5u
meas tran v1base_d avg v(xd.v1) from=1.5u to=1.99u
meas tran v2low_d min v(xd.v2) from=2u to=5u
meas tran v2base_d avg v(xd.v2) from=1.5u to=1.99u
let amplitude_12fc_mv = (top_d - base_d) * 1e3
let linearity_error_pct = (amplitude_12fc_mv / (2.4 * amplitude_mv) - 1) * 100
let peaking_12fc_ns = (tpk_d - 2.025u) * 1e9
let v1_swing_12fc_mv = (v1top_d - v1base_d) * 1e3
let v2_swing_12fc_mv = (v2low_d - v2base_d) * 1e3
echo "amplitude_12fc_mv = $&amplitude_12fc_mv"
echo "linearity_error_pct = $&linearity_error_pct"
echo "peaking_12fc_ns = $&peaking_12fc_ns"
echo "v1_swing_12fc_mv = $&v1_swing_12fc_mv"
echo "v2_swing_12fc_mv = $&v2_swing_12fc_mv"
wrdata pulse.txt v(v3a) v(v3d)
.endc
.end
