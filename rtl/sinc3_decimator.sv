module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [23:0] data,
  output logic        valid
);

  // +2^21 for a stream of ones needs 23 bits of two's complement
  localparam int W = 23;

  // reset synchroniser: asynchronous assertion, synchronous release
  logic [1:0] rst_sync;
  logic       rst_int_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_int_n = rst_sync[1];

  // bs mapped to +1 / -1 in W bits
  logic [W-1:0] x;
  assign x = bs ? W'(1) : {W{1'b1}};

  // integrators
  logic [W-1:0] int1, int2, int3;

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      int1 <= '0;
      int2 <= '0;
      int3 <= '0;
    end else begin
      int1 <= int1 + x;
      int2 <= int2 + int1;
      int3 <= int3 + int2;
    end
  end

  // decimation phase
  logic [6:0] phase;
  logic       strobe;
  assign strobe = &phase;

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) phase <= '0;
    else            phase <= phase + 7'd1;
  end

  // combs: each subtracts its delayed input (differential delay 1)
  logic [W-1:0] dly1, dly2, dly3;
  logic [W-1:0] comb1, comb2, comb3;
  logic [W-1:0] out;

  assign comb1 = int3 - dly1;
  assign comb2 = comb1 - dly2;
  assign comb3 = comb2 - dly3;

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      dly1  <= '0;
      dly2  <= '0;
      dly3  <= '0;
      out   <= '0;
      valid <= 1'b0;
    end else begin
      valid <= strobe;
      if (strobe) begin
        dly1 <= int3;
        dly2 <= comb1;
        dly3 <= comb2;
        out  <= comb3;
      end
    end
  end

  assign data = {{(24 - W){out[W-1]}}, out};

endmodule
