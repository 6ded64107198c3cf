* Behavioural stand-ins with the ports of the transistor blocks, used to close the lane first.

.model swon sw vt=0.6 vh=0.01 ron=50 roff=1e10
.model swoff sw vt=0.6 vh=0.01 ron=1e10 roff=50

.subckt pad_esd pad core vdd vss
rstrap pad core 1
cpad pad vss 200f
.ends pad_esd

.subckt term inp inn vdd vss
rp inp cm 50
rn inn cm 50
rtop vdd cm 4.8k
rbot cm vss 2.4k
ccm cm vss 2p
.ends term

.subckt sampler_array inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17 hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12 hn13 hn14 hn15 hn16 hn17 vss
sp0 inp hp0 ck0 vss swon
sn0 inn hn0 ck0 vss swon
chp0 hp0 vss 20f
chn0 hn0 vss 20f
sp1 inp hp1 ck1 vss swon
sn1 inn hn1 ck1 vss swon
chp1 hp1 vss 20f
chn1 hn1 vss 20f
sp2 inp hp2 ck2 vss swon
sn2 inn hn2 ck2 vss swon
chp2 hp2 vss 20f
chn2 hn2 vss 20f
sp3 inp hp3 ck3 vss swon
sn3 inn hn3 ck3 vss swon
chp3 hp3 vss 20f
chn3 hn3 vss 20f
sp4 inp hp4 ck4 vss swon
sn4 inn hn4 ck4 vss swon
chp4 hp4 vss 20f
chn4 hn4 vss 20f
sp5 inp hp5 ck5 vss swon
sn5 inn hn5 ck5 vss swon
chp5 hp5 vss 20f
chn5 hn5 vss 20f
sp6 inp hp6 ck6 vss swon
sn6 inn hn6 ck6 vss swon
chp6 hp6 vss 20f
chn6 hn6 vss 20f
sp7 inp hp7 ck7 vss swon
sn7 inn hn7 ck7 vss swon
chp7 hp7 vss 20f
chn7 hn7 vss 20f
sp8 inp hp8 ck8 vss swon
sn8 inn hn8 ck8 vss swon
chp8 hp8 vss 20f
chn8 hn8 vss 20f
sp9 inp hp9 ck9 vss swon
sn9 inn hn9 ck9 vss swon
chp9 hp9 vss 20f
chn9 hn9 vss 20f
sp10 inp hp10 ck10 vss swon
sn10 inn hn10 ck10 vss swon
chp10 hp10 vss 20f
chn10 hn10 vss 20f
sp11 inp hp11 ck11 vss swon
sn11 inn hn11 ck11 vss swon
chp11 hp11 vss 20f
chn11 hn11 vss 20f
sp12 inp hp12 ck12 vss swon
sn12 inn hn12 ck12 vss swon
chp12 hp12 vss 20f
chn12 hn12 vss 20f
sp13 inp hp13 ck13 vss swon
sn13 inn hn13 ck13 vss swon
chp13 hp13 vss 20f
chn13 hn13 vss 20f
sp14 inp hp14 ck14 vss swon
sn14 inn hn14 ck14 vss swon
chp14 hp14 vss 20f
chn14 hn14 vss 20f
sp15 inp hp15 ck15 vss swon
sn15 inn hn15 ck15 vss swon
chp15 hp15 vss 20f
chn15 hn15 vss 20f
sp16 inp hp16 ck16 vss swon
sn16 inn hn16 ck16 vss swon
chp16 hp16 vss 20f
chn16 hn16 vss 20f
sp17 inp hp17 ck17 vss swon
sn17 inn hn17 ck17 vss swon
chp17 hp17 vss 20f
chn17 hn17 vss 20f
.ends sampler_array

.subckt champ hp hn trim0 trim1 trim2 trim3 trim4 outp outn ibias vdd vss
bop op vss v = 0.4 + 0.5*tanh(6*(v(hp)-v(hn)))/2 + 0.0006*(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4) - 15.5*1.2)/1.2
bon on vss v = 0.4 - 0.5*tanh(6*(v(hp)-v(hn)))/2
rop op outp 6.7k
ron on outn 6.7k
cop outp vss 15f
con outn vss 15f
rbias vdd ibias 60k
.ends champ

.subckt strongarm inp inn clk q qb vdd vss
bd d vss v = v(vdd)*(v(inp) > v(inn) ? 1 : 0)
sxm d xm clk vss swoff
cxm xm vss 5f
bxb xb vss v = v(vdd)*(v(xm) > v(vdd)/2 ? 1 : 0)
sxs xb xs clk vss swon
cxs xs vss 5f
bxq xo vss v = v(vdd)*(v(xs) > v(vdd)/2 ? 1 : 0)
rxq xo q 1k
cxq q vss 20f
bqb qbo vss v = v(vdd) - v(q)
rqb qbo qb 1k
cqb qb vss 10f
.ends strongarm

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 ck_a ck_b ck_c qa0 qa1 qa2 qb0 qb1 qb2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 vdd vss
sa0m d0 a0m ck_a vss swoff
ca0m a0m vss 5f
ba0b a0b vss v = v(vdd)*(v(a0m) > v(vdd)/2 ? 1 : 0)
sa0s a0b a0s ck_a vss swon
ca0s a0s vss 5f
ba0q a0o vss v = v(vdd)*(v(a0s) > v(vdd)/2 ? 1 : 0)
ra0q a0o ra0 1k
ca0q ra0 vss 20f
sa1m d1 a1m ck_a vss swoff
ca1m a1m vss 5f
ba1b a1b vss v = v(vdd)*(v(a1m) > v(vdd)/2 ? 1 : 0)
sa1s a1b a1s ck_a vss swon
ca1s a1s vss 5f
ba1q a1o vss v = v(vdd)*(v(a1s) > v(vdd)/2 ? 1 : 0)
ra1q a1o ra1 1k
ca1q ra1 vss 20f
sa2m d2 a2m ck_a vss swoff
ca2m a2m vss 5f
ba2b a2b vss v = v(vdd)*(v(a2m) > v(vdd)/2 ? 1 : 0)
sa2s a2b a2s ck_a vss swon
ca2s a2s vss 5f
ba2q a2o vss v = v(vdd)*(v(a2s) > v(vdd)/2 ? 1 : 0)
ra2q a2o ra2 1k
ca2q ra2 vss 20f
sa3m d3 a3m ck_a vss swoff
ca3m a3m vss 5f
ba3b a3b vss v = v(vdd)*(v(a3m) > v(vdd)/2 ? 1 : 0)
sa3s a3b a3s ck_a vss swon
ca3s a3s vss 5f
ba3q a3o vss v = v(vdd)*(v(a3s) > v(vdd)/2 ? 1 : 0)
ra3q a3o ra3 1k
ca3q ra3 vss 20f
sa4m d4 a4m ck_a vss swoff
ca4m a4m vss 5f
ba4b a4b vss v = v(vdd)*(v(a4m) > v(vdd)/2 ? 1 : 0)
sa4s a4b a4s ck_a vss swon
ca4s a4s vss 5f
ba4q a4o vss v = v(vdd)*(v(a4s) > v(vdd)/2 ? 1 : 0)
ra4q a4o ra4 1k
ca4q ra4 vss 20f
sa5m d5 a5m ck_a vss swoff
ca5m a5m vss 5f
ba5b a5b vss v = v(vdd)*(v(a5m) > v(vdd)/2 ? 1 : 0)
sa5s a5b a5s ck_a vss swon
ca5s a5s vss 5f
ba5q a5o vss v = v(vdd)*(v(a5s) > v(vdd)/2 ? 1 : 0)
ra5q a5o ra5 1k
ca5q ra5 vss 20f
sa6m d6 a6m ck_a vss swoff
ca6m a6m vss 5f
ba6b a6b vss v = v(vdd)*(v(a6m) > v(vdd)/2 ? 1 : 0)
sa6s a6b a6s ck_a vss swon
ca6s a6s vss 5f
ba6q a6o vss v = v(vdd)*(v(a6s) > v(vdd)/2 ? 1 : 0)
ra6q a6o ra6 1k
ca6q ra6 vss 20f
sa7m d7 a7m ck_a vss swoff
ca7m a7m vss 5f
ba7b a7b vss v = v(vdd)*(v(a7m) > v(vdd)/2 ? 1 : 0)
sa7s a7b a7s ck_a vss swon
ca7s a7s vss 5f
ba7q a7o vss v = v(vdd)*(v(a7s) > v(vdd)/2 ? 1 : 0)
ra7q a7o ra7 1k
ca7q ra7 vss 20f
sa8m d8 a8m ck_a vss swoff
ca8m a8m vss 5f
ba8b a8b vss v = v(vdd)*(v(a8m) > v(vdd)/2 ? 1 : 0)
sa8s a8b a8s ck_a vss swon
ca8s a8s vss 5f
ba8q a8o vss v = v(vdd)*(v(a8s) > v(vdd)/2 ? 1 : 0)
ra8q a8o ra8 1k
ca8q ra8 vss 20f
sa16m d16 a16m ck_a vss swoff
ca16m a16m vss 5f
ba16b a16b vss v = v(vdd)*(v(a16m) > v(vdd)/2 ? 1 : 0)
sa16s a16b a16s ck_a vss swon
ca16s a16s vss 5f
ba16q a16o vss v = v(vdd)*(v(a16s) > v(vdd)/2 ? 1 : 0)
ra16q a16o ra16 1k
ca16q ra16 vss 20f
sb8m d8 b8m ck_b vss swoff
cb8m b8m vss 5f
bb8b b8b vss v = v(vdd)*(v(b8m) > v(vdd)/2 ? 1 : 0)
sb8s b8b b8s ck_b vss swon
cb8s b8s vss 5f
bb8q b8o vss v = v(vdd)*(v(b8s) > v(vdd)/2 ? 1 : 0)
rb8q b8o rb8 1k
cb8q rb8 vss 20f
sb9m d9 b9m ck_b vss swoff
cb9m b9m vss 5f
bb9b b9b vss v = v(vdd)*(v(b9m) > v(vdd)/2 ? 1 : 0)
sb9s b9b b9s ck_b vss swon
cb9s b9s vss 5f
bb9q b9o vss v = v(vdd)*(v(b9s) > v(vdd)/2 ? 1 : 0)
rb9q b9o rb9 1k
cb9q rb9 vss 20f
sb10m d10 b10m ck_b vss swoff
cb10m b10m vss 5f
bb10b b10b vss v = v(vdd)*(v(b10m) > v(vdd)/2 ? 1 : 0)
sb10s b10b b10s ck_b vss swon
cb10s b10s vss 5f
bb10q b10o vss v = v(vdd)*(v(b10s) > v(vdd)/2 ? 1 : 0)
rb10q b10o rb10 1k
cb10q rb10 vss 20f
sb11m d11 b11m ck_b vss swoff
cb11m b11m vss 5f
bb11b b11b vss v = v(vdd)*(v(b11m) > v(vdd)/2 ? 1 : 0)
sb11s b11b b11s ck_b vss swon
cb11s b11s vss 5f
bb11q b11o vss v = v(vdd)*(v(b11s) > v(vdd)/2 ? 1 : 0)
rb11q b11o rb11 1k
cb11q rb11 vss 20f
sb12m d12 b12m ck_b vss swoff
cb12m b12m vss 5f
bb12b b12b vss v = v(vdd)*(v(b12m) > v(vdd)/2 ? 1 : 0)
sb12s b12b b12s ck_b vss swon
cb12s b12s vss 5f
bb12q b12o vss v = v(vdd)*(v(b12s) > v(vdd)/2 ? 1 : 0)
rb12q b12o rb12 1k
cb12q rb12 vss 20f
sb13m d13 b13m ck_b vss swoff
cb13m b13m vss 5f
bb13b b13b vss v = v(vdd)*(v(b13m) > v(vdd)/2 ? 1 : 0)
sb13s b13b b13s ck_b vss swon
cb13s b13s vss 5f
bb13q b13o vss v = v(vdd)*(v(b13s) > v(vdd)/2 ? 1 : 0)
rb13q b13o rb13 1k
cb13q rb13 vss 20f
sb14m d14 b14m ck_b vss swoff
cb14m b14m vss 5f
bb14b b14b vss v = v(vdd)*(v(b14m) > v(vdd)/2 ? 1 : 0)
sb14s b14b b14s ck_b vss swon
cb14s b14s vss 5f
bb14q b14o vss v = v(vdd)*(v(b14s) > v(vdd)/2 ? 1 : 0)
rb14q b14o rb14 1k
cb14q rb14 vss 20f
sb15m d15 b15m ck_b vss swoff
cb15m b15m vss 5f
bb15b b15b vss v = v(vdd)*(v(b15m) > v(vdd)/2 ? 1 : 0)
sb15s b15b b15s ck_b vss swon
cb15s b15s vss 5f
bb15q b15o vss v = v(vdd)*(v(b15s) > v(vdd)/2 ? 1 : 0)
rb15q b15o rb15 1k
cb15q rb15 vss 20f
sb17m d17 b17m ck_b vss swoff
cb17m b17m vss 5f
bb17b b17b vss v = v(vdd)*(v(b17m) > v(vdd)/2 ? 1 : 0)
sb17s b17b b17s ck_b vss swon
cb17s b17s vss 5f
bb17q b17o vss v = v(vdd)*(v(b17s) > v(vdd)/2 ? 1 : 0)
rb17q b17o rb17 1k
cb17q rb17 vss 20f
sb0m d0 b0m ck_b vss swoff
cb0m b0m vss 5f
bb0b b0b vss v = v(vdd)*(v(b0m) > v(vdd)/2 ? 1 : 0)
sb0s b0b b0s ck_b vss swon
cb0s b0s vss 5f
bb0q b0o vss v = v(vdd)*(v(b0s) > v(vdd)/2 ? 1 : 0)
rb0q b0o rb0 1k
cb0q rb0 vss 20f
sc0m ra0 c0m ck_c vss swoff
cc0m c0m vss 5f
bc0b c0b vss v = v(vdd)*(v(c0m) > v(vdd)/2 ? 1 : 0)
sc0s c0b c0s ck_c vss swon
cc0s c0s vss 5f
bc0q c0o vss v = v(vdd)*(v(c0s) > v(vdd)/2 ? 1 : 0)
rc0q c0o q0 1k
cc0q q0 vss 20f
sc1m ra1 c1m ck_c vss swoff
cc1m c1m vss 5f
bc1b c1b vss v = v(vdd)*(v(c1m) > v(vdd)/2 ? 1 : 0)
sc1s c1b c1s ck_c vss swon
cc1s c1s vss 5f
bc1q c1o vss v = v(vdd)*(v(c1s) > v(vdd)/2 ? 1 : 0)
rc1q c1o q1 1k
cc1q q1 vss 20f
sc2m ra2 c2m ck_c vss swoff
cc2m c2m vss 5f
bc2b c2b vss v = v(vdd)*(v(c2m) > v(vdd)/2 ? 1 : 0)
sc2s c2b c2s ck_c vss swon
cc2s c2s vss 5f
bc2q c2o vss v = v(vdd)*(v(c2s) > v(vdd)/2 ? 1 : 0)
rc2q c2o q2 1k
cc2q q2 vss 20f
sc3m ra3 c3m ck_c vss swoff
cc3m c3m vss 5f
bc3b c3b vss v = v(vdd)*(v(c3m) > v(vdd)/2 ? 1 : 0)
sc3s c3b c3s ck_c vss swon
cc3s c3s vss 5f
bc3q c3o vss v = v(vdd)*(v(c3s) > v(vdd)/2 ? 1 : 0)
rc3q c3o q3 1k
cc3q q3 vss 20f
sc4m ra4 c4m ck_c vss swoff
cc4m c4m vss 5f
bc4b c4b vss v = v(vdd)*(v(c4m) > v(vdd)/2 ? 1 : 0)
sc4s c4b c4s ck_c vss swon
cc4s c4s vss 5f
bc4q c4o vss v = v(vdd)*(v(c4s) > v(vdd)/2 ? 1 : 0)
rc4q c4o q4 1k
cc4q q4 vss 20f
sc5m ra5 c5m ck_c vss swoff
cc5m c5m vss 5f
bc5b c5b vss v = v(vdd)*(v(c5m) > v(vdd)/2 ? 1 : 0)
sc5s c5b c5s ck_c vss swon
cc5s c5s vss 5f
bc5q c5o vss v = v(vdd)*(v(c5s) > v(vdd)/2 ? 1 : 0)
rc5q c5o q5 1k
cc5q q5 vss 20f
sc6m ra6 c6m ck_c vss swoff
cc6m c6m vss 5f
bc6b c6b vss v = v(vdd)*(v(c6m) > v(vdd)/2 ? 1 : 0)
sc6s c6b c6s ck_c vss swon
cc6s c6s vss 5f
bc6q c6o vss v = v(vdd)*(v(c6s) > v(vdd)/2 ? 1 : 0)
rc6q c6o q6 1k
cc6q q6 vss 20f
sc7m ra7 c7m ck_c vss swoff
cc7m c7m vss 5f
bc7b c7b vss v = v(vdd)*(v(c7m) > v(vdd)/2 ? 1 : 0)
sc7s c7b c7s ck_c vss swon
cc7s c7s vss 5f
bc7q c7o vss v = v(vdd)*(v(c7s) > v(vdd)/2 ? 1 : 0)
rc7q c7o q7 1k
cc7q q7 vss 20f
sc8m ra8 c8m ck_c vss swoff
cc8m c8m vss 5f
bc8b c8b vss v = v(vdd)*(v(c8m) > v(vdd)/2 ? 1 : 0)
sc8s c8b c8s ck_c vss swon
cc8s c8s vss 5f
bc8q c8o vss v = v(vdd)*(v(c8s) > v(vdd)/2 ? 1 : 0)
rc8q c8o q8 1k
cc8q q8 vss 20f
sc9m rb9 c9m ck_c vss swoff
cc9m c9m vss 5f
bc9b c9b vss v = v(vdd)*(v(c9m) > v(vdd)/2 ? 1 : 0)
sc9s c9b c9s ck_c vss swon
cc9s c9s vss 5f
bc9q c9o vss v = v(vdd)*(v(c9s) > v(vdd)/2 ? 1 : 0)
rc9q c9o q9 1k
cc9q q9 vss 20f
sc10m rb10 c10m ck_c vss swoff
cc10m c10m vss 5f
bc10b c10b vss v = v(vdd)*(v(c10m) > v(vdd)/2 ? 1 : 0)
sc10s c10b c10s ck_c vss swon
cc10s c10s vss 5f
bc10q c10o vss v = v(vdd)*(v(c10s) > v(vdd)/2 ? 1 : 0)
rc10q c10o q10 1k
cc10q q10 vss 20f
sc11m rb11 c11m ck_c vss swoff
cc11m c11m vss 5f
bc11b c11b vss v = v(vdd)*(v(c11m) > v(vdd)/2 ? 1 : 0)
sc11s c11b c11s ck_c vss swon
cc11s c11s vss 5f
bc11q c11o vss v = v(vdd)*(v(c11s) > v(vdd)/2 ? 1 : 0)
rc11q c11o q11 1k
cc11q q11 vss 20f
sc12m rb12 c12m ck_c vss swoff
cc12m c12m vss 5f
bc12b c12b vss v = v(vdd)*(v(c12m) > v(vdd)/2 ? 1 : 0)
sc12s c12b c12s ck_c vss swon
cc12s c12s vss 5f
bc12q c12o vss v = v(vdd)*(v(c12s) > v(vdd)/2 ? 1 : 0)
rc12q c12o q12 1k
cc12q q12 vss 20f
sc13m rb13 c13m ck_c vss swoff
cc13m c13m vss 5f
bc13b c13b vss v = v(vdd)*(v(c13m) > v(vdd)/2 ? 1 : 0)
sc13s c13b c13s ck_c vss swon
cc13s c13s vss 5f
bc13q c13o vss v = v(vdd)*(v(c13s) > v(vdd)/2 ? 1 : 0)
rc13q c13o q13 1k
cc13q q13 vss 20f
sc14m rb14 c14m ck_c vss swoff
cc14m c14m vss 5f
bc14b c14b vss v = v(vdd)*(v(c14m) > v(vdd)/2 ? 1 : 0)
sc14s c14b c14s ck_c vss swon
cc14s c14s vss 5f
bc14q c14o vss v = v(vdd)*(v(c14s) > v(vdd)/2 ? 1 : 0)
rc14q c14o q14 1k
cc14q q14 vss 20f
sc15m rb15 c15m ck_c vss swoff
cc15m c15m vss 5f
bc15b c15b vss v = v(vdd)*(v(c15m) > v(vdd)/2 ? 1 : 0)
sc15s c15b c15s ck_c vss swon
cc15s c15s vss 5f
bc15q c15o vss v = v(vdd)*(v(c15s) > v(vdd)/2 ? 1 : 0)
rc15q c15o q15 1k
cc15q q15 vss 20f
sc16m ra16 c16m ck_c vss swoff
cc16m c16m vss 5f
bc16b c16b vss v = v(vdd)*(v(c16m) > v(vdd)/2 ? 1 : 0)
sc16s c16b c16s ck_c vss swon
cc16s c16s vss 5f
bc16q c16o vss v = v(vdd)*(v(c16s) > v(vdd)/2 ? 1 : 0)
rc16q c16o q16 1k
cc16q q16 vss 20f
sc17m rb17 c17m ck_c vss swoff
cc17m c17m vss 5f
bc17b c17b vss v = v(vdd)*(v(c17m) > v(vdd)/2 ? 1 : 0)
sc17s c17b c17s ck_c vss swon
cc17s c17s vss 5f
bc17q c17o vss v = v(vdd)*(v(c17s) > v(vdd)/2 ? 1 : 0)
rc17q c17o q17 1k
cc17q q17 vss 20f
rqa0 ra7 qa0 1
rqa1 ra16 qa1 1
rqa2 ra8 qa2 1
rqb0 rb15 qb0 1
rqb1 rb17 qb1 1
rqb2 rb0 qb2 1
.ends retimer

.subckt gatepulse early late out vdd vss
bo o vss v = v(vdd)*((v(early) < v(vdd)/2 && v(late) < v(vdd)/2) ? 1 : 0)
ro o out 300
co out vss 40f
.ends gatepulse

.subckt clkbuf in out vdd vss
bo o vss v = v(vdd)*(v(in) > v(vdd)/2 ? 1 : 0)
ro o out 300
co out vss 40f
.ends clkbuf

.subckt ring_stage inp inn outp outn istarve rst vdd vss
bp vss outp i = v(istarve)*1e-4*(tanh(8*(v(inp)-v(inn))) - (v(outp)-v(vdd)/2)/0.5) - 2e-3*v(rst)/v(vdd)*v(outp)
bn vss outn i = v(istarve)*1e-4*(-tanh(8*(v(inp)-v(inn))) - (v(outn)-v(vdd)/2)/0.5) + 2e-3*v(rst)/v(vdd)*(v(vdd)-v(outn))
cp outp vss 35f
cn outn vss 35f
.ends ring_stage

.subckt ring_dac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref istarve vdd vss
riprop iprop vss 10k
bi istarve vss v = (64 + (v(coarse0)+2*v(coarse1)+4*v(coarse2)+8*v(coarse3)+16*v(coarse4)+32*v(coarse5))/v(vdd) + 6*(v(fine0)+2*v(fine1)+4*v(fine2)+8*v(fine3)+16*v(fine4)+32*v(fine5)+64*v(fine6)+128*v(fine7))/v(vdd)/256 + v(iprop)*1e-4/1e-6)/100
riref iref vss 10k
.ends ring_dac

.subckt edpd qa0 qa1 qa2 qb0 qb1 qb2 up dn vdd vss
.param t=0.6
bu u vss v = 1.2*(((v(qa0)>t) != (v(qa2)>t) && (v(qa1)>t) == (v(qa2)>t)) || ((v(qb0)>t) != (v(qb2)>t) && (v(qb1)>t) == (v(qb2)>t)) ? 1 : 0)
bd d vss v = 1.2*(((v(qa0)>t) != (v(qa2)>t) && (v(qa1)>t) == (v(qa0)>t)) || ((v(qb0)>t) != (v(qb2)>t) && (v(qb1)>t) == (v(qb0)>t)) ? 1 : 0)
ru u up 1k
cu up vss 10f
rd d dn 1k
cd dn vss 10f
.ends edpd

.subckt cp up dn iprop ibias vdd vss
bi vss iprop i = 47e-9*((v(up) > 0.6 ? 1 : 0) - (v(dn) > 0.6 ? 1 : 0))
rb ibias vss 30k
.ends cp

.subckt bias iref ich0 ich1 ich2 ich3 ich4 ich5 ich6 ich7 ich8 ich9 ich10 ich11 ich12 ich13 ich14 ich15 ich16 ich17 iring icp vdd vss
riref iref vss 10k
rch0 ich0 vss 60k
rch1 ich1 vss 60k
rch2 ich2 vss 60k
rch3 ich3 vss 60k
rch4 ich4 vss 60k
rch5 ich5 vss 60k
rch6 ich6 vss 60k
rch7 ich7 vss 60k
rch8 ich8 vss 60k
rch9 ich9 vss 60k
rch10 ich10 vss 60k
rch11 ich11 vss 60k
rch12 ich12 vss 60k
rch13 ich13 vss 60k
rch14 ich14 vss 60k
rch15 ich15 vss 60k
rch16 ich16 vss 60k
rch17 ich17 vss 60k
rring vdd iring 30k
rcp vdd icp 300k
.ends bias

