v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {meiba_biasok: bias-present flag for the mode sequencer (review T4). IREF's gate line is mirrored into node K
against a weak PMOS threshold current; three inverters square K into BIASOK (1 = IREF present).
BIASOK falls when IREF drops below roughly half its 5 uA. The mirror ratio follows the diode that BFAST
selects in meiba_bias (4u/2u fast, 100u/2u low power), so one threshold serves both modes.
Ports: VDD VSS IREF BFAST BIASOK. Buffer level, outside the drawn core (a schematic).} -450 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -450 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -450 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -420 -180 0 0 {name=p3 lab=IREF}
C {ipin.sym} -420 -525 0 0 {name=p4 lab=BFAST}
C {opin.sym} 1150 -550 0 0 {name=p5 lab=BIASOK}
N -450 -900 1150 -900 {}
N -450 -100 1150 -100 {}
T {BFN = not BFAST: minimum inverter} -380 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -650 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -680 -280 -900 {}
N -280 -650 -250 -650 {}
N -250 -650 -250 -900 {}
N -280 -620 -280 -430 {}
N -280 -370 -280 -100 {}
N -280 -400 -250 -400 {}
N -250 -400 -250 -100 {}
N -320 -650 -320 -400 {}
N -420 -525 -320 -525 {}
N -280 -480 -20 -480 {}
T {MS: low-power section's switch,
on when BFAST = 0; 1u/0.13u,
far below the section's 0.2 uA} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML: low-power section, 4.5u/2u against
the 100u/2u diode: IREF/22, 0.22 uA
(4u tripped at 3.85 uA, fast 0 C)} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=ML l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -510 20 -600 {}
N 20 -450 20 -360 {}
N 20 -300 20 -100 {}
N 20 -480 50 -480 {}
N 20 -330 50 -330 {}
N 50 -480 50 -100 {}
N -20 -330 -60 -330 {}
N -60 -330 -60 -180 {}
T {MF1, MF2: fast section, two 0.3u/2u in series
(0.3u/4u) against the 4u/2u diode: IREF/27,
0.19 uA; in low power they add IREF/330} 240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MF1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -330 0 0 {name=MF2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -480 220 -600 {}
N 220 -420 220 -360 {}
N 220 -300 220 -100 {}
N 220 -450 250 -450 {}
N 220 -330 250 -330 {}
N 250 -450 250 -100 {}
N 180 -450 150 -450 {}
N 180 -330 150 -330 {}
N 150 -450 150 -180 {}
N -420 -180 150 -180 {}
N 20 -600 580 -600 {}
T {MPU1, MPU2: threshold, two 0.15u/40u in series,
gates at VSS: about 0.1 uA (0.07-0.14 over the
corners); BIASOK trips at IREF 1.2-3.4 uA over both
modes and the corners (bench biasok, schematic).
In normal use K sits low and the stack's 0.1 uA
is the leaf's whole supply current} 480 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -680 0 0 {name=MPU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MPU2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -650 420 -600 {}
N 420 -710 420 -770 {}
N 420 -830 420 -900 {}
N 420 -680 450 -680 {}
N 420 -800 450 -800 {}
N 450 -680 450 -900 {}
N 380 -680 350 -680 {}
N 380 -800 350 -800 {}
N 350 -800 350 -680 {}
C {lab_pin.sym} 350 -740 0 0 {name=l1 lab=VSS}
T {first inverter long (0.15u/1u):
little crowbar current while K
passes its threshold slowly} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -650 0 0 {name=MP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -680 620 -900 {}
N 620 -620 620 -480 {}
N 620 -420 620 -100 {}
N 620 -650 650 -650 {}
N 650 -650 650 -900 {}
N 620 -450 650 -450 {}
N 650 -450 650 -100 {}
N 580 -650 580 -450 {}
N 620 -550 780 -550 {}
T {minimum inverter} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -650 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -680 820 -900 {}
N 820 -620 820 -480 {}
N 820 -420 820 -100 {}
N 820 -650 850 -650 {}
N 850 -650 850 -900 {}
N 820 -450 850 -450 {}
N 850 -450 850 -100 {}
N 780 -650 780 -450 {}
N 820 -550 980 -550 {}
T {output 2x: drives the
sequencer's input} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -650 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -680 1020 -900 {}
N 1020 -620 1020 -480 {}
N 1020 -420 1020 -100 {}
N 1020 -650 1050 -650 {}
N 1050 -650 1050 -900 {}
N 1020 -450 1050 -450 {}
N 1050 -450 1050 -100 {}
N 980 -650 980 -450 {}
N 1020 -550 1150 -550 {}
C {lab_wire.sym} -180 -480 0 0 {name=l2 sig_type=std_logic lab=BFN}
C {lab_wire.sym} 300 -600 0 0 {name=l3 sig_type=std_logic lab=K}
C {lab_wire.sym} 700 -550 0 0 {name=l4 sig_type=std_logic lab=KB}
C {lab_wire.sym} 900 -550 0 0 {name=l5 sig_type=std_logic lab=KC}
