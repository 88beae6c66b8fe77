Core device operating points and noise
.include cells/core.sp
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}  ; the probes below need no supply

* Each device gets its drain and source from sources and its gate from a bench servo
* that sets the drain current. The servo is filtered by 1 F so that .ac and .noise see
* a fixed gate, and vac_* drives the gate for gm and gate-referred noise.

* M1 UNIT AT 1 NA AND 10 NA, SOURCE 1.95 V, DRAIN 0.8 V
.subckt m1probe top bottom gate
xu top bottom gate top reset_p
.ends m1probe

vs_m1a s_m1a 0 1.95
vd_m1a d0_m1a 0 0.8
vm_m1a d_m1a d0_m1a 0
h_m1a h_m1a 0 vm_m1a 1e9
b_m1a e_m1a 0 v=1.15+1.2*tanh(8.33*(v(h_m1a)-1))
rf_m1a e_m1a f_m1a 1meg
cf_m1a f_m1a 0 1
vac_m1a f_m1a g_m1a dc 0 ac 0
x_m1a s_m1a d_m1a g_m1a m1probe

vs_m1b s_m1b 0 1.95
vd_m1b d0_m1b 0 0.8
vm_m1b d_m1b d0_m1b 0
h_m1b h_m1b 0 vm_m1b 1e8
b_m1b e_m1b 0 v=1.15+1.2*tanh(8.33*(v(h_m1b)-1))
rf_m1b e_m1b f_m1b 1meg
cf_m1b f_m1b 0 1
vac_m1b f_m1b g_m1b dc 0 ac 0
x_m1b s_m1b d_m1b g_m1b m1probe

* M2 UNIT AT 10 NA AND 100 NA, SOURCE 0.9 V, DRAIN 1.3 V
vs_m2a s_m2a 0 0.9
vd_m2a d0_m2a 0 1.3
vm_m2a d0_m2a d_m2a 0
h_m2a h_m2a 0 vm_m2a 1e8
b_m2a e_m2a 0 v=1.8+1.2*tanh(8.33*(1-v(h_m2a)))
rf_m2a e_m2a f_m2a 1meg
cf_m2a f_m2a 0 1
vac_m2a f_m2a g_m2a dc 0 ac 0
x_m2a d_m2a s_m2a g_m2a 0 reset_n

vs_m2b s_m2b 0 0.9
vd_m2b d0_m2b 0 1.3
vm_m2b d0_m2b d_m2b 0
h_m2b h_m2b 0 vm_m2b 1e7
b_m2b e_m2b 0 v=1.8+1.2*tanh(8.33*(1-v(h_m2b)))
rf_m2b e_m2b f_m2b 1meg
cf_m2b f_m2b 0 1
vac_m2b f_m2b g_m2b dc 0 ac 0
x_m2b d_m2b s_m2b g_m2b 0 reset_n

* INPUT DEVICE AT 180 UA, DRAIN 0.64 V
vs_in s_in 0 0
vd_in d0_in 0 0.64
vm_in d0_in d_in 0
h_in h_in 0 vm_in 5555.6
b_in e_in 0 v=0.9+1.2*tanh(8.33*(1-v(h_in)))
rf_in e_in f_in 1meg
cf_in f_in 0 1
vac_in f_in g_in dc 0 ac 0
x_in d_in g_in s_in 0 sg13_hv_nmos w=800u l=0.5u ng=80

.control
set num_threads=1
op
let vsg_m1_1n = v(s_m1a) - v(g_m1a)
let vsg_m1_10n = v(s_m1b) - v(g_m1b)
let vgs_m2_10n = v(g_m2a) - v(s_m2a)
let vgs_m2_100n = v(g_m2b) - v(s_m2b)
let vgs_in = v(g_in)
echo "vsg_m1_1n = $&vsg_m1_1n"
echo "vsg_m1_10n = $&vsg_m1_10n"
echo "vgs_m2_10n = $&vgs_m2_10n"
echo "vgs_m2_100n = $&vgs_m2_100n"
echo "vgs_in = $&vgs_in"

* gm over id and the capacitance seen at the M1 unit's source
alter @vac_m1a[acmag]=1
ac lin 1 1e3 1e3
let gmid_m1_1n = abs(real(i(vm_m1a)))/1n
echo "gmid_m1_1n = $&gmid_m1_1n"
alter @vac_m1a[acmag]=0
alter @vs_m1a[acmag]=1
ac lin 1 1e6 1e6
let ctop_m1_1n = abs(imag(i(vs_m1a)))/(2*pi*1e6)
echo "ctop_m1_1n = $&ctop_m1_1n"
alter @vs_m1a[acmag]=0
alter @vac_m2a[acmag]=1
ac lin 1 1e3 1e3
let gmid_m2_10n = abs(real(i(vm_m2a)))/10n
echo "gmid_m2_10n = $&gmid_m2_10n"
alter @vac_m2a[acmag]=0
alter @vs_m2a[acmag]=1
ac lin 1 1e6 1e6
let cbottom_m2_10n = abs(imag(i(vs_m2a)))/(2*pi*1e6)
echo "cbottom_m2_10n = $&cbottom_m2_10n"
alter @vs_m2a[acmag]=0

* drain current noise of one M1 unit at 1 nA, as a multiple of 2qI
alter @vac_m1a[acmag]=1
noise v(h_m1a) vac_m1a dec 10 100 1e7
setplot previous
let in2 = (onoise_spectrum*1n)^2/(2*1.602e-19*1n)
let n10k = in2[20]
let n100k = in2[30]
let n1m = in2[40]
echo "m1_noise_2qi_10k = $&n10k"
echo "m1_noise_2qi_100k = $&n100k"
echo "m1_noise_2qi_1m = $&n1m"
alter @vac_m1a[acmag]=0

* gate-referred noise of the input device
alter @vac_in[acmag]=1
noise v(h_in) vac_in dec 10 100 1e7
setplot previous
let e1k = inoise_spectrum[10]
let e100k = inoise_spectrum[30]
let e10m = inoise_spectrum[50]
echo "en_in_1k = $&e1k"
echo "en_in_100k = $&e100k"
echo "en_in_10m = $&e10m"
.endc

.end
