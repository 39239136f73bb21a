// Self-checking testbench of the real-number models: iverilog -g2012 isebiq.sv isebiq_ldi.sv tb_isebiq.sv
`timescale 1ns / 1ps

package ring_math;
  localparam real FS = 8e6;
  localparam real PI = 3.14159265358979323846;

  // f0 and Q of the pole pair radius * exp(+-j acos(cosine))
  function automatic real pole_f0(input real radius, input real cosine);
    return FS * $sqrt($ln(radius) ** 2 + $acos(cosine) ** 2) / (2.0 * PI);
  endfunction

  function automatic real pole_q(input real radius, input real cosine);
    return $sqrt($ln(radius) ** 2 + $acos(cosine) ** 2) / (-2.0 * $ln(radius));
  endfunction

  function automatic real bank(input int code);
    return 0.84 + 0.02 * code;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real det3(input real a11, a12, a13, a21, a22, a23, a31, a32, a33);
    return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
  endfunction
endpackage

// one model in the ring-down, sampled at every falling edge of clk
module ring_channel #(
  parameter bit LDI = 1'b0,
  parameter real A = 1e9,
  parameter int EDGES = 131
) (
  input  logic       clk,
  input  real        inp,
  input  real        inn,
  input  real        vdd,
  input  logic [3:0] fcode,
  input  logic [3:0] qcode,
  output real        bpp,
  output real        bpn
);
  import ring_math::*;

  real ring [EDGES], drive [EDGES];
  int count = 0;
  int broken = 0;

  if (LDI) begin : model
    isebiq_ldi #(.A(A)) dut (.inp(inp), .inn(inn), .bpp(bpp), .bpn(bpn), .clk(clk), .fcode(fcode),
                             .qcode(qcode), .vdd(vdd));
  end else begin : model
    isebiq #(.A(A)) dut (.inp(inp), .inn(inn), .bpp(bpp), .bpn(bpn), .clk(clk), .fcode(fcode),
                         .qcode(qcode), .vdd(vdd));
  end

  always @(negedge clk)
    if (count < EDGES) begin
      ring[count] = bpp - bpn;
      drive[count] = inp - inn;
      count++;
    end

  // A real has no x, so a bad output shows as NaN or as a runaway value.
  always @(bpp or bpn)
    if (bpp != bpp || bpn != bpn || bpp - bpn > 10.0 || bpn - bpp > 10.0) broken++;

  // largest departure from the ideal-gain recursion on the sampled input, over the peak:
  // B(n) = (1-d) B(n-1) + k1 L(n-1/2) + g u(n-1), L(n+1/2) = L(n-1/2) - k2 B(n)
  task automatic recursion_error(output real error);
    real d, k1, k2, g, state, lowpass, peak;
    d = isebiq_tt::CD / isebiq_tt::C25_BP;
    k1 = isebiq_tt::CF1 / isebiq_tt::C25_BP;
    k2 = isebiq_tt::CF2 / isebiq_tt::C25_LP;
    g = isebiq_tt::CIN / isebiq_tt::C25_BP;
    state = 0.0;
    lowpass = 0.0;
    peak = 0.0;
    error = abs_real(ring[0]);
    for (int n = 1; n < count; n++) begin
      lowpass = lowpass - k2 * state;
      state = (1.0 - d) * state + k1 * lowpass + g * drive[n - 1];
      if (abs_real(ring[n] - state) > error) error = abs_real(ring[n] - state);
      if (abs_real(state) > peak) peak = abs_real(state);
    end
    error = error / peak;
  endtask

  // least squares of b(n) = a1 b(n-1) - a2 b(n-2) + c, then the pole pair
  task automatic fit(input int first, input int samples, output real f0, output real q, output bit ok);
    real s11, s12, s13, s22, s23, s33, t1, t2, t3, u1, u2, det, a1, a2, radius, cosine;
    s11 = 0.0; s12 = 0.0; s13 = 0.0; s22 = 0.0; s23 = 0.0; s33 = 0.0; t1 = 0.0; t2 = 0.0; t3 = 0.0;
    for (int n = first + 2; n < first + samples; n++) begin
      u1 = ring[n - 1];
      u2 = -ring[n - 2];
      s11 += u1 * u1; s12 += u1 * u2; s13 += u1;
      s22 += u2 * u2; s23 += u2; s33 += 1.0;
      t1 += u1 * ring[n]; t2 += u2 * ring[n]; t3 += ring[n];
    end
    det = det3(s11, s12, s13, s12, s22, s23, s13, s23, s33);
    a1 = det3(t1, s12, s13, t2, s22, s23, t3, s23, s33) / det;
    a2 = det3(s11, t1, s13, s12, t2, s23, s13, t3, s33) / det;
    ok = first + samples <= count && det != 0.0 && a2 > 0.0;
    radius = ok ? $sqrt(a2) : 0.5;
    cosine = ok ? a1 / (2.0 * radius) : 0.0;
    ok = ok && cosine > -1.0 && cosine < 1.0 && radius < 1.0;
    f0 = ok ? pole_f0(radius, cosine) : 0.0;
    q = ok ? pole_q(radius, cosine) : 0.0;
  endtask
endmodule

module tb_isebiq;
  import ring_math::*;

  localparam int EDGES = 131;
  localparam int RING_FIRST = 50;    // first falling edge after 6.2 us
  localparam int RING_SAMPLES = 80;

  logic clk;
  real vdd = 1.8;
  real inp, inn;
  int failures = 0;

  ring_burst source (.clk(clk), .inp(inp), .inn(inn), .vdd(vdd));

  // codes of the channel that starts with unknown trims
  logic [3:0] late_code = 4'bx;
  initial #2000 late_code = 4'd8;

  real b1p, b1n, b2p, b2n, outp [12], outn [12];

  ring_channel #(.A(1e9)) nominal (clk, inp, inn, vdd, 4'd8, 4'd8, b1p, b1n);
  ring_channel #(.A(1e9)) fast (clk, inp, inn, vdd, 4'd0, 4'd8, outp[0], outn[0]);
  ring_channel #(.A(1e9)) slow (clk, inp, inn, vdd, 4'd15, 4'd8, outp[1], outn[1]);
  ring_channel #(.A(1e9)) sharp (clk, inp, inn, vdd, 4'd8, 4'd0, outp[2], outn[2]);
  ring_channel #(.A(1e9)) broad (clk, inp, inn, vdd, 4'd8, 4'd15, outp[3], outn[3]);
  ring_channel #(.A(1e9)) unknown (clk, inp, inn, vdd, late_code, late_code, outp[4], outn[4]);
  ring_channel #(.A(1e9)) second (clk, b1p, b1n, vdd, 4'd8, 4'd8, b2p, b2n);
  ring_channel #(.A(isebiq_tt::A)) typical (clk, inp, inn, vdd, 4'd8, 4'd8, outp[5], outn[5]);
  ring_channel #(.A(100.0)) gain40 (clk, inp, inn, vdd, 4'd8, 4'd8, outp[6], outn[6]);
  ring_channel #(.A(560.0)) gain55 (clk, inp, inn, vdd, 4'd8, 4'd8, outp[7], outn[7]);
  ring_channel #(.LDI(1), .A(1e9)) ldi (clk, inp, inn, vdd, 4'd8, 4'd8, outp[8], outn[8]);
  ring_channel #(.LDI(1), .A(100.0)) ldi40 (clk, inp, inn, vdd, 4'd8, 4'd8, outp[9], outn[9]);
  ring_channel #(.LDI(1), .A(560.0)) ldi55 (clk, inp, inn, vdd, 4'd8, 4'd8, outp[10], outn[10]);
  ring_channel #(.LDI(1), .A(isebiq_tt::A)) ldi_typical (clk, inp, inn, vdd, 4'd8, 4'd8, outp[11], outn[11]);

  task automatic check(input bit pass, input string what);
    if (pass) $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  function automatic real percent(input real value, input real reference);
    return 100.0 * (value / reference - 1.0);
  endfunction

  // pole equation z^2 - (2 - d - k1 k2) z + (1 - d) at ideal gain
  task automatic expected(input int fcode, input int qcode, output real f0, output real q);
    real d, loop, radius;
    d = isebiq_tt::CD * bank(qcode) / isebiq_tt::C25_BP;
    loop = (isebiq_tt::CF1 / isebiq_tt::C25_BP) * (isebiq_tt::CF2 / (isebiq_tt::C25_LP * bank(fcode)));
    radius = $sqrt(1.0 - d);
    f0 = pole_f0(radius, (2.0 - d - loop) / (2.0 * radius));
    q = pole_q(radius, (2.0 - d - loop) / (2.0 * radius));
  endtask

  real f0, q, f0_ref, q_ref, f0_ideal, q_ideal, f0_ldi, q_ldi, error, q_error, q_error_ldi;
  bit ok, ok_ldi;
  int mismatches;

  // outputs at vcmo before the first edge
  initial begin
    #0.1;
    check(b1p == 0.5 * vdd && b1n == 0.5 * vdd && outp[8] == 0.5 * vdd && outn[8] == 0.5 * vdd,
          $sformatf("outputs start at vcmo (%.4f V, %.4f V)", b1p, b1n));
  end

  initial begin
    #16400;

    // known answer at ideal gain
    expected(8, 8, f0_ref, q_ref);
    nominal.fit(RING_FIRST, RING_SAMPLES, f0_ideal, q_ideal, ok);
    check(ok && abs_real(percent(f0_ideal, f0_ref)) < 0.1 && abs_real(percent(q_ideal, q_ref)) < 0.1,
          $sformatf("ring-down at A = 1e9: f0 %.3f kHz, Q %.4f; pole equation %.3f kHz, Q %.4f",
                    f0_ideal / 1e3, q_ideal, f0_ref / 1e3, q_ref));
    ldi.fit(RING_FIRST, RING_SAMPLES, f0_ldi, q_ldi, ok);
    check(ok && abs_real(percent(f0_ldi, f0_ref)) < 0.1 && abs_real(percent(q_ldi, q_ref)) < 0.1,
          $sformatf("LDI ring-down at A = 1e9: f0 %.3f kHz, Q %.4f", f0_ldi / 1e3, q_ldi));
    nominal.recursion_error(error);
    check(error < 1e-6, $sformatf("samples follow the ideal recursion (largest error %.2g of the peak)",
                                  error));

    // trims against the plan's table
    fast.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    check(ok && abs_real(percent(f0, f0_ideal) - 9.1) < 1.0,
          $sformatf("fcode 0: f0 %.2f %% (+9.1 %% planned), Q %.2f %%", percent(f0, f0_ideal),
                    percent(q, q_ideal)));
    slow.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    check(ok && abs_real(percent(f0, f0_ideal) + 6.3) < 1.0,
          $sformatf("fcode 15: f0 %.2f %% (-6.3 %% planned), Q %.2f %%", percent(f0, f0_ideal),
                    percent(q, q_ideal)));
    sharp.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    check(ok && abs_real(percent(q, q_ideal) - 19.0) < 2.0,
          $sformatf("qcode 0: Q %.2f %% (+19 %% planned), f0 %.3f %%", percent(q, q_ideal),
                    percent(f0, f0_ideal)));
    broad.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    check(ok && abs_real(percent(q, q_ideal) + 12.0) < 2.0,
          $sformatf("qcode 15: Q %.2f %% (-12 %% planned), f0 %.3f %%", percent(q, q_ideal),
                    percent(f0, f0_ideal)));

    // outputs never NaN, unknown codes read as 8
    check(nominal.broken + fast.broken + slow.broken + sharp.broken + broad.broken + unknown.broken +
          second.broken + typical.broken + gain40.broken + gain55.broken + ldi.broken + ldi40.broken +
          ldi55.broken + ldi_typical.broken == 0 && nominal.count == EDGES,
          "no output NaN or runaway from time 0");
    mismatches = 0;
    for (int n = 0; n < EDGES; n++) if (unknown.ring[n] != nominal.ring[n]) mismatches++;
    check(mismatches == 0, "unknown trim codes ring as codes 8/8");

    // fourth-order channel: the second stage samples the first at the end of p1
    second.recursion_error(error);
    check(error < 1e-6,
          $sformatf("second stage of a cascade follows the recursion on the first's samples (%.2g)", error));

    // gain sensitivity of Q
    typical.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    $display("INFO isebiq at A = %.0f (tt): f0 %.3f kHz, Q %.4f", isebiq_tt::A, f0 / 1e3, q);
    ldi_typical.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    $display("INFO LDI at A = %.0f (tt): f0 %.3f kHz, Q %.4f", isebiq_tt::A, f0 / 1e3, q);
    gain40.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    q_error = percent(q, q_ideal);
    $display("INFO isebiq at A = 100: f0 %.3f kHz, Q %.4f (%.3f %%)", f0 / 1e3, q, q_error);
    ldi40.fit(RING_FIRST, RING_SAMPLES, f0, q, ok_ldi);
    q_error_ldi = percent(q, q_ldi);
    $display("INFO LDI at A = 100: f0 %.3f kHz, Q %.4f (%.3f %%)", f0 / 1e3, q, q_error_ldi);
    check(ok && ok_ldi && 5.0 * abs_real(q_error) < abs_real(q_error_ldi),
          $sformatf("at A = 100 isebiq's Q error is %.0f times smaller than the LDI's",
                    abs_real(q_error_ldi) / abs_real(q_error)));
    gain55.fit(RING_FIRST, RING_SAMPLES, f0, q, ok);
    q_error = percent(q, q_ideal);
    $display("INFO isebiq at A = 560: f0 %.3f kHz, Q %.4f (%.3f %%)", f0 / 1e3, q, q_error);
    ldi55.fit(RING_FIRST, RING_SAMPLES, f0, q, ok_ldi);
    q_error_ldi = percent(q, q_ldi);
    $display("INFO LDI at A = 560: f0 %.3f kHz, Q %.4f (%.3f %%)", f0 / 1e3, q, q_error_ldi);
    check(ok && ok_ldi && 5.0 * abs_real(q_error) < abs_real(q_error_ldi),
          $sformatf("at A = 560 isebiq's Q error is %.0f times smaller than the LDI's",
                    abs_real(q_error_ldi) / abs_real(q_error)));

    if (failures > 0) $fatal(1, "FAIL %0d checks", failures);
    $display("PASS all checks");
    $finish;
  end
endmodule
