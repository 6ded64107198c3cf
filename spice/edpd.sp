.subckt edpd qa0 qa1 qa2 qb0 qb1 qb2 up dn vdd vss

* INPUT INVERTERS A
xn_qa0 qa0_n qa0 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qa0 qa0_n qa0 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility
xn_qa1 qa1_n qa1 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qa1 qa1_n qa1 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility
xn_qa2 qa2_n qa2 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qa2 qa2_n qa2 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility

* EDGE XOR FIRST DATA A
xn_first_diff_a1 first_diff_a qa0 first_diff_a_n1 vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_first_diff_a2 first_diff_a_n1 qa1 vss vss sg13_lv_nmos w=1u l=0.13u            ; 2-high stack at 2x unit
xn_first_diff_a3 first_diff_a qa0_n first_diff_a_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_first_diff_a4 first_diff_a_n2 qa1_n vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_first_diff_a1 first_diff_a_p qa0 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_diff_a2 first_diff_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_diff_a3 first_diff_a qa0_n first_diff_a_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit
xp_first_diff_a4 first_diff_a qa1_n first_diff_a_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit

* EDGE XNOR FIRST DATA A
xn_first_same_a1 first_same_a qa0 first_same_a_n1 vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_first_same_a2 first_same_a_n1 qa1_n vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xn_first_same_a3 first_same_a qa0_n first_same_a_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_first_same_a4 first_same_a_n2 qa1 vss vss sg13_lv_nmos w=1u l=0.13u            ; 2-high stack at 2x unit
xp_first_same_a1 first_same_a_p qa0 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_same_a2 first_same_a_p qa1_n vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_first_same_a3 first_same_a qa0_n first_same_a_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit
xp_first_same_a4 first_same_a qa1 first_same_a_p vdd sg13_lv_pmos w=2u l=0.13u    ; 2-high stack at 2x unit

* EDGE XOR SECOND DATA A
xn_second_diff_a1 second_diff_a qa1 second_diff_a_n1 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_diff_a2 second_diff_a_n1 qa2 vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xn_second_diff_a3 second_diff_a qa1_n second_diff_a_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_diff_a4 second_diff_a_n2 qa2_n vss vss sg13_lv_nmos w=1u l=0.13u        ; 2-high stack at 2x unit
xp_second_diff_a1 second_diff_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_diff_a2 second_diff_a_p qa2 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_diff_a3 second_diff_a qa1_n second_diff_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xp_second_diff_a4 second_diff_a qa2_n second_diff_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit

* EDGE XNOR SECOND DATA A
xn_second_same_a1 second_same_a qa1 second_same_a_n1 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_same_a2 second_same_a_n1 qa2_n vss vss sg13_lv_nmos w=1u l=0.13u        ; 2-high stack at 2x unit
xn_second_same_a3 second_same_a qa1_n second_same_a_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_same_a4 second_same_a_n2 qa2 vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_second_same_a1 second_same_a_p qa1 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_same_a2 second_same_a_p qa2_n vdd vdd sg13_lv_pmos w=2u l=0.13u         ; 2-high stack at 2x unit
xp_second_same_a3 second_same_a qa1_n second_same_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xp_second_same_a4 second_same_a qa2 second_same_a_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit

* LATE A
xn_late_a_n1 late_a_n first_diff_a late_a_n_n1 vss sg13_lv_nmos w=1u l=0.13u      ; 2-high stack at 2x unit
xn_late_a_n2 late_a_n_n1 second_same_a vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_late_a_n1 late_a_n first_diff_a vdd vdd sg13_lv_pmos w=1u l=0.13u              ; 2x unit for hole mobility
xp_late_a_n2 late_a_n second_same_a vdd vdd sg13_lv_pmos w=1u l=0.13u             ; 2x unit for hole mobility

* EARLY A
xn_early_a_n1 early_a_n second_diff_a early_a_n_n1 vss sg13_lv_nmos w=1u l=0.13u  ; 2-high stack at 2x unit
xn_early_a_n2 early_a_n_n1 first_same_a vss vss sg13_lv_nmos w=1u l=0.13u         ; 2-high stack at 2x unit
xp_early_a_n1 early_a_n second_diff_a vdd vdd sg13_lv_pmos w=1u l=0.13u           ; 2x unit for hole mobility
xp_early_a_n2 early_a_n first_same_a vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2x unit for hole mobility

* INPUT INVERTERS B
xn_qb0 qb0_n qb0 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qb0 qb0_n qb0 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility
xn_qb1 qb1_n qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qb1 qb1_n qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility
xn_qb2 qb2_n qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u                              ; unit, 1 fF gate
xp_qb2 qb2_n qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u                                ; 2x unit for hole mobility

* EDGE XOR FIRST DATA B
xn_first_diff_b1 first_diff_b qb0 first_diff_b_n1 vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_first_diff_b2 first_diff_b_n1 qb1 vss vss sg13_lv_nmos w=1u l=0.13u            ; 2-high stack at 2x unit
xn_first_diff_b3 first_diff_b qb0_n first_diff_b_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_first_diff_b4 first_diff_b_n2 qb1_n vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_first_diff_b1 first_diff_b_p qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_diff_b2 first_diff_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_diff_b3 first_diff_b qb0_n first_diff_b_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit
xp_first_diff_b4 first_diff_b qb1_n first_diff_b_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit

* EDGE XNOR FIRST DATA B
xn_first_same_b1 first_same_b qb0 first_same_b_n1 vss sg13_lv_nmos w=1u l=0.13u   ; 2-high stack at 2x unit
xn_first_same_b2 first_same_b_n1 qb1_n vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xn_first_same_b3 first_same_b qb0_n first_same_b_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_first_same_b4 first_same_b_n2 qb1 vss vss sg13_lv_nmos w=1u l=0.13u            ; 2-high stack at 2x unit
xp_first_same_b1 first_same_b_p qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 2-high stack at 2x unit
xp_first_same_b2 first_same_b_p qb1_n vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_first_same_b3 first_same_b qb0_n first_same_b_p vdd sg13_lv_pmos w=2u l=0.13u  ; 2-high stack at 2x unit
xp_first_same_b4 first_same_b qb1 first_same_b_p vdd sg13_lv_pmos w=2u l=0.13u    ; 2-high stack at 2x unit

* EDGE XOR SECOND DATA B
xn_second_diff_b1 second_diff_b qb1 second_diff_b_n1 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_diff_b2 second_diff_b_n1 qb2 vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xn_second_diff_b3 second_diff_b qb1_n second_diff_b_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_diff_b4 second_diff_b_n2 qb2_n vss vss sg13_lv_nmos w=1u l=0.13u        ; 2-high stack at 2x unit
xp_second_diff_b1 second_diff_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_diff_b2 second_diff_b_p qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_diff_b3 second_diff_b qb1_n second_diff_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xp_second_diff_b4 second_diff_b qb2_n second_diff_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit

* EDGE XNOR SECOND DATA B
xn_second_same_b1 second_same_b qb1 second_same_b_n1 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_same_b2 second_same_b_n1 qb2_n vss vss sg13_lv_nmos w=1u l=0.13u        ; 2-high stack at 2x unit
xn_second_same_b3 second_same_b qb1_n second_same_b_n2 vss sg13_lv_nmos w=1u l=0.13u ; 2-high stack at 2x unit
xn_second_same_b4 second_same_b_n2 qb2 vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_second_same_b1 second_same_b_p qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2-high stack at 2x unit
xp_second_same_b2 second_same_b_p qb2_n vdd vdd sg13_lv_pmos w=2u l=0.13u         ; 2-high stack at 2x unit
xp_second_same_b3 second_same_b qb1_n second_same_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit
xp_second_same_b4 second_same_b qb2 second_same_b_p vdd sg13_lv_pmos w=2u l=0.13u ; 2-high stack at 2x unit

* LATE B
xn_late_b_n1 late_b_n first_diff_b late_b_n_n1 vss sg13_lv_nmos w=1u l=0.13u      ; 2-high stack at 2x unit
xn_late_b_n2 late_b_n_n1 second_same_b vss vss sg13_lv_nmos w=1u l=0.13u          ; 2-high stack at 2x unit
xp_late_b_n1 late_b_n first_diff_b vdd vdd sg13_lv_pmos w=1u l=0.13u              ; 2x unit for hole mobility
xp_late_b_n2 late_b_n second_same_b vdd vdd sg13_lv_pmos w=1u l=0.13u             ; 2x unit for hole mobility

* EARLY B
xn_early_b_n1 early_b_n second_diff_b early_b_n_n1 vss sg13_lv_nmos w=1u l=0.13u  ; 2-high stack at 2x unit
xn_early_b_n2 early_b_n_n1 first_same_b vss vss sg13_lv_nmos w=1u l=0.13u         ; 2-high stack at 2x unit
xp_early_b_n1 early_b_n second_diff_b vdd vdd sg13_lv_pmos w=1u l=0.13u           ; 2x unit for hole mobility
xp_early_b_n2 early_b_n first_same_b vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2x unit for hole mobility

* VOTES
xn_up1 up late_a_n up_n1 vss sg13_lv_nmos w=1u l=0.13u                            ; 2-high stack at 2x unit
xn_up2 up_n1 late_b_n vss vss sg13_lv_nmos w=1u l=0.13u                           ; 2-high stack at 2x unit
xp_up1 up late_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u                              ; 2x unit for hole mobility
xp_up2 up late_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u                              ; 2x unit for hole mobility
xn_dn1 dn early_a_n dn_n1 vss sg13_lv_nmos w=1u l=0.13u                           ; 2-high stack at 2x unit
xn_dn2 dn_n1 early_b_n vss vss sg13_lv_nmos w=1u l=0.13u                          ; 2-high stack at 2x unit
xp_dn1 dn early_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u                             ; 2x unit for hole mobility
xp_dn2 dn early_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u                             ; 2x unit for hole mobility
.ends edpd
