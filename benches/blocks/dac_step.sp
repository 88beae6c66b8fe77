dac_step: baseline DAC step per code and at the carry into the MSB
.include cells/baseline_dac.sp
.option method=gear reltol=1e-4

* Codes 0, 31, 16 and 15 in turn, each held for 150 us, seventeen time constants of the output
* filter. The step per code comes from the full scale, and the carry from 15 to 16 sets the
* largest group of cells against all the others.
.param hold=150u edge=1u
Vdd vdd 0 {vdd}
Ib ib 0 10u
Cib ib 0 1p   ; drain capacitance of the bias block's sink
Vb0 b0 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd})
Vb1 b1 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd})
Vb2 b2 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd})
Vb3 b3 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd})
Vb4 b4 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0)
xdac vbl b0 b1 b2 b3 b4 ib vdd 0 baseline_dac

* Operating points taken afresh for each code stall on the rppd model at slow_cold, and a DC
* sweep of the code stalls where every bit turns at once, so the codes follow in one transient.
.control
set num_threads=1
tran 1u 600u
meas tran vbl_0 find v(vbl) at=149u
meas tran vbl_31 find v(vbl) at=299u
meas tran vbl_16 find v(vbl) at=449u
meas tran vbl_15 find v(vbl) at=599u
let lsb_mv = (vbl_31-vbl_0)/31*1000
let carry_mv = (vbl_16-vbl_15)*1000
let vbl_code16_mv = vbl_16*1000
let carry_lsb = carry_mv/lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "carry_mv = $&carry_mv"
echo "carry_lsb = $&carry_lsb"
echo "vbl_code16_mv = $&vbl_code16_mv"
.endc
.end
