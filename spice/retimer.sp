.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 ck_a ck_b ck_c qa0 qa1 qa2 qb0 qb1 qb2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 vdd vss

* DYNAMIC FLIP-FLOP
* precharge floats while ck is high and qb while ck is low. They must hold for up to 10 ns (the 2 ns ring
* reset and the slowest 120 MHz clock at slow), and drift by less than 10 mV in a 20 ns stop at 95 C.
.subckt flipflop d ck q vdd vss
* INPUT STAGE
xmp1 stack1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1            ; data load about 1 fF
xmp2 dbar ck stack1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum, d settles 4 UI before ck
xmn1 dbar d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              ; minimum, d settles 4 UI before ck

* PRECHARGE STAGE
xmp3 precharge ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; minimum, half a period to recharge
xmn2 precharge dbar stack2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; falls fast, so qb dips to 0.8 V only
xmn3 stack2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; falls fast, so qb dips to 0.8 V only

* OUTPUT STAGE
xmp4 qb precharge vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; q falls 140 ps after ck at typical
xmn4 qb ck stack3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; q rises 100 ps after ck at typical
xmn5 stack3 precharge vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; q rises 100 ps after ck at typical
xmp6 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                  ; edges 70 to 110 ps into 10 fF
xmn6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; edges 70 to 110 ps into 10 fF
.ends flipflop

* CLOCK BUFFER A
xmpa1 ckab ck_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmna1 ckab ck_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpa2 clocka ckab vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 10 flip-flops at 2.2 fF each
xmna2 clocka ckab vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 60 to 70 ps at the flip-flops

* CLOCK BUFFER B
xmpb1 ckbb ck_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmnb1 ckbb ck_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpb2 clockb ckbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 9 flip-flops at 2.2 fF each
xmnb2 clockb ckbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 60 to 70 ps at the flip-flops

* CLOCK BUFFER C
xmpc1 ckcb ck_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; one small gate on the clock bank
xmnc1 ckcb ck_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one small gate on the clock bank
xmpc2 clockc ckcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 18 flip-flops at 2.2 fF each
xmnc2 clockc ckcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; edges 85 to 100 ps at the flip-flops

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
