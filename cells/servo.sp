.subckt servo out vbl sum1 ib vdd vss

* BIAS
xref ib ib vdd vdd sg13_hv_pmos w=20u l=10u ng=20             ; twenty 1u/10u units at 0.5 uA
xsrca sa ib vdd vdd sg13_hv_pmos w=1u l=10u                   ; one unit, 0.5 uA per side
xsrcb sb ib vdd vdd sg13_hv_pmos w=1u l=10u                   ; one unit, 0.5 uA per side

* INPUT FILTER
* The 10 us input pole keeps a full-scale pulse within the linear range of the pair, so the loop stays linear.
xrpf out os vss rppd w=0.5u l=1953u b=0                       ; 1 MOhm
xcpf os vss cap_cmim w=81.6u l=81.6u                          ; 10 pF

* DEGENERATED PAIR
xma da os sa sa sg13_hv_pmos w=20u l=5u ng=2                  ; weak inversion, 100 um2 for offset
xmb db vbl sb sb sg13_hv_pmos w=20u l=5u ng=2                 ; matches xma
xrdeg sa sb vss rppd w=0.5u l=1094u b=0                       ; 560 kOhm, linear to about 0.38 V
xla da da vss vss sg13_hv_nmos w=40u l=10u ng=20              ; twenty 2u/10u units at 25 nA
xlb db db vss vss sg13_hv_nmos w=40u l=10u ng=20              ; matches xla

* DIVIDED OUTPUT
* Each output is twenty load units in series, a four-hundredth of the side current, which sets the 1 ms integrator.
xoa0 pm da oa0 vss sg13_hv_nmos w=2u l=10u                    ; unit of xla, twenty in series
xoa1 oa0 da oa1 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa2 oa1 da oa2 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa3 oa2 da oa3 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa4 oa3 da oa4 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa5 oa4 da oa5 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa6 oa5 da oa6 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa7 oa6 da oa7 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa8 oa7 da oa8 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa9 oa8 da oa9 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xoa10 oa9 da oa10 vss sg13_hv_nmos w=2u l=10u                 ; next unit of the series string
xoa11 oa10 da oa11 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa12 oa11 da oa12 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa13 oa12 da oa13 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa14 oa13 da oa14 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa15 oa14 da oa15 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa16 oa15 da oa16 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa17 oa16 da oa17 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa18 oa17 da oa18 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xoa19 oa18 da vss vss sg13_hv_nmos w=2u l=10u                 ; next unit of the series string
xob0 vint db ob0 vss sg13_hv_nmos w=2u l=10u                  ; unit of xlb, twenty in series
xob1 ob0 db ob1 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob2 ob1 db ob2 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob3 ob2 db ob3 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob4 ob3 db ob4 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob5 ob4 db ob5 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob6 ob5 db ob6 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob7 ob6 db ob7 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob8 ob7 db ob8 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob9 ob8 db ob9 vss sg13_hv_nmos w=2u l=10u                   ; next unit of the series string
xob10 ob9 db ob10 vss sg13_hv_nmos w=2u l=10u                 ; next unit of the series string
xob11 ob10 db ob11 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob12 ob11 db ob12 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob13 ob12 db ob13 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob14 ob13 db ob14 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob15 ob14 db ob15 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob16 ob15 db ob16 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob17 ob16 db ob17 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob18 ob17 db ob18 vss sg13_hv_nmos w=2u l=10u                ; next unit of the series string
xob19 ob18 db vss vss sg13_hv_nmos w=2u l=10u                 ; next unit of the series string
xpm0 pm pm pm0 vdd sg13_hv_pmos w=4u l=10u                    ; 1.25 nA mirror, 160 um2 a side for offset
xpm1 pm0 pm pm1 vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string
xpm2 pm1 pm pm2 vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string
xpm3 pm2 pm vdd vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string
xpo0 vint pm po0 vdd sg13_hv_pmos w=4u l=10u                  ; matches the xpm string
xpo1 po0 pm po1 vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string
xpo2 po1 pm po2 vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string
xpo3 po2 pm vdd vdd sg13_hv_pmos w=4u l=10u                   ; next unit of the series string

* INTEGRATOR
xcint vint vdd cap_cmim w=122u l=122u                         ; 22 pF for 150 Hz, bottom plate on vdd

* START-UP BOOST
* Only while the filtered OUT stands more than about 0.5 V above VBL does this pair pull the integrator down,
* at forty times the OTA's full current. A pulse after the input filter stays far below that, so the loop stays linear.
xbt0 t0 ib vdd vdd sg13_hv_pmos w=1u l=10u                    ; ten units in series, 50 nA
xbt1 t1 ib t0 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt2 t2 ib t1 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt3 t3 ib t2 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt4 t4 ib t3 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt5 t5 ib t4 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt6 t6 ib t5 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt7 t7 ib t6 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt8 t8 ib t7 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbt9 bt ib t8 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf0 f0 ib vdd vdd sg13_hv_pmos w=1u l=10u                    ; ten units in series, 50 nA
xbf1 f1 ib f0 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf2 f2 ib f1 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf3 f3 ib f2 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf4 f4 ib f3 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf5 f5 ib f4 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf6 f6 ib f5 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf7 f7 ib f6 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf8 f8 ib f7 vdd sg13_hv_pmos w=1u l=10u                     ; next unit of the series string
xbf9 vsh ib f8 vdd sg13_hv_pmos w=1u l=10u                    ; next unit of the series string
xfol vss vbl vsh vsh sg13_hv_pmos w=10u l=2u                  ; VBL plus one VSG, about 0.55 V
xbo vss os bt bt sg13_hv_pmos w=4u l=4u                       ; takes the tail while OUT is low
xbs bd vsh bt bt sg13_hv_pmos w=4u l=4u                       ; matches xbo
xbd bd bd vss vss sg13_hv_nmos w=1u l=10u                     ; mirror diode
xbm vint bd vss vss sg13_hv_nmos w=1u l=10u                   ; 50 nA pull-down at most

* V-TO-I
* A long PMOS far into strong inversion is its own degeneration, with gate and source on vdd-referred nodes,
* so neither its noise nor vdd ripple reaches SUM1.
xvi0 vi0 vint vdd vdd sg13_hv_pmos w=2u l=10u                 ; 2u/50u in five, 1.25 uS at 0.5 uA
xvi1 vi1 vint vi0 vdd sg13_hv_pmos w=2u l=10u                 ; next unit of the series string
xvi2 vi2 vint vi1 vdd sg13_hv_pmos w=2u l=10u                 ; next unit of the series string
xvi3 vi3 vint vi2 vdd sg13_hv_pmos w=2u l=10u                 ; next unit of the series string
xvi4 sum1 vint vi3 vdd sg13_hv_pmos w=2u l=10u                ; next unit of the series string
.ends
