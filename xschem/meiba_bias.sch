v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {meiba_bias: bias distribution. IREF (5 uA from its own source) enters an NMOS diode; BFAST sets the
diode area so that every mirror leg carries its fast or low-power current. Ports: VDD VSS IREF BFAST VBP VCP VCN BFM ENB ENBN.
The IREF node is also VBN, the gate line of the NMOS mirrors (the core wires it to meiba_aux).} -300 -780 0 0 0.3 0.3 {}
T {local inverter: BFN = not BFAST, for the low-power diode
switch; long L (4u) slows BFN's edge to tens of ns, so the
24x diode section joins the IREF node gradually} -300 -620 0 0 0.2 0.2 {}
T {MD0: diode section A, always on; 4u/2u puts 5 uA in
moderate inversion (VBN about 0.33 V fast), so the aux tail
MAT (5x, 20u/2u) keeps Vdsat under 0.1 V. Bias legs in fast
mode: 2.5 (VBP) + 2.5 (VCP) + 0.62 (VCN) = 5.6 uA, from 10.1} 500 240 0 0 0.2 0.2 {}
T {MD1: diode section B, 24x section A, joined in low power:
every mirror leg then carries 1/25 of its fast current} 100 240 0 0 0.2 0.2 {}
T {MS0: low-power switch under MD1's source (on when
BFAST = 0): switching it never ties IREF to a discharged
node, and its drop (estimated near 1 mV at 4.8 uA, not
simulated) sits inside the diode loop} 100 290 0 0 0.2 0.2 {}
T {VBP leg: ML1 (2u/2u, half of MD0) gives 2.5 uA fast and
0.07 uA in low power (the diode's 1:25, simulated 1:37). Stage 4 (U2): the leg
was 5 uA (ML1A + ML1B, with the 1:50 cut in the NMOS leg);
the 1:50 now comes from the PMOS diode below} 900 240 0 0 0.2 0.2 {}
T {MPBA: PMOS diode for the input tail, 2u/1u like one finger of MT
(22u/1u ng11: 11x, 27 uA fast). MPBB (two more such fingers,
joined by MSB while BFAST = 0) makes the diode 3x in low power:
MT gets 11/3 of the 0.07 uA leg, 0.25 uA at tt against the former
0.39 uA (iq_lp 4.5 from 5.1 uA: the mirror's D falls with it, and
MON's rest current; scratch op of the core at tt, stage 4)} 560 -720 0 0 0.2 0.2 {}
T {VCN: MPN0-3, four MPBA fingers in series (a quarter of the
leg: 0.62 uA fast), into the narrow diode MDN (0.15u/3.3u).
Sized for the cascodes' gate: VCN - Vgs(MC3) puts the mirror
node K3 at 0.19 V at tt and slow and 0.17 V at the fast corner,
where Y rests at 0.2 V (MC4 nearer saturation: thd 3.8 dB
better there; scratch sweep of the core, stage 4)} 1600 -620 0 0 0.2 0.2 {}
T {VCP: ML2 (2u/2u, 2.5 uA fast, 1:25 in low power with the
aux tail) into the PMOS diode MPC, 1/8 of MA5's W/L at 1/5
of its current: VCP sits below VDD - Vsg(MA5) by the small
Vsd that keeps MA6 in triode, less than the rise of MA5's
Vsg for twice its current (adaptive load)} 1100 -660 0 0 0.2 0.2 {}
N -300 -500 1520 -500 {}
N -300 200 1520 200 {}
N 20 -500 20 -430 {}
N 20 -430 20 -400 {}
N 20 -370 20 40 {}
N 20 40 20 70 {}
N 20 100 20 130 {}
N 20 130 20 200 {}
N -20 -400 -20 -150 {}
N -20 -150 -20 100 {}
N -300 -150 -20 -150 {}
N 20 40 240 40 {}
N 240 40 240 100 {}
N 240 100 280 100 {}
N 160 20 280 20 {}
N 280 20 530 20 {}
N 530 20 570 20 {}
N 570 20 780 20 {}
N 280 20 280 -60 {}
N 320 -90 320 -120 {}
N 320 -120 280 -120 {}
N 280 -120 280 -60 {}
N 320 -60 326 -60 {}
N 326 -60 326 -15 {}
N 326 -15 400 -15 {}
N 320 -30 320 70 {}
N 320 100 320 130 {}
N 320 130 320 200 {}
N 570 70 570 20 {}
N 530 20 530 100 {}
N 570 100 570 130 {}
N 570 130 570 200 {}
N 780 20 780 100 {}
N 820 100 820 130 {}
N 820 130 820 200 {}
N 820 -500 820 -430 {}
N 820 -430 820 -400 {}
N 780 -400 780 -340 {}
N 780 -340 820 -340 {}
N 820 -370 820 -340 {}
N 820 -340 820 -300 {}
N 820 -300 820 -250 {}
N 820 -300 900 -300 {}
N 1230 20 1230 100 {}
N 1270 100 1270 130 {}
N 1270 130 1270 200 {}
N 1270 -500 1270 -430 {}
N 1270 -430 1270 -400 {}
N 1230 -400 1230 -340 {}
N 1230 -340 1270 -340 {}
N 1270 -370 1270 -340 {}
N 1270 -340 1270 -300 {}
N 1270 -300 1270 70 {}
N 1270 -300 1350 -300 {}
N 1520 40 1520 70 {}
N 1480 100 1480 40 {}
N 1480 40 1520 40 {}
N 1520 100 1520 130 {}
N 1520 130 1520 200 {}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 160 20 0 1 {name=p3 lab=IREF}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=BFAST}
C {opin.sym} 900 -300 0 0 {name=p5 lab=VBP}
C {opin.sym} 1350 -300 0 0 {name=p6 lab=VCP}
C {lab_wire.sym} 80 40 0 0 {name=l3 lab=BFN}
C {lab_wire.sym} 320 0 0 0 {name=l15 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MD0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MD1 l=2u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -15 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPBA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 20 1230 20 {}
N 820 -250 820 70 {}
N 820 -250 970 -250 {}
N 970 -250 1480 -250 {}
N 970 -500 970 -460 {}
N 970 -460 970 -430 {}
N 970 -400 970 -360 {}
N 970 -330 1010 -330 {}
N 930 -330 930 -280 {}
N 930 -280 970 -280 {}
N 970 -300 970 -280 {}
N 970 -280 970 -250 {}
N 1520 -500 1520 -470 {}
N 1520 -470 1520 -440 {}
N 1520 -410 1520 -390 {}
N 1520 -330 1520 -310 {}
N 1520 -250 1520 -230 {}
N 1520 -360 1560 -360 {}
N 1520 -280 1560 -280 {}
N 1520 -200 1560 -200 {}
N 1480 -440 1480 -360 {}
N 1480 -360 1480 -280 {}
N 1480 -280 1480 -250 {}
N 1480 -250 1480 -200 {}
N 1520 -170 1520 -120 {}
N 1520 -120 1520 40 {}
N 1520 -120 1600 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -430 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 970 -380 0 0 {name=l25 lab=PBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -330 0 0 {name=MPBB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -330 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -440 0 0 {name=MPN0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -360 0 0 {name=MPN1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MPN2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPN3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -360 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1560 -280 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1560 -200 0 1 {name=l42 lab=VDD}
C {lab_wire.sym} 1520 -400 0 0 {name=l43 lab=PN0}
C {lab_wire.sym} 1520 -320 0 0 {name=l44 lab=PN1}
C {lab_wire.sym} 1520 -240 0 0 {name=l45 lab=PN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MDN l=3.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 1600 -120 0 0 {name=p7 lab=VCN}
T {MSB: on BFM (BFAST with slow edges, from meiba_out), not BFAST, so that
the input tail's PMOS diode grows 3x in step with the mirror's section cut
(meiba_in) at a change into low power (doc/failures.md F11)} 560 -880 0 0 0.2 0.2 {}
C {ipin.sym} 930 -430 0 0 {name=p8 lab=BFM}
T {Shutdown (stage 4b): ENB = 1 bias on (EN through meiba_ctl, no clock). MEI1/MEI2 make
ENBN locally (also for meiba_in's D switch). With ENB low MOFF pulls IREF's gate line to VSS:
every NMOS mirror on it stops (ML1, ML2, MAT, MPD, meiba_biasok's branch); if IREF's source is
still present its 5 uA goes to VSS (IREF is outside every current figure); absent, the line stays
at VSS. MVBP takes VBP to VDD so that the input tail MT and the VCN stack are off, not just starved, and
MVCN takes VCN to VSS: the cascodes MC3/MC4 off, so that D and Y, which ride on OUT in shutdown,
draw nothing through the mirror (with VCN left to MDN's slow decay, 45 nA from OUT at 0.2 V, tt).
MOFF 1u/0.13u: about 0.6 kohm, 3 mV at 5 uA. MVBP, MVCN 1u/0.13u. Both minimum length: only leakage
when off, and their junctions add a few fF to lines that carry tens of pF (IREF's pad) or none of the signal.} 1900 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MEI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 -200 1840 -200 {}
C {lab_pin.sym} 1840 -200 0 0 {name=hgMEI1 lab=ENB}
N 1920 -230 1920 -260 {}
C {lab_pin.sym} 1920 -260 0 1 {name=htMEI1 lab=ENBN}
N 1920 -170 1920 -140 {}
C {lab_pin.sym} 1920 -140 0 1 {name=hbMEI1 lab=VSS}
N 1920 -200 1960 -200 {}
C {lab_pin.sym} 1960 -200 0 1 {name=hwMEI1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MEI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 0 {name=hgMEI2 lab=ENB}
N 1920 -430 1920 -460 {}
C {lab_pin.sym} 1920 -460 0 1 {name=htMEI2 lab=VDD}
N 1920 -370 1920 -340 {}
C {lab_pin.sym} 1920 -340 0 1 {name=hbMEI2 lab=ENBN}
N 1920 -400 1960 -400 {}
C {lab_pin.sym} 1960 -400 0 1 {name=hwMEI2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 -200 2140 -200 {}
C {lab_pin.sym} 2140 -200 0 0 {name=hgMOFF lab=ENBN}
N 2220 -230 2220 -260 {}
C {lab_pin.sym} 2220 -260 0 1 {name=htMOFF lab=IREF}
N 2220 -170 2220 -140 {}
C {lab_pin.sym} 2220 -140 0 1 {name=hbMOFF lab=VSS}
N 2220 -200 2260 -200 {}
C {lab_pin.sym} 2260 -200 0 1 {name=hwMOFF lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 0 {name=hgMVBP lab=ENB}
N 2220 -430 2220 -460 {}
C {lab_pin.sym} 2220 -460 0 1 {name=htMVBP lab=VDD}
N 2220 -370 2220 -340 {}
C {lab_pin.sym} 2220 -340 0 1 {name=hbMVBP lab=VBP}
N 2220 -400 2260 -400 {}
C {lab_pin.sym} 2260 -400 0 1 {name=hwMVBP lab=VDD}
C {ipin.sym} 1700 0 0 0 {name=p9 lab=ENB}
N 1700 0 1800 0 {}
C {lab_pin.sym} 1800 0 0 1 {name=hl1 lab=ENB}
C {opin.sym} 2000 50 0 0 {name=p10 lab=ENBN}
N 1900 50 2000 50 {}
C {lab_pin.sym} 1900 50 0 0 {name=hl2 lab=ENBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MVCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 -200 2440 -200 {}
C {lab_pin.sym} 2440 -200 0 0 {name=hgMVCN lab=ENBN}
N 2520 -230 2520 -260 {}
C {lab_pin.sym} 2520 -260 0 1 {name=htMVCN lab=VCN}
N 2520 -170 2520 -140 {}
C {lab_pin.sym} 2520 -140 0 1 {name=hbMVCN lab=VSS}
N 2520 -200 2560 -200 {}
C {lab_pin.sym} 2560 -200 0 1 {name=hwMVCN lab=VSS}
