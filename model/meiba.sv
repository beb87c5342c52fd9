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
// fitted by model/model_bench.tcl in the run written below each block. At run time a parameter file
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
  //      --samples 0` on commit 81f2c32 with the model files, 2026-12-25 (doc/model.md) ------------
  parameter real FAST_GBW_HZ      = 4.540122e+06, // gm1 / (2 pi Cc)
  parameter real FAST_CC_F        = 8.893500e-12, // Cc: four 38.5 um MIM units (the design's, not fitted)
  parameter real FAST_RC_OHM      = 3.522665e+03, // resistor of the Miller branch (fitted: the zero)
  parameter real FAST_CY_F        = 4.290496e-13, // capacitance at Y (fitted)
  parameter real FAST_TX_S        = 1.009994e-08, // lag of the output stage behind Y (fitted)
  parameter real FAST_KFF         = 4.062500e-01, // drive from a large rising error (fitted)
  parameter real FAST_GO_S        = 2.394141e-04, // output conductance (fitted)
  parameter real FAST_SR_RISE_VPS = 5.055720e+06, // slew, rising: Miller current SR Cc at most
  parameter real FAST_SR_FALL_VPS = 2.307790e+06, // slew, falling
  parameter real FAST_ISRC_A      = 3.460727e-03, // current limit, sourcing (static error 10 mV)
  parameter real FAST_ISNK_A      = 1.942111e-03, // current limit, sinking
  parameter real FAST_VOS_V       = -1.489350e-05,// input offset (OUT - IN at 0.25 V, no load)
  parameter real FAST_EN_VRTHZ    = 2.083310e-08, // input noise density (at 100 kHz)
  // ---- low-power mode (MODE = 0), same run ---------------------------------------------------------
  parameter real LP_GBW_HZ        = 5.663301e+04,
  parameter real LP_CC_F          = 1.778700e-11, // Cc + Cc_LP: eight 38.5 um MIM units
  parameter real LP_RC_OHM        = 9.828840e+04,
  parameter real LP_CY_F          = 2.693207e-13,
  parameter real LP_TX_S          = 3.046421e-07,
  parameter real LP_KFF           = 0.0,
  parameter real LP_GO_S          = 8.591757e-06,
  parameter real LP_SR_RISE_VPS   = 1.488520e+04,
  parameter real LP_SR_FALL_VPS   = 3.763280e+04,
  parameter real LP_ISRC_A        = 5.489036e-03,
  parameter real LP_ISNK_A        = 1.326148e-04,
  parameter real LP_VOS_V         = 2.484690e-04,
  parameter real LP_EN_VRTHZ      = 2.740470e-07  // at 1 kHz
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
    tn[FAST] = 128;
    tp(FAST, 0, -1.800557048e-01, 3.435035404e-03, 9.513232826e-03);
    tp(FAST, 1, -1.763495967e-01, 3.391717082e-03, 8.743779884e-03);
    tp(FAST, 2, -1.724468007e-01, 3.347938026e-03, 8.019322952e-03);
    tp(FAST, 3, -1.683452517e-01, 3.303668019e-03, 7.342813231e-03);
    tp(FAST, 4, -1.640557387e-01, 3.258870010e-03, 6.717869118e-03);
    tp(FAST, 5, -1.596067685e-01, 3.213505621e-03, 6.148238733e-03);
    tp(FAST, 6, -1.550474439e-01, 3.167544031e-03, 5.636932118e-03);
    tp(FAST, 7, -1.504454617e-01, 3.120972642e-03, 5.185179615e-03);
    tp(FAST, 8, -1.458786625e-01, 3.073805348e-03, 4.791624275e-03);
    tp(FAST, 9, -1.414220556e-01, 3.026083899e-03, 4.452188667e-03);
    tp(FAST, 10, -1.371356598e-01, 2.977871116e-03, 4.160737689e-03);
    tp(FAST, 11, -1.330581017e-01, 2.929239506e-03, 3.910190158e-03);
    tp(FAST, 12, -1.292069767e-01, 2.880260585e-03, 3.693561588e-03);
    tp(FAST, 13, -1.255834895e-01, 2.830998116e-03, 3.504624931e-03);
    tp(FAST, 14, -1.221781838e-01, 2.781505445e-03, 3.338170186e-03);
    tp(FAST, 15, -1.189758205e-01, 2.731825579e-03, 3.189997158e-03);
    tp(FAST, 16, -1.159587753e-01, 2.681992547e-03, 3.056782714e-03);
    tp(FAST, 17, -1.131091182e-01, 2.632033092e-03, 2.935914902e-03);
    tp(FAST, 18, -1.104097425e-01, 2.581968261e-03, 2.825338333e-03);
    tp(FAST, 19, -1.078448894e-01, 2.531814714e-03, 2.723425885e-03);
    tp(FAST, 20, -1.054003270e-01, 2.481585754e-03, 2.628878453e-03);
    tp(FAST, 21, -1.030633396e-01, 2.431292107e-03, 2.540648520e-03);
    tp(FAST, 22, -1.008226252e-01, 2.380942515e-03, 2.457882188e-03);
    tp(FAST, 23, -9.866815028e-02, 2.330544175e-03, 2.379876717e-03);
    tp(FAST, 24, -9.659100797e-02, 2.280103077e-03, 2.306047119e-03);
    tp(FAST, 25, -9.458326452e-02, 2.229624247e-03, 2.235902419e-03);
    tp(FAST, 26, -9.263783416e-02, 2.179111953e-03, 2.169025884e-03);
    tp(FAST, 27, -9.074835726e-02, 2.128569846e-03, 2.105061001e-03);
    tp(FAST, 28, -8.890909925e-02, 2.078001074e-03, 2.043700167e-03);
    tp(FAST, 29, -8.711485781e-02, 2.027408375e-03, 1.984676181e-03);
    tp(FAST, 30, -8.536088931e-02, 1.976794155e-03, 1.927753982e-03);
    tp(FAST, 31, -8.364283509e-02, 1.926160533e-03, 1.872726533e-03);
    tp(FAST, 32, -8.195666438e-02, 1.875509398e-03, 1.819409524e-03);
    tp(FAST, 33, -8.029862387e-02, 1.824842445e-03, 1.767637238e-03);
    tp(FAST, 34, -7.866518747e-02, 1.774161204e-03, 1.717260455e-03);
    tp(FAST, 35, -7.705301815e-02, 1.723467066e-03, 1.668143132e-03);
    tp(FAST, 36, -7.545892705e-02, 1.672761306e-03, 1.620160898e-03);
    tp(FAST, 37, -7.387984234e-02, 1.622045102e-03, 1.573198523e-03);
    tp(FAST, 38, -7.231277206e-02, 1.571319551e-03, 1.527149121e-03);
    tp(FAST, 39, -7.075477800e-02, 1.520585685e-03, 1.481911703e-03);
    tp(FAST, 40, -6.920293901e-02, 1.469844478e-03, 1.437391260e-03);
    tp(FAST, 41, -6.765432329e-02, 1.419096860e-03, 1.393496925e-03);
    tp(FAST, 42, -6.610595729e-02, 1.368343730e-03, 1.350140934e-03);
    tp(FAST, 43, -6.362143009e-02, 1.287129432e-03, 1.281678510e-03);
    tp(FAST, 44, -6.237239447e-02, 1.246518926e-03, 1.247775193e-03);
    tp(FAST, 45, -6.111654321e-02, 1.205906765e-03, 1.214033526e-03);
    tp(FAST, 46, -5.985204558e-02, 1.165293387e-03, 1.180410583e-03);
    tp(FAST, 47, -5.857696689e-02, 1.124679239e-03, 1.146863013e-03);
    tp(FAST, 48, -5.728924850e-02, 1.084064772e-03, 1.113346514e-03);
    tp(FAST, 49, -5.598668461e-02, 1.043450451e-03, 1.079815754e-03);
    tp(FAST, 50, -5.466690184e-02, 1.002836757e-03, 1.046223733e-03);
    tp(FAST, 51, -5.332732617e-02, 9.622241886e-04, 1.012521815e-03);
    tp(FAST, 52, -5.196515323e-02, 9.216132667e-04, 9.786591046e-04);
    tp(FAST, 53, -5.057730990e-02, 8.810045433e-04, 9.445816705e-04);
    tp(FAST, 54, -4.916040902e-02, 8.403985981e-04, 9.102329256e-04);
    tp(FAST, 55, -4.771069797e-02, 7.997960488e-04, 8.755525250e-04);
    tp(FAST, 56, -4.622399891e-02, 7.591975544e-04, 8.404761146e-04);
    tp(FAST, 57, -4.469563549e-02, 7.186038224e-04, 8.049345961e-04);
    tp(FAST, 58, -4.312035030e-02, 6.780156134e-04, 7.688537053e-04);
    tp(FAST, 59, -4.149220464e-02, 6.374337504e-04, 7.321530354e-04);
    tp(FAST, 60, -3.980446359e-02, 5.968591219e-04, 6.947458413e-04);
    tp(FAST, 61, -3.804945836e-02, 5.562926830e-04, 6.565388412e-04);
    tp(FAST, 62, -3.621843227e-02, 5.157354694e-04, 6.174308754e-04);
    tp(FAST, 63, -3.430136217e-02, 4.751885882e-04, 5.773138258e-04);
    tp(FAST, 64, -3.228676328e-02, 4.346532142e-04, 5.360729714e-04);
    tp(FAST, 65, -3.016148914e-02, 3.941305822e-04, 4.935877037e-04);
    tp(FAST, 66, -2.791053940e-02, 3.536219531e-04, 4.497348816e-04);
    tp(FAST, 67, -2.551692458e-02, 3.131285607e-04, 4.043940235e-04);
    tp(FAST, 68, -2.296165385e-02, 2.726515330e-04, 3.574549607e-04);
    tp(FAST, 69, -2.022396610e-02, 2.321917558e-04, 3.088311803e-04);
    tp(FAST, 70, -1.728198876e-02, 1.917496821e-04, 2.584784367e-04);
    tp(FAST, 71, -1.411407759e-02, 1.513250740e-04, 2.064199840e-04);
    tp(FAST, 72, -1.070111661e-02, 1.109166562e-04, 1.527803489e-04);
    tp(FAST, 73, -7.972336707e-03, 8.061944037e-05, 1.116621384e-04);
    tp(FAST, 74, -5.096198689e-03, 5.032816935e-05, 6.996335073e-05);
    tp(FAST, 75, -2.075188700e-03, 2.004060251e-05, 2.790280694e-05);
    tp(FAST, 76, 1.082883640e-03, -1.024596864e-05, -1.425497802e-05);
    tp(FAST, 77, 4.364458337e-03, -4.053457775e-05, -5.621373191e-05);
    tp(FAST, 78, 7.750545713e-03, -7.082833282e-05, -9.766992193e-05);
    tp(FAST, 79, 1.121790349e-02, -1.011301516e-04, -1.383385951e-04);
    tp(FAST, 80, 1.474090352e-02, -1.314424889e-04, -1.779800125e-04);
    tp(FAST, 81, 1.829369927e-02, -1.617671342e-04, -2.164194071e-04);
    tp(FAST, 82, 2.185221897e-02, -1.921051441e-04, -2.535535799e-04);
    tp(FAST, 83, 2.539560881e-02, -2.224568655e-04, -2.893486780e-04);
    tp(FAST, 84, 2.890697789e-02, -2.528220421e-04, -3.238297087e-04);
    tp(FAST, 85, 3.237351028e-02, -2.831999712e-04, -3.570653019e-04);
    tp(FAST, 86, 3.578612890e-02, -3.135896506e-04, -3.891533523e-04);
    tp(FAST, 87, 3.913892329e-02, -3.439899197e-04, -4.202071831e-04);
    tp(FAST, 88, 4.242850721e-02, -3.743995593e-04, -4.503458806e-04);
    tp(FAST, 89, 4.565341164e-02, -4.048173469e-04, -4.796888214e-04);
    tp(FAST, 90, 4.881357314e-02, -4.352421300e-04, -5.083485735e-04);
    tp(FAST, 91, 5.190991934e-02, -4.656728214e-04, -5.364313138e-04);
    tp(FAST, 92, 5.494405819e-02, -4.961084244e-04, -5.640343745e-04);
    tp(FAST, 93, 5.791804828e-02, -5.265480277e-04, -5.912467604e-04);
    tp(FAST, 94, 6.083423683e-02, -5.569908036e-04, -6.181493017e-04);
    tp(FAST, 95, 6.369514721e-02, -5.874359927e-04, -6.448161602e-04);
    tp(FAST, 96, 6.650340663e-02, -6.178829032e-04, -6.713149081e-04);
    tp(FAST, 97, 6.926170013e-02, -6.483308947e-04, -6.977080903e-04);
    tp(FAST, 98, 7.197274544e-02, -6.787793693e-04, -7.240540823e-04);
    tp(FAST, 99, 7.463928303e-02, -7.092277605e-04, -7.504082233e-04);
    tp(FAST, 100, 7.813021494e-02, -7.498245514e-04, -7.856509989e-04);
    tp(FAST, 101, 8.155359227e-02, -7.904189796e-04, -8.211245118e-04);
    tp(FAST, 102, 8.491624443e-02, -8.310097984e-04, -8.569505319e-04);
    tp(FAST, 103, 8.822527643e-02, -8.715957252e-04, -8.932543024e-04);
    tp(FAST, 104, 9.148818983e-02, -9.121754125e-04, -9.301674474e-04);
    tp(FAST, 105, 9.471302148e-02, -9.527473906e-04, -9.678334751e-04);
    tp(FAST, 106, 9.790850174e-02, -9.933100409e-04, -1.006410483e-03);
    tp(FAST, 107, 1.010842256e-01, -1.033861532e-03, -1.046077308e-03);
    tp(FAST, 108, 1.042508375e-01, -1.074399752e-03, -1.087040239e-03);
    tp(FAST, 109, 1.074202280e-01, -1.114922249e-03, -1.129538627e-03);
    tp(FAST, 110, 1.106057379e-01, -1.155426141e-03, -1.173854112e-03);
    tp(FAST, 111, 1.138223661e-01, -1.195907995e-03, -1.220321832e-03);
    tp(FAST, 112, 1.170869810e-01, -1.236363703e-03, -1.269343031e-03);
    tp(FAST, 113, 1.204185272e-01, -1.276788282e-03, -1.321404317e-03);
    tp(FAST, 114, 1.238382331e-01, -1.317175659e-03, -1.377098814e-03);
    tp(FAST, 115, 1.282732125e-01, -1.367595969e-03, -1.452958695e-03);
    tp(FAST, 116, 1.329354150e-01, -1.417927323e-03, -1.537506085e-03);
    tp(FAST, 117, 1.378841329e-01, -1.468143950e-03, -1.633257953e-03);
    tp(FAST, 118, 1.431861297e-01, -1.518209636e-03, -1.743751038e-03);
    tp(FAST, 119, 1.489156932e-01, -1.568071269e-03, -1.874172271e-03);
    tp(FAST, 120, 1.551536978e-01, -1.617646770e-03, -2.032537686e-03);
    tp(FAST, 121, 1.619840032e-01, -1.666801257e-03, -2.232020057e-03);
    tp(FAST, 122, 1.694829668e-01, -1.715298299e-03, -2.495709800e-03);
    tp(FAST, 123, 1.776921948e-01, -1.762701425e-03, -2.866233260e-03);
    tp(FAST, 124, 1.865570088e-01, -1.808201571e-03, -3.422605273e-03);
    tp(FAST, 125, 1.958260489e-01, -1.850445654e-03, -4.296970387e-03);
    tp(FAST, 126, 2.049997532e-01, -1.887731266e-03, -5.655588751e-03);
    tp(FAST, 127, 2.134986847e-01, -1.918857422e-03, -7.615750823e-03);
    tn[LP] = 166;
    tp(LP, 0, -2.139160339e-01, 5.481242968e-03, 7.598207288e-03);
    tp(LP, 1, -1.994530631e-01, 5.460118110e-03, 4.708879695e-03);
    tp(LP, 2, -1.837379584e-01, 5.428020894e-03, 2.915846032e-03);
    tp(LP, 3, -1.692530778e-01, 5.387674131e-03, 1.947058817e-03);
    tp(LP, 4, -1.568172939e-01, 5.342889751e-03, 1.421652446e-03);
    tp(LP, 5, -1.462653363e-01, 5.295900359e-03, 1.116557887e-03);
    tp(LP, 6, -1.372818619e-01, 5.247763466e-03, 9.261149766e-04);
    tp(LP, 7, -1.296102993e-01, 5.198984688e-03, 7.998054465e-04);
    tp(LP, 8, -1.230589881e-01, 5.149821682e-03, 7.118856952e-04);
    tp(LP, 9, -1.174792074e-01, 5.100415155e-03, 6.482971619e-04);
    tp(LP, 10, -1.127427925e-01, 5.050846064e-03, 6.009511172e-04);
    tp(LP, 11, -1.087393132e-01, 5.001164403e-03, 5.648523845e-04);
    tp(LP, 12, -1.053671661e-01, 4.951401821e-03, 5.368387744e-04);
    tp(LP, 13, -1.025337526e-01, 4.901579687e-03, 5.147753189e-04);
    tp(LP, 14, -1.001555597e-01, 4.851712657e-03, 4.971975462e-04);
    tp(LP, 15, -9.815856801e-02, 4.801811403e-03, 4.830392274e-04);
    tp(LP, 16, -9.647824845e-02, 4.751883644e-03, 4.715291129e-04);
    tp(LP, 17, -9.505919354e-02, 4.701935268e-03, 4.620789569e-04);
    tp(LP, 18, -9.385443964e-02, 4.651970729e-03, 4.542436984e-04);
    tp(LP, 19, -9.282455600e-02, 4.601993387e-03, 4.476876995e-04);
    tp(LP, 20, -9.193677034e-02, 4.552006015e-03, 4.421338360e-04);
    tp(LP, 21, -9.116398179e-02, 4.502010661e-03, 4.373774713e-04);
    tp(LP, 22, -9.048396277e-02, 4.452008993e-03, 4.332518801e-04);
    tp(LP, 23, -8.987858382e-02, 4.402002314e-03, 4.296270393e-04);
    tp(LP, 24, -8.933314319e-02, 4.351991660e-03, 4.263993271e-04);
    tp(LP, 25, -8.883578370e-02, 4.301977819e-03, 4.234901216e-04);
    tp(LP, 26, -8.837700932e-02, 4.251961499e-03, 4.208284736e-04);
    tp(LP, 27, -8.794922310e-02, 4.201943139e-03, 4.183707934e-04);
    tp(LP, 28, -8.754638897e-02, 4.151923130e-03, 4.160777518e-04);
    tp(LP, 29, -8.716370876e-02, 4.101901824e-03, 4.139143812e-04);
    tp(LP, 30, -8.679738027e-02, 4.051879403e-03, 4.118623244e-04);
    tp(LP, 31, -8.644439183e-02, 4.001856144e-03, 4.098940492e-04);
    tp(LP, 32, -8.610234086e-02, 3.951832115e-03, 4.080027498e-04);
    tp(LP, 33, -8.576932110e-02, 3.901807508e-03, 4.061691327e-04);
    tp(LP, 34, -8.544380935e-02, 3.851782401e-03, 4.043854505e-04);
    tp(LP, 35, -8.512458188e-02, 3.801756898e-03, 4.026413497e-04);
    tp(LP, 36, -8.481063919e-02, 3.751730966e-03, 4.009402077e-04);
    tp(LP, 37, -8.450117947e-02, 3.701704735e-03, 3.992689000e-04);
    tp(LP, 38, -8.419554874e-02, 3.651678237e-03, 3.976241490e-04);
    tp(LP, 39, -8.389319301e-02, 3.601651436e-03, 3.960098031e-04);
    tp(LP, 40, -8.359366906e-02, 3.551624498e-03, 3.944090671e-04);
    tp(LP, 41, -8.329659358e-02, 3.501597325e-03, 3.928318975e-04);
    tp(LP, 42, -8.300079392e-02, 3.451570052e-03, 3.912646631e-04);
    tp(LP, 43, -8.270779614e-02, 3.401542582e-03, 3.897171076e-04);
    tp(LP, 44, -8.241704225e-02, 3.351514889e-03, 3.881918814e-04);
    tp(LP, 45, -8.212695591e-02, 3.301487144e-03, 3.866717845e-04);
    tp(LP, 46, -8.183809143e-02, 3.251459281e-03, 3.851634865e-04);
    tp(LP, 47, -8.155028498e-02, 3.201431336e-03, 3.836634127e-04);
    tp(LP, 48, -8.126340101e-02, 3.151403259e-03, 3.821765190e-04);
    tp(LP, 49, -8.097728931e-02, 3.101375120e-03, 3.806958582e-04);
    tp(LP, 50, -8.069184501e-02, 3.051346890e-03, 3.792242619e-04);
    tp(LP, 51, -8.040695175e-02, 3.001318581e-03, 3.777605047e-04);
    tp(LP, 52, -8.012250233e-02, 2.951290220e-03, 3.763020278e-04);
    tp(LP, 53, -7.983840074e-02, 2.901261764e-03, 3.748529909e-04);
    tp(LP, 54, -7.955456126e-02, 2.851233323e-03, 3.734024445e-04);
    tp(LP, 55, -7.927087742e-02, 2.801204736e-03, 3.719665619e-04);
    tp(LP, 56, -7.898728120e-02, 2.751176174e-03, 3.705280466e-04);
    tp(LP, 57, -7.870368660e-02, 2.701147624e-03, 3.690884443e-04);
    tp(LP, 58, -7.841999080e-02, 2.651118944e-03, 3.676618303e-04);
    tp(LP, 59, -7.813613269e-02, 2.601090290e-03, 3.662325260e-04);
    tp(LP, 60, -7.785202529e-02, 2.551061581e-03, 3.648088495e-04);
    tp(LP, 61, -7.756759306e-02, 2.501032911e-03, 3.633811335e-04);
    tp(LP, 62, -7.728274001e-02, 2.451004194e-03, 3.619582456e-04);
    tp(LP, 63, -7.699738284e-02, 2.400975426e-03, 3.605403789e-04);
    tp(LP, 64, -7.671145321e-02, 2.350946694e-03, 3.591189509e-04);
    tp(LP, 65, -7.642485039e-02, 2.300918002e-03, 3.576934151e-04);
    tp(LP, 66, -7.613748729e-02, 2.250889259e-03, 3.562730786e-04);
    tp(LP, 67, -7.584927072e-02, 2.200860571e-03, 3.548472098e-04);
    tp(LP, 68, -7.556009969e-02, 2.150831837e-03, 3.534259605e-04);
    tp(LP, 69, -7.526988000e-02, 2.100803161e-03, 3.519990075e-04);
    tp(LP, 70, -7.497849607e-02, 2.050774536e-03, 3.505668009e-04);
    tp(LP, 71, -7.468584776e-02, 2.000745953e-03, 3.491304508e-04);
    tp(LP, 72, -7.439180636e-02, 1.950717420e-03, 3.476891252e-04);
    tp(LP, 73, -7.409624138e-02, 1.900688861e-03, 3.462503790e-04);
    tp(LP, 74, -7.379903134e-02, 1.850660458e-03, 3.447960538e-04);
    tp(LP, 75, -7.350002422e-02, 1.800632031e-03, 3.433441794e-04);
    tp(LP, 76, -7.319906568e-02, 1.750603719e-03, 3.418806987e-04);
    tp(LP, 77, -7.289598558e-02, 1.700575498e-03, 3.404082684e-04);
    tp(LP, 78, -7.259060211e-02, 1.650547350e-03, 3.389283847e-04);
    tp(LP, 79, -7.228272390e-02, 1.600519283e-03, 3.374405175e-04);
    tp(LP, 80, -7.197214895e-02, 1.550491377e-03, 3.359365082e-04);
    tp(LP, 81, -7.165863986e-02, 1.500463564e-03, 3.344233157e-04);
    tp(LP, 82, -7.134193613e-02, 1.450435909e-03, 3.328942594e-04);
    tp(LP, 83, -7.102177258e-02, 1.400408386e-03, 3.313520091e-04);
    tp(LP, 84, -7.069782691e-02, 1.350381044e-03, 3.297916405e-04);
    tp(LP, 85, -7.036975605e-02, 1.300353870e-03, 3.282145230e-04);
    tp(LP, 86, -7.003717683e-02, 1.250326933e-03, 3.266136940e-04);
    tp(LP, 87, -6.969965496e-02, 1.200300233e-03, 3.249892753e-04);
    tp(LP, 88, -6.935669968e-02, 1.150273778e-03, 3.233402698e-04);
    tp(LP, 89, -6.900774417e-02, 1.100247563e-03, 3.216673452e-04);
    tp(LP, 90, -6.865217738e-02, 1.050221723e-03, 3.199569608e-04);
    tp(LP, 91, -6.828925154e-02, 1.000196182e-03, 3.182166424e-04);
    tp(LP, 92, -6.791812596e-02, 9.501710611e-04, 3.164344167e-04);
    tp(LP, 93, -6.753780788e-02, 9.001463896e-04, 3.146072692e-04);
    tp(LP, 94, -6.714712562e-02, 8.501222810e-04, 3.127238745e-04);
    tp(LP, 95, -6.674467539e-02, 8.000987252e-04, 3.107852458e-04);
    tp(LP, 96, -6.632876387e-02, 7.500757795e-04, 3.087856524e-04);
    tp(LP, 97, -6.589732678e-02, 7.000536665e-04, 3.067028685e-04);
    tp(LP, 98, -6.544776120e-02, 6.500324417e-04, 3.045313447e-04);
    tp(LP, 99, -6.497681019e-02, 6.000123148e-04, 3.022501233e-04);
    tp(LP, 100, -6.448020977e-02, 5.499934212e-04, 2.998456759e-04);
    tp(LP, 101, -6.361748032e-02, 4.699666537e-04, 2.956526356e-04);
    tp(LP, 102, -6.314548441e-02, 4.299553141e-04, 2.933518678e-04);
    tp(LP, 103, -6.263802115e-02, 3.899457261e-04, 2.908761076e-04);
    tp(LP, 104, -6.208577740e-02, 3.499384817e-04, 2.881661706e-04);
    tp(LP, 105, -6.147525947e-02, 3.099341340e-04, 2.851668289e-04);
    tp(LP, 106, -6.078605318e-02, 2.699337122e-04, 2.817752200e-04);
    tp(LP, 107, -5.998530637e-02, 2.299389266e-04, 2.778204847e-04);
    tp(LP, 108, -5.901579258e-02, 1.899524814e-04, 2.730324255e-04);
    tp(LP, 109, -5.776648700e-02, 1.499799883e-04, 2.668503477e-04);
    tp(LP, 110, -5.598496465e-02, 1.100338108e-04, 2.580389728e-04);
    tp(LP, 111, -5.293031596e-02, 7.014982757e-05, 2.430135159e-04);
    tp(LP, 112, -4.919830410e-02, 4.531016627e-05, 2.248473231e-04);
    tp(LP, 113, -4.499131638e-02, 3.049973864e-05, 2.046187106e-04);
    tp(LP, 114, -4.007250727e-02, 2.072464130e-05, 1.812893202e-04);
    tp(LP, 115, -3.628378386e-02, 1.589819347e-05, 1.635197881e-04);
    tp(LP, 116, -3.085835955e-02, 1.114585833e-05, 1.383453496e-04);
    tp(LP, 117, -2.262389533e-02, 6.518550790e-06, 1.006788877e-04);
    tp(LP, 118, -9.635080358e-03, 2.098264728e-06, 4.232805333e-05);
    tp(LP, 119, 9.484083855e-03, -2.065381698e-06, -4.166470774e-05);
    tp(LP, 120, 3.175852037e-02, -6.112432954e-06, -1.373069721e-04);
    tp(LP, 121, 5.268892391e-02, -1.023400638e-05, -2.255034188e-04);
    tp(LP, 122, 7.096709567e-02, -1.447611809e-05, -3.016563871e-04);
    tp(LP, 123, 8.691245076e-02, -1.881820848e-05, -3.678200727e-04);
    tp(LP, 124, 1.010396327e-01, -2.323399540e-05, -4.266204336e-04);
    tp(LP, 125, 1.137581057e-01, -2.770273903e-05, -4.801296704e-04);
    tp(LP, 126, 1.253646082e-01, -3.220917216e-05, -5.298731930e-04);
    tp(LP, 127, 1.360715629e-01, -3.674108815e-05, -5.770706201e-04);
    tp(LP, 128, 1.460329550e-01, -4.128784234e-05, -6.227854992e-04);
    tp(LP, 129, 1.553630139e-01, -4.583978608e-05, -6.679818698e-04);
    tp(LP, 130, 1.641454106e-01, -5.038635399e-05, -7.137153625e-04);
    tp(LP, 131, 1.724411818e-01, -5.491542363e-05, -7.611971804e-04);
    tp(LP, 132, 1.802943490e-01, -5.941294154e-05, -8.118314638e-04);
    tp(LP, 133, 1.877322443e-01, -6.386083046e-05, -8.674243849e-04);
    tp(LP, 134, 1.947701453e-01, -6.823732089e-05, -9.301510266e-04);
    tp(LP, 135, 2.014131132e-01, -7.251671790e-05, -1.002578676e-03);
    tp(LP, 136, 2.076584760e-01, -7.667024657e-05, -1.087582354e-03);
    tp(LP, 137, 2.134999746e-01, -8.066828161e-05, -1.188122048e-03);
    tp(LP, 138, 2.189339330e-01, -8.448428397e-05, -1.306849383e-03);
    tp(LP, 139, 2.239634684e-01, -8.809822094e-05, -1.445765911e-03);
    tp(LP, 140, 2.285998269e-01, -9.149843119e-05, -1.606036766e-03);
    tp(LP, 141, 2.328628518e-01, -9.468217829e-05, -1.787935353e-03);
    tp(LP, 142, 2.367781753e-01, -9.765387932e-05, -1.991020344e-03);
    tp(LP, 143, 2.403751949e-01, -1.004235192e-04, -2.214294103e-03);
    tp(LP, 144, 2.436833802e-01, -1.030037250e-04, -2.456495013e-03);
    tp(LP, 145, 2.467320588e-01, -1.054089956e-04, -2.716174420e-03);
    tp(LP, 146, 2.495479671e-01, -1.076536885e-04, -2.991897816e-03);
    tp(LP, 147, 2.521554629e-01, -1.097516960e-04, -3.282277167e-03);
    tp(LP, 148, 2.545760053e-01, -1.117157967e-04, -3.586035689e-03);
    tp(LP, 149, 2.568286414e-01, -1.135577359e-04, -3.901999885e-03);
    tp(LP, 150, 2.589304468e-01, -1.152884065e-04, -4.229081385e-03);
    tp(LP, 151, 2.608962133e-01, -1.169174618e-04, -4.566315698e-03);
    tp(LP, 152, 2.627386794e-01, -1.184533556e-04, -4.912858152e-03);
    tp(LP, 153, 2.644694244e-01, -1.199039679e-04, -5.267921445e-03);
    tp(LP, 154, 2.660985870e-01, -1.212762960e-04, -5.630806436e-03);
    tp(LP, 155, 2.676349381e-01, -1.225764752e-04, -6.000900117e-03);
    tp(LP, 156, 2.690864501e-01, -1.238101670e-04, -6.377636844e-03);
    tp(LP, 157, 2.704601390e-01, -1.249824161e-04, -6.760512557e-03);
    tp(LP, 158, 2.717621992e-01, -1.260977196e-04, -7.149077943e-03);
    tp(LP, 159, 2.729982744e-01, -1.271602252e-04, -7.542918588e-03);
    tp(LP, 160, 2.741723154e-01, -1.281725490e-04, -7.941773203e-03);
    tp(LP, 161, 2.752910312e-01, -1.291403275e-04, -8.345078428e-03);
    tp(LP, 162, 2.763573411e-01, -1.300654569e-04, -8.752644895e-03);
    tp(LP, 163, 2.773749392e-01, -1.309507459e-04, -9.164191986e-03);
    tp(LP, 164, 2.783470573e-01, -1.317986594e-04, -9.579473415e-03);
    tp(LP, 165, 2.792768096e-01, -1.326116058e-04, -9.998248560e-03);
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
