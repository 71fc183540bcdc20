`timescale 1ns / 1ps

module model_dc_tb;

  localparam real period = 97.65625;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real iin = 0.0;
  logic bs;
  integer cycles = 256;
  integer file;
  string path = "model_bits.txt";

  always #(period / 2) clk = ~clk;

  sidsm_model model (.clk(clk), .rst(rst), .iin(iin), .bs(bs));

  initial begin
    void'($value$plusargs("iin=%f", iin));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_dc_tb: cannot open %s", path);
    repeat (4) @(posedge clk);
    #(period / 4) rst = 1'b0;

    // each bit as it stands after the edge that sets it
    repeat (cycles) begin
      @(posedge clk);
      #(period / 4) $fdisplay(file, "%0d", bs);
    end
    $fclose(file);
    $finish;
  end

endmodule
