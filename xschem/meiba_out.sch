v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {meiba_out: push-pull output. MOP (gate X) sources, MON (gate Y) sinks; BFM times the mirror sections of meiba_in; HOLD holds both off. Ports: VDD VSS X OUT BFAST BFM VBN Y HOLD.} -300 -680 0 0 0.3 0.3 {}
T {MOP: 104u/0.3u; its rest set-point is MOP:MA6 = 5.2 in W
with MA6 in triode (the loop settles between it and MON's),
1.1 mA with X pulled 0.2 V lower by the aux amplifier;
short L for a small C_X. 104u from 96u in stage 4: the source
row at slow (1.065 mA) after the input tail fell to 27 uA} 900 -610 0 0 0.2 0.2 {}
T {MON: its own device (not a mirror copy), 240u/0.5u in all: L = 0.5u has a lower Vt
than 0.3u here (reverse short-channel), so 1.1 mA flows at Vds 0.14 V well under
the Y ceiling, and the sink half of a swing needs a Y excursion closer to the source
half's (less 2nd harmonic at Y); gate area 98 um2, under 0.15 Cc. Stage 4 (U2):
196u in all, split 5.6u (MONA, gate Y) + 190u (MONB, gate GB), from 6u + 232u: the rest
current falls 20 uA at tt (the sink rows keep 1.075 mA at the fast corner, Y then 0.32 V
against its 0.41 V ceiling; scratch sweep of the core, doc/failures.md F10). In low power GB is
held at VSS, so MON shrinks 1:30 while the mirror's density grows 14:1 (D rises
about 0.11 V); with the aux amplifier now working in low power the loop settles
nearer MOP's set-point, and MONA's 5.6u keeps the low-power rest current near 4 uA
with MA6 at 20.3u (8u gave 6.2 uA with the first bias)} 780 180 0 0 0.2 0.2 {}
T {MTN/MTP: gate from Y to GB in fast mode, 10u and 4u /0.13u:
under 1 kohm into MONB's 1 pF, a pole near 100 MHz;
MI1/MI2 make BFN locally} 200 180 0 0 0.2 0.2 {}
N -300 -500 1220 -500 {}
N -300 140 1080 140 {}
N 260 -400 1180 -400 {}
N 1220 -500 1220 -430 {}
N 1220 -430 1220 -400 {}
N 1220 -370 1220 -40 {}
N 880 -40 1080 -40 {}
N 1080 -40 1220 -40 {}
N 1220 -40 1460 -40 {}
N 1080 10 1080 -40 {}
N 1080 40 1080 70 {}
N 1080 70 1080 140 {}
N 880 10 880 -20 {}
C {lab_pin.sym} 880 -20 0 1 {name=hl8 lab=SM}
N 260 -260 420 -260 {}
N 420 -260 660 -260 {}
N 660 -260 1000 -260 {}
N 1000 -260 1000 40 {}
N 1000 40 1040 40 {}
N 420 -260 420 -210 {}
N 420 -150 420 -110 {}
N 420 -180 426 -180 {}
N 426 -180 426 -225 {}
N 426 -225 500 -225 {}
N 660 -260 660 -210 {}
N 660 -150 660 -110 {}
N 660 -180 666 -180 {}
N 666 -180 666 -135 {}
N 666 -135 740 -135 {}
N 420 -110 660 -110 {}
N 660 -110 800 -110 {}
N 800 -110 800 40 {}
N 800 40 840 40 {}
N 420 -110 420 10 {}
N 20 -180 200 -180 {}
N 200 -180 380 -180 {}
N 200 -180 200 40 {}
N 20 -500 20 -430 {}
N 20 -430 20 -400 {}
N 20 -370 20 -180 {}
N 20 -180 20 10 {}
N 20 40 20 70 {}
N 20 70 20 140 {}
N -20 -400 -20 -220 {}
N -20 -220 -20 40 {}
N -300 -220 -20 -220 {}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 260 -400 0 0 {name=p3 lab=X}
C {lab_pin.sym} 260 -260 0 0 {name=hl0 lab=YM}
C {iopin.sym} 1460 -40 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=BFAST}
C {lab_wire.sym} 560 -110 0 0 {name=l15 lab=GB}
C {lab_wire.sym} 140 -180 0 0 {name=l27 lab=BFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MOP l=0.3u w=104u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 40 0 0 {name=MONA l=0.5u w=5.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 0 {name=MONB l=0.5u w=190u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MTN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l14 lab=BFAST}
C {lab_pin.sym} 740 -135 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -225 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MPD l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB1/MB2: BFM, BFAST once more (from BFN), drives the mirror's section
switches MS3/MS4 in meiba_in (doc/failures.md F11). At BFAST's fall the
bias drops 25:1 in about 30 ns (IREF's node and MD1); cut sooner, the
mirror's 2u sections carry the fast current, D jumps 0.15 V, the aux
pair pulls X down and MOP sources 0.8 mA. MB1 0.15u/6u: BFM crosses
0.45 V 33 ns after BFAST falls (tt). MB2 0.15u/8u: the sections join
74 ns after BFAST rises, as the fast current arrives. Swept on the
follow bench (schematic, tt, change into low power / into fast mode
at IN = 0.35 V): MB1 3u/6u/10u cut at 18/33/55 ns, 45/31/29 mV;
MB2 2u/8u/16u join at 20/74/151 ns, 23/19/13 mV, but 16u gave
43 mV at the slow corner. No static current. Stage 4's bias leaf
(MSB on BFM too) moved it: MB1 4.5u, swept 3u to 8u on the change into
low power at the six low-power corners (scratch, schematic): 4.5u-5u
keep the jump under 50 mV at both IN levels (F11).} 1500 -760 0 0 0.2 0.2 {}
N 1220 -500 1670 -500 {}
N 1080 140 1670 140 {}
N 1670 -500 1670 -430 {}
N 1670 -430 1670 -400 {}
N 1670 -370 1670 -180 {}
N 1670 -180 1670 10 {}
N 1670 40 1670 70 {}
N 1670 70 1670 140 {}
N 1630 -400 1630 -180 {}
N 1630 -180 1630 40 {}
N 1560 -180 1630 -180 {}
N 1670 -180 1800 -180 {}
C {opin.sym} 1800 -180 0 0 {name=p7 lab=BFM}
C {lab_pin.sym} 1560 -180 0 0 {name=l30 lab=BFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -400 0 0 {name=MB2 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 40 0 0 {name=MB1 l=4.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 40 200 110 {}
N 200 110 380 110 {}
N 340 40 380 40 {}
N 420 70 420 80 {}
N 420 110 420 140 {}
N 420 40 460 40 {}
C {ipin.sym} 340 40 0 0 {name=p8 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 110 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 40 0 1 {name=l31 lab=VSS}
C {lab_wire.sym} 420 75 0 0 {name=l32 lab=PDS}
T {MPD/MPS: in low power GB is let down, not pulled: MPD (0.15u/20u on the
IREF gate line VBN, a few nA) discharges MONB's gate over some 20 us once
BFAST falls, so MONB's sink current falls while the low-power loop lifts X
and MOP's current with it (doc/failures.md F11; MPD was 1u/0.13u on BFN,
GB at VSS in a few ns: the jump into low power). MPS (on BFN) cuts MPD in
fast mode, where GB is Y. GB ends at VSS in low power: MONB off} 200 240 0 0 0.2 0.2 {}
T {Hold (stage 4b, HOLD = 1: shutdown, and the wake until the sequencer's count). MON's gate
line YM (MONA, and MONB through MTN/MTP in fast mode) is Y through the gate MGN/MGP, cut
while HOLD stands, and held at VSS by MYZ; MGZ holds GB at VSS (in low power MPD, on the cut
IREF line, no longer does); MXH holds X at VDD. So MON and MOP conduct nothing and OUT is
high-impedance, and MON stays off while X is held and Y rides on D at the wake (review X2).
At HOLD's fall MGP joins YM to Y with MYD's tie opening (meiba_in), and MGN and MXH follow
through the local inverter MHI1/MHI2: X is released last, with D - Y near 0 (U1).
MGN/MGP 10u and 4u /0.13u as MTN/MTP: in series with them into MONB's 1 pF, the pair's
tens of ohms keep that pole near 1 GHz; the junctions add about 15 fF to Y.
MXH 2u/0.13u: holds X within about 10 mV of VDD against MA1's half of the aux tail
(12 uA) while the bias is back and the hold stands. MYZ, MGZ 1u/0.13u: only discharge.} 2100 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MHI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -100 2040 -100 {}
C {lab_pin.sym} 2040 -100 0 0 {name=hgMHI1 lab=HOLD}
N 2120 -130 2120 -160 {}
C {lab_pin.sym} 2120 -160 0 1 {name=htMHI1 lab=HOLDN}
N 2120 -70 2120 -40 {}
C {lab_pin.sym} 2120 -40 0 1 {name=hbMHI1 lab=VSS}
N 2120 -100 2160 -100 {}
C {lab_pin.sym} 2160 -100 0 1 {name=hwMHI1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MHI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 -300 2040 -300 {}
C {lab_pin.sym} 2040 -300 0 0 {name=hgMHI2 lab=HOLD}
N 2120 -330 2120 -360 {}
C {lab_pin.sym} 2120 -360 0 1 {name=htMHI2 lab=VDD}
N 2120 -270 2120 -240 {}
C {lab_pin.sym} 2120 -240 0 1 {name=hbMHI2 lab=HOLDN}
N 2120 -300 2160 -300 {}
C {lab_pin.sym} 2160 -300 0 1 {name=hwMHI2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MGN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 -100 2340 -100 {}
C {lab_pin.sym} 2340 -100 0 0 {name=hgMGN lab=HOLDN}
N 2420 -130 2420 -160 {}
C {lab_pin.sym} 2420 -160 0 1 {name=htMGN lab=Y}
N 2420 -70 2420 -40 {}
C {lab_pin.sym} 2420 -40 0 1 {name=hbMGN lab=YM}
N 2420 -100 2460 -100 {}
C {lab_pin.sym} 2460 -100 0 1 {name=hwMGN lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 -300 2340 -300 {}
C {lab_pin.sym} 2340 -300 0 0 {name=hgMGP lab=HOLD}
N 2420 -330 2420 -360 {}
C {lab_pin.sym} 2420 -360 0 1 {name=htMGP lab=Y}
N 2420 -270 2420 -240 {}
C {lab_pin.sym} 2420 -240 0 1 {name=hbMGP lab=YM}
N 2420 -300 2460 -300 {}
C {lab_pin.sym} 2460 -300 0 1 {name=hwMGP lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MYZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 -100 2640 -100 {}
C {lab_pin.sym} 2640 -100 0 0 {name=hgMYZ lab=HOLD}
N 2720 -130 2720 -160 {}
C {lab_pin.sym} 2720 -160 0 1 {name=htMYZ lab=YM}
N 2720 -70 2720 -40 {}
C {lab_pin.sym} 2720 -40 0 1 {name=hbMYZ lab=VSS}
N 2720 -100 2760 -100 {}
C {lab_pin.sym} 2760 -100 0 1 {name=hwMYZ lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MGZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 -100 2940 -100 {}
C {lab_pin.sym} 2940 -100 0 0 {name=hgMGZ lab=HOLD}
N 3020 -130 3020 -160 {}
C {lab_pin.sym} 3020 -160 0 1 {name=htMGZ lab=GB}
N 3020 -70 3020 -40 {}
C {lab_pin.sym} 3020 -40 0 1 {name=hbMGZ lab=VSS}
N 3020 -100 3060 -100 {}
C {lab_pin.sym} 3060 -100 0 1 {name=hwMGZ lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MXH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2680 -300 2640 -300 {}
C {lab_pin.sym} 2640 -300 0 0 {name=hgMXH lab=HOLDN}
N 2720 -330 2720 -360 {}
C {lab_pin.sym} 2720 -360 0 1 {name=htMXH lab=VDD}
N 2720 -270 2720 -240 {}
C {lab_pin.sym} 2720 -240 0 1 {name=hbMXH lab=X}
N 2720 -300 2760 -300 {}
C {lab_pin.sym} 2760 -300 0 1 {name=hwMXH lab=VDD}
C {ipin.sym} 1900 100 0 0 {name=p4 lab=Y}
N 1900 100 2000 100 {}
C {lab_pin.sym} 2000 100 0 1 {name=hl3 lab=Y}
C {ipin.sym} 1900 160 0 0 {name=p9 lab=HOLD}
N 1900 160 2000 160 {}
C {lab_pin.sym} 2000 160 0 1 {name=hl4 lab=HOLD}
N 880 70 880 100 {}
C {lab_pin.sym} 880 100 0 1 {name=hl5 lab=VSS}
N 880 40 920 40 {}
C {lab_pin.sym} 920 40 0 1 {name=hl6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=MSS l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3280 -100 3240 -100 {}
C {lab_pin.sym} 3240 -100 0 0 {name=hgMSS lab=SQ}
N 3320 -130 3320 -160 {}
C {lab_pin.sym} 3320 -160 0 1 {name=htMSS lab=OUT}
N 3320 -70 3320 -40 {}
C {lab_pin.sym} 3320 -40 0 1 {name=hbMSS lab=SM}
N 3320 -100 3360 -100 {}
C {lab_pin.sym} 3360 -100 0 1 {name=hwMSS lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -400 0 0 {name=MYO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3280 -400 3240 -400 {}
C {lab_pin.sym} 3240 -400 0 0 {name=hgMYO lab=ENBN}
N 3320 -430 3320 -460 {}
C {lab_pin.sym} 3320 -460 0 1 {name=htMYO lab=Y}
N 3320 -370 3320 -340 {}
C {lab_pin.sym} 3320 -340 0 1 {name=hbMYO lab=OUT}
N 3320 -400 3360 -400 {}
C {lab_pin.sym} 3360 -400 0 1 {name=hwMYO lab=VSS}
C {ipin.sym} 1900 220 0 0 {name=p10 lab=ENBN}
N 1900 220 2000 220 {}
C {lab_pin.sym} 2000 220 0 1 {name=hl7 lab=ENBN}
T {MSS (on SQ, below): MONB's drain switch, off while the output is held. MONB (190u/0.5u, the
reverse short-channel Vt) leaks 127 nA at Vgs = 0 with OUT at 1.2 V (tt, the device alone), past
the shutdown leak's 0.1 uA; with MSS off above it the stack leaks 3.4 nA (scratch op, tt).
240u/0.13u in 24 fingers of 10u as MONB's: about 3 ohm on, 3 mV at the 1.1 mA sink. On the drain
side, not the source: in saturation MONB's gm is not degenerated by it (THD at tt, schematic,
scratch: -56.52 dB without the switch, -56.26 with it under the source, -56.50 above the drain;
sink at fast 1.075 mA). MHI1/MHI2 2u/4u (they drove its 0.4 pF at first).
MYO (on ENBN): in shutdown Y rides on OUT, so that Cc holds no charge that the wake must move
through a high-impedance OUT: at the wake Y goes from OUT's level to D's, not from VSS, and OUT
is not kicked through Cc (1 Mohm with 5 pF in low power: 0.11 V with Y from VSS, scratch, tt).} 3200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MQP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 300 2040 300 {}
C {lab_pin.sym} 2040 300 0 0 {name=qgMQP1 lab=HOLD}
N 2120 270 2120 240 {}
C {lab_pin.sym} 2120 240 0 1 {name=qtMQP1 lab=VDD}
N 2120 330 2120 360 {}
C {lab_pin.sym} 2120 360 0 1 {name=qbMQP1 lab=SQ1}
N 2120 300 2160 300 {}
C {lab_pin.sym} 2160 300 0 1 {name=qwMQP1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MQP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 500 2040 500 {}
C {lab_pin.sym} 2040 500 0 0 {name=qgMQP2 lab=SQB}
N 2120 470 2120 440 {}
C {lab_pin.sym} 2120 440 0 1 {name=qtMQP2 lab=SQ1}
N 2120 530 2120 560 {}
C {lab_pin.sym} 2120 560 0 1 {name=qbMQP2 lab=SQ}
N 2120 500 2160 500 {}
C {lab_pin.sym} 2160 500 0 1 {name=qwMQP2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MQN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 500 2340 500 {}
C {lab_pin.sym} 2340 500 0 0 {name=qgMQN1 lab=HOLD}
N 2420 470 2420 440 {}
C {lab_pin.sym} 2420 440 0 1 {name=qtMQN1 lab=SQ}
N 2420 530 2420 560 {}
C {lab_pin.sym} 2420 560 0 1 {name=qbMQN1 lab=VSS}
N 2420 500 2460 500 {}
C {lab_pin.sym} 2460 500 0 1 {name=qwMQN1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MQN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 500 2640 500 {}
C {lab_pin.sym} 2640 500 0 0 {name=qgMQN2 lab=SQB}
N 2720 470 2720 440 {}
C {lab_pin.sym} 2720 440 0 1 {name=qtMQN2 lab=SQ}
N 2720 530 2720 560 {}
C {lab_pin.sym} 2720 560 0 1 {name=qbMQN2 lab=VSS}
N 2720 500 2760 500 {}
C {lab_pin.sym} 2760 500 0 1 {name=qwMQN2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2980 300 2940 300 {}
C {lab_pin.sym} 2940 300 0 0 {name=qgMRP1 lab=BFAST}
N 3020 270 3020 240 {}
C {lab_pin.sym} 3020 240 0 1 {name=qtMRP1 lab=VDD}
N 3020 330 3020 360 {}
C {lab_pin.sym} 3020 360 0 1 {name=qbMRP1 lab=SQ2}
N 3020 300 3060 300 {}
C {lab_pin.sym} 3060 300 0 1 {name=qwMRP1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2980 500 2940 500 {}
C {lab_pin.sym} 2940 500 0 0 {name=qgMRP2 lab=SQ}
N 3020 470 3020 440 {}
C {lab_pin.sym} 3020 440 0 1 {name=qtMRP2 lab=SQ2}
N 3020 530 3020 560 {}
C {lab_pin.sym} 3020 560 0 1 {name=qbMRP2 lab=SQB}
N 3020 500 3060 500 {}
C {lab_pin.sym} 3060 500 0 1 {name=qwMRP2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3280 500 3240 500 {}
C {lab_pin.sym} 3240 500 0 0 {name=qgMRN1 lab=BFAST}
N 3320 470 3320 440 {}
C {lab_pin.sym} 3320 440 0 1 {name=qtMRN1 lab=SQB}
N 3320 530 3320 560 {}
C {lab_pin.sym} 3320 560 0 1 {name=qbMRN1 lab=VSS}
N 3320 500 3360 500 {}
C {lab_pin.sym} 3360 500 0 1 {name=qwMRN1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3580 500 3540 500 {}
C {lab_pin.sym} 3540 500 0 0 {name=qgMRN2 lab=SQ}
N 3620 470 3620 440 {}
C {lab_pin.sym} 3620 440 0 1 {name=qtMRN2 lab=SQB}
N 3620 530 3620 560 {}
C {lab_pin.sym} 3620 560 0 1 {name=qbMRN2 lab=VSS}
N 3620 500 3660 500 {}
C {lab_pin.sym} 3660 500 0 1 {name=qwMRN2 lab=VSS}
T {SQ, MSS's gate: a NOR latch, reset by HOLD, set by BFAST. MSS is off while HOLD stands
(shutdown and the wake's hold), comes on at the release into fast mode or at BFAST's first rise
after a release into low power, and then stays on, through changes into low power too (there
MONB's gate is let down over some 20 us, F11, and MONB must keep its drain). Woken into low power,
MONB's gate is at VSS and MSS stays off: its gate's 1.2 V edge, through its overlap onto MONB's
drain SM and OUT, kicked a high-impedance OUT by 40 mV at 1 Mohm with 5 pF (scratch, tt).
MQP1/MQP2 4u, MQN1/MQN2 2u: SQ drives MSS's 0.4 pF in about a nanosecond; MRP 1u, MRN 0.5u.} 2100 650 0 0 0.2 0.2 {}
