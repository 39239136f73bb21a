// Real-number model of the Isebiq band-pass biquad, in the differential half circuit. Each integrator is
// the gain-insensitive kind, with C25 open in phase o and C13 as the feedback there, and each OTA settles
// fully to Y = -A X at every phase end. At each clk edge the charge on every summing node is carried over
// from the phase before and the node is solved again, with vcmi and vcmo as the zero of the half circuit.
`timescale 1ns / 1ps

// Typical values, shared with the LDI model and the benches: the model bench's figures at tt (signoff/isebiq.toml,
// bench model, int_bp extracted; clean-clone run at commit 422a8c0). int_bp's capacitors carry the extraction's
// fringe between their plates, and each summing node the OTA's input (461 fF, benches/ota_cin.sp) and its wiring.
package isebiq_tt;
  localparam real A = 589.0;           // ota_ac gain at tt, 55.40 dB
  localparam real CX_BP = 0.6152e-12;  // OTA input and 155 fF of extracted wiring
  localparam real CX_LP = 0.4906e-12;  // OTA input and the 30 fF wire estimate
  localparam real C25_BP = 10.858e-12;  // 50 units
  localparam real C13_BP = 4.167e-12;  // 19 units
  localparam real CIN = 0.8640e-12;    // 4 units
  localparam real CD = 0.8050e-12;     // fixed part and q bank at code 8
  localparam real CF1 = 4.1045e-12;    // 19 units
  localparam real C25_LP = 10.302e-12;  // 42 units and f bank at code 8
  localparam real C13_LP = 3.9149e-12;  // 19 units
  localparam real CF2 = 3.9149e-12;    // 19 units

  // Each bank scales its capacitor by 0.84 + 0.02 code (1.00 at code 8). An unknown code reads as 8, so that
  // a chip simulation runs before its trim is loaded.
  function automatic real bank(input logic [3:0] code);
    if ($isunknown(code)) return 1.0;
    return 0.84 + 0.02 * $itor(code);
  endfunction
endpackage

module isebiq #(
  parameter real A = isebiq_tt::A,
  parameter real cx_bp = isebiq_tt::CX_BP,
  parameter real cx_lp = isebiq_tt::CX_LP,
  parameter real c25_bp = isebiq_tt::C25_BP,
  parameter real c13_bp = isebiq_tt::C13_BP,
  parameter real cin = isebiq_tt::CIN,
  parameter real cd = isebiq_tt::CD,
  parameter real cf1 = isebiq_tt::CF1,
  parameter real c25_lp = isebiq_tt::C25_LP,
  parameter real c13_lp = isebiq_tt::C13_LP,
  parameter real cf2 = isebiq_tt::CF2
) (
  input  real        inp,
  input  real        inn,
  output real        bpp,
  output real        bpn,
  input  logic       clk,
  input  logic [3:0] fcode,
  input  logic [3:0] qcode,
  input  real        vdd
);

  import isebiq_tt::bank;

  // charge on each X-side plate group, half circuit
  real bp_q25, bp_qx, bp_qin, bp_qd;
  real lp_q25, lp_qx;

  // settled outputs; every real starts at 0, so the pins start at vcmo
  real bp_e, lp_e;
  real bp_pin;

  initial
    if (!(A > 0.0 && c25_bp > 0.0 && c13_bp > 0.0 && c25_lp > 0.0 && c13_lp > 0.0 && cx_bp >= 0.0 &&
          cx_lp >= 0.0 && cin >= 0.0 && cd >= 0.0 && cf1 >= 0.0 && cf2 >= 0.0))
      $fatal(1, "isebiq: A, C25 and C13 must be positive and no capacitor negative");

  // The pins carry int_bp's phase-e output through p1 and its phase-o output, C13's charge, through p2.
  // Each leaves through a nonblocking update, so a stage that samples bpp/bpn at the falling edge still
  // reads the phase-e value.
  always @(posedge clk or negedge clk) begin : phases
    real x, y, cd_now, c25_lp_now;
    if (clk) begin
      // p1: int_bp in e, C25 across X-Y again, C13 from X to vcmo
      x = (bp_q25 + bp_qx) / (c13_bp + cx_bp + c25_bp * (1.0 + A));
      bp_e = -A * x;
      bp_q25 = c25_bp * (x - bp_e);
      bp_qx = (c13_bp + cx_bp) * x;

      // p1: int_lp in o, Cf2 from bpp onto X, C13 from X to Y
      x = (lp_qx + cf2 * bp_e) / (c13_lp * (1.0 + A) + cx_lp + cf2);
      y = -A * x;
      lp_qx = c13_lp * (x - y) + cx_lp * x;

      bp_pin <= bp_e;
    end else begin
      // end of p1: Cin samples the input, Cd the own output crossed, Cf1 is reset
      cd_now = cd * bank(qcode);
      bp_qin = -cin * 0.5 * (inp - inn);
      bp_qd = cd_now * bp_e;

      // p2: int_lp in e
      c25_lp_now = c25_lp * bank(fcode);
      x = (lp_q25 + lp_qx) / (c13_lp + cx_lp + c25_lp_now * (1.0 + A));
      lp_e = -A * x;
      lp_q25 = c25_lp_now * (x - lp_e);
      lp_qx = (c13_lp + cx_lp) * x;

      // p2: int_bp in o, Cin and Cd dump onto X, Cf1 from lpn (crossed), C13 from X to Y
      x = (bp_qx + bp_qin + bp_qd - cf1 * lp_e) / (c13_bp * (1.0 + A) + cx_bp + cin + cd_now + cf1);
      y = -A * x;
      bp_qx = c13_bp * (x - y) + cx_bp * x;

      bp_pin <= y;
    end
  end

  assign bpp = 0.5 * vdd + bp_pin;
  assign bpn = 0.5 * vdd - bp_pin;

endmodule
