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
C {opin.sym} 1400 -550 0 0 {name=p5 lab=BIASOK}
N -450 -900 1400 -900 {}
N -450 -100 1400 -100 {}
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
0.19 uA; in low power they add IREF/330} 490 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -450 0 0 {name=MF1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -330 0 0 {name=MF2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -480 470 -600 {}
N 470 -420 470 -360 {}
N 470 -300 470 -100 {}
N 470 -450 500 -450 {}
N 470 -330 500 -330 {}
N 500 -450 500 -100 {}
N 430 -450 400 -450 {}
N 430 -330 400 -330 {}
N 400 -450 400 -180 {}
N -420 -180 400 -180 {}
N 20 -600 830 -600 {}
T {MPU1, MPU2: threshold, two 0.15u/40u in series,
gates at VSS: about 0.1 uA (0.07-0.14 over the
corners); BIASOK trips at IREF 1.2-3.4 uA over both
modes and the corners (bench biasok, schematic).
In normal use K sits low and the stack's 0.1 uA
is the leaf's whole supply current} 730 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -680 0 0 {name=MPU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -800 0 0 {name=MPU2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 670 -650 670 -600 {}
N 670 -710 670 -770 {}
N 670 -830 670 -900 {}
N 670 -680 700 -680 {}
N 670 -800 700 -800 {}
N 700 -680 700 -900 {}
N 630 -680 600 -680 {}
N 630 -800 600 -800 {}
N 600 -800 600 -680 {}
C {lab_pin.sym} 600 -740 0 0 {name=l1 lab=VSS}
T {first inverter long (0.15u/1u):
little crowbar current while K
passes its threshold slowly} 810 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -650 0 0 {name=MP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -450 0 0 {name=MN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 870 -680 870 -900 {}
N 870 -620 870 -480 {}
N 870 -420 870 -100 {}
N 870 -650 900 -650 {}
N 900 -650 900 -900 {}
N 870 -450 900 -450 {}
N 900 -450 900 -100 {}
N 830 -650 830 -450 {}
N 870 -550 1030 -550 {}
T {minimum inverter} 1010 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -650 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -450 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1070 -680 1070 -900 {}
N 1070 -620 1070 -480 {}
N 1070 -420 1070 -100 {}
N 1070 -650 1100 -650 {}
N 1100 -650 1100 -900 {}
N 1070 -450 1100 -450 {}
N 1100 -450 1100 -100 {}
N 1030 -650 1030 -450 {}
N 1070 -550 1230 -550 {}
T {output 2x: drives the
sequencer's input} 1210 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -650 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -450 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 -680 1270 -900 {}
N 1270 -620 1270 -480 {}
N 1270 -420 1270 -100 {}
N 1270 -650 1300 -650 {}
N 1300 -650 1300 -900 {}
N 1270 -450 1300 -450 {}
N 1300 -450 1300 -100 {}
N 1230 -650 1230 -450 {}
N 1270 -550 1400 -550 {}
C {lab_wire.sym} -180 -480 0 0 {name=l2 sig_type=std_logic lab=BFN}
C {lab_wire.sym} 550 -600 0 0 {name=l3 sig_type=std_logic lab=K}
C {lab_wire.sym} 950 -550 0 0 {name=l4 sig_type=std_logic lab=KB}
C {lab_wire.sym} 1150 -550 0 0 {name=l5 sig_type=std_logic lab=KC}
