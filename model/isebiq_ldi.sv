// The same biquad built from conventional stray-insensitive integrators, for comparing gain sensitivity.
// C25 stays across X-Y in both phases and there is no C13, so each output holds through its e phase and
// takes its branch charges in o. The branches, phases, solution by charge and ports are those of isebiq.
`timescale 1ns / 1ps

module isebiq_ldi #(
  parameter real A = isebiq_tt::A,
  parameter real cx_bp = isebiq_tt::CX_BP,
  parameter real cx_lp = isebiq_tt::CX_LP,
  parameter real c25_bp = isebiq_tt::C25_BP,
  parameter real cin = isebiq_tt::CIN,
  parameter real cd = isebiq_tt::CD,
  parameter real cf1 = isebiq_tt::CF1,
  parameter real c25_lp = isebiq_tt::C25_LP,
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

  // charge on each summing node and branch plate, half circuit
  real bp_q, bp_qin, bp_qd;
  real lp_q;

  real bp_y, lp_y;
  real bp_pin;

  initial
    if (!(A > 0.0 && c25_bp > 0.0 && c25_lp > 0.0 && cx_bp >= 0.0 && cx_lp >= 0.0 && cin >= 0.0 &&
          cd >= 0.0 && cf1 >= 0.0 && cf2 >= 0.0))
      $fatal(1, "isebiq_ldi: A and C25 must be positive and no capacitor negative");

  always @(posedge clk or negedge clk) begin : phases
    real x, cd_now, c25_lp_now;
    if (clk) begin
      // p1: int_bp in e, the branches leave X and the output holds
      x = bp_q / (cx_bp + c25_bp * (1.0 + A));
      bp_y = -A * x;

      // p1: int_lp in o, Cf2 from bpp onto X
      c25_lp_now = c25_lp * bank(fcode);
      x = (lp_q + cf2 * bp_y) / (c25_lp_now * (1.0 + A) + cx_lp + cf2);
      lp_y = -A * x;
      lp_q = c25_lp_now * (x - lp_y) + cx_lp * x;

      bp_pin <= bp_y;
    end else begin
      // end of p1: Cin samples the input, Cd the own output crossed, Cf1 is reset
      cd_now = cd * bank(qcode);
      bp_qin = -cin * 0.5 * (inp - inn);
      bp_qd = cd_now * bp_y;

      // p2: int_lp in e, Cf2 leaves X and the output holds
      c25_lp_now = c25_lp * bank(fcode);
      x = lp_q / (cx_lp + c25_lp_now * (1.0 + A));
      lp_y = -A * x;

      // p2: int_bp in o, Cin and Cd dump onto X, Cf1 from lpn (crossed)
      x = (bp_q + bp_qin + bp_qd - cf1 * lp_y) / (c25_bp * (1.0 + A) + cx_bp + cin + cd_now + cf1);
      bp_y = -A * x;
      bp_q = c25_bp * (x - bp_y) + cx_bp * x;

      bp_pin <= bp_y;
    end
  end

  assign bpp = 0.5 * vdd + bp_pin;
  assign bpn = 0.5 * vdd - bp_pin;

endmodule
