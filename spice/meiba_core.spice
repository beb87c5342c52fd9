* meiba_core: the MEIBA class-AB buffer core (hand-written; the leaves are xschem schematics in xschem/).
* Ports: VDD VSS INP INN OUT IREF BFAST CFAST ENB HOLD
*   INP   follower input (drives Y through M2)      INN  inverting input, the sense pin (the top ties it to OUT)
*   IREF  5 uA bench reference into the pin; its node is VBN, the NMOS mirror gate line
*   BFAST 1 = fast bias (strong inversion), 0 = low-power bias (subthreshold)
*   CFAST 1 = fast compensation (Cc, Rc), 0 = low power (Cc + Cc_LP, Rc + Rc_LP)
*   ENB   1 = bias on; 0 = shutdown: IREF's gate line at VSS (every NMOS mirror off), VBP at VDD, Y
*         (and D through HOLD's tie) on OUT's level (meiba_bias makes ENBN for meiba_out)
*   HOLD  1 = output devices held: X at VDD, MON's gate line YM and GB at VSS, MONB's drain switch
*         off, Y tied to D. OUT high-impedance. At HOLD's fall Y rejoins MON's gates
*         with the tie open, and X is released last (stage 4b: the wake in order, doc/datasheet.md)
* Signal path: meiba_in drives Y (MON gate, Miller node); meiba_aux carries Y to X (MOP gate) with
* gain A_Y; CBAT joins X and Y; Cc + Rc run from OUT to Y; meiba_comp takes BFAST too (its tie of
* Cc_LP's plate in the mixed state, doc/failures.md F11).
* BFM: BFAST with slow edges, made in meiba_out (MB1/MB2) and taken to meiba_in's mirror section
* switches and to meiba_bias's low-power tail diode switch, so that the sections are cut as the bias
* drops and joined as it rises; meiba_out also takes VBN (IREF's gate line) for the slow let-down of
* MONB's gate (doc/failures.md F11: the mode-change jump).
.subckt meiba_core VDD VSS INP INN OUT IREF BFAST CFAST ENB HOLD
xbias VDD VSS IREF BFAST VBP VCP VCN BFM ENB ENBN meiba_bias
xin   VDD VSS INP INN VBP VCN BFM D Y HOLD meiba_in
xaux  VDD VSS D Y X IREF VCP meiba_aux
xout  VDD VSS X OUT BFAST BFM IREF Y HOLD ENBN meiba_out
xcomp VDD VSS Y X OUT CFAST BFAST meiba_comp
.ends meiba_core
