`timescale 1ns / 1fs

module decimator_reset;

  localparam real TCLK = 97.65625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bs = 1'bx;
  logic [23:0] data;
  logic valid;

  sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

  always begin
    #(TCLK / 2.0) clk = 1'b1;
    #(TCLK / 2.0) clk = 1'b0;
  end

  bit armed = 0;             // set at the first assertion
  int unknown = 0;
  int checks = 0;
  int valids = 0;
  int seed = 7;

  function automatic int count_unknown();
    int c = 0;
    for (int i = 0; i < 24; i++) if ($isunknown(data[i])) c++;
    if ($isunknown(valid)) c++;
    return c;
  endfunction

  task automatic check(input string where);
    int c;
    c = count_unknown();
    checks++;
    if (c != 0) begin
      if (unknown < 50) $display("# %0d unknown output bits %s at %0t", c, where, $realtime);
      unknown += c;
    end
  endtask

  always @(posedge clk) if (armed) begin
    #1 check("after a clock edge");
    if (valid === 1'b1) valids++;
  end

  task automatic assert_reset(input real offset);
    // asynchronous: between edges, offset ns after a rising edge
    @(posedge clk);
    #(offset);
    bs = 1'bx;
    rst_n = 1'b0;
    armed = 1;
    #0.5 check("right after rst_n fell");
  endtask

  task automatic release_reset();
    @(posedge clk);
    #0.2 rst_n = 1'b1;
  endtask

  task automatic run_random(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      bs = $random(seed);
    end
  endtask

  initial begin
    // power-up: no reset yet, bs unknown, outputs unknown and not counted
    repeat (5) @(posedge clk);

    assert_reset(31.7);
    repeat (4) @(posedge clk);
    release_reset();
    run_random(700);

    // mid-run assertion while the decimator works, then a short pulse
    assert_reset(63.1);
    repeat (3) @(posedge clk);
    release_reset();
    run_random(300);
    assert_reset(12.9);
    #5 rst_n = 1'b1;     // a pulse shorter than a clock, released between edges
    run_random(400);

    if (checks == 0 || valids == 0) begin
      $display("# nothing checked (checks %0d, valid strobes %0d)", checks, valids);
      unknown += 1000;
    end
    $display("# %0d checks, %0d valid strobes", checks, valids);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
