`timescale 1ns / 1ps
// meiba_model_tb: drives meiba_model (model/meiba.sv) with a step or a tone and writes OUT as
// "time value" lines, the shape that benches/settle.tcl and benches/thd.tcl read. Hand-written;
// model/model_bench.tcl and model/model.mk run it.
//
// Compile-time parameters (iverilog -P meiba_model_tb.RL=100.0 ...): the load RL (ohm) and CL (F).
// Run-time plusargs (times in seconds, voltages in volts):
//   +meiba_params=FILE   the model's parameter file (read by the model itself); none: its defaults
//   +mode=1|0            MODE (default 1, fast)
//   +wave=step           IN = v0 until t0, then a straight edge of tr to v1:   +v0 +v1 +t0 +tr
//   +wave=sine           IN = vdc + amp sin(2 pi f0 t):                        +vdc +amp +f0
//   +tstop               end of the run
//   +out=FILE +dump_from +dump_dt   OUT written from dump_from every dump_dt (whole nanoseconds)
// IN is set on whole nanoseconds; the model steps half a nanosecond later (see model/meiba.sv).
module meiba_model_tb #(
  parameter real RL = 1.0e3,
  parameter real CL = 300.0e-12
);
  real  vin, vout;
  logic mode;
  meiba_model #(.RL(RL), .CL(CL)) dut (.MODE(mode), .IN(vin), .OUT(vout));

  string wave, outfile;
  real   v0, v1, t0, tr, vdc, amp, f0, tstop, dump_from, dump_dt;
  int    m, fd;
  longint unsigned n_stop, n_from, n_dt, n;

  function automatic real stimulus(input real t);
    if (wave == "step") begin
      if (t <= t0) return v0;
      if (t >= t0 + tr) return v1;
      return v0 + (v1 - v0) * (t - t0) / tr;
    end
    return vdc + amp * $sin(2.0 * 3.14159265358979323846 * f0 * t);
  endfunction

  function automatic real need(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "meiba_model_tb: +%0s=VALUE is missing", name);
    return v;
  endfunction

  initial begin
    if (!$value$plusargs("wave=%s", wave)) $fatal(1, "meiba_model_tb: +wave=step|sine is missing");
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "meiba_model_tb: +out=FILE is missing");
    if (!$value$plusargs("mode=%d", m)) m = 1;
    mode = (m != 0);
    if (wave == "step") begin
      v0 = need("v0");
      v1 = need("v1");
      t0 = need("t0");
      tr = need("tr");
    end else if (wave == "sine") begin
      vdc = need("vdc");
      amp = need("amp");
      f0 = need("f0");
    end else $fatal(1, "meiba_model_tb: unknown +wave=%0s", wave);
    tstop = need("tstop");
    dump_from = need("dump_from");
    dump_dt = need("dump_dt");
    n_stop = longint'(tstop * 1.0e9);            // a real converts to the nearest integer
    n_from = longint'(dump_from * 1.0e9);
    n_dt = longint'(dump_dt * 1.0e9);
    if (n_dt < 1 || n_from > n_stop) $fatal(1, "meiba_model_tb: bad dump window");
    fd = $fopen(outfile, "w");
    if (fd == 0) $fatal(1, "meiba_model_tb: cannot write %0s", outfile);
    $fdisplay(fd, "# written by model/meiba_model_tb.sv: time (s) and OUT (V) of meiba_model, RL %g ohm, CL %g F, MODE %0d",
              RL, CL, m);
    for (n = 0; n <= n_stop; n++) begin
      vin = stimulus(n * 1.0e-9);
      if (n >= n_from && (n - n_from) % n_dt == 0) $fdisplay(fd, "%.12e %.15e", n * 1.0e-9, vout);
      #1;
    end
    $fclose(fd);
    $finish;
  end
endmodule
