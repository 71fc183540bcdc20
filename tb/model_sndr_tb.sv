`timescale 1ns / 1ps

module model_sndr_tb;

  localparam real period = 97.65625;
  localparam real amplitude = 20e-6;
  localparam real frequency = 2.96875e3;
  localparam real pi = 3.14159265358979;

  logic clk = 1'b0;
  logic clk_decimator;
  logic rst = 1'b1;
  real iin = 0.0;
  logic bs;
  logic [23:0] data;
  logic valid;

  integer words = 8256 + 4;
  integer written = 0;
  integer file;
  string path = "model_words.txt";

  always #(period / 2) clk = ~clk;

  // the decimator takes bs half a period after the model changes it
  assign clk_decimator = ~clk;

  sidsm_model model (.clk(clk), .rst(rst), .iin(iin), .bs(bs));
  sinc3_decimator decimator (.clk(clk_decimator), .rst_n(~rst), .bs(bs), .data(data), .valid(valid));

  // input sine, updated between the model's samples
  always @(negedge clk) iin = amplitude * $sin(2.0 * pi * frequency * $realtime * 1e-9);

  initial begin
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_sndr_tb: cannot open %s", path);
    repeat (4) @(posedge clk);
    #(period / 4) rst = 1'b0;
  end

  always @(posedge clk_decimator) begin
    if (valid) begin
      $fdisplay(file, "%0d", $signed(data));
      written = written + 1;
      if (written == words) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
