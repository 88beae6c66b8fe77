.subckt baseline_dac vbl b0 b1 b2 b3 b4 ib vdd vss

* REFERENCE
xref ib ib vdd vdd sg13_hv_pmos w=40u l=8u ng=40              ; forty 1u/8u fingers at 0.25 uA

* CODE INVERTERS
xinvn0 bn0 b0 vss vss sg13_hv_nmos w=1u l=0.5u                ; static, near minimum
xinvp0 bn0 b0 vdd vdd sg13_hv_pmos w=2u l=0.5u                ; static, near minimum
xbufn0 bb0 bn0 vss vss sg13_hv_nmos w=1u l=0.5u               ; static, near minimum
xbufp0 bb0 bn0 vdd vdd sg13_hv_pmos w=2u l=0.5u               ; static, near minimum
xinvn1 bn1 b1 vss vss sg13_hv_nmos w=1u l=0.5u                ; static, near minimum
xinvp1 bn1 b1 vdd vdd sg13_hv_pmos w=2u l=0.5u                ; static, near minimum
xbufn1 bb1 bn1 vss vss sg13_hv_nmos w=1u l=0.5u               ; static, near minimum
xbufp1 bb1 bn1 vdd vdd sg13_hv_pmos w=2u l=0.5u               ; static, near minimum
xinvn2 bn2 b2 vss vss sg13_hv_nmos w=1u l=0.5u                ; static, near minimum
xinvp2 bn2 b2 vdd vdd sg13_hv_pmos w=2u l=0.5u                ; static, near minimum
xbufn2 bb2 bn2 vss vss sg13_hv_nmos w=1u l=0.5u               ; static, near minimum
xbufp2 bb2 bn2 vdd vdd sg13_hv_pmos w=2u l=0.5u               ; static, near minimum
xinvn3 bn3 b3 vss vss sg13_hv_nmos w=1u l=0.5u                ; static, near minimum
xinvp3 bn3 b3 vdd vdd sg13_hv_pmos w=2u l=0.5u                ; static, near minimum
xbufn3 bb3 bn3 vss vss sg13_hv_nmos w=1u l=0.5u               ; static, near minimum
xbufp3 bb3 bn3 vdd vdd sg13_hv_pmos w=2u l=0.5u               ; static, near minimum
xinvn4 bn4 b4 vss vss sg13_hv_nmos w=1u l=0.5u                ; static, near minimum
xinvp4 bn4 b4 vdd vdd sg13_hv_pmos w=2u l=0.5u                ; static, near minimum
xbufn4 bb4 bn4 vss vss sg13_hv_nmos w=1u l=0.5u               ; static, near minimum
xbufp4 bb4 bn4 vdd vdd sg13_hv_pmos w=2u l=0.5u               ; static, near minimum

* CURRENT CELLS
* A unit of 50 nA is five 1u/8u fingers in series, a twentieth of a reference finger.
xbase_0 base_0 ib vdd vdd sg13_hv_pmos w=44u l=8u ng=44       ; 44 units, 220 mV
xbase_1 base_1 ib base_0 vdd sg13_hv_pmos w=44u l=8u ng=44    ; next finger of the series string
xbase_2 base_2 ib base_1 vdd sg13_hv_pmos w=44u l=8u ng=44    ; next finger of the series string
xbase_3 base_3 ib base_2 vdd sg13_hv_pmos w=44u l=8u ng=44    ; next finger of the series string
xbase_4 c_base ib base_3 vdd sg13_hv_pmos w=44u l=8u ng=44    ; next finger of the series string
xbit0_0 bit0_0 ib vdd vdd sg13_hv_pmos w=1u l=8u              ; 1 unit, 5 mV
xbit0_1 bit0_1 ib bit0_0 vdd sg13_hv_pmos w=1u l=8u           ; next finger of the series string
xbit0_2 bit0_2 ib bit0_1 vdd sg13_hv_pmos w=1u l=8u           ; next finger of the series string
xbit0_3 bit0_3 ib bit0_2 vdd sg13_hv_pmos w=1u l=8u           ; next finger of the series string
xbit0_4 c_bit0 ib bit0_3 vdd sg13_hv_pmos w=1u l=8u           ; next finger of the series string
xbit1_0 bit1_0 ib vdd vdd sg13_hv_pmos w=2u l=8u ng=2         ; 2 units, 10 mV
xbit1_1 bit1_1 ib bit1_0 vdd sg13_hv_pmos w=2u l=8u ng=2      ; next finger of the series string
xbit1_2 bit1_2 ib bit1_1 vdd sg13_hv_pmos w=2u l=8u ng=2      ; next finger of the series string
xbit1_3 bit1_3 ib bit1_2 vdd sg13_hv_pmos w=2u l=8u ng=2      ; next finger of the series string
xbit1_4 c_bit1 ib bit1_3 vdd sg13_hv_pmos w=2u l=8u ng=2      ; next finger of the series string
xbit2_0 bit2_0 ib vdd vdd sg13_hv_pmos w=4u l=8u ng=4         ; 4 units, 20 mV
xbit2_1 bit2_1 ib bit2_0 vdd sg13_hv_pmos w=4u l=8u ng=4      ; next finger of the series string
xbit2_2 bit2_2 ib bit2_1 vdd sg13_hv_pmos w=4u l=8u ng=4      ; next finger of the series string
xbit2_3 bit2_3 ib bit2_2 vdd sg13_hv_pmos w=4u l=8u ng=4      ; next finger of the series string
xbit2_4 c_bit2 ib bit2_3 vdd sg13_hv_pmos w=4u l=8u ng=4      ; next finger of the series string
xbit3_0 bit3_0 ib vdd vdd sg13_hv_pmos w=8u l=8u ng=8         ; 8 units, 40 mV
xbit3_1 bit3_1 ib bit3_0 vdd sg13_hv_pmos w=8u l=8u ng=8      ; next finger of the series string
xbit3_2 bit3_2 ib bit3_1 vdd sg13_hv_pmos w=8u l=8u ng=8      ; next finger of the series string
xbit3_3 bit3_3 ib bit3_2 vdd sg13_hv_pmos w=8u l=8u ng=8      ; next finger of the series string
xbit3_4 c_bit3 ib bit3_3 vdd sg13_hv_pmos w=8u l=8u ng=8      ; next finger of the series string
xbit4_0 bit4_0 ib vdd vdd sg13_hv_pmos w=16u l=8u ng=16       ; 16 units, 80 mV
xbit4_1 bit4_1 ib bit4_0 vdd sg13_hv_pmos w=16u l=8u ng=16    ; next finger of the series string
xbit4_2 bit4_2 ib bit4_1 vdd sg13_hv_pmos w=16u l=8u ng=16    ; next finger of the series string
xbit4_3 bit4_3 ib bit4_2 vdd sg13_hv_pmos w=16u l=8u ng=16    ; next finger of the series string
xbit4_4 c_bit4 ib bit4_3 vdd sg13_hv_pmos w=16u l=8u ng=16    ; next finger of the series string

* STEERING
* A cell that is off dumps its current to vss, so its string stays saturated and a code change settles at once.
xs_base vblraw vdd c_base vss sg13_hv_nmos w=1u l=1u          ; always on, same drop as the bit switches
xson0 vblraw bb0 c_bit0 vss sg13_hv_nmos w=1u l=1u            ; on for a one
xsoff0 vss bn0 c_bit0 vss sg13_hv_nmos w=1u l=1u              ; on for a zero
xson1 vblraw bb1 c_bit1 vss sg13_hv_nmos w=1u l=1u            ; on for a one
xsoff1 vss bn1 c_bit1 vss sg13_hv_nmos w=1u l=1u              ; on for a zero
xson2 vblraw bb2 c_bit2 vss sg13_hv_nmos w=1u l=1u            ; on for a one
xsoff2 vss bn2 c_bit2 vss sg13_hv_nmos w=1u l=1u              ; on for a zero
xson3 vblraw bb3 c_bit3 vss sg13_hv_nmos w=1u l=1u            ; on for a one
xsoff3 vss bn3 c_bit3 vss sg13_hv_nmos w=1u l=1u              ; on for a zero
xson4 vblraw bb4 c_bit4 vss sg13_hv_nmos w=1u l=1u            ; on for a one
xsoff4 vss bn4 c_bit4 vss sg13_hv_nmos w=1u l=1u              ; on for a zero

* OUTPUT
xrout vblraw vss vss rppd w=1u l=383.8u b=0                   ; 100 kOhm, 5 mV per unit
xrfil vblraw vbl vss rppd w=0.5u l=1758u b=0                  ; 900 kOhm, 10 us with xcfil like the servo's OUT filter
xcfil vbl vss cap_cmim w=81.6u l=81.6u                        ; 10 pF
.ends
