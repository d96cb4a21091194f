`timescale 1ns / 1ps

// d_cosim does not keep the port order, so the logic sees one vector each way
module cal_cosim (
    input  logic [2:0] in,
    output logic [8:0] out
);

  logic steer, done, err;
  logic [5:0] trim;

  cal logic_under_test (
      .clk(in[2]),
      .rst_n(in[1]),
      .fout(in[0]),
      .steer(steer),
      .trim(trim),
      .done(done),
      .err(err)
  );

  assign out = {err, done, steer, trim};

endmodule
