// sinc3 (CIC3) decimator by 128 for the sidsm bitstream.
//
// Three integrators at the input rate, decimation by 128, three combs with
// a differential delay of 1 at the output rate, all in wrap-around (modular)
// arithmetic of W = 23 bits. bs is mapped to x = +1 (bs = 1) or -1 (bs = 0);
// the gain 128^3 = 2^21 then gives data = +2^21 for a stream of all ones and
// -2^21 for all zeros. +2^21 needs 23 bits in two's complement (22 would wrap
// it to -2^21), hence W = 23; data is the comb output sign-extended to 24 bits.
//
// Timing, counted in clk rising edges after the internal reset releases:
// the integrators take bs at every edge; at every 128th edge (counter at 127)
// the combs read the third integrator, update their delays and load data, and
// valid is high for the clock cycle that follows. data holds its value until
// the next strobe.
//
// Reset: rst_n clears everything asynchronously; its release passes a
// two-flop synchroniser, so the registers leave reset on a clock edge.

module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [23:0] data,
  output logic        valid
);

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
