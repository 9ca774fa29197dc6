* injection pulse generator

.subckt injgen refb inj_en str0 str1 str2 str3 band0 band1 band2 band3 band4 pulse tsam vdd vss

* ENABLE
* Code 0 holds the window shut at the NAND. The slowest varactor ramp still crosses the
* injector threshold at the fast corner, and a weak pulse every period pulls the ring off frequency.
Nzp0 zs1 str0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: static code, settles long before the next refb edge
Nzp1 zs2 str1 zs1 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzp2 zs3 str2 zs2 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzp3 zero str3 zs3 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzn0 zero str0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzn1 zero str1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzn2 zero str2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nzn3 zero str3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nenp en_b inj_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: inj_en moves on the falling refb edge, far from any pulse
Nenn en_b inj_en vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nenp
Narmp1 arm_s en_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nenp
Narmp2 arm zero arm_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nenp
Narmn1 arm en_b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nenp
Narmn2 arm zero vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nenp

* VARACTOR CONTROL
* A strength bit at 0 connects its capacitor, so a higher code gives a steeper ramp.
Nsbp0 strb0 str0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbn0 strb0 str0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbp1 strb1 str1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbn1 strb1 str1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbp2 strb2 str2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbn2 strb2 str2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbp3 strb3 str3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0
Nsbn3 strb3 str3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nzp0

* REPLICA INPUT
Nrinp refn refb vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ replica stage size: stage 1 sees a ring-like edge on both inputs
Nrinn refn refb vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nrinp

* REPLICA STAGES
* Five stages of the ring at a sixth of its width. The window opens on the stage 1 output and
* closes on the stage 5 output, four stage delays: 0.48, 0.50 and 0.46 of the ring period at the
* tt, ss and ff presets (run IJ). Stage 5 carries the load that stage 4 carried before.
Nspa1 a1 refb vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ 10 fins at 2x length: a sixth of the ring stage, same flavour and length
Nsna1 a1 refb vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ 10 fins at 2x length: a sixth of the ring stage
Nspb1 b1 refn vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsnb1 b1 refn vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nlpa1 a1 b1 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ 7 fins: a sixth of the ring latch
Nlna1 a1 b1 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ 7 fins: a sixth of the ring latch
Nlpb1 b1 a1 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlnb1 b1 a1 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1

Nspa2 a2 a1 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsna2 a2 a1 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nspb2 b2 b1 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsnb2 b2 b1 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nlpa2 a2 b2 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlna2 a2 b2 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1
Nlpb2 b2 a2 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlnb2 b2 a2 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1

Nspa3 a3 a2 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsna3 a3 a2 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nspb3 b3 b2 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsnb3 b3 b2 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nlpa3 a3 b3 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlna3 a3 b3 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1
Nlpb3 b3 a3 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlnb3 b3 a3 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1

Nspa4 a4 a3 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsna4 a4 a3 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nspb4 b4 b3 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsnb4 b4 b3 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nlpa4 a4 b4 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlna4 a4 b4 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1
Nlpb4 b4 a4 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlnb4 b4 a4 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1

Nspa5 a5 a4 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsna5 a5 a4 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nspb5 b5 b4 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nspa1
Nsnb5 b5 b4 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Nsna1
Nlpa5 a5 b5 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlna5 a5 b5 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1
Nlpb5 b5 a5 vdd vdd pmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlpa1
Nlnb5 b5 a5 vss vss nmos_lvt l=40n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Nlna1

* STAGE 5 LOAD
Ndpa da a5 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ next-stage gate load that every ring node carries
Ndna da a5 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Ndpa
Ndpb db b5 vdd vdd pmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ next-stage gate load that every ring node carries
Ndnb db b5 vss vss nmos_lvt l=40n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=6.28e-07 pdej=6.28e-07 $ as Ndpb

* REPLICA BANDS
* Each replica node carries a sixth of the ring's coarse bank on the same band code, and Cfix
* stands for a sixth of the fine bank at mid-scale and of the phase-bus loads.
* Off plates are held at vdd through R, so that the window does not drift with them. The ring holds
* its off plates at vdd/2 instead, which this copy does not follow.
Cba1_0 a1 a1_0 {0.7605f*cfac}
Nba1_0 a1_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: a sixth of the ring switch, same RC
Rba1_0 a1_0 vdd {666.7k*rfac} $ 666.7k: 2 Mohm a switch fin
Cba1_1 a1 a1_1 {1.476f*cfac}
Nba1_1 a1_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ 5 fins: a sixth of the ring switch, same RC
Rba1_1 a1_1 vdd {400k*rfac} $ 400k: 2 Mohm a switch fin
Cba1_2 a1 a1_2 {2.875f*cfac}
Nba1_2 a1_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: a sixth of the ring switch, same RC
Rba1_2 a1_2 vdd {250k*rfac} $ 250k: 2 Mohm a switch fin
Cba1_3 a1 a1_3 {5.670f*cfac}
Nba1_3 a1_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ 14 fins: a sixth of the ring switch, same RC
Rba1_3 a1_3 vdd {142.9k*rfac} $ 142.9k: 2 Mohm a switch fin
Cba1_4 a1 a1_4 {11.04f*cfac}
Nba1_4 a1_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ 18 fins: a sixth of the ring switch, same RC
Rba1_4 a1_4 vdd {111.1k*rfac} $ 111.1k: 2 Mohm a switch fin
Cfixa1 a1 vss {1f*cfac}
Cbb1_0 b1 b1_0 {0.7605f*cfac}
Nbb1_0 b1_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rbb1_0 b1_0 vdd {666.7k*rfac} $ as Rba1_0
Cbb1_1 b1 b1_1 {1.476f*cfac}
Nbb1_1 b1_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rbb1_1 b1_1 vdd {400k*rfac} $ as Rba1_1
Cbb1_2 b1 b1_2 {2.875f*cfac}
Nbb1_2 b1_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rbb1_2 b1_2 vdd {250k*rfac} $ as Rba1_2
Cbb1_3 b1 b1_3 {5.670f*cfac}
Nbb1_3 b1_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rbb1_3 b1_3 vdd {142.9k*rfac} $ as Rba1_3
Cbb1_4 b1 b1_4 {11.04f*cfac}
Nbb1_4 b1_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rbb1_4 b1_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixb1 b1 vss {1f*cfac}

Cba2_0 a2 a2_0 {0.7605f*cfac}
Nba2_0 a2_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rba2_0 a2_0 vdd {666.7k*rfac} $ as Rba1_0
Cba2_1 a2 a2_1 {1.476f*cfac}
Nba2_1 a2_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rba2_1 a2_1 vdd {400k*rfac} $ as Rba1_1
Cba2_2 a2 a2_2 {2.875f*cfac}
Nba2_2 a2_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rba2_2 a2_2 vdd {250k*rfac} $ as Rba1_2
Cba2_3 a2 a2_3 {5.670f*cfac}
Nba2_3 a2_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rba2_3 a2_3 vdd {142.9k*rfac} $ as Rba1_3
Cba2_4 a2 a2_4 {11.04f*cfac}
Nba2_4 a2_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rba2_4 a2_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixa2 a2 vss {1f*cfac}
Cbb2_0 b2 b2_0 {0.7605f*cfac}
Nbb2_0 b2_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rbb2_0 b2_0 vdd {666.7k*rfac} $ as Rba1_0
Cbb2_1 b2 b2_1 {1.476f*cfac}
Nbb2_1 b2_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rbb2_1 b2_1 vdd {400k*rfac} $ as Rba1_1
Cbb2_2 b2 b2_2 {2.875f*cfac}
Nbb2_2 b2_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rbb2_2 b2_2 vdd {250k*rfac} $ as Rba1_2
Cbb2_3 b2 b2_3 {5.670f*cfac}
Nbb2_3 b2_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rbb2_3 b2_3 vdd {142.9k*rfac} $ as Rba1_3
Cbb2_4 b2 b2_4 {11.04f*cfac}
Nbb2_4 b2_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rbb2_4 b2_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixb2 b2 vss {1f*cfac}

Cba3_0 a3 a3_0 {0.7605f*cfac}
Nba3_0 a3_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rba3_0 a3_0 vdd {666.7k*rfac} $ as Rba1_0
Cba3_1 a3 a3_1 {1.476f*cfac}
Nba3_1 a3_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rba3_1 a3_1 vdd {400k*rfac} $ as Rba1_1
Cba3_2 a3 a3_2 {2.875f*cfac}
Nba3_2 a3_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rba3_2 a3_2 vdd {250k*rfac} $ as Rba1_2
Cba3_3 a3 a3_3 {5.670f*cfac}
Nba3_3 a3_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rba3_3 a3_3 vdd {142.9k*rfac} $ as Rba1_3
Cba3_4 a3 a3_4 {11.04f*cfac}
Nba3_4 a3_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rba3_4 a3_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixa3 a3 vss {1f*cfac}
Cbb3_0 b3 b3_0 {0.7605f*cfac}
Nbb3_0 b3_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rbb3_0 b3_0 vdd {666.7k*rfac} $ as Rba1_0
Cbb3_1 b3 b3_1 {1.476f*cfac}
Nbb3_1 b3_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rbb3_1 b3_1 vdd {400k*rfac} $ as Rba1_1
Cbb3_2 b3 b3_2 {2.875f*cfac}
Nbb3_2 b3_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rbb3_2 b3_2 vdd {250k*rfac} $ as Rba1_2
Cbb3_3 b3 b3_3 {5.670f*cfac}
Nbb3_3 b3_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rbb3_3 b3_3 vdd {142.9k*rfac} $ as Rba1_3
Cbb3_4 b3 b3_4 {11.04f*cfac}
Nbb3_4 b3_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rbb3_4 b3_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixb3 b3 vss {1f*cfac}

Cba4_0 a4 a4_0 {0.7605f*cfac}
Nba4_0 a4_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rba4_0 a4_0 vdd {666.7k*rfac} $ as Rba1_0
Cba4_1 a4 a4_1 {1.476f*cfac}
Nba4_1 a4_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rba4_1 a4_1 vdd {400k*rfac} $ as Rba1_1
Cba4_2 a4 a4_2 {2.875f*cfac}
Nba4_2 a4_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rba4_2 a4_2 vdd {250k*rfac} $ as Rba1_2
Cba4_3 a4 a4_3 {5.670f*cfac}
Nba4_3 a4_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rba4_3 a4_3 vdd {142.9k*rfac} $ as Rba1_3
Cba4_4 a4 a4_4 {11.04f*cfac}
Nba4_4 a4_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rba4_4 a4_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixa4 a4 vss {1f*cfac}
Cbb4_0 b4 b4_0 {0.7605f*cfac}
Nbb4_0 b4_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rbb4_0 b4_0 vdd {666.7k*rfac} $ as Rba1_0
Cbb4_1 b4 b4_1 {1.476f*cfac}
Nbb4_1 b4_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rbb4_1 b4_1 vdd {400k*rfac} $ as Rba1_1
Cbb4_2 b4 b4_2 {2.875f*cfac}
Nbb4_2 b4_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rbb4_2 b4_2 vdd {250k*rfac} $ as Rba1_2
Cbb4_3 b4 b4_3 {5.670f*cfac}
Nbb4_3 b4_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rbb4_3 b4_3 vdd {142.9k*rfac} $ as Rba1_3
Cbb4_4 b4 b4_4 {11.04f*cfac}
Nbb4_4 b4_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rbb4_4 b4_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixb4 b4 vss {1f*cfac}

Cba5_0 a5 a5_0 {0.7605f*cfac}
Nba5_0 a5_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rba5_0 a5_0 vdd {666.7k*rfac} $ as Rba1_0
Cba5_1 a5 a5_1 {1.476f*cfac}
Nba5_1 a5_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rba5_1 a5_1 vdd {400k*rfac} $ as Rba1_1
Cba5_2 a5 a5_2 {2.875f*cfac}
Nba5_2 a5_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rba5_2 a5_2 vdd {250k*rfac} $ as Rba1_2
Cba5_3 a5 a5_3 {5.670f*cfac}
Nba5_3 a5_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rba5_3 a5_3 vdd {142.9k*rfac} $ as Rba1_3
Cba5_4 a5 a5_4 {11.04f*cfac}
Nba5_4 a5_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rba5_4 a5_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixa5 a5 vss {1f*cfac}
Cbb5_0 b5 b5_0 {0.7605f*cfac}
Nbb5_0 b5_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Rbb5_0 b5_0 vdd {666.7k*rfac} $ as Rba1_0
Cbb5_1 b5 b5_1 {1.476f*cfac}
Nbb5_1 b5_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Rbb5_1 b5_1 vdd {400k*rfac} $ as Rba1_1
Cbb5_2 b5 b5_2 {2.875f*cfac}
Nbb5_2 b5_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Rbb5_2 b5_2 vdd {250k*rfac} $ as Rba1_2
Cbb5_3 b5 b5_3 {5.670f*cfac}
Nbb5_3 b5_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Rbb5_3 b5_3 vdd {142.9k*rfac} $ as Rba1_3
Cbb5_4 b5 b5_4 {11.04f*cfac}
Nbb5_4 b5_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4
Rbb5_4 b5_4 vdd {111.1k*rfac} $ as Rba1_4
Cfixb5 b5 vss {1f*cfac}

* WINDOW NAND
Nfirep1 fire b1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: ends the window into the driver gates within a few ps
Nfirep2 fire a5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfirep1
Nfirep3 fire arm vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfirep1
Nfiren1 fire b1 fs1 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: the series stack opens the window as fast as the pull-up ends it
Nfiren2 fs1 a5 fs2 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nfiren1
Nfiren3 fs2 arm vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nfiren1

* GATE DRIVER
* A source follower lifts pulse to a threshold under vdd early in the window, and a small PMOS
* keeps raising it until the pull-down ends it at the window's close, so the top rises through
* the window. The late part of the window sets the late side of the kick, which a flat top left
* short at ff. The varactor and the bank copy slow both rises.
Ndrvp pulse fire vdd vdd pmos_lvt l=40n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: lifts the top from about 0.65 to 0.75 to 0.82 of vdd by the window's close; the follower alone left ff's margin at 0.048 (run IJ)
Nfbp fireb fire vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: turns the follower on about 30 ps into the window; the kick zero follows this edge, and a faster one moved it 17 ps and left ff's late side shorter (run IJ)
Nfbn fireb fire vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nfbp
Nfol vdd fireb pulse vss nmos_slvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ 18 fins slvt: brings the top to about 0.65 of vdd at ff within 40 ps; 36 fins rose faster and left ff's late side shorter, 12 fins lowered the top too far (run IJ)
Ndrvn pulse fire vss vss nmos_lvt l=40n nfin=36 asej=4.32e-14 adej=4.32e-14 psej=2.032e-06 pdej=2.032e-06 $ 36 fins: ends the top within about 20 ps of the window's close; 12 fins let the tail reach the pair's next crossing (run IJ)
Cbp_0 pulse p_0 {0.7605f*cfac}
Nbp_0 p_0 band0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nba1_0
Cbp_1 pulse p_1 {1.476f*cfac}
Nbp_1 p_1 band1 vss vss nmos_lvt l=20n nfin=5 asej=6e-15 adej=6e-15 psej=3.58e-07 pdej=3.58e-07 $ as Nba1_1
Cbp_2 pulse p_2 {2.875f*cfac}
Nbp_2 p_2 band2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nba1_2
Cbp_3 pulse p_3 {5.670f*cfac}
Nbp_3 p_3 band3 vss vss nmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=8.44e-07 pdej=8.44e-07 $ as Nba1_3
Cbp_4 pulse p_4 {11.04f*cfac}
Nbp_4 p_4 band4 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nba1_4

* STRENGTH VARACTOR
Cstr0 pulse v0 {1.5f*cfac}
Nstr0 v0 strb0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: RC about 6 ps, well inside the ramp
Cstr1 pulse v1 {3f*cfac}
Nstr1 v1 strb1 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: as Nstr0
Cstr2 pulse v2 {6f*cfac}
Nstr2 v2 strb2 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: as Nstr0
Cstr3 pulse v3 {12f*cfac}
Nstr3 v3 strb3 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ 16 fins: as Nstr0

* TSAM BUFFER
* Two inverters on the stage 3 and stage 4 outputs drive one node, so its edge falls part of the
* way from stage 3 to stage 4 at every corner. Two more gates follow, which slow at ss as the
* follower's turn-on does, so the skew spreads over about 4 ps at the sign-off presets (run IJ).
Ntdp0 ti b3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins against Ntip's 2: sets where between stages 3 and 4 the edge falls; 3 fins left the skew at +6.1 to +6.7 ps, 1 fin at -4.6 to -10.7 ps (run IJ)
Ntdn0 ti b3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Ntdp0
Ntip ti a4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: a fifth of the replica's next-stage load on a4
Ntin ti a4 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Ntip
Ntxp t0 ti vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: a gate delay that slows with the corner as the follower's turn-on does
Ntxn t0 ti vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ntxp
Ntdp1 t1 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ntxp
Ntdn1 t1 t0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ntxp
Ntsamp tsam t1 vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins: eight sampler clocks and the divider flops
Ntsamn tsam t1 vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ as Ntsamp

* WIRE
Cw_zs1 zs1 vss {0.15f*cfac*wire}
Cw_zs2 zs2 vss {0.15f*cfac*wire}
Cw_zs3 zs3 vss {0.15f*cfac*wire}
Cw_zero zero vss {0.15f*cfac*wire}
Cw_en_b en_b vss {0.15f*cfac*wire}
Cw_arm_s arm_s vss {0.15f*cfac*wire}
Cw_arm arm vss {0.15f*cfac*wire}
Cw_strb0 strb0 vss {0.15f*cfac*wire}
Cw_strb1 strb1 vss {0.15f*cfac*wire}
Cw_strb2 strb2 vss {0.15f*cfac*wire}
Cw_strb3 strb3 vss {0.15f*cfac*wire}
Cw_refn refn vss {0.15f*cfac*wire}
Cw_a1 a1 vss {0.15f*cfac*wire_ring}
Cw_b1 b1 vss {0.15f*cfac*wire_ring}
Cw_a2 a2 vss {0.15f*cfac*wire_ring}
Cw_b2 b2 vss {0.15f*cfac*wire_ring}
Cw_a3 a3 vss {0.15f*cfac*wire_ring}
Cw_b3 b3 vss {0.15f*cfac*wire_ring}
Cw_a4 a4 vss {0.15f*cfac*wire_ring}
Cw_b4 b4 vss {0.15f*cfac*wire_ring}
Cw_a5 a5 vss {0.15f*cfac*wire_ring}
Cw_b5 b5 vss {0.15f*cfac*wire_ring}
Cw_a5_0 a5_0 vss {0.15f*cfac*wire_ring}
Cw_a5_1 a5_1 vss {0.15f*cfac*wire_ring}
Cw_a5_2 a5_2 vss {0.15f*cfac*wire_ring}
Cw_a5_3 a5_3 vss {0.15f*cfac*wire_ring}
Cw_a5_4 a5_4 vss {0.15f*cfac*wire_ring}
Cw_b5_0 b5_0 vss {0.15f*cfac*wire_ring}
Cw_b5_1 b5_1 vss {0.15f*cfac*wire_ring}
Cw_b5_2 b5_2 vss {0.15f*cfac*wire_ring}
Cw_b5_3 b5_3 vss {0.15f*cfac*wire_ring}
Cw_b5_4 b5_4 vss {0.15f*cfac*wire_ring}
Cw_da da vss {0.15f*cfac*wire_ring}
Cw_db db vss {0.15f*cfac*wire_ring}
Cw_a1_0 a1_0 vss {0.15f*cfac*wire_ring}
Cw_a1_1 a1_1 vss {0.15f*cfac*wire_ring}
Cw_a1_2 a1_2 vss {0.15f*cfac*wire_ring}
Cw_a1_3 a1_3 vss {0.15f*cfac*wire_ring}
Cw_a1_4 a1_4 vss {0.15f*cfac*wire_ring}
Cw_b1_0 b1_0 vss {0.15f*cfac*wire_ring}
Cw_b1_1 b1_1 vss {0.15f*cfac*wire_ring}
Cw_b1_2 b1_2 vss {0.15f*cfac*wire_ring}
Cw_b1_3 b1_3 vss {0.15f*cfac*wire_ring}
Cw_b1_4 b1_4 vss {0.15f*cfac*wire_ring}
Cw_a2_0 a2_0 vss {0.15f*cfac*wire_ring}
Cw_a2_1 a2_1 vss {0.15f*cfac*wire_ring}
Cw_a2_2 a2_2 vss {0.15f*cfac*wire_ring}
Cw_a2_3 a2_3 vss {0.15f*cfac*wire_ring}
Cw_a2_4 a2_4 vss {0.15f*cfac*wire_ring}
Cw_b2_0 b2_0 vss {0.15f*cfac*wire_ring}
Cw_b2_1 b2_1 vss {0.15f*cfac*wire_ring}
Cw_b2_2 b2_2 vss {0.15f*cfac*wire_ring}
Cw_b2_3 b2_3 vss {0.15f*cfac*wire_ring}
Cw_b2_4 b2_4 vss {0.15f*cfac*wire_ring}
Cw_a3_0 a3_0 vss {0.15f*cfac*wire_ring}
Cw_a3_1 a3_1 vss {0.15f*cfac*wire_ring}
Cw_a3_2 a3_2 vss {0.15f*cfac*wire_ring}
Cw_a3_3 a3_3 vss {0.15f*cfac*wire_ring}
Cw_a3_4 a3_4 vss {0.15f*cfac*wire_ring}
Cw_b3_0 b3_0 vss {0.15f*cfac*wire_ring}
Cw_b3_1 b3_1 vss {0.15f*cfac*wire_ring}
Cw_b3_2 b3_2 vss {0.15f*cfac*wire_ring}
Cw_b3_3 b3_3 vss {0.15f*cfac*wire_ring}
Cw_b3_4 b3_4 vss {0.15f*cfac*wire_ring}
Cw_a4_0 a4_0 vss {0.15f*cfac*wire_ring}
Cw_a4_1 a4_1 vss {0.15f*cfac*wire_ring}
Cw_a4_2 a4_2 vss {0.15f*cfac*wire_ring}
Cw_a4_3 a4_3 vss {0.15f*cfac*wire_ring}
Cw_a4_4 a4_4 vss {0.15f*cfac*wire_ring}
Cw_b4_0 b4_0 vss {0.15f*cfac*wire_ring}
Cw_b4_1 b4_1 vss {0.15f*cfac*wire_ring}
Cw_b4_2 b4_2 vss {0.15f*cfac*wire_ring}
Cw_b4_3 b4_3 vss {0.15f*cfac*wire_ring}
Cw_b4_4 b4_4 vss {0.15f*cfac*wire_ring}
Cw_fireb fireb vss {0.15f*cfac*wire}
Cw_fire fire vss {0.15f*cfac*wire}
Cw_fs1 fs1 vss {0.15f*cfac*wire}
Cw_fs2 fs2 vss {0.15f*cfac*wire}
Cw_p_0 p_0 vss {0.15f*cfac*wire}
Cw_p_1 p_1 vss {0.15f*cfac*wire}
Cw_p_2 p_2 vss {0.15f*cfac*wire}
Cw_p_3 p_3 vss {0.15f*cfac*wire}
Cw_p_4 p_4 vss {0.15f*cfac*wire}
Cw_v0 v0 vss {0.15f*cfac*wire}
Cw_v1 v1 vss {0.15f*cfac*wire}
Cw_v2 v2 vss {0.15f*cfac*wire}
Cw_v3 v3 vss {0.15f*cfac*wire}
Cw_ti ti vss {0.15f*cfac*wire}
Cw_t0 t0 vss {0.15f*cfac*wire}
Cw_t1 t1 vss {0.15f*cfac*wire}
Cw_pulse pulse vss {1f*cfac*wire_gating}
Cw_tsam tsam vss {1f*cfac*wire}
.ends injgen
