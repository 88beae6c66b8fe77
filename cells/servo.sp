.subckt servo out vbl sum1 ib vdd vss

* BIAS
xref ib ib vdd vdd sg13_hv_pmos w=20u l=10u ng=20             ; twenty 1u/10u units at 0.5 uA
xtail ta ib vdd vdd sg13_hv_pmos w=8u l=10u ng=8              ; eight units, 4 uA for the amplifier
xsrct nt ib vdd vdd sg13_hv_pmos w=1u l=10u                   ; one unit, 0.5 uA into the 50 nA diode
xnt nt nt vss vss sg13_hv_nmos w=10u l=10u ng=10              ; ten 1u/10u units at 50 nA
xsrcp np ib vdd vdd sg13_hv_pmos w=1u l=100u                  ; a tenth of a unit, 50 nA into the 5 nA diode
xnp np np vss vss sg13_hv_nmos w=10u l=10u ng=10              ; ten 1u/10u units at 5 nA
xiq pq np vss vss sg13_hv_nmos w=1u l=10u                     ; unit of xnp, 5 nA
xpq pq pq vdd vdd sg13_hv_pmos w=1u l=10u                     ; PMOS diode at 5 nA

* DIFFERENTIAL AMPLIFIER
* OUT against VBL with a gain near 15. A falls as OUT rises, so the NMOS followers
* below pass a fall of OUT at once and a rise only at their slew rate. The gain is set
* by the drop across the load, so the tail runs at 4 uA to keep the load short and A
* fast: a long load's own capacitance held A down after each pulse, and the held
* level sank further under a pulse train.
xpa na out ta ta sg13_hv_pmos w=160u l=2u ng=16               ; weak inversion at 2 uA, 320 um2 for offset
xpb nb vbl ta ta sg13_hv_pmos w=160u l=2u ng=16               ; matches xpa
xna na na vss vss sg13_hv_nmos w=16u l=10u ng=8               ; eight 2u/10u units, balances the drains
xnb nb nb vss vss sg13_hv_nmos w=16u l=10u ng=8               ; matches xna
xma a nb vss vss sg13_hv_nmos w=16u l=10u ng=8                ; copies the VBL side into the load
xrl vdd a vss rppd w=0.5u l=1387u b=0                         ; 705 kOhm, 1.41 V drop, gain near 15

* REFERENCE LEVELS
* A fixed half-tail current through a copy of the load sets AREF where A rests and TGATE
* below it, the boost threshold. Taken from the pair's own currents, both levels jumped by
* 0.3 V as OUT came off the rail after 1 pC, nearly firing the boost.
xsrcr nr ib vdd vdd sg13_hv_pmos w=4u l=10u ng=4              ; four units, 2 uA, half the tail
xnr nr nr vss vss sg13_hv_nmos w=16u l=10u ng=8               ; matches xnb
xmr tgate nr vss vss sg13_hv_nmos w=16u l=10u ng=8            ; matches xma
xrrc vdd tup vss rppd w=0.5u l=827u b=0                       ; with xrra matches xrl
xrra tup aref vss rppd w=0.5u l=560u b=0                      ; 0.56 V above AREF, the release threshold
xrrb aref tgate vss rppd w=0.5u l=560u b=0                    ; 0.56 V below AREF, so the idle pair leaks under 0.1 pA

* SLEW-LIMITED FOLLOWER
* F falls at I_P/C_P and rises at most at the 15 nA of its drain source. With the drain on
* vdd, F held the spike of A as the pair came out of saturation after an overload, and it
* answered the noise peaks of A in full, so the held level rose with leakage.
xfpd fd pq vdd vdd sg13_hv_pmos w=3u l=10u ng=3               ; three units of xpq, 15 nA, 5 mV/us up
xfp fd a f vss sg13_hv_nmos w=1u l=10u                        ; follower, weak inversion at 5 nA
xcfd fd f cap_cmim w=6u l=6u                                  ; 55 fF, keeps FD from snapping, and returns all it takes to F
xip f np vss vss sg13_hv_nmos w=1u l=10u                      ; unit of xnp, 5 nA
xcp f vss cap_cmim w=36.5u l=36.5u                            ; 2 pF, 2.5 V/ms slew, pole near 10 kHz
xfrd frd pq vdd vdd sg13_hv_pmos w=3u l=10u ng=3              ; matches xfpd
xfr frd aref fr vss sg13_hv_nmos w=1u l=10u                   ; matches xfp
xcfrd frd fr cap_cmim w=6u l=6u                               ; matches xcfd
xipr fr np vss vss sg13_hv_nmos w=1u l=10u                    ; matches xip
xcpr fr vss cap_cmim w=36.5u l=36.5u                          ; matches xcp

* INTEGRATOR OTA
* Degenerated far past 1/gm and divided by 800 at the output, so the loop still crosses near
* 150 Hz with the amplifier's gain in front.
xsrca sa ib vdd vdd sg13_hv_pmos w=1u l=40u                   ; a quarter of a unit, 0.125 uA per side
xsrcb sb ib vdd vdd sg13_hv_pmos w=1u l=40u                   ; matches xsrca
xia da fr sa sa sg13_hv_pmos w=20u l=5u ng=2                  ; weak inversion, 100 um2 for offset
xib db f sb sb sg13_hv_pmos w=20u l=5u ng=2                   ; matches xia
xrd0 sa rd0 vss rppd w=0.5u l=1094u b=0                       ; seven 560 kOhm units, linear to about 0.49 V
xrd1 rd0 rd1 vss rppd w=0.5u l=1094u b=0                      ; next unit of the degeneration
xrd2 rd1 rd2 vss rppd w=0.5u l=1094u b=0                      ; next unit of the degeneration
xrd3 rd2 rd3 vss rppd w=0.5u l=1094u b=0                      ; next unit of the degeneration
xrd4 rd3 rd4 vss rppd w=0.5u l=1094u b=0                      ; next unit of the degeneration
xrd5 rd4 rd5 vss rppd w=0.5u l=1094u b=0                      ; next unit of the degeneration
xrd6 rd5 sb vss rppd w=0.5u l=1094u b=0                       ; next unit of the degeneration
xla da da vss vss sg13_hv_nmos w=80u l=10u ng=40              ; forty 2u/10u units
xlb db db vss vss sg13_hv_nmos w=80u l=10u ng=40              ; matches xla

* DIVIDED OUTPUT
* Each output is twenty load units in series, an eight-hundredth of the side current.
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
xpm0 pm pm pm0 vdd sg13_hv_pmos w=4u l=10u                    ; 0.16 nA mirror, 160 um2 a side for offset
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
* A second follower on A falls a hundred times slower than the holder's, so only an error that
* lasts for milliseconds, as at power-up, takes it below TGATE's follower. The pair then steers
* its 50 nA into the mirror that pulls the integrator down. A two-stage comparator here left
* the channel with no DC solution that the gmin or source steps could reach at slow_cold.
xfd vdd a d vss sg13_hv_nmos w=1u l=10u                       ; matches xfp
xid d np vss vss sg13_hv_nmos w=1u l=100u                     ; a tenth of a unit of xnp, 0.5 nA
xcd d vss cap_cmim w=36.5u l=36.5u                            ; 2 pF, 0.25 V/ms
xft vdd tgate t vss sg13_hv_nmos w=1u l=10u                   ; matches xfd
xit t np vss vss sg13_hv_nmos w=1u l=100u                     ; matches xid
xctail ct ib vdd vdd sg13_hv_pmos w=1u l=100u                 ; a tenth of a unit, 50 nA
xcmd cl d ct ct sg13_hv_pmos w=4u l=4u                        ; takes the tail while D is below T
xcmt vss t ct ct sg13_hv_pmos w=4u l=4u                       ; matches xcmd
xcl cl cl vss vss sg13_hv_nmos w=1u l=10u                     ; mirror diode
xcm vint cl vss vss sg13_hv_nmos w=1u l=10u                   ; 50 nA pull-down at most

* RELEASE BOOST
* The mirror of the start-up boost. While A sits above TUP, the timer pair lets U charge
* at 0.25 V/ms from about 0.8 V below TUP, so only OUT held low for milliseconds, as
* after leakage beyond the range, takes U above TUP. The second pair then steers its
* 200 nA into the mirror that pushes the integrator up. When A falls back below TUP the
* timer's 50 nA pulls U down within tens of microseconds and the push stops.
xiu u pq vdd vdd sg13_hv_pmos w=1u l=100u                     ; a tenth of xpq, 0.5 nA
xcu u vss cap_cmim w=36.5u l=36.5u                            ; 2 pF, 0.25 V/ms
xttail tm nt vss vss sg13_hv_nmos w=1u l=10u                  ; unit of xnt, 50 nA
xta vdd a tm vss sg13_hv_nmos w=4u l=4u                       ; takes the tail while A is above TUP
xtb u tup tm vss sg13_hv_nmos w=4u l=4u                       ; holds U down otherwise
xrtail rt nt vss vss sg13_hv_nmos w=4u l=10u ng=4             ; four units of xnt, 200 nA
xrmu rl u rt vss sg13_hv_nmos w=4u l=4u                       ; takes the tail while U is above TUP
xrmv vdd tup rt vss sg13_hv_nmos w=4u l=4u                    ; matches xrmu
xrd rl rl vdd vdd sg13_hv_pmos w=10u l=10u ng=10              ; ten units, so leakage at RL reaches VINT divided by ten
xrm vint rl vdd vdd sg13_hv_pmos w=1u l=10u                   ; 20 nA push-up at most

* V-TO-I
* A long PMOS far into strong inversion is its own degeneration, with gate and source on
* vdd-referred nodes, so neither its noise nor vdd ripple reaches SUM1. It is one device:
* the inner nodes of a series string floated while the boost waited at power-up, fell to
* vss through the fixture's shunts and stopped the start-up transient.
xvi sum1 vint vdd vdd sg13_hv_pmos w=2u l=50u                 ; 1.25 uS at 0.5 uA
.ends
