`timescale 1ps / 1ps

module cal_reset_tb;

  localparam longint HalfClock = 50_000;
  localparam longint Period = 10_123_457;

  // clk and fout stay unknown until after reset is asserted, as at power-up
  logic clk, fout, rst_n;
  logic steer, done, err;
  logic [5:0] trim;

  cal dut (.*);

  initial begin
    rst_n = 1'b0;
    #(HalfClock / 2) clk = 1'b0;
    forever #(HalfClock) clk = ~clk;
  end

  // steer changes the period a little, so the search has something to decide
  initial begin
    #(5 * Period / 4) fout = 1'b0;
    forever #(steer === 1'b1 ? Period - 3000 : Period) fout = ~fout;
  end

  // every clock edge, once the edge's own updates are in
  logic [8:0] outputs;
  assign outputs = {steer, trim, done, err};
  int samples = 0, unknown = 0;
  always @(clk) begin
    #1000;
    samples++;
    for (int position = 0; position < 9; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) unknown++;
  end

  int calibrations = 0;
  always @(posedge done) calibrations++;

  initial begin
    #(20_000_123) rst_n = 1'b1;
    wait (done);
    #(100_000_017) rst_n = 1'b0;
    #(3_000_000) rst_n = 1'b1;
    #(600_000_031) rst_n = 1'b0;
    #(1_700_000) rst_n = 1'b1;
    wait (done);
    #(50_000_000);
    $display("samples = %0d", samples);
    $display("calibrations = %0d", calibrations);
    $display("x_after_reset = %0d", unknown);
    $finish;
  end

  initial begin
    #(10_000_000_000);
    $display("timeout");
    $finish;
  end

endmodule
