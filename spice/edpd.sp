.subckt edpd qa0 qa1 qa2 qb0 qb1 qb2 up dn vdd vss

* FIRST PAIR A
* Each XOR is a NOR into an AOI21, which needs no inverted inputs.
xn_nor_first_a1 nor_first_a qa0 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; unit, 1 fF gate
xn_nor_first_a2 nor_first_a qa1 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; unit, 1 fF gate
xp_nor_first_a1 nor_first_a_p qa0 vdd vdd sg13_lv_pmos w=2u l=0.13u                 ; 2-high stack at 2x unit
xp_nor_first_a2 nor_first_a qa1 nor_first_a_p vdd sg13_lv_pmos w=2u l=0.13u         ; 2-high stack at 2x unit
xn_diff_first_a1 diff_first_a qa0 diff_first_a_n vss sg13_lv_nmos w=1u l=0.13u      ; 2-high stack at 2x unit
xn_diff_first_a2 diff_first_a_n qa1 vss vss sg13_lv_nmos w=1u l=0.13u               ; 2-high stack at 2x unit
xn_diff_first_a3 diff_first_a nor_first_a vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit, single device
xp_diff_first_a1 diff_first_a_p qa0 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_diff_first_a2 diff_first_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_diff_first_a3 diff_first_a nor_first_a diff_first_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xn_same_first_a same_first_a diff_first_a vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit, 1 fF gate
xp_same_first_a same_first_a diff_first_a vdd vdd sg13_lv_pmos w=1u l=0.13u         ; 2x unit for hole mobility

* SECOND PAIR A
xn_nor_second_a1 nor_second_a qa1 vss vss sg13_lv_nmos w=0.5u l=0.13u               ; unit, 1 fF gate
xn_nor_second_a2 nor_second_a qa2 vss vss sg13_lv_nmos w=0.5u l=0.13u               ; unit, 1 fF gate
xp_nor_second_a1 nor_second_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_nor_second_a2 nor_second_a qa2 nor_second_a_p vdd sg13_lv_pmos w=2u l=0.13u      ; 2-high stack at 2x unit
xn_diff_second_a1 diff_second_a qa1 diff_second_a_n vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_diff_second_a2 diff_second_a_n qa2 vss vss sg13_lv_nmos w=1u l=0.13u             ; 2-high stack at 2x unit
xn_diff_second_a3 diff_second_a nor_second_a vss vss sg13_lv_nmos w=0.5u l=0.13u    ; unit, single device
xp_diff_second_a1 diff_second_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_diff_second_a2 diff_second_a_p qa2 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_diff_second_a3 diff_second_a nor_second_a diff_second_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xn_same_second_a same_second_a diff_second_a vss vss sg13_lv_nmos w=0.5u l=0.13u    ; unit, 1 fF gate
xp_same_second_a same_second_a diff_second_a vdd vdd sg13_lv_pmos w=1u l=0.13u      ; 2x unit for hole mobility

* FIRST PAIR B
xn_nor_first_b1 nor_first_b qb0 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; unit, 1 fF gate
xn_nor_first_b2 nor_first_b qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; unit, 1 fF gate
xp_nor_first_b1 nor_first_b_p qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u                 ; 2-high stack at 2x unit
xp_nor_first_b2 nor_first_b qb1 nor_first_b_p vdd sg13_lv_pmos w=2u l=0.13u         ; 2-high stack at 2x unit
xn_diff_first_b1 diff_first_b qb0 diff_first_b_n vss sg13_lv_nmos w=1u l=0.13u      ; 2-high stack at 2x unit
xn_diff_first_b2 diff_first_b_n qb1 vss vss sg13_lv_nmos w=1u l=0.13u               ; 2-high stack at 2x unit
xn_diff_first_b3 diff_first_b nor_first_b vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit, single device
xp_diff_first_b1 diff_first_b_p qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_diff_first_b2 diff_first_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_diff_first_b3 diff_first_b nor_first_b diff_first_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xn_same_first_b same_first_b diff_first_b vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit, 1 fF gate
xp_same_first_b same_first_b diff_first_b vdd vdd sg13_lv_pmos w=1u l=0.13u         ; 2x unit for hole mobility

* SECOND PAIR B
xn_nor_second_b1 nor_second_b qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u               ; unit, 1 fF gate
xn_nor_second_b2 nor_second_b qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u               ; unit, 1 fF gate
xp_nor_second_b1 nor_second_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; 2-high stack at 2x unit
xp_nor_second_b2 nor_second_b qb2 nor_second_b_p vdd sg13_lv_pmos w=2u l=0.13u      ; 2-high stack at 2x unit
xn_diff_second_b1 diff_second_b qb1 diff_second_b_n vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_diff_second_b2 diff_second_b_n qb2 vss vss sg13_lv_nmos w=1u l=0.13u             ; 2-high stack at 2x unit
xn_diff_second_b3 diff_second_b nor_second_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; unit, single device
xp_diff_second_b1 diff_second_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_diff_second_b2 diff_second_b_p qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_diff_second_b3 diff_second_b nor_second_b diff_second_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xn_same_second_b same_second_b diff_second_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; unit, 1 fF gate
xp_same_second_b same_second_b diff_second_b vdd vdd sg13_lv_pmos w=1u l=0.13u      ; 2x unit for hole mobility

* UP VOTE
* Each vote is one OAI22. up is high when either side has its first pair different and its second pair equal.
xn_up1 up same_first_a up_n vss sg13_lv_nmos w=1u l=0.13u                          ; 2-high stack at 2x unit
xn_up2 up diff_second_a up_n vss sg13_lv_nmos w=1u l=0.13u                         ; 2-high stack at 2x unit
xn_up3 up_n same_first_b vss vss sg13_lv_nmos w=1u l=0.13u                         ; 2-high stack at 2x unit
xn_up4 up_n diff_second_b vss vss sg13_lv_nmos w=1u l=0.13u                        ; 2-high stack at 2x unit
xp_up1 up_pa same_first_a vdd vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_up2 up diff_second_a up_pa vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_up3 up_pb same_first_b vdd vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_up4 up diff_second_b up_pb vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit

* DOWN VOTE
xn_dn1 dn diff_first_a dn_n vss sg13_lv_nmos w=1u l=0.13u                          ; 2-high stack at 2x unit
xn_dn2 dn same_second_a dn_n vss sg13_lv_nmos w=1u l=0.13u                         ; 2-high stack at 2x unit
xn_dn3 dn_n diff_first_b vss vss sg13_lv_nmos w=1u l=0.13u                         ; 2-high stack at 2x unit
xn_dn4 dn_n same_second_b vss vss sg13_lv_nmos w=1u l=0.13u                        ; 2-high stack at 2x unit
xp_dn1 dn_pa diff_first_a vdd vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_dn2 dn same_second_a dn_pa vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_dn3 dn_pb diff_first_b vdd vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
xp_dn4 dn same_second_b dn_pb vdd sg13_lv_pmos w=2u l=0.13u                        ; 2-high stack at 2x unit
.ends edpd
