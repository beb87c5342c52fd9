v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {meiba_ctl: the mode pins' buffers. MODE (its keeper holds a floating pin low: low power) is squared into
MODEI for the sequencer (rtl/meiba_seq.sv); the sequencer's BSEQ and CSEQ are buffered into BFAST and CFAST
(1 = fast), which drive the core's switch gates. EN (1 on, 0 shutdown; its keeper holds a floating pin low:
shutdown) is buffered at once, with no clock, into ENB (1 = bias on) for the core's bias-cut and hold switches
and the sequencer's EN (which also stops the sequencer's clock at its entry).
Ports: VDD VSS MODE BSEQ CSEQ MODEI BFAST CFAST EN ENB.
Buffer level, outside the drawn core (a schematic): the wire-load estimates on MN, BN, CN and EN1 stay.} -450 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -450 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -450 -100 0 0 {name=p2 lab=VSS}
C {ipin.sym} -450 -550 0 0 {name=p3 lab=MODE}
C {ipin.sym} 570 -550 0 0 {name=p4 lab=BSEQ}
C {ipin.sym} 1220 -550 0 0 {name=p5 lab=CSEQ}
C {opin.sym} 320 -550 0 0 {name=p6 lab=MODEI}
C {opin.sym} 970 -550 0 0 {name=p7 lab=BFAST}
C {opin.sym} 1620 -550 0 0 {name=p8 lab=CFAST}
C {ipin.sym} 1750 -550 0 0 {name=p9 lab=EN}
C {opin.sym} 2520 -550 0 0 {name=p11 lab=ENB}
N -450 -900 2520 -900 {}
N -450 -100 2520 -100 {}
T {MK: keeper, NMOS 0.15u/10u from MODE to VSS,
its gate on MN (high only while MODE reads low).
MODE low: MK on (2.3 uA sat. at tt) holds it low,
overridden by a driver through 1 kohm with
mV to spare. MODE high: MN low, MK off, leakage
only. A floating MODE starts low on its pad's
capacitance while VDD ramps: the inverter reads
it low, MN follows VDD and MK holds it.
Simulated, schematic, tt / slow / fast (bench
benches/pins.sp; run: signoff sim signoff/meiba.toml
pins at each corner, on stage 4b's sheet):
MODE held high via 1 kohm: 0.033 / 0.0007 /
1.7 nA from its source (the former pull-down,
gate at VDD: 2319 nA at tt, doc/failures.md F9);
floating from power-up (2 pF, 1 Gohm to 0.25 V):
0.19 / 0.06 / 1.4 mV at 100 us, MODEI low from
the ramp's end; MODEI follows MODE driven via
1 kohm in 2.6 / 3.5 / 2.2 ns.} -440 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -350 0 1 {name=MK l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -380 -80 -550 {}
N -80 -320 -80 -100 {}
N -80 -350 -110 -350 {}
N -110 -350 -110 -100 {}
N -40 -350 -40 -200 {}
N -40 -200 80 -200 {}
N 80 -200 80 -550 {}
N -450 -550 -20 -550 {}
T {MODE's inverters:
minimum size} -60 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -680 20 -900 {}
N 20 -620 20 -480 {}
N 20 -420 20 -100 {}
N 20 -650 50 -650 {}
N 50 -650 50 -900 {}
N 20 -450 50 -450 {}
N 50 -450 50 -100 {}
N -20 -650 -20 -450 {}
N 20 -550 180 -550 {}
C {lab_wire.sym} 100 -550 0 0 {name=l2 sig_type=std_logic lab=MN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -680 220 -900 {}
N 220 -620 220 -480 {}
N 220 -420 220 -100 {}
N 220 -650 250 -650 {}
N 250 -650 250 -900 {}
N 220 -450 250 -450 {}
N 250 -450 250 -100 {}
N 180 -650 180 -450 {}
N 220 -550 320 -550 {}
T {CW1-3: estimated wire
loads, 5 fF each} 130 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 110 -350 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 110 -380 110 -550 {}
N 110 -320 110 -100 {}
T {BSEQ's buffer: minimum,
then 2x for the bias switches} 610 -800 0 0 0.2 0.2 {}
N 570 -550 630 -550 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -650 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -450 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 -680 670 -900 {}
N 670 -620 670 -480 {}
N 670 -420 670 -100 {}
N 670 -650 700 -650 {}
N 700 -650 700 -900 {}
N 670 -450 700 -450 {}
N 700 -450 700 -100 {}
N 630 -650 630 -450 {}
N 670 -550 830 -550 {}
C {lab_wire.sym} 750 -550 0 0 {name=l3 sig_type=std_logic lab=BN}
C {sg13g2_pr/cap_cpara.sym} 760 -350 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
N 760 -380 760 -550 {}
N 760 -320 760 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -650 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -450 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 870 -680 870 -900 {}
N 870 -620 870 -480 {}
N 870 -420 870 -100 {}
N 870 -650 900 -650 {}
N 900 -650 900 -900 {}
N 870 -450 900 -450 {}
N 900 -450 900 -100 {}
N 830 -650 830 -450 {}
N 870 -550 970 -550 {}
T {CSEQ's buffer: minimum,
then 2x for the Cc switches} 1260 -800 0 0 0.2 0.2 {}
N 1220 -550 1280 -550 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -650 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -450 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -680 1320 -900 {}
N 1320 -620 1320 -480 {}
N 1320 -420 1320 -100 {}
N 1320 -650 1350 -650 {}
N 1350 -650 1350 -900 {}
N 1320 -450 1350 -450 {}
N 1350 -450 1350 -100 {}
N 1280 -650 1280 -450 {}
N 1320 -550 1480 -550 {}
C {lab_wire.sym} 1400 -550 0 0 {name=l4 sig_type=std_logic lab=CN}
C {sg13g2_pr/cap_cpara.sym} 1410 -350 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N 1410 -380 1410 -550 {}
N 1410 -320 1410 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -680 1520 -900 {}
N 1520 -620 1520 -480 {}
N 1520 -420 1520 -100 {}
N 1520 -650 1550 -650 {}
N 1550 -650 1550 -900 {}
N 1520 -450 1550 -450 {}
N 1550 -450 1550 -100 {}
N 1480 -650 1480 -450 {}
N 1520 -550 1620 -550 {}
T {MKE: EN's keeper, as MODE's MK: NMOS 0.15u/10u
from EN to VSS, its gate on EN1 (high only while
EN reads low). EN low: MKE holds it low (shutdown),
overridden by a driver through 1 kohm. EN high:
EN1 low, MKE off, leakage only. A pin floating from
power-up reads low: the buffer stays shut down.
A pin driven high, then left floating, is not
pulled down by MKE (off while EN reads high):
its level follows the pin's own leakage.
Simulated as MODE's, same bench and runs,
tt / slow / fast: EN held high via 1 kohm: 0.033
/ 0.0007 / 1.7 nA from its source; floating from
power-up: 0.19 / 0.06 / 1.4 mV at 100 us, ENB
low from the ramp's end;
ENB follows EN driven via 1 kohm in 2.6 / 3.5 /
2.2 ns.} 1760 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -350 0 1 {name=MKE l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -380 2120 -550 {}
N 2120 -320 2120 -100 {}
N 2120 -350 2090 -350 {}
N 2090 -350 2090 -100 {}
N 2160 -350 2160 -200 {}
N 2160 -200 2280 -200 {}
N 2280 -200 2280 -550 {}
N 1750 -550 2180 -550 {}
T {EN's inverters: minimum, then
2x for ENB's ~35 fF: the core's
bias-cut and hold switch gates
(~20 fF), 10 fF of wire, the
sequencer's EN and the NAND.
ENB's edges (10-90 %): 0.42 /
0.58 / 0.33 ns (same runs)} 2140 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -650 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -450 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -680 2220 -900 {}
N 2220 -620 2220 -480 {}
N 2220 -420 2220 -100 {}
N 2220 -650 2250 -650 {}
N 2250 -650 2250 -900 {}
N 2220 -450 2250 -450 {}
N 2250 -450 2250 -100 {}
N 2180 -650 2180 -450 {}
N 2220 -550 2380 -550 {}
C {lab_wire.sym} 2340 -550 0 0 {name=l5 sig_type=std_logic lab=EN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -650 0 0 {name=MPE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -450 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -680 2420 -900 {}
N 2420 -620 2420 -480 {}
N 2420 -420 2420 -100 {}
N 2420 -650 2450 -650 {}
N 2450 -650 2450 -900 {}
N 2420 -450 2450 -450 {}
N 2450 -450 2450 -100 {}
N 2380 -650 2380 -450 {}
N 2420 -550 2520 -550 {}
T {CW4: estimated wire
load, 5 fF} 2330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2310 -350 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
N 2310 -380 2310 -550 {}
N 2310 -320 2310 -100 {}
