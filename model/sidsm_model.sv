`timescale 1ns / 1ps

module sidsm_model (
  input  logic clk,
  input  logic rst,
  input  real  iin,
  output logic bs
);

  // loop coefficients
  localparam real a1 = 0.5;
  localparam real a2 = 0.5;
  localparam real b1 = 1.0;
  localparam real b2 = 1.0;
  localparam real full_scale = 28e-6;

  real v1, v2, feedback;
  logic decision;

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      v1 <= 0.0;
      v2 <= 0.0;
      bs <= 1'b0;
    end else begin
      decision = v2 >= 0.0;
      feedback = decision ? full_scale : -full_scale;
      v1 <= v1 + a1 * (iin - b1 * feedback);
      v2 <= v2 + a2 * (v1 - b2 * feedback);
      bs <= decision;
    end
  end

endmodule
