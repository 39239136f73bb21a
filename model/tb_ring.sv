// Ring-down of one model for isebiq/model.py, isebiq or (ldi = 1) isebiq_ldi
`timescale 1ns / 1ps

module tb_ring #(
  parameter bit ldi = 1'b0,
  parameter int fcode = 8,
  parameter int qcode = 8,
  parameter real vdd = 1.8,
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
);

  localparam real STOP = 16400.0;

  logic clk;
  real supply = vdd;
  real inp, inn, bpp, bpn;
  int edges = 0;

  if (!ldi) begin : dut
    isebiq #(.A(A), .cx_bp(cx_bp), .cx_lp(cx_lp), .c25_bp(c25_bp), .c13_bp(c13_bp), .cin(cin), .cd(cd),
             .cf1(cf1), .c25_lp(c25_lp), .c13_lp(c13_lp), .cf2(cf2))
      macro (.inp(inp), .inn(inn), .bpp(bpp), .bpn(bpn), .clk(clk), .fcode(4'(fcode)), .qcode(4'(qcode)),
             .vdd(supply));
  end else begin : dut
    isebiq_ldi #(.A(A), .cx_bp(cx_bp), .cx_lp(cx_lp), .c25_bp(c25_bp), .cin(cin), .cd(cd), .cf1(cf1),
                 .c25_lp(c25_lp), .cf2(cf2))
      macro (.inp(inp), .inn(inn), .bpp(bpp), .bpn(bpn), .clk(clk), .fcode(4'(fcode)), .qcode(4'(qcode)),
             .vdd(supply));
  end

  initial
    if (fcode < 0 || fcode > 15 || qcode < 0 || qcode > 15)
      $fatal(1, "tb_ring: codes must be 0 to 15, not %0d and %0d", fcode, qcode);

  ring_burst source (.clk(clk), .inp(inp), .inn(inn), .vdd(supply));

  always @(negedge clk) begin
    $display("b %.9e %.12e", $realtime * 1e-9, bpp - bpn);
    edges++;
  end

  initial begin
    #STOP;
    $display("end %0d", edges);
    $finish(0);
  end
endmodule
