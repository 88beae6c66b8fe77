core_psrr_a1: A1 supply rejection referred to its input
.include cells/core.sp
.option rshunt=1e12 method=gear reltol=1e-4 itl1=500

* EARLIER PREAMP, RPPD GATE FILTER
.subckt a1_rppd in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u  ; one finger of the load, 10 uA
xrf ib vbp vss rppd w=0.5u l=3890u b=0  ; 2 MOhm
xcf vbp vdd cap_cmim w=81.6u l=81.6u  ; 10 pF, about 6 kHz with xrf and the xp1 gate
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u  ; 5 uA
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u  ; sink reference
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u  ; 5 uA
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u  ; low overdrive, one twelfth of xp3
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u  ; 2.5 uA
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u  ; VDD - 1.8 V
xcbl vbl vdd cap_cmim w=25.8u l=25.8u  ; 1 pF
xcbpc vbpc vdd cap_cmim w=25.8u l=25.8u  ; 1 pF
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80  ; 180 uA, 4.3 mS, Cgg 1.05 pF
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6  ; cascode
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4  ; holds nc near 0.6 V
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u  ; 10 uA, low gm
xcg vcg vss cap_cmim w=25.8u l=25.8u  ; 1 pF, local loop well above the A1 crossing
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16  ; cascode in its own well
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18  ; 180 uA at 0.9 V overdrive, gm 0.36 mS
xcc x vss cap_cmim w=25.8u l=25.8u  ; 1 pF, sets the A1 crossing
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16  ; 0.8 mS into the 5 pF on OUT1
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12  ; 60 uA, works down to 0.3 V
.ends a1_rppd

* PREAMP WITH AN IDEAL LOAD GATE
* The gate follows vdd exactly in .ac and keeps its DC from the real filter.
.subckt a1_gate in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u  ; one finger of the load, 10 uA
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u  ; 5 uA
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u  ; sink reference
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u  ; 5 uA
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u  ; low overdrive, one twelfth of xp3
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u  ; 2.5 uA
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u  ; VDD - 1.8 V
xcbl vbl vdd cap_cmim w=25.8u l=25.8u  ; 1 pF
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u  ; 4 pF against the xp2 gate-drain capacitance
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u  ; replica, 5 nA per square in weak inversion
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u  ; 50 nA, one hundredth of xn0
xrf vbpn gr ib ib sg13_hv_pmos w=10u l=4u  ; a quarter of the replica, 3.4 to 3.7 MOhm
xcf vbpn vdd cap_cmim w=81.6u l=81.6u  ; 10 pF, about 4 kHz with xrf and the xp1 gate
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80  ; 180 uA, 4.3 mS, Cgg 1.05 pF
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6  ; cascode
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4  ; holds nc near 0.6 V
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u  ; 10 uA, low gm
xcg vcg vss cap_cmim w=25.8u l=25.8u  ; 1 pF, local loop well above the A1 crossing
xp2 x vbpc pc pc sg13_hv_pmos w=64u l=0.5u ng=8  ; cascode in its own well, half width to carry less vdd ripple into x
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18  ; 180 uA at 0.9 V overdrive, gm 0.36 mS
xcc x vss cap_cmim w=25.8u l=25.8u  ; 1 pF, sets the A1 crossing
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16  ; 0.8 mS into the 5 pF on OUT1
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12  ; 60 uA, works down to 0.3 V
evbpd vbp_d 0 vdd vbpn 1
rvbpd vbp_d vbp_f 1g
cvbpd vbp_f 0 1
evbpf vbp 0 vdd vbp_f 1
.ends a1_gate

* SUPPLY AND VG1
vquiet vddq 0 {vdd}
vo1t o1t 0 1.95
xtrack1 o1t vg1t vg1t o1t reset_p
itrack1 vg1t 0 1n
evg1 vg1s 0 vg1t 0 1
rvg1 vg1s vg1 10k
cvg1 vg1 0 5p
vtest tsrc 0 1.5
rtest tsrc test 50
vin2 in2 0 1.3
.nodeset v(vg1t)=1.21 v(vg1)=1.21

* RIGS
* One rig is powered at a time. With several 1 nA reset loops at once the operating
* point search fails. The DC loop of each rig is also closed through ldc, a short
* at DC and open from 1 kHz up, so that OUT1 sits at IN + 1.33 V without the search
* having to find the 1 nA point of M1. vser is the series input source that the
* supply response is divided by.

* CELL
vsup_cell vdd_cell 0 dc 0 ac 0
iib_cell ib_cell 0 0
cib_cell ib_cell 0 10f  ; bias sink output
xa_cell g_cell out1_cell ib_cell vdd_cell 0 preamp
vser_cell g_cell det_cell dc 0 ac 0
cdet_cell det_cell 0 2p
ileak_cell det_cell 0 0
elevel_cell lv_cell 0 out1_cell 0 1
vlevel_cell lv_cell ls_cell 1.33
ldc_cell ls_cell det_cell 1e9
xct_cell test det_cell cap_cmim w=5.685u l=5.685u
xfb_cell out1_cell det_cell vg1 out1_cell reset_p
xrp_cell_1 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_2 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_3 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_4 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_5 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_6 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_7 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_8 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_9 out1_cell in2 vg1 out1_cell reset_p
xrp_cell_10 out1_cell in2 vg1 out1_cell reset_p
cw_cell out1_cell 0 20f

* RPPD
vsup_rppd vdd_rppd 0 dc 0 ac 0
iib_rppd ib_rppd 0 0
cib_rppd ib_rppd 0 10f  ; bias sink output
xa_rppd g_rppd out1_rppd ib_rppd vdd_rppd 0 a1_rppd
vser_rppd g_rppd det_rppd dc 0 ac 0
cdet_rppd det_rppd 0 2p
ileak_rppd det_rppd 0 0
elevel_rppd lv_rppd 0 out1_rppd 0 1
vlevel_rppd lv_rppd ls_rppd 1.33
ldc_rppd ls_rppd det_rppd 1e9
xct_rppd test det_rppd cap_cmim w=5.685u l=5.685u
xfb_rppd out1_rppd det_rppd vg1 out1_rppd reset_p
xrp_rppd_1 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_2 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_3 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_4 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_5 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_6 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_7 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_8 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_9 out1_rppd in2 vg1 out1_rppd reset_p
xrp_rppd_10 out1_rppd in2 vg1 out1_rppd reset_p
cw_rppd out1_rppd 0 20f

* GATE
vsup_gate vdd_gate 0 dc 0 ac 0
iib_gate ib_gate 0 0
cib_gate ib_gate 0 10f  ; bias sink output
xa_gate g_gate out1_gate ib_gate vdd_gate 0 a1_gate
vser_gate g_gate det_gate dc 0 ac 0
cdet_gate det_gate 0 2p
ileak_gate det_gate 0 0
elevel_gate lv_gate 0 out1_gate 0 1
vlevel_gate lv_gate ls_gate 1.33
ldc_gate ls_gate det_gate 1e9
xct_gate test det_gate cap_cmim w=5.685u l=5.685u
xfb_gate out1_gate det_gate vg1 out1_gate reset_p
xrp_gate_1 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_2 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_3 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_4 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_5 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_6 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_7 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_8 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_9 out1_gate in2 vg1 out1_gate reset_p
xrp_gate_10 out1_gate in2 vg1 out1_gate reset_p
cw_gate out1_gate 0 20f

* WELL
vsup_well vdd_well 0 dc 0 ac 0
iib_well ib_well 0 0
cib_well ib_well 0 110f  ; bias sink output, plus the n-well of xpr and xrf
xa_well g_well out1_well ib_well vdd_well 0 preamp
vser_well g_well det_well dc 0 ac 0
cdet_well det_well 0 2p
ileak_well det_well 0 0
elevel_well lv_well 0 out1_well 0 1
vlevel_well lv_well ls_well 1.33
ldc_well ls_well det_well 1e9
xct_well test det_well cap_cmim w=5.685u l=5.685u
xfb_well out1_well det_well vg1 out1_well reset_p
xrp_well_1 out1_well in2 vg1 out1_well reset_p
xrp_well_2 out1_well in2 vg1 out1_well reset_p
xrp_well_3 out1_well in2 vg1 out1_well reset_p
xrp_well_4 out1_well in2 vg1 out1_well reset_p
xrp_well_5 out1_well in2 vg1 out1_well reset_p
xrp_well_6 out1_well in2 vg1 out1_well reset_p
xrp_well_7 out1_well in2 vg1 out1_well reset_p
xrp_well_8 out1_well in2 vg1 out1_well reset_p
xrp_well_9 out1_well in2 vg1 out1_well reset_p
xrp_well_10 out1_well in2 vg1 out1_well reset_p
cw_well out1_well 0 20f

.control
set num_threads=1
let vnom = @vquiet[dc]

* the cell as drawn
alter vsup_cell dc = $&vnom
alter ileak_cell dc = 1n
alter iib_cell dc = 10u
let ok = 0
op
let ok = abs(v(out1_cell) - 1.95) lt 0.4 and abs(v(det_cell) - 0.62) lt 0.4
let idd = -i(vsup_cell)*1e6
echo "op_ok_cell = $&ok"
echo "idd_ua_cell = $&idd"
echo "OP cell out1=$&v(out1_cell) in=$&v(det_cell) x=$&v(xa_cell.x) nc=$&v(xa_cell.nc) pc=$&v(xa_cell.pc) vbp=$&v(xa_cell.vbp) ib=$&v(ib_cell) vbpc=$&v(xa_cell.vbpc) vbl=$&v(xa_cell.vbl)"
if ok
let rf = 1e-6/@n.xa_cell.xrf.nsg13_hv_pmos[gds]
echo "rf_mohm_cell = $&rf"
echo "gr_cell = $&v(xa_cell.gr)"
alter @vsup_cell[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup_cell[acmag] = 0
alter @vser_cell[acmag] = 1
ac dec 10 1k 1meg
alter @vser_cell[acmag] = 0
let e = mag({$psup}.v(out1_cell)/v(out1_cell))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
echo "in_uv_per_v_10k_cell = $&e10k"
echo "in_uv_per_v_251k_cell = $&e250k"
echo "in_uv_per_v_1m_cell = $&e1m"
setplot $psup
let d_vbp = mag(v(vdd_cell) - v(xa_cell.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd_cell) - v(xa_cell.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd_cell) - v(xa_cell.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd_cell) - v(xa_cell.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd_cell) - v(ib_cell))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa_cell.nc) at=251e3
meas ac m_x find vm(xa_cell.x) at=251e3
echo "NODES cell at 251 kHz, vdd minus node: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, node: nc=$&m_nc x=$&m_x"
noise v(out1_cell) vser_cell dec 10 100 10meg
setplot previous
let nv = inoise_spectrum*1e9
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
echo "in_nv_10k_cell = $&n10k"
echo "in_nv_100k_cell = $&n100k"
echo "in_nv_1m_cell = $&n1m"
end
alter vsup_cell dc = 0
alter ileak_cell dc = 0
alter iib_cell dc = 0
destroy all

* the earlier rppd gate filter
alter vsup_rppd dc = $&vnom
alter ileak_rppd dc = 1n
alter iib_rppd dc = 10u
let ok = 0
op
let ok = abs(v(out1_rppd) - 1.95) lt 0.4 and abs(v(det_rppd) - 0.62) lt 0.4
let idd = -i(vsup_rppd)*1e6
echo "op_ok_rppd = $&ok"
echo "idd_ua_rppd = $&idd"
echo "OP rppd out1=$&v(out1_rppd) in=$&v(det_rppd) x=$&v(xa_rppd.x) nc=$&v(xa_rppd.nc) pc=$&v(xa_rppd.pc) vbp=$&v(xa_rppd.vbp) ib=$&v(ib_rppd) vbpc=$&v(xa_rppd.vbpc) vbl=$&v(xa_rppd.vbl)"
if ok
alter @vsup_rppd[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup_rppd[acmag] = 0
alter @vser_rppd[acmag] = 1
ac dec 10 1k 1meg
alter @vser_rppd[acmag] = 0
let e = mag({$psup}.v(out1_rppd)/v(out1_rppd))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
echo "in_uv_per_v_10k_rppd = $&e10k"
echo "in_uv_per_v_251k_rppd = $&e250k"
echo "in_uv_per_v_1m_rppd = $&e1m"
setplot $psup
let d_vbp = mag(v(vdd_rppd) - v(xa_rppd.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd_rppd) - v(xa_rppd.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd_rppd) - v(xa_rppd.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd_rppd) - v(xa_rppd.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd_rppd) - v(ib_rppd))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa_rppd.nc) at=251e3
meas ac m_x find vm(xa_rppd.x) at=251e3
echo "NODES rppd at 251 kHz, vdd minus node: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, node: nc=$&m_nc x=$&m_x"
noise v(out1_rppd) vser_rppd dec 10 100 10meg
setplot previous
let nv = inoise_spectrum*1e9
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
echo "in_nv_10k_rppd = $&n10k"
echo "in_nv_100k_rppd = $&n100k"
echo "in_nv_1m_rppd = $&n1m"
end
alter vsup_rppd dc = 0
alter ileak_rppd dc = 0
alter iib_rppd dc = 0
destroy all

* the cell with its load gate forced to follow vdd
alter vsup_gate dc = $&vnom
alter ileak_gate dc = 1n
alter iib_gate dc = 10u
let ok = 0
op
let ok = abs(v(out1_gate) - 1.95) lt 0.4 and abs(v(det_gate) - 0.62) lt 0.4
let idd = -i(vsup_gate)*1e6
echo "op_ok_gate = $&ok"
echo "idd_ua_gate = $&idd"
echo "OP gate out1=$&v(out1_gate) in=$&v(det_gate) x=$&v(xa_gate.x) nc=$&v(xa_gate.nc) pc=$&v(xa_gate.pc) vbp=$&v(xa_gate.vbp) ib=$&v(ib_gate) vbpc=$&v(xa_gate.vbpc) vbl=$&v(xa_gate.vbl)"
if ok
let rf = 1e-6/@n.xa_gate.xrf.nsg13_hv_pmos[gds]
echo "rf_mohm_gate = $&rf"
echo "gr_gate = $&v(xa_gate.gr)"
alter @vsup_gate[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup_gate[acmag] = 0
alter @vser_gate[acmag] = 1
ac dec 10 1k 1meg
alter @vser_gate[acmag] = 0
let e = mag({$psup}.v(out1_gate)/v(out1_gate))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
echo "in_uv_per_v_10k_gate = $&e10k"
echo "in_uv_per_v_251k_gate = $&e250k"
echo "in_uv_per_v_1m_gate = $&e1m"
setplot $psup
let d_vbp = mag(v(vdd_gate) - v(xa_gate.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd_gate) - v(xa_gate.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd_gate) - v(xa_gate.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd_gate) - v(xa_gate.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd_gate) - v(ib_gate))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa_gate.nc) at=251e3
meas ac m_x find vm(xa_gate.x) at=251e3
echo "NODES gate at 251 kHz, vdd minus node: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, node: nc=$&m_nc x=$&m_x"
noise v(out1_gate) vser_gate dec 10 100 10meg
setplot previous
let nv = inoise_spectrum*1e9
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
echo "in_nv_10k_gate = $&n10k"
echo "in_nv_100k_gate = $&n100k"
echo "in_nv_1m_gate = $&n1m"
end
alter vsup_gate dc = 0
alter ileak_gate dc = 0
alter iib_gate dc = 0
destroy all

* the cell with 100 fF of n-well capacitance more on ib
alter vsup_well dc = $&vnom
alter ileak_well dc = 1n
alter iib_well dc = 10u
let ok = 0
op
let ok = abs(v(out1_well) - 1.95) lt 0.4 and abs(v(det_well) - 0.62) lt 0.4
let idd = -i(vsup_well)*1e6
echo "op_ok_well = $&ok"
echo "idd_ua_well = $&idd"
echo "OP well out1=$&v(out1_well) in=$&v(det_well) x=$&v(xa_well.x) nc=$&v(xa_well.nc) pc=$&v(xa_well.pc) vbp=$&v(xa_well.vbp) ib=$&v(ib_well) vbpc=$&v(xa_well.vbpc) vbl=$&v(xa_well.vbl)"
if ok
let rf = 1e-6/@n.xa_well.xrf.nsg13_hv_pmos[gds]
echo "rf_mohm_well = $&rf"
echo "gr_well = $&v(xa_well.gr)"
alter @vsup_well[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup_well[acmag] = 0
alter @vser_well[acmag] = 1
ac dec 10 1k 1meg
alter @vser_well[acmag] = 0
let e = mag({$psup}.v(out1_well)/v(out1_well))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
echo "in_uv_per_v_10k_well = $&e10k"
echo "in_uv_per_v_251k_well = $&e250k"
echo "in_uv_per_v_1m_well = $&e1m"
setplot $psup
let d_vbp = mag(v(vdd_well) - v(xa_well.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd_well) - v(xa_well.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd_well) - v(xa_well.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd_well) - v(xa_well.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd_well) - v(ib_well))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa_well.nc) at=251e3
meas ac m_x find vm(xa_well.x) at=251e3
echo "NODES well at 251 kHz, vdd minus node: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, node: nc=$&m_nc x=$&m_x"
noise v(out1_well) vser_well dec 10 100 10meg
setplot previous
let nv = inoise_spectrum*1e9
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
echo "in_nv_10k_well = $&n10k"
echo "in_nv_100k_well = $&n100k"
echo "in_nv_1m_well = $&n1m"
end
alter vsup_well dc = 0
alter ileak_well dc = 0
alter iib_well dc = 0
destroy all
.endc
.end
