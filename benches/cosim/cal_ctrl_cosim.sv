`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
module cal_ctrl_cosim #(
    // a positive value replaces the start-up wait, for benches that start from the settled calibration state
    parameter int START_WAIT = 0
) (
    input  logic [3:0]  in_vec,
    output logic [16:0] out_vec
);

  logic clk, rst_n, cmp1, cmp2;
  logic [5:0] code1, code2;
  logic cal, park, fast, done, cal_err;

  assign {clk, rst_n, cmp1, cmp2} = in_vec;
  // the mode lines leave inverted: d_cosim holds its outputs low at the operating point, which the
  // output cells then turn into the reset state
  assign out_vec = {code1, code2, ~cal, ~park, ~fast, done, cal_err};

  if (START_WAIT > 0) begin : quick_start
    cal_ctrl #(.START_WAIT(START_WAIT)) controller (.*);
  end else begin : full_start
    cal_ctrl controller (.*);
  end

endmodule
