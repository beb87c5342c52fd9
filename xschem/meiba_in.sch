v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {meiba_in: first stage. PMOS pair M1 (INN, diode side D) / M2 (INP, drives Y) in their own n-well, tied to VDD
(the body effect raises |Vtp| and with it the Y ceiling IN + |Vtp| that MON's sink swing needs),
PMOS tail MT, NMOS mirror M3/M4 with cascodes MC3/MC4 (low-voltage form: M3's gate is D, the cascode's drain).
Ports: VDD VSS INP INN VBP VCN BFAST D Y HOLD. Y is the Miller node and MON's gate; D equals Y at rest.} -560 -940 0 0 0.3 0.3 {}
T {MT: 11 fingers of MPBA (22u/1u ng11, 2u fingers as MPBA's): 27 uA fast, 0.25 uA low power (meiba_bias); wide for a small Vsd at 1.08 V, IN = 0.35 V} 420 -650 0 0 0.2 0.2 {}
T {M1/M2: 80u/1.5u, 15 uA each near weak inversion (gm1 sets GBW = gm1/2 pi Cc, and the THD: the Y
harmonics reach the input divided by gm1/(w Cc)); 120 um2 each for 1/f noise at 100 kHz; L 1.5u for ro} 1000 -500 0 0 0.2 0.2 {}
T {MC3/MC4: cascodes, 20u/0.5u (low Vgs); the kit's NMOS has ro of only about 150 kohm at 15 uA
at any L, so the plain mirror left A_I near 30 dB; the cascode lifts it to about 45 dB} 1000 -360 0 0 0.2 0.2 {}
T {M3/M4: 28u/2u in all, moderate inversion at 15 uA: D = Y about 0.26 V fast, low enough that MON (Y)
has the headroom to sink 1.1 mA below the Y ceiling at IN = 0.14 V; 56 um2 a side for 1/f noise.
Each is split 2u (A, always) + 26u (B, cut by MS3/MS4 in low power): in low power the mirror runs at
14x the density, so D rises by n UT ln 14 (about 0.1 V) and the aux tail keeps its headroom (R3)} 1000 -230 0 0 0.2 0.2 {}
T {MS3/MS4: 40u/0.13u switches under M3B/M4B, on in fast mode (drop estimated near 1 mV, equal on both sides)} -560 80 0 0 0.2 0.2 {}
N -560 -720 300 -720 {}
N -560 40 820 40 {}
N -560 -620 260 -620 {}
N 300 -720 300 -650 {}
N 300 -650 300 -620 {}
N 300 -590 300 -540 {}
N 0 -540 300 -540 {}
N 300 -540 600 -540 {}
N 0 -540 0 -490 {}
N 600 -540 600 -490 {}
N -560 -460 -40 -460 {}
N 0 -460 6 -460 {}
N 6 -460 6 -505 {}
N 6 -505 80 -505 {}
N 420 -460 560 -460 {}
N 600 -460 606 -460 {}
N 606 -460 606 -505 {}
N 606 -505 680 -505 {}
N 0 -430 0 -390 {}
N 0 -390 0 -350 {}
N 0 -390 -320 -390 {}
N -320 -390 -320 -180 {}
N -320 -180 -260 -180 {}
N 0 -390 300 -390 {}
N 300 -390 440 -390 {}
N 300 -390 300 -265 {}
N 300 -265 300 -180 {}
N 300 -265 900 -265 {}
N 900 -265 900 -180 {}
N 900 -180 860 -180 {}
N 40 -180 300 -180 {}
N 300 -180 560 -180 {}
N 600 -430 600 -400 {}
N 600 -400 600 -350 {}
N 600 -400 960 -400 {}
N 40 -320 220 -320 {}
N 220 -320 560 -320 {}
N 140 -260 220 -260 {}
N 220 -260 220 -320 {}
N 0 -320 -6 -320 {}
N -6 -320 -6 -275 {}
N -6 -275 -80 -275 {}
N 600 -320 606 -320 {}
N 606 -320 606 -365 {}
N 606 -365 680 -365 {}
N 0 -290 0 -240 {}
N 0 -240 0 -210 {}
N 0 -240 -220 -240 {}
N -220 -240 -220 -210 {}
N 600 -290 600 -240 {}
N 600 -240 600 -210 {}
N 600 -240 820 -240 {}
N 820 -240 820 -210 {}
N 0 -180 0 -150 {}
N 0 -150 0 40 {}
N 600 -180 600 -150 {}
N 600 -150 600 40 {}
N -220 -180 -214 -180 {}
N -214 -180 -214 -135 {}
N -214 -135 -140 -135 {}
N -220 -150 -220 -90 {}
N 820 -180 814 -180 {}
N 814 -180 814 -135 {}
N 814 -135 740 -135 {}
N 820 -150 820 -90 {}
N -560 -60 -260 -60 {}
N -220 -60 -220 -30 {}
N -220 -30 -220 40 {}
N 820 -60 820 -30 {}
N 820 -30 820 40 {}
C {iopin.sym} -560 -720 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} 420 -460 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 -460 0 0 {name=p4 lab=INN}
C {ipin.sym} -560 -620 0 0 {name=p5 lab=VBP}
C {ipin.sym} 140 -260 0 0 {name=p6 lab=VCN}
C {ipin.sym} -560 -60 0 0 {name=p9 lab=BFAST}
C {opin.sym} 440 -390 0 0 {name=p7 lab=D}
C {opin.sym} 960 -400 0 0 {name=p8 lab=Y}
C {lab_wire.sym} 150 -540 0 0 {name=l3 lab=TAIL}
C {lab_wire.sym} -110 -240 0 0 {name=l15 lab=K3}
C {lab_wire.sym} 720 -240 0 0 {name=l19 lab=K4}
C {lab_wire.sym} -220 -110 0 0 {name=l37 lab=S3}
C {lab_wire.sym} 820 -110 0 0 {name=l41 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -620 0 0 {name=MT l=1u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -460 0 0 {name=M1 l=1.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -505 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -460 0 0 {name=M2 l=1.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -505 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 1 {name=MC3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -275 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -320 0 0 {name=MC4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -365 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -180 0 1 {name=M3A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -180 0 0 {name=M4A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -180 0 0 {name=M3B l=2u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -135 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -180 0 1 {name=M4B l=2u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -135 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -60 0 0 {name=MS3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 1 {name=MS4 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -60 0 1 {name=l48 lab=BFAST}
T {Shutdown and wake (stage 4b). MYD (on HOLD): Y tied to D while the output is held. In shutdown
both then ride on OUT (MYO in meiba_out), so that neither floats (review M2) and Cc holds no charge
that the wake must move through a high-impedance OUT; at the wake, with the bias back, Y goes with
D to the mirror's own level, so that at HOLD's fall the aux pair sees D - Y near 0 when X is
released (U1). (D at VSS in shutdown instead: Y, joined to it at the bias's return, fell from OUT's
level and kicked OUT down by 17 mV through Cc, 1 Mohm and 5 pF in low power, scratch, tt.)
MYD 2u/0.13u: the tie carries the pair's imbalance, up to half the tail (15 uA) with a few mV;
off, it adds a few fF of junction to D and Y.} 1300 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MYD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -300 1540 -300 {}
C {lab_pin.sym} 1540 -300 0 0 {name=hgMYD lab=HOLD}
N 1620 -330 1620 -360 {}
C {lab_pin.sym} 1620 -360 0 1 {name=htMYD lab=Y}
N 1620 -270 1620 -240 {}
C {lab_pin.sym} 1620 -240 0 1 {name=hbMYD lab=D}
N 1620 -300 1660 -300 {}
C {lab_pin.sym} 1660 -300 0 1 {name=hwMYD lab=VSS}
C {ipin.sym} 1100 -40 0 0 {name=p11 lab=HOLD}
N 1100 -40 1200 -40 {}
C {lab_pin.sym} 1200 -40 0 1 {name=hl2 lab=HOLD}
