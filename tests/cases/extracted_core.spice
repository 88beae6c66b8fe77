* Hand-written test case in the form of an extracted core netlist
.subckt core in test sum1 vg1 vg2 vref2 ib1 ib2 vdd vss
X0 out1 in cap_cmim l=8.11u w=8.11u
X1 out1 in2 cap_cmim l=8.11u w=8.11u
X2 out1 in2 cap_cmim l=8.11u w=8.11u
X3 in2 out2 cap_cmim w=19.95u
+ l=19.95u
X4 out2 sum1 cap_cmim l=19.95u w=19.95u
X5 test in cap_cmim l=5.685u w=5.685u
C0 in out1 0.5f
C1 in2 out1 0.8e-15
C2 in vdd 0.02f
C3 vdd in 1.3e-17
C4 in vss 70f
C5 in2 out2 1.0f
C6 sum1 out2 0.6f
C7 in test 0.4f
C8 test in 1.9e-16
C9 test vss 6f
C10 in2 test 0.05f
.ends core
