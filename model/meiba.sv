`timescale 1ns / 1ps
// meiba_model: real-number model of the MEIBA buffer with its mode pin (hand-written SystemVerilog,
// Icarus: iverilog -g2012). MODE 1 is fast, 0 (and x or z: the pin has a weak pull-down) low power.
// The buffer is a unity-gain follower (INN tied to OUT at the load) driving RL parallel CL returned
// to VL = 0.25 V.
//
// The model is the circuit's own two-stage Miller loop, one state a node, quantities taken from
// their rest values (vo = OUT - VL; vy, vx and vc likewise):
//
//   input error   e    = IN + vos + vn - OUT            vos offset, vn input noise (white, seeded)
//   first stage   i1   = gm1 e, held within [-SRf Cc, +SRr Cc]        gm1 = 2 pi GBW Cc (slew per
//                                                                     direction: the Miller current)
//   Miller node Y (the first stage's output and MON's gate; Cc in series with Rc from OUT):
//                 ic   = (vo - vy - vc) / Rc                           current from OUT into Y
//                 Cc dvc/dt = ic                                       vc: voltage across Cc
//                 ic   = i1 - gm1 es(vy) + CY dvy/dt                   es(vy): the input error that
//                        holds Y at vy at DC (the first stage's static characteristic, so that its
//                        gain A1 = -1/es'(vy) follows Y; at rest A1 = -1/es'(0))
//   output stage  tx dvx/dt = vy - kff ef(e) - vx                      the drive of MOP and MON
//                        lags Y by tx (the auxiliary amplifier and node X). ef(e) = e^3/(e^2 + EC^2)
//                        for e > 0, else 0 (EC = 10 mV): the auxiliary pair compares Y with the
//                        mirror node D, which follows the input error, so a large rising error
//                        drives MOP beyond what Y asks; nil in small signal
//                 io   = Gs(vx), held within [-Isnk, +Isrc]            Gs: the output stage's static
//                        characteristic, stage current against Y (decreasing: Y up, MON on)
//   output node   io   = CL dvo/dt + vo (1/RL + Go) + ic               Go: the stage's output
//                                                                      conductance
//
// At DC the loop gives e = es(vy) and io = Gs(vy): the follower's static error against load current
// is the measured one, per direction, and at 20 kHz the error is the loop's (gm1/Cc over frequency
// and Gs' at the instantaneous current), as in the transistors. Both curves are one table per mode,
// taken from a slow sweep into 100 ohm: Y - Y0 (vy), load current (io) and Y0-referred input error
// (es), with the stage current at rest gm = -Gs'(0). The loop gain into RL and CL then is
//   T(s) = gm1 (G(s) - Yc) / ((s CL + 1/RL + Go)(Yc + G1 + s CY) + Yc (G1 + s CY) + G(s) Yc)
// with Yc = s Cc / (1 + s Rc Cc), G(s) = gm / (1 + s tx) and G1 = gm1 / A1: model/model_bench.tcl
// fits GBW, tx, Rc, CY and Go to the transistors' loop gain at two loads, and kff to the 1%
// settling of a large rising step (doc/model.md).
//
// Integration: backward Euler with a fixed step DT, the two node equations (Y and OUT) solved
// together by Newton at every step. DT = 1 ns: the fastest time constants of the loop are the
// output lag tx (about 10 ns), Rc Cc (about 30 ns) and the closed loop into 300 pF (about 35 ns),
// so each spans ten steps or more and the 1% settling of a step (about 0.3 us) is resolved to 1 ns;
// backward Euler stays stable for any load, CL = 0 included; a 20 kHz tone gets 50,000 steps a
// period and its tenth harmonic 5,000. Run at 0.5 and 2 ns (a copy of this file), the compared step
// settled 0.3% earlier and 0.7% later, and the THD without the input noise held to 0.001 dB
// (doc/model.md).
//
// Parameters: every one has a default, the extracted core at the typical corner (tt, 1.2 V, 27 C),
// fitted by model/model_bench.tcl in the run written below each block and written here by
// model/update_defaults.py from that run's parameter file (the rest of this file is hand-written).
// At run time a parameter file
// overrides them: +meiba_params=FILE, lines "name value" ('#' starts a comment; `corner` and `run`
// name where the file came from); a mode's table is replaced as a whole by its `fast_tbl` or `lp_tbl`
// lines "vy_V io_A es_V". An unknown name, a short line or an unreadable file stops the simulation,
// as does a step whose Newton iteration does not converge.
//
// The model: no supply dependence (the corner's parameters carry it), no mode-change glitch (the
// parameters switch at once with MODE), no 1/f noise (white at the density measured), IREF assumed
// present.
module meiba_model #(
  // ---- the load, returned to 0.25 V ---------------------------------------------------------------
  parameter real RL = 1.0e3,                      // ohm
  parameter real CL = 300.0e-12,                  // farad
  parameter int  NOISE_SEED = 1,                  // fixed seed of the input noise
  // ---- fast mode (MODE = 1). Defaults: the extracted core at tt (tt, 1.2 V, 27 C), fitted by
  //      model/model_bench.tcl in `signoff sim <meiba.toml with the model bench> model --corner tt
  //      --samples 0` on commit 7c261e8 with the model files, 2026-12-25 (doc/model.md) ------------
  parameter real FAST_GBW_HZ      = 5.191894e+06, // gm1 / (2 pi Cc)
  parameter real FAST_CC_F        = 7.561500e-12, // Cc: four 35.5 um MIM units (the design's, not fitted)
  parameter real FAST_RC_OHM      = 3.081922e+03, // resistor of the Miller branch (fitted: the zero)
  parameter real FAST_CY_F        = 6.249813e-13, // capacitance at Y (fitted)
  parameter real FAST_TX_S        = 8.424791e-09, // lag of the output stage behind Y (fitted)
  parameter real FAST_KFF         = 4.687500e-01, // drive from a large rising error (fitted)
  parameter real FAST_GO_S        = 2.091356e-04, // output conductance (fitted)
  parameter real FAST_SR_RISE_VPS = 5.107100e+06, // slew, rising: Miller current SR Cc at most
  parameter real FAST_SR_FALL_VPS = 2.407490e+06, // slew, falling
  parameter real FAST_ISRC_A      = 3.507295e-03, // current limit, sourcing (static error 10 mV)
  parameter real FAST_ISNK_A      = 1.845607e-03, // current limit, sinking
  parameter real FAST_VOS_V       = 4.753950e-05,// input offset (OUT - IN at 0.25 V, no load)
  parameter real FAST_EN_VRTHZ    = 2.092910e-08, // input noise density (100 kHz, IN = 0.25 V, 1 Mohm with 300 pF)
  // ---- low-power mode (MODE = 0), same run ---------------------------------------------------------
  parameter real LP_GBW_HZ        = 4.038980e+04,
  parameter real LP_CC_F          = 1.645500e-11, // Cc + Cc_LP: four 35.5 um and four 38.5 um MIM units
  parameter real LP_RC_OHM        = 1.454447e+05,
  parameter real LP_CY_F          = 1.000000e-14,
  parameter real LP_TX_S          = 4.500987e-07,
  parameter real LP_KFF           = 0.0,
  parameter real LP_GO_S          = 9.414807e-06,
  parameter real LP_SR_RISE_VPS   = 9.869670e+03,
  parameter real LP_SR_FALL_VPS   = 3.435550e+04,
  parameter real LP_ISRC_A        = 5.728564e-03,
  parameter real LP_ISNK_A        = 1.131413e-04,
  parameter real LP_VOS_V         = 5.401450e-04,
  parameter real LP_EN_VRTHZ      = 2.664940e-07  // at 1 kHz, IN = 0.25 V, 1 Mohm with 300 pF
) (
  input  logic MODE,
  input  real  IN,
  output real  OUT
);
  localparam real DT_NS = 1.0;                // the fixed step (see above)
  localparam real H     = DT_NS * 1.0e-9;     // the same in seconds
  localparam real VL    = 0.25;               // the loads' return
  localparam real PI    = 3.14159265358979323846;
  localparam real EC    = 10.0e-3;            // where the rising-error drive turns linear
  localparam int  TMAX  = 256;                // largest table
  localparam int  FAST  = 1, LP = 0;          // index of the parameter sets

  // ---- parameter sets, indexed by mode; the defaults above, then the file ------------------------
  real gbw [0:1], cc [0:1], rc [0:1], cy [0:1], tx [0:1], go [0:1], kff [0:1];
  real srr [0:1], srf [0:1], isrc [0:1], isnk [0:1], vos [0:1], en [0:1];
  int  tn [0:1];                              // table length
  real tvy [0:1][0:TMAX-1];                   // Y - Y0, increasing
  real tio [0:1][0:TMAX-1];                   // stage current at that Y (sourcing positive)
  real tes [0:1][0:TMAX-1];                   // input error e that holds Y there at DC

  // ---- states ---------------------------------------------------------------------------------------
  real vy, vx, vc;                            // Y, the output stage's drive, the voltage across Cc
  int  seed;
  real gauss_spare;
  bit  gauss_have;

  // ---- tables: value and slope of the linear interpolation (extrapolated beyond the ends) ----------
  // col 0: io against vy (Gs), col 1: es against vy. The search starts at the segment used last
  // (the signal moves little in one step).
  int hint [0:1];
  task tbl(input int m, input int col, input real v, output real y, output real slope);
    int lo, last;
    real x0, x1, y0, y1;
    last = tn[m] - 2;
    lo = hint[col];
    if (lo > last) lo = last;
    while (lo > 0 && v < tvy[m][lo]) lo = lo - 1;
    while (lo < last && v >= tvy[m][lo + 1]) lo = lo + 1;
    hint[col] = lo;
    x0 = tvy[m][lo];
    x1 = tvy[m][lo + 1];
    if (col == 0) begin
      y0 = tio[m][lo];
      y1 = tio[m][lo + 1];
    end else begin
      y0 = tes[m][lo];
      y1 = tes[m][lo + 1];
    end
    slope = (y1 - y0) / (x1 - x0);
    y = y0 + slope * (v - x0);
  endtask

  // standard normal deviate (Box-Muller on $random with the fixed seed)
  function automatic real gauss();
    real u1, u2, r;
    if (gauss_have) begin
      gauss_have = 0;
      return gauss_spare;
    end
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
    u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
    r = $sqrt(-2.0 * $ln(u1));
    gauss_spare = r * $sin(2.0 * PI * u2);
    gauss_have = 1;
    return r * $cos(2.0 * PI * u2);
  endfunction

  // ---- default tables: the extracted core at tt (same run as the parameters) -----------------------
  task automatic tp(input int m, input int k, input real v, input real i, input real e);
    tvy[m][k] = v;
    tio[m][k] = i;
    tes[m][k] = e;
  endtask

  task automatic default_tables();
    // The points below are copied from the parameter file that model/model_bench.tcl wrote in the
    // run named at the parameters (tt): vy_V, io_A, es_V, Y increasing.
    tn[FAST] = 131;
    tp(FAST, 0, -1.870073174e-01, 3.477290156e-03, 9.441817752e-03);
    tp(FAST, 1, -1.835523365e-01, 3.433977406e-03, 8.684366081e-03);
    tp(FAST, 2, -1.799320527e-01, 3.390240062e-03, 7.968503867e-03);
    tp(FAST, 3, -1.761416463e-01, 3.346060086e-03, 7.295998237e-03);
    tp(FAST, 4, -1.721844707e-01, 3.301412633e-03, 6.669282662e-03);
    tp(FAST, 5, -1.680755540e-01, 3.256268890e-03, 6.091179342e-03);
    tp(FAST, 6, -1.638445131e-01, 3.210601181e-03, 5.564399342e-03);
    tp(FAST, 7, -1.595363019e-01, 3.164390075e-03, 5.090845887e-03);
    tp(FAST, 8, -1.552082193e-01, 3.117631821e-03, 4.670886354e-03);
    tp(FAST, 9, -1.509228734e-01, 3.070343267e-03, 4.302870532e-03);
    tp(FAST, 10, -1.467390105e-01, 3.022561761e-03, 3.983140032e-03);
    tp(FAST, 11, -1.427035107e-01, 2.974339949e-03, 3.706538218e-03);
    tp(FAST, 12, -1.388473623e-01, 2.925737754e-03, 3.467195427e-03);
    tp(FAST, 13, -1.351858652e-01, 2.876814875e-03, 3.259264135e-03);
    tp(FAST, 14, -1.317216714e-01, 2.827625681e-03, 3.077418796e-03);
    tp(FAST, 15, -1.284487092e-01, 2.778216856e-03, 2.917086688e-03);
    tp(FAST, 16, -1.253557211e-01, 2.728627025e-03, 2.774484352e-03);
    tp(FAST, 17, -1.224289213e-01, 2.678887485e-03, 2.646546243e-03);
    tp(FAST, 18, -1.196537447e-01, 2.629023334e-03, 2.530813900e-03);
    tp(FAST, 19, -1.170158803e-01, 2.579054656e-03, 2.425320132e-03);
    tp(FAST, 20, -1.145018486e-01, 2.528997563e-03, 2.328486862e-03);
    tp(FAST, 21, -1.120992296e-01, 2.478865044e-03, 2.239041609e-03);
    tp(FAST, 22, -1.097967599e-01, 2.428667658e-03, 2.155950110e-03);
    tp(FAST, 23, -1.075842800e-01, 2.378414057e-03, 2.078365072e-03);
    tp(FAST, 24, -1.054526692e-01, 2.328111388e-03, 2.005586289e-03);
    tp(FAST, 25, -1.033937473e-01, 2.277765612e-03, 1.937029812e-03);
    tp(FAST, 26, -1.014001596e-01, 2.227381742e-03, 1.872204812e-03);
    tp(FAST, 27, -9.946527960e-02, 2.176964032e-03, 1.810694448e-03);
    tp(FAST, 28, -9.758312090e-02, 2.126516117e-03, 1.752142604e-03);
    tp(FAST, 29, -9.574824130e-02, 2.076041130e-03, 1.696242604e-03);
    tp(FAST, 30, -9.395567028e-02, 2.025541794e-03, 1.642727621e-03);
    tp(FAST, 31, -9.220084609e-02, 1.975020488e-03, 1.591364709e-03);
    tp(FAST, 32, -9.047954904e-02, 1.924479308e-03, 1.541948372e-03);
    tp(FAST, 33, -8.878785179e-02, 1.873920111e-03, 1.494296861e-03);
    tp(FAST, 34, -8.712206952e-02, 1.823344557e-03, 1.448247524e-03);
    tp(FAST, 35, -8.547872063e-02, 1.772754140e-03, 1.403654100e-03);
    tp(FAST, 36, -8.385448579e-02, 1.722150207e-03, 1.360384461e-03);
    tp(FAST, 37, -8.224616868e-02, 1.671533990e-03, 1.318318167e-03);
    tp(FAST, 38, -8.065066592e-02, 1.620906614e-03, 1.277344866e-03);
    tp(FAST, 39, -7.906493341e-02, 1.570269124e-03, 1.237362266e-03);
    tp(FAST, 40, -7.748595131e-02, 1.519622488e-03, 1.198275535e-03);
    tp(FAST, 41, -7.591069784e-02, 1.468967615e-03, 1.159995624e-03);
    tp(FAST, 42, -7.433611105e-02, 1.418305365e-03, 1.122438306e-03);
    tp(FAST, 43, -7.275905871e-02, 1.367636562e-03, 1.085522902e-03);
    tp(FAST, 44, -7.085875566e-02, 1.306826453e-03, 1.041963457e-03);
    tp(FAST, 45, -6.958442342e-02, 1.266282420e-03, 1.013311706e-03);
    tp(FAST, 46, -6.830197342e-02, 1.225735669e-03, 9.849262235e-04);
    tp(FAST, 47, -6.700945839e-02, 1.185186579e-03, 9.567698551e-04);
    tp(FAST, 48, -6.570480958e-02, 1.144635533e-03, 9.288051053e-04);
    tp(FAST, 49, -6.438581800e-02, 1.104082913e-03, 9.009945215e-04);
    tp(FAST, 50, -6.305010923e-02, 1.063529106e-03, 8.733001560e-04);
    tp(FAST, 51, -6.169511022e-02, 1.022974513e-03, 8.456828315e-04);
    tp(FAST, 52, -6.031802411e-02, 9.824195387e-04, 8.181028449e-04);
    tp(FAST, 53, -5.891578574e-02, 9.418646036e-04, 7.905190166e-04);
    tp(FAST, 54, -5.748501836e-02, 9.013101478e-04, 7.628882253e-04);
    tp(FAST, 55, -5.602198258e-02, 8.607566344e-04, 7.351651341e-04);
    tp(FAST, 56, -5.452251011e-02, 8.202045474e-04, 7.073023321e-04);
    tp(FAST, 57, -5.298193278e-02, 7.796544058e-04, 6.792489600e-04);
    tp(FAST, 58, -5.139498905e-02, 7.391067653e-04, 6.509506174e-04);
    tp(FAST, 59, -4.975572270e-02, 6.985622166e-04, 6.223494144e-04);
    tp(FAST, 60, -4.805734997e-02, 6.580214043e-04, 5.933822328e-04);
    tp(FAST, 61, -4.629211076e-02, 6.174850286e-04, 5.639804827e-04);
    tp(FAST, 62, -4.445108248e-02, 5.769538462e-04, 5.340700364e-04);
    tp(FAST, 63, -4.252396547e-02, 5.364286823e-04, 5.035700765e-04);
    tp(FAST, 64, -4.049882706e-02, 4.959104398e-04, 4.723921476e-04);
    tp(FAST, 65, -3.836180664e-02, 4.554000984e-04, 4.404403005e-04);
    tp(FAST, 66, -3.609679138e-02, 4.148987145e-04, 4.076110508e-04);
    tp(FAST, 67, -3.368507738e-02, 3.744074144e-04, 3.737940801e-04);
    tp(FAST, 68, -3.110506798e-02, 3.339273740e-04, 3.388742078e-04);
    tp(FAST, 69, -2.833210198e-02, 2.934597701e-04, 3.027361589e-04);
    tp(FAST, 70, -2.533858983e-02, 2.530057142e-04, 2.652710600e-04);
    tp(FAST, 71, -2.209475744e-02, 2.125661152e-04, 2.263898918e-04);
    tp(FAST, 72, -1.857045553e-02, 1.721414828e-04, 1.860427200e-04);
    tp(FAST, 73, -1.572662824e-02, 1.418327779e-04, 1.548254051e-04);
    tp(FAST, 74, -1.270107685e-02, 1.115320209e-04, 1.228295944e-04);
    tp(FAST, 75, -9.489672906e-03, 8.123842411e-05, 9.013242656e-05);
    tp(FAST, 76, -6.094624935e-03, 5.095077552e-05, 5.685262294e-05);
    tp(FAST, 77, -2.526121605e-03, 2.066745175e-05, 2.314919809e-05);
    tp(FAST, 78, 1.196883663e-03, -9.613501574e-06, -1.078641420e-05);
    tp(FAST, 79, 5.047289992e-03, -3.989418417e-05, -4.474854570e-05);
    tp(FAST, 80, 8.992059760e-03, -7.017663669e-05, -7.853731009e-05);
    tp(FAST, 81, 1.299558985e-02, -1.004626099e-04, -1.119812181e-04);
    tp(FAST, 82, 1.702334433e-02, -1.307534137e-04, -1.449519650e-04);
    tp(FAST, 83, 2.104479751e-02, -1.610498603e-04, -1.773699829e-04);
    tp(FAST, 84, 2.503513039e-02, -1.913522876e-04, -2.092021870e-04);
    tp(FAST, 85, 2.897567078e-02, -2.216606493e-04, -2.404531081e-04);
    tp(FAST, 86, 3.285341678e-02, -2.519746218e-04, -2.711544495e-04);
    tp(FAST, 87, 3.666009008e-02, -2.822937115e-04, -3.013545438e-04);
    tp(FAST, 88, 4.039106795e-02, -3.126173289e-04, -3.311111501e-04);
    tp(FAST, 89, 4.404440705e-02, -3.429448529e-04, -3.604850959e-04);
    tp(FAST, 90, 4.762004299e-02, -3.732756551e-04, -3.895379398e-04);
    tp(FAST, 91, 5.111918342e-02, -4.036091328e-04, -4.183287072e-04);
    tp(FAST, 92, 5.454386588e-02, -4.339447105e-04, -4.469137835e-04);
    tp(FAST, 93, 5.789664997e-02, -4.642818391e-04, -4.753469468e-04);
    tp(FAST, 94, 6.118041073e-02, -4.946200131e-04, -5.036777119e-04);
    tp(FAST, 95, 6.439819928e-02, -5.249587422e-04, -5.319540978e-04);
    tp(FAST, 96, 6.755315832e-02, -5.552975597e-04, -5.602218266e-04);
    tp(FAST, 97, 7.064847052e-02, -5.856360132e-04, -5.885252142e-04);
    tp(FAST, 98, 7.368733254e-02, -6.159736564e-04, -6.169079666e-04);
    tp(FAST, 99, 7.667294594e-02, -6.463100535e-04, -6.454127812e-04);
    tp(FAST, 100, 7.960851904e-02, -6.766447599e-04, -6.740831989e-04);
    tp(FAST, 101, 8.249727861e-02, -7.069773190e-04, -7.029639488e-04);
    tp(FAST, 102, 8.534248827e-02, -7.373072607e-04, -7.321010847e-04);
    tp(FAST, 103, 8.814747158e-02, -7.676340904e-04, -7.615430398e-04);
    tp(FAST, 104, 9.091563952e-02, -7.979572825e-04, -7.913412989e-04);
    tp(FAST, 105, 9.365052180e-02, -8.282762761e-04, -8.215508126e-04);
    tp(FAST, 106, 9.725164350e-02, -8.686939903e-04, -8.625756221e-04);
    tp(FAST, 107, 1.008094294e-01, -9.091015210e-04, -9.045979353e-04);
    tp(FAST, 108, 1.043339181e-01, -9.494970009e-04, -9.478006340e-04);
    tp(FAST, 109, 1.078360977e-01, -9.898782756e-04, -9.923947508e-04);
    tp(FAST, 110, 1.113280913e-01, -1.030242814e-03, -1.038628219e-03);
    tp(FAST, 111, 1.148233500e-01, -1.070587617e-03, -1.086794797e-03);
    tp(FAST, 112, 1.183368462e-01, -1.110909108e-03, -1.137244784e-03);
    tp(FAST, 113, 1.218852613e-01, -1.151202968e-03, -1.190401336e-03);
    tp(FAST, 114, 1.254871671e-01, -1.191463957e-03, -1.246777642e-03);
    tp(FAST, 115, 1.282360259e-01, -1.221634298e-03, -1.291547885e-03);
    tp(FAST, 116, 1.310360400e-01, -1.251779282e-03, -1.338801851e-03);
    tp(FAST, 117, 1.338974464e-01, -1.281895024e-03, -1.388920175e-03);
    tp(FAST, 118, 1.368312334e-01, -1.311976870e-03, -1.442358633e-03);
    tp(FAST, 119, 1.419140110e-01, -1.362022149e-03, -1.540349145e-03);
    tp(FAST, 120, 1.472900061e-01, -1.411922532e-03, -1.652532496e-03);
    tp(FAST, 121, 1.530239881e-01, -1.461627319e-03, -1.783874720e-03);
    tp(FAST, 122, 1.591849836e-01, -1.511058468e-03, -1.942020173e-03);
    tp(FAST, 123, 1.658425466e-01, -1.560088696e-03, -2.139436443e-03);
    tp(FAST, 124, 1.730573012e-01, -1.608497881e-03, -2.397684758e-03);
    tp(FAST, 125, 1.808584707e-01, -1.655888104e-03, -2.755741932e-03);
    tp(FAST, 126, 1.891965817e-01, -1.701540527e-03, -3.284019145e-03);
    tp(FAST, 127, 1.978700392e-01, -1.744274322e-03, -4.098180279e-03);
    tp(FAST, 128, 2.064848691e-01, -1.782576020e-03, -5.346471832e-03);
    tp(FAST, 129, 2.145640633e-01, -1.815243359e-03, -7.146657140e-03);
    tp(FAST, 130, 2.217668639e-01, -1.842037418e-03, -9.522138886e-03);
    tn[LP] = 166;
    tp(LP, 0, -2.135642705e-01, 5.724575399e-03, 8.622721005e-03);
    tp(LP, 1, -1.994132623e-01, 5.705011786e-03, 5.577242233e-03);
    tp(LP, 2, -1.835302291e-01, 5.674219389e-03, 3.653585629e-03);
    tp(LP, 3, -1.688069881e-01, 5.634496046e-03, 2.622183638e-03);
    tp(LP, 4, -1.563754798e-01, 5.589993283e-03, 2.068274003e-03);
    tp(LP, 5, -1.460872501e-01, 5.543188079e-03, 1.744392004e-03);
    tp(LP, 6, -1.375721055e-01, 5.495212137e-03, 1.537473598e-03);
    tp(LP, 7, -1.305160282e-01, 5.446584135e-03, 1.395699963e-03);
    tp(LP, 8, -1.246743311e-01, 5.397559662e-03, 1.293536046e-03);
    tp(LP, 9, -1.198502582e-01, 5.348275942e-03, 1.217272477e-03);
    tp(LP, 10, -1.158744825e-01, 5.298812475e-03, 1.158966686e-03);
    tp(LP, 11, -1.126042255e-01, 5.249219554e-03, 1.113594056e-03);
    tp(LP, 12, -1.099150244e-01, 5.199530557e-03, 1.077820115e-03);
    tp(LP, 13, -1.077003901e-01, 5.149768968e-03, 1.049298452e-03);
    tp(LP, 14, -1.058704884e-01, 5.099951789e-03, 1.026330600e-03);
    tp(LP, 15, -1.043505770e-01, 5.050091825e-03, 1.007637174e-03);
    tp(LP, 16, -1.030791619e-01, 5.000198665e-03, 9.922602951e-04);
    tp(LP, 17, -1.020061377e-01, 4.950279599e-03, 9.794715501e-04);
    tp(LP, 18, -1.010910082e-01, 4.900340446e-03, 9.686895539e-04);
    tp(LP, 19, -1.003012475e-01, 4.850385473e-03, 9.594881826e-04);
    tp(LP, 20, -9.961086978e-02, 4.800418192e-03, 9.515163903e-04);
    tp(LP, 21, -9.899923312e-02, 4.750441236e-03, 9.445111983e-04);
    tp(LP, 22, -9.845001996e-02, 4.700456635e-03, 9.382697670e-04);
    tp(LP, 23, -9.795038782e-02, 4.650465931e-03, 9.326379989e-04);
    tp(LP, 24, -9.749026395e-02, 4.600470522e-03, 9.274764159e-04);
    tp(LP, 25, -9.706176679e-02, 4.550471396e-03, 9.226860905e-04);
    tp(LP, 26, -9.665872081e-02, 4.500469094e-03, 9.182131392e-04);
    tp(LP, 27, -9.627631316e-02, 4.450464364e-03, 9.139826882e-04);
    tp(LP, 28, -9.591077302e-02, 4.400457595e-03, 9.099560160e-04);
    tp(LP, 29, -9.555911390e-02, 4.350449095e-03, 9.061022876e-04);
    tp(LP, 30, -9.521897990e-02, 4.300439183e-03, 9.023895842e-04);
    tp(LP, 31, -9.488855568e-02, 4.250428167e-03, 8.987871433e-04);
    tp(LP, 32, -9.456630577e-02, 4.200416110e-03, 8.952887273e-04);
    tp(LP, 33, -9.425105877e-02, 4.150403237e-03, 8.918718817e-04);
    tp(LP, 34, -9.394184173e-02, 4.100389611e-03, 8.885301762e-04);
    tp(LP, 35, -9.363784569e-02, 4.050375304e-03, 8.852566173e-04);
    tp(LP, 36, -9.333841630e-02, 4.000360457e-03, 8.820369649e-04);
    tp(LP, 37, -9.304300687e-02, 3.950345079e-03, 8.788703185e-04);
    tp(LP, 38, -9.275113902e-02, 3.900329294e-03, 8.757443652e-04);
    tp(LP, 39, -9.246242577e-02, 3.850313060e-03, 8.726633096e-04);
    tp(LP, 40, -9.217652013e-02, 3.800296409e-03, 8.696238024e-04);
    tp(LP, 41, -9.189313653e-02, 3.750279466e-03, 8.666135475e-04);
    tp(LP, 42, -9.161202729e-02, 3.700262194e-03, 8.636362044e-04);
    tp(LP, 43, -9.133294262e-02, 3.650244708e-03, 8.606802202e-04);
    tp(LP, 44, -9.105491589e-02, 3.600227036e-03, 8.577427797e-04);
    tp(LP, 45, -9.077939042e-02, 3.550209089e-03, 8.548327773e-04);
    tp(LP, 46, -9.050534827e-02, 3.500190888e-03, 8.519482285e-04);
    tp(LP, 47, -9.023318731e-02, 3.450172391e-03, 8.490932500e-04);
    tp(LP, 48, -8.996160319e-02, 3.400153762e-03, 8.462514006e-04);
    tp(LP, 49, -8.969108541e-02, 3.350134991e-03, 8.434237467e-04);
    tp(LP, 50, -8.942153736e-02, 3.300116124e-03, 8.406057390e-04);
    tp(LP, 51, -8.915282139e-02, 3.250097076e-03, 8.378057140e-04);
    tp(LP, 52, -8.888485572e-02, 3.200077928e-03, 8.350158005e-04);
    tp(LP, 53, -8.861752047e-02, 3.150058606e-03, 8.322431780e-04);
    tp(LP, 54, -8.835074450e-02, 3.100039222e-03, 8.294767576e-04);
    tp(LP, 55, -8.808443755e-02, 3.050019787e-03, 8.267154898e-04);
    tp(LP, 56, -8.781850025e-02, 3.000000190e-03, 8.239704121e-04);
    tp(LP, 57, -8.755285632e-02, 2.949980544e-03, 8.212301828e-04);
    tp(LP, 58, -8.728741293e-02, 2.899960856e-03, 8.184941071e-04);
    tp(LP, 59, -8.702212171e-02, 2.849941077e-03, 8.157672113e-04);
    tp(LP, 60, -8.675686912e-02, 2.799921236e-03, 8.130465238e-04);
    tp(LP, 61, -8.649161385e-02, 2.749901405e-03, 8.103247790e-04);
    tp(LP, 62, -8.622626686e-02, 2.699881555e-03, 8.076048934e-04);
    tp(LP, 63, -8.596072193e-02, 2.649861609e-03, 8.048946244e-04);
    tp(LP, 64, -8.569493852e-02, 2.599841684e-03, 8.021822774e-04);
    tp(LP, 65, -8.542883809e-02, 2.549821770e-03, 7.994688872e-04);
    tp(LP, 66, -8.516232633e-02, 2.499801845e-03, 7.967565523e-04);
    tp(LP, 67, -8.489533840e-02, 2.449781952e-03, 7.940409639e-04);
    tp(LP, 68, -8.462777671e-02, 2.399761998e-03, 7.913315306e-04);
    tp(LP, 69, -8.435958074e-02, 2.349742178e-03, 7.886087208e-04);
    tp(LP, 70, -8.409064496e-02, 2.299722318e-03, 7.858898525e-04);
    tp(LP, 71, -8.382087081e-02, 2.249702500e-03, 7.831668749e-04);
    tp(LP, 72, -8.355020434e-02, 2.199682840e-03, 7.804279744e-04);
    tp(LP, 73, -8.327852133e-02, 2.149663150e-03, 7.776921783e-04);
    tp(LP, 74, -8.300571888e-02, 2.099643519e-03, 7.749504899e-04);
    tp(LP, 75, -8.273170975e-02, 2.049624088e-03, 7.721888167e-04);
    tp(LP, 76, -8.245635739e-02, 1.999604632e-03, 7.694295716e-04);
    tp(LP, 77, -8.217956436e-02, 1.949585413e-03, 7.666467392e-04);
    tp(LP, 78, -8.190118450e-02, 1.899566262e-03, 7.638570365e-04);
    tp(LP, 79, -8.162110340e-02, 1.849547176e-03, 7.610608708e-04);
    tp(LP, 80, -8.133917595e-02, 1.799528391e-03, 7.582346391e-04);
    tp(LP, 81, -8.105520983e-02, 1.749509658e-03, 7.554031884e-04);
    tp(LP, 82, -8.076907190e-02, 1.699491210e-03, 7.525433242e-04);
    tp(LP, 83, -8.048057436e-02, 1.649472918e-03, 7.496678001e-04);
    tp(LP, 84, -8.018950884e-02, 1.599454812e-03, 7.467737473e-04);
    tp(LP, 85, -7.989568089e-02, 1.549436976e-03, 7.438526423e-04);
    tp(LP, 86, -7.959885812e-02, 1.499419417e-03, 7.409039916e-04);
    tp(LP, 87, -7.929876983e-02, 1.449402178e-03, 7.379232876e-04);
    tp(LP, 88, -7.899514663e-02, 1.399385361e-03, 7.349003933e-04);
    tp(LP, 89, -7.868766315e-02, 1.349368795e-03, 7.318525149e-04);
    tp(LP, 90, -7.837595001e-02, 1.299352567e-03, 7.287707438e-04);
    tp(LP, 91, -7.805966478e-02, 1.249336907e-03, 7.256323523e-04);
    tp(LP, 92, -7.773830872e-02, 1.199321642e-03, 7.224544284e-04);
    tp(LP, 93, -7.741141465e-02, 1.149306904e-03, 7.192239012e-04);
    tp(LP, 94, -7.707840912e-02, 1.099292875e-03, 7.159225116e-04);
    tp(LP, 95, -7.673863265e-02, 1.049279362e-03, 7.125695086e-04);
    tp(LP, 96, -7.639133894e-02, 9.992666047e-04, 7.091410942e-04);
    tp(LP, 97, -7.603567076e-02, 9.492547280e-04, 7.056246762e-04);
    tp(LP, 98, -7.567058008e-02, 8.992437319e-04, 7.020202783e-04);
    tp(LP, 99, -7.529486177e-02, 8.492338504e-04, 6.983045312e-04);
    tp(LP, 100, -7.490705334e-02, 7.992250689e-04, 6.944788846e-04);
    tp(LP, 101, -7.450539667e-02, 7.492176583e-04, 6.905162726e-04);
    tp(LP, 102, -7.408771289e-02, 6.992119764e-04, 6.863809610e-04);
    tp(LP, 103, -7.365127721e-02, 6.492080092e-04, 6.820743394e-04);
    tp(LP, 104, -7.319262990e-02, 5.992063209e-04, 6.775400359e-04);
    tp(LP, 105, -7.270726030e-02, 5.492072660e-04, 6.727426471e-04);
    tp(LP, 106, -7.201489161e-02, 4.842120775e-04, 6.661479489e-04);
    tp(LP, 107, -7.156009925e-02, 4.442196435e-04, 6.616296898e-04);
    tp(LP, 108, -7.107066011e-02, 4.042305374e-04, 6.567789485e-04);
    tp(LP, 109, -7.053761485e-02, 3.642457768e-04, 6.514940665e-04);
    tp(LP, 110, -6.994815830e-02, 3.242667638e-04, 6.456349700e-04);
    tp(LP, 111, -6.928312250e-02, 2.842953108e-04, 6.390205850e-04);
    tp(LP, 112, -6.851218264e-02, 2.443343002e-04, 6.313629318e-04);
    tp(LP, 113, -6.758393203e-02, 2.043891487e-04, 6.221208769e-04);
    tp(LP, 114, -6.640221931e-02, 1.644689656e-04, 6.103843215e-04);
    tp(LP, 115, -6.476176229e-02, 1.245943166e-04, 5.940986383e-04);
    tp(LP, 116, -6.212346383e-02, 8.481744866e-05, 5.680440500e-04);
    tp(LP, 117, -5.844682762e-02, 5.514959380e-05, 5.320390029e-04);
    tp(LP, 118, -5.519158704e-02, 4.045150352e-05, 5.004655432e-04);
    tp(LP, 119, -5.183529117e-02, 3.076509797e-05, 4.681950056e-04);
    tp(LP, 120, -4.656930323e-02, 2.125667169e-05, 4.181432839e-04);
    tp(LP, 121, -4.263993405e-02, 1.662162361e-05, 3.812121278e-04);
    tp(LP, 122, -3.722147506e-02, 1.212109926e-05, 3.308412533e-04);
    tp(LP, 123, -2.944575766e-02, 7.829564050e-06, 2.595911246e-04);
    tp(LP, 124, -1.799945730e-02, 3.853791191e-06, 1.567944648e-04);
    tp(LP, 125, -1.692767197e-03, 2.753969678e-07, 1.429732146e-05);
    tp(LP, 126, 1.855026077e-02, -3.017949295e-06, -1.566778006e-04);
    tp(LP, 127, 3.946933645e-02, -6.317183324e-06, -3.270646992e-04);
    tp(LP, 128, 5.877409409e-02, -9.799068402e-06, -4.792036751e-04);
    tp(LP, 129, 7.598660688e-02, -1.348208264e-05, -6.112486548e-04);
    tp(LP, 130, 1.177698068e-01, -2.538151775e-05, -9.224243527e-04);
    tp(LP, 131, 1.293894250e-01, -2.953686359e-05, -1.007280494e-03);
    tp(LP, 132, 1.401440508e-01, -3.373474379e-05, -1.087887313e-03);
    tp(LP, 133, 1.501847079e-01, -3.796646465e-05, -1.165113248e-03);
    tp(LP, 134, 1.596030059e-01, -4.221450260e-05, -1.240709011e-03);
    tp(LP, 135, 1.684645368e-01, -4.646016695e-05, -1.316541909e-03);
    tp(LP, 136, 1.768137384e-01, -5.068227385e-05, -1.394728338e-03);
    tp(LP, 137, 1.846762890e-01, -5.485549895e-05, -1.477798349e-03);
    tp(LP, 138, 1.920616651e-01, -5.894945572e-05, -1.568787738e-03);
    tp(LP, 139, 1.989694213e-01, -6.293050075e-05, -1.671057680e-03);
    tp(LP, 140, 2.053920922e-01, -6.676307700e-05, -1.788160535e-03);
    tp(LP, 141, 2.113264552e-01, -7.041538199e-05, -1.923273561e-03);
    tp(LP, 142, 2.167766076e-01, -7.386284561e-05, -2.078851458e-03);
    tp(LP, 143, 2.217592245e-01, -7.709177317e-05, -2.256262405e-03);
    tp(LP, 144, 2.263021571e-01, -8.009928421e-05, -2.455794178e-03);
    tp(LP, 145, 2.304412872e-01, -8.289157427e-05, -2.676827806e-03);
    tp(LP, 146, 2.342158024e-01, -8.548063370e-05, -2.918165382e-03);
    tp(LP, 147, 2.376640091e-01, -8.788115076e-05, -3.178339460e-03);
    tp(LP, 148, 2.408228678e-01, -9.010935722e-05, -3.455728391e-03);
    tp(LP, 149, 2.437257337e-01, -9.218125591e-05, -3.748733397e-03);
    tp(LP, 150, 2.464013042e-01, -9.411129205e-05, -4.055911315e-03);
    tp(LP, 151, 2.488755570e-01, -9.591327821e-05, -4.375882187e-03);
    tp(LP, 152, 2.511704278e-01, -9.759921208e-05, -4.707447372e-03);
    tp(LP, 153, 2.533051961e-01, -9.917997962e-05, -5.049519299e-03);
    tp(LP, 154, 2.552966645e-01, -1.006653453e-04, -5.401122434e-03);
    tp(LP, 155, 2.571591375e-01, -1.020637655e-04, -5.761411950e-03);
    tp(LP, 156, 2.589050462e-01, -1.033827133e-04, -6.129641223e-03);
    tp(LP, 157, 2.605455514e-01, -1.046290656e-04, -6.505123220e-03);
    tp(LP, 158, 2.620903124e-01, -1.058088396e-04, -6.887256785e-03);
    tp(LP, 159, 2.635477886e-01, -1.069273907e-04, -7.275506876e-03);
    tp(LP, 160, 2.649253715e-01, -1.079894336e-04, -7.669402475e-03);
    tp(LP, 161, 2.662297156e-01, -1.089992819e-04, -8.068512626e-03);
    tp(LP, 162, 2.674667585e-01, -1.099608320e-04, -8.472448058e-03);
    tp(LP, 163, 2.686417965e-01, -1.108775897e-04, -8.880858515e-03);
    tp(LP, 164, 2.697594767e-01, -1.117526511e-04, -9.293434672e-03);
    tp(LP, 165, 2.708239987e-01, -1.125888407e-04, -9.709894357e-03);
  endtask

  task automatic default_scalars();
    gbw[FAST] = FAST_GBW_HZ;   cc[FAST] = FAST_CC_F;   rc[FAST] = FAST_RC_OHM;
    cy[FAST]  = FAST_CY_F;     tx[FAST] = FAST_TX_S;   go[FAST] = FAST_GO_S;   kff[FAST] = FAST_KFF;
    srr[FAST] = FAST_SR_RISE_VPS;  srf[FAST] = FAST_SR_FALL_VPS;
    isrc[FAST] = FAST_ISRC_A;  isnk[FAST] = FAST_ISNK_A;
    vos[FAST] = FAST_VOS_V;    en[FAST] = FAST_EN_VRTHZ;
    gbw[LP] = LP_GBW_HZ;       cc[LP] = LP_CC_F;       rc[LP] = LP_RC_OHM;
    cy[LP]  = LP_CY_F;         tx[LP] = LP_TX_S;       go[LP] = LP_GO_S;       kff[LP] = LP_KFF;
    srr[LP] = LP_SR_RISE_VPS;  srf[LP] = LP_SR_FALL_VPS;
    isrc[LP] = LP_ISRC_A;      isnk[LP] = LP_ISNK_A;
    vos[LP] = LP_VOS_V;        en[LP] = LP_EN_VRTHZ;
  endtask

  // ---- the parameter file ---------------------------------------------------------------------------
  task automatic read_params(input string path);
    int fd, n, m, lineno;
    bit cleared [0:1];
    reg [8*1024-1:0] line;
    string name, word;
    real a, b, c;
    string corner, run;
    corner = "?";
    run = "?";
    cleared[0] = 0;
    cleared[1] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "meiba_model: cannot open the parameter file %0s", path);
    lineno = 0;
    while (!$feof(fd)) begin
      line = 0;
      n = $fgets(line, fd);
      if (n <= 0) continue;
      lineno++;
      name = "";
      n = $sscanf(line, "%s", name);
      if (n < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (name == "corner" || name == "run") begin
        word = "";
        n = $sscanf(line, "%s %s", name, word);
        if (n != 2) $fatal(1, "meiba_model: %0s:%0d: %0s needs a value", path, lineno, name);
        if (name == "corner") corner = word; else run = word;
      end else if (name == "fast_tbl" || name == "lp_tbl") begin
        m = (name == "fast_tbl") ? FAST : LP;
        n = $sscanf(line, "%s %f %f %f", name, a, b, c);
        if (n != 4) $fatal(1, "meiba_model: %0s:%0d: a table line is \"%0s vy_V io_A es_V\"", path, lineno, name);
        if (!cleared[m]) begin
          tn[m] = 0;
          cleared[m] = 1;
        end
        if (tn[m] >= TMAX) $fatal(1, "meiba_model: %0s:%0d: more than %0d table points", path, lineno, TMAX);
        tvy[m][tn[m]] = a;
        tio[m][tn[m]] = b;
        tes[m][tn[m]] = c;
        tn[m]++;
      end else begin
        n = $sscanf(line, "%s %f", name, a);
        if (n != 2) $fatal(1, "meiba_model: %0s:%0d: expected \"name value\"", path, lineno);
        m = (name.substr(0, 4) == "fast_") ? FAST : LP;
        if (m == LP && name.substr(0, 2) != "lp_") $fatal(1, "meiba_model: %0s:%0d: unknown parameter %0s", path, lineno, name);
        word = name.substr((m == FAST) ? 5 : 3, name.len() - 1);
        if      (word == "gbw_hz")      gbw[m] = a;
        else if (word == "cc_f")        cc[m] = a;
        else if (word == "rc_ohm")      rc[m] = a;
        else if (word == "cy_f")        cy[m] = a;
        else if (word == "tx_s")        tx[m] = a;
        else if (word == "go_s")        go[m] = a;
        else if (word == "kff")         kff[m] = a;
        else if (word == "sr_rise_vps") srr[m] = a;
        else if (word == "sr_fall_vps") srf[m] = a;
        else if (word == "isrc_a")      isrc[m] = a;
        else if (word == "isnk_a")      isnk[m] = a;
        else if (word == "vos_v")       vos[m] = a;
        else if (word == "en_vrthz")    en[m] = a;
        else $fatal(1, "meiba_model: %0s:%0d: unknown parameter %0s", path, lineno, name);
      end
    end
    $fclose(fd);
    $display("meiba_model: parameters from %0s (corner %0s, run %0s)", path, corner, run);
  endtask

  // the tables must describe a monotone stage: Y increasing, stage current and input error falling
  task automatic check_tables();
    for (int m = 0; m < 2; m++) begin
      if (tn[m] < 3) $fatal(1, "meiba_model: mode %0d: table of %0d points, at least 3 needed", m, tn[m]);
      for (int k = 1; k < tn[m]; k++)
        if (!(tvy[m][k] > tvy[m][k-1]) || tio[m][k] > tio[m][k-1] || tes[m][k] > tes[m][k-1])
          $fatal(1, "meiba_model: mode %0d: table not monotone at point %0d", m, k);
      if (!(gbw[m] > 0.0 && cc[m] > 0.0 && rc[m] >= 0.0 && cy[m] >= 0.0 && tx[m] > 0.0 && go[m] >= 0.0
            && kff[m] >= 0.0
            && srr[m] > 0.0 && srf[m] > 0.0 && isrc[m] > 0.0 && isnk[m] > 0.0 && en[m] >= 0.0))
        $fatal(1, "meiba_model: mode %0d: a parameter is out of range", m);
    end
  endtask

  // ---- DC: Y such that the stage current Gs(vy) feeds the load at the static error es(vy) ----------
  task automatic dc_init(input int m);
    real lo, hi, w, f, s1, s2, io, es, vo;
    lo = tvy[m][0] - 1.0;
    hi = tvy[m][tn[m] - 1] + 1.0;
    for (int it = 0; it < 200; it++) begin           // bisection: f falls as w rises
      w = 0.5 * (lo + hi);
      tbl(m, 0, w, io, s1);
      if (io > isrc[m]) io = isrc[m];
      if (io < -isnk[m]) io = -isnk[m];
      tbl(m, 1, w, es, s2);
      vo = IN + vos[m] - es - VL;
      f = io - vo * (1.0 / RL + go[m]);
      if (f > 0.0) lo = w; else hi = w;
    end
    vy = w;
    vx = w;
    vc = vo - w;
    OUT = VL + vo;
  endtask

  // ---- one step of DT: the equations at the top, backward Euler, Newton on (OUT, vy) ---------------
  task automatic step(input int m);
    real vn, vin, gm1, ra, k, u, w, du, dw;
    real e, i1, di1, es, des, ef, dfe, vxn, io, sio, dio, diu, ic, f1, f2, j11, j12, j21, j22, det;
    bit  done;
    gm1 = 2.0 * PI * gbw[m] * cc[m];
    ra  = rc[m] + H / cc[m];                         // Rc in series with Cc's backward-Euler resistance
    k   = H / tx[m];
    vn  = (en[m] > 0.0) ? en[m] * $sqrt(1.0 / (2.0 * H)) * gauss() : 0.0;
    vin = IN + vos[m] + vn;
    u = OUT;
    w = vy;
    done = 0;
    for (int it = 0; it < 60 && !done; it++) begin
      e = vin - u;
      i1 = gm1 * e;
      di1 = -gm1;                                    // d i1 / d OUT
      if (i1 > srr[m] * cc[m]) begin i1 = srr[m] * cc[m];  di1 = 0.0; end
      if (i1 < -srf[m] * cc[m]) begin i1 = -srf[m] * cc[m]; di1 = 0.0; end
      tbl(m, 1, w, es, des);
      ef = 0.0;                                      // the rising-error drive and its slope
      dfe = 0.0;
      if (e > 0.0) begin
        ef = e * e * e / (e * e + EC * EC);
        dfe = e * e * (e * e + 3.0 * EC * EC) / ((e * e + EC * EC) * (e * e + EC * EC));
      end
      vxn = (vx + k * (w - kff[m] * ef)) / (1.0 + k);
      tbl(m, 0, vxn, io, sio);
      dio = sio * k / (1.0 + k);                     // d io / d vy
      diu = sio * k / (1.0 + k) * kff[m] * dfe;      // d io / d OUT (through e)
      if (io > isrc[m]) begin io = isrc[m];  dio = 0.0; diu = 0.0; end
      if (io < -isnk[m]) begin io = -isnk[m]; dio = 0.0; diu = 0.0; end
      ic = (u - VL - w - vc) / ra;
      // Y:   ic = i1 - gm1 es(vy) + CY dvy/dt
      f1 = ic - i1 + gm1 * es - cy[m] / H * (w - vy);
      // OUT: io = CL dvo/dt + vo (1/RL + Go) + ic
      f2 = CL / H * (u - OUT) + (u - VL) * (1.0 / RL + go[m]) + ic - io;
      j11 = 1.0 / ra - di1;
      j12 = -1.0 / ra + gm1 * des - cy[m] / H;
      j21 = CL / H + 1.0 / RL + go[m] + 1.0 / ra - diu;
      j22 = -1.0 / ra - dio;
      det = j11 * j22 - j12 * j21;
      du = -(f1 * j22 - f2 * j12) / det;
      dw = -(j11 * f2 - j21 * f1) / det;
      if (du > 0.05) du = 0.05;                      // at most 50 mV a Newton step
      if (du < -0.05) du = -0.05;
      if (dw > 0.05) dw = 0.05;
      if (dw < -0.05) dw = -0.05;
      u = u + du;
      w = w + dw;
      done = (du < 1.0e-12 && du > -1.0e-12 && dw < 1.0e-12 && dw > -1.0e-12);
    end
    if (!done) $fatal(1, "meiba_model: no convergence at %0t (IN %g V, OUT %g V)", $time, IN, OUT);
    ic = (u - VL - w - vc) / ra;
    vc = vc + H / cc[m] * ic;
    e = vin - u;
    ef = (e > 0.0) ? e * e * e / (e * e + EC * EC) : 0.0;
    vx = (vx + k * (w - kff[m] * ef)) / (1.0 + k);
    vy = w;
    OUT = u;
  endtask

  string pfile;
  initial begin
    seed = NOISE_SEED;
    hint[0] = 0;
    hint[1] = 0;
    gauss_have = 0;
    default_scalars();
    default_tables();
    if ($value$plusargs("meiba_params=%s", pfile)) read_params(pfile);
    check_tables();
    OUT = VL;
    // The model works on a grid offset by half a step, so that an input set on whole steps
    // (a bench's usual grid) is read once it has settled.
    #(0.5 * DT_NS);
    dc_init((MODE === 1'b1) ? FAST : LP);
    forever begin
      #(DT_NS);
      step((MODE === 1'b1) ? FAST : LP);
    end
  end
endmodule
