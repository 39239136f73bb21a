// Clock and input burst of benches/ringdown.sp, for the model's benches
`timescale 1ns / 1ps

module ring_burst (
  output logic clk,
  output real  inp,
  output real  inn,
  input  real  vdd
);

  // 8 MHz, p1 while clk is high, edges at the middle of the deck's 0.5 ns ramps
  initial begin
    clk = 1'b0;
    #0.25;
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  // two cycles of a 500 kHz square wave, 0.7 V differential, steps in the middle of the deck's 5 ns
  // ramps, all inside p2
  initial begin
    inp = 0.5 * vdd;
    inn = 0.5 * vdd;
    #2096.25;
    repeat (2) begin
      inp = 0.5 * vdd + 0.35; inn = 0.5 * vdd - 0.35;
      #1000;
      inp = 0.5 * vdd - 0.35; inn = 0.5 * vdd + 0.35;
      #1000;
    end
    inp = 0.5 * vdd;
    inn = 0.5 * vdd;
  end

endmodule
