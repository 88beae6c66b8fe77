.subckt bias iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd vss

* REFERENCE MIRROR
xn0 iref iref vss vss sg13_hv_nmos w=10u l=4u ng=5            ; five 2u/4u units at 2 uA
xnp np iref vss vss sg13_hv_nmos w=2u l=4u                    ; one unit, 2 uA into the PMOS reference
xp0 np np vdd vdd sg13_hv_pmos w=20u l=10u ng=20              ; twenty 1u/10u units at 100 nA

* CASCODE BIAS
* The unit diode under the cascode diode puts each sink's lower drain at VGS of xn0, so the sinks copy IREF
* without a VDS error and hold 10 uA as the consumer's port moves with vdd.
xpcas ncas np vdd vdd sg13_hv_pmos w=10u l=10u ng=10          ; ten units, 1 uA
xncast ncas ncas ncasm vss sg13_hv_nmos w=1u l=1u             ; cascode density, 1 uA per square
xncasb ncasm ncasm vss vss sg13_hv_nmos w=1u l=4u             ; reference density

* CURRENT SINKS
xsink_a1 sink_a1 iref vss vss sg13_hv_nmos w=10u l=4u ng=5    ; copy of xn0
xcasc_a1 ib_a1 ncas sink_a1 vss sg13_hv_nmos w=10u l=1u ng=5  ; cascode, 1 uA per square
xsink_a2 sink_a2 iref vss vss sg13_hv_nmos w=10u l=4u ng=5    ; copy of xn0
xcasc_a2 ib_a2 ncas sink_a2 vss sg13_hv_nmos w=10u l=1u ng=5  ; cascode, 1 uA per square
xsink_s1 sink_s1 iref vss vss sg13_hv_nmos w=10u l=4u ng=5    ; copy of xn0
xcasc_s1 ib_s1 ncas sink_s1 vss sg13_hv_nmos w=10u l=1u ng=5  ; cascode, 1 uA per square
xsink_s2 sink_s2 iref vss vss sg13_hv_nmos w=10u l=4u ng=5    ; copy of xn0
xcasc_s2 ib_s2 ncas sink_s2 vss sg13_hv_nmos w=10u l=1u ng=5  ; cascode, 1 uA per square
xsink_s3 sink_s3 iref vss vss sg13_hv_nmos w=10u l=4u ng=5    ; copy of xn0
xcasc_s3 ib_s3 ncas sink_s3 vss sg13_hv_nmos w=10u l=1u ng=5  ; cascode, 1 uA per square
xsink_buf sink_buf iref vss vss sg13_hv_nmos w=10u l=4u ng=5  ; copy of xn0
xcasc_buf ib_buf ncas sink_buf vss sg13_hv_nmos w=10u l=1u ng=5; cascode, 1 uA per square
xsink_servo sink_servo iref vss vss sg13_hv_nmos w=10u l=4u ng=5; copy of xn0
xcasc_servo ib_servo ncas sink_servo vss sg13_hv_nmos w=10u l=1u ng=5; cascode, 1 uA per square
xsink_dac sink_dac iref vss vss sg13_hv_nmos w=10u l=4u ng=5  ; copy of xn0
xcasc_dac ib_dac ncas sink_dac vss sg13_hv_nmos w=10u l=1u ng=5; cascode, 1 uA per square

* TINY CURRENTS
xpm nm np vdd vdd sg13_hv_pmos w=1u l=10u                     ; one unit of xp0, 100 nA
xnm nm nm vss vss sg13_hv_nmos w=10u l=10u ng=10              ; ten 1u/10u units at 10 nA
xnq nq nm vss vss sg13_hv_nmos w=1u l=10u                     ; one unit, 10 nA
xpq nq nq vdd vdd sg13_hv_pmos w=10u l=10u ng=10              ; ten 1u/10u units at 1 nA

* VREF
xpsrcr rawr np vdd vdd sg13_hv_pmos w=20u l=10u ng=20         ; copy of xp0, 2 uA
xrr rawr vss vss rppd w=0.5u l=1246u b=0                      ; 1.3 V at 2 uA
* The pseudo-resistor gate sits one replica VGS above the raw node, so at zero VDS it conducts
* 0.25 nA / UT, about 100 MOhm, and it charges the capacitor fast from below at power-up.
xgra gra nq vdd vdd sg13_hv_pmos w=1u l=10u                   ; four units in series, 0.25 nA
xgrb grb nq gra vdd sg13_hv_pmos w=1u l=10u                   ; unit of the series string
xgrc grc nq grb vdd sg13_hv_pmos w=1u l=10u                   ; unit of the series string
xgrd gr nq grc vdd sg13_hv_pmos w=1u l=10u                    ; unit of the series string
xmrrep gr gr rawr vss sg13_hv_nmos w=1u l=10u                 ; replica of the pseudo-resistor
xmrres rawr gr vref vss sg13_hv_nmos w=1u l=10u               ; pseudo-resistor, weak inversion
xcr vref vss cap_cmim w=163u l=163u                           ; 40 pF, 2 nV/rtHz at 30 kHz

* VREF2
xpsrcq rawq np vdd vdd sg13_hv_pmos w=20u l=10u ng=20         ; copy of xp0, 2 uA
xrq rawq vss vss rppd w=0.5u l=1246u b=0                      ; 1.3 V at 2 uA
xgqa gqa nq vdd vdd sg13_hv_pmos w=1u l=10u                   ; four units in series, 0.25 nA
xgqb gqb nq gqa vdd sg13_hv_pmos w=1u l=10u                   ; unit of the series string
xgqc gqc nq gqb vdd sg13_hv_pmos w=1u l=10u                   ; unit of the series string
xgqd gq nq gqc vdd sg13_hv_pmos w=1u l=10u                    ; unit of the series string
xmqrep gq gq rawq vss sg13_hv_nmos w=1u l=10u                 ; replica of the pseudo-resistor
xmqres rawq gq vref2 vss sg13_hv_nmos w=1u l=10u              ; pseudo-resistor, weak inversion
xcq vref2 vss cap_cmim w=163u l=163u                          ; 40 pF, 2 nV/rtHz at 30 kHz

* VG1
xpt1 t1 np vdd vdd sg13_hv_pmos w=20u l=10u ng=20             ; copy of xp0, 2 uA
xrt1 t1 vss vss rppd w=0.5u l=1872u b=0                       ; 1.95 V target
xu1a u1a vg1 t1 t1 sg13_hv_pmos w=1u l=50u                    ; tracking unit of M1, n-well on its source
xu1b u1b vg1 u1a t1 sg13_hv_pmos w=1u l=50u                   ; tracking unit of M1
xu1c u1c vg1 u1b t1 sg13_hv_pmos w=1u l=50u                   ; tracking unit of M1
xu1d vg1 vg1 u1c t1 sg13_hv_pmos w=1u l=50u                   ; tracking unit of M1
xk1_0 vg1 nm k1_0 vss sg13_hv_nmos w=1u l=10u                 ; ten units of xnm in series, 1 nA
xk1_1 k1_0 nm k1_1 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_2 k1_1 nm k1_2 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_3 k1_2 nm k1_3 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_4 k1_3 nm k1_4 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_5 k1_4 nm k1_5 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_6 k1_5 nm k1_6 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_7 k1_6 nm k1_7 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_8 k1_7 nm k1_8 vss sg13_hv_nmos w=1u l=10u                ; unit of the series string
xk1_9 k1_8 nm vss vss sg13_hv_nmos w=1u l=10u                 ; unit of the series string
xcg1 vg1 vss cap_cmim w=58u l=58u                             ; 5 pF, 0.4 ms with the unit

* VG2
xpt2 t2 np vdd vdd sg13_hv_pmos w=20u l=10u ng=20             ; copy of xp0, 2 uA
xrt2 t2 vss vss rppd w=0.5u l=858u b=0                        ; 0.9 V target, the unit's 10 nA included
xpu2 vg2 nq vdd vdd sg13_hv_pmos w=10u l=10u ng=10            ; copy of xpq, 10 nA
xu2b vg2 vg2 u2a vss sg13_hv_nmos w=1u l=30u                  ; tracking unit of M2, body on vss
xu2a u2a vg2 t2 vss sg13_hv_nmos w=1u l=30u                   ; tracking unit of M2
xcg2 vg2 vss cap_cmim w=58u l=58u                             ; 5 pF, 40 us with the unit
.ends
