.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 ck_a ck_b ck_c qa0 qa1 qa2 qb0 qb1 qb2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 vdd vss

* STATIC FLIP-FLOP
* Static rather than TSPC, so a word is held while the ring is stopped or crawling in coarse tuning.
.subckt flipflop d ck q vdd vss
* CLOCK PHASES
xmpc ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; clock load about 1.5 fF
xmnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; clock load about 1.5 fF
xmpd ckd ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; ckd trails ckb by about 35 ps
xmnd ckd ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; ckd trails ckb by about 35 ps

* MASTER LATCH
xmn1 d ckb master vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; open while ck is low
xmp1 d ckd master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; passes a full high
xmp2 masterb master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2:1 for a balanced master
xmn2 masterb master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; 2:1 for a balanced master
xmp3 masterf masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper, no speed needed
xmn3 masterf masterb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1   ; keeper, no speed needed
xmn4 masterf ckd master vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; closes the loop while ck is high
xmp4 masterf ckb master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; closes the loop while ck is high

* SLAVE LATCH
xmn5 masterb ckd slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; open while ck is high
xmp5 masterb ckb slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; passes a full high
xmp6 q slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; edges 70 to 110 ps into 10 fF
xmn6 q slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; edges 70 to 110 ps into 10 fF
xmp7 slavef q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper, no speed needed
xmn7 slavef q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1   ; keeper, no speed needed
xmn8 slavef ckb slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; closes the loop while ck is low
xmp8 slavef ckd slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; closes the loop while ck is low
.ends flipflop

* CLOCK BUFFER A
xmpa1 ckab ck_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmna1 ckab ck_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpa2 clocka ckab vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 10 flip-flops, about 20 fF
xmna2 clocka ckab vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 60 to 90 ps at the flip-flops

* CLOCK BUFFER B
xmpb1 ckbb ck_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmnb1 ckbb ck_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpb2 clockb ckbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 10 flip-flops, about 20 fF
xmnb2 clockb ckbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 60 to 90 ps at the flip-flops

* CLOCK BUFFER C
xmpc1 ckcb ck_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmnc1 ckcb ck_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpc2 clockc ckcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 18 flip-flops, about 35 fF
xmnc2 clockc ckcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 60 to 90 ps at the flip-flops

* CAPTURE A
xa0 d0 clocka word0 vdd vss flipflop
xa1 d1 clocka word1 vdd vss flipflop
xa2 d2 clocka word2 vdd vss flipflop
xa3 d3 clocka word3 vdd vss flipflop
xa4 d4 clocka word4 vdd vss flipflop
xa5 d5 clocka word5 vdd vss flipflop
xa6 d6 clocka word6 vdd vss flipflop
xa7 d7 clocka qa0 vdd vss flipflop
xa8 d8 clocka qa2 vdd vss flipflop
xa16 d16 clocka qa1 vdd vss flipflop

* CAPTURE B
xb8 d8 clockb spare8 vdd vss flipflop   ; output unused, d8 carries two loads like d0
xb9 d9 clockb word9 vdd vss flipflop
xb10 d10 clockb word10 vdd vss flipflop
xb11 d11 clockb word11 vdd vss flipflop
xb12 d12 clockb word12 vdd vss flipflop
xb13 d13 clockb word13 vdd vss flipflop
xb14 d14 clockb word14 vdd vss flipflop
xb15 d15 clockb qb0 vdd vss flipflop
xb17 d17 clockb qb1 vdd vss flipflop
xb0 d0 clockb qb2 vdd vss flipflop

* CAPTURE C
xc0 word0 clockc q0 vdd vss flipflop
xc1 word1 clockc q1 vdd vss flipflop
xc2 word2 clockc q2 vdd vss flipflop
xc3 word3 clockc q3 vdd vss flipflop
xc4 word4 clockc q4 vdd vss flipflop
xc5 word5 clockc q5 vdd vss flipflop
xc6 word6 clockc q6 vdd vss flipflop
xc7 qa0 clockc q7 vdd vss flipflop
xc8 qa2 clockc q8 vdd vss flipflop
xc9 word9 clockc q9 vdd vss flipflop
xc10 word10 clockc q10 vdd vss flipflop
xc11 word11 clockc q11 vdd vss flipflop
xc12 word12 clockc q12 vdd vss flipflop
xc13 word13 clockc q13 vdd vss flipflop
xc14 word14 clockc q14 vdd vss flipflop
xc15 qb0 clockc q15 vdd vss flipflop
xc16 qa1 clockc q16 vdd vss flipflop
xc17 qb1 clockc q17 vdd vss flipflop

.ends retimer
