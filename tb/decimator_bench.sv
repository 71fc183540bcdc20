`timescale 1ns / 1fs

module decimator_bench;

  localparam real TCLK = 97.65625;           // 10.24 MHz
  localparam int  R = 128;
  localparam int  NH = 3 * (R - 1) + 1;       // 382 taps
  localparam int  NHIST = 512;            // ring of bits, a power of two
  localparam int  MIN_WORDS = 200;

  logic model_clk = 1'b0;
  logic clk = 1'b0;
  logic model_rst = 1'b1;
  logic rst_n = 1'b0;
  real  iin = 0.0;
  logic bs_model;
  logic bs;
  logic [23:0] data;
  logic valid;

  // source of bs: 0 = model, 1 = all ones, 2 = all zeros
  int source = 0;
  assign bs = (source == 1) ? 1'b1 : (source == 2) ? 1'b0 : bs_model;

  sidsm_model model (.clk(model_clk), .rst(model_rst), .iin(iin), .bs(bs_model));
  sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

  // model clock rises at t = k T (phi2 fall), decimator clock at t = k T + T/2
  always begin
    model_clk = 1'b1;
    #(TCLK / 2.0);
    model_clk = 1'b0;
    clk = 1'b1;
    #(TCLK / 2.0);
    clk = 1'b0;
  end

  // impulse response: three boxcars of length 128 convolved
  longint h[NH];
  initial begin
    longint h2[2 * R - 1];
    for (int k = 0; k < 2 * R - 1; k++) h2[k] = 0;
    for (int a = 0; a < R; a++)
      for (int b = 0; b < R; b++)
        h2[a + b] += 1;
    for (int k = 0; k < NH; k++) h[k] = 0;
    for (int k = 0; k < 2 * R - 1; k++)
      for (int c = 0; c < R; c++)
        h[k + c] += h2[k];
  end

  // bit history and checks, at each decimator clk edge
  int  hist[NHIST];          // ring: hist[(head - k) % NHIST] is k edges old
  int  head = 0;
  int  rst_edges = 0;        // edges seen with rst_n high
  int  n = -1;               // index of the integrating edge, -1 before the first
  int  failures = 0;
  int  words = 0;
  int  mismatches = 0;
  int  strobe_errors = 0;
  int  last_valid_edge = -1;
  bit  prev_valid = 0;
  bit  forced_pos_seen = 0, forced_neg_seen = 0;
  int  source_since = 0;     // integrating edges since the source last changed
  longint expected, got;

  initial for (int i = 0; i < NHIST; i++) hist[i] = 0;

  always @(posedge clk) begin
    // what the decimator sees at this edge
    if (!rst_n) begin
      rst_edges = 0;
      n = -1;
    end else begin
      rst_edges++;
    end
    if (rst_n && rst_edges >= 3) n++;

    // valid as it stands before this edge: loaded at the previous edge
    if (n >= 0) begin
      bit exp_valid;
      exp_valid = (n >= R) && (n % R == 0);
      if (valid !== exp_valid) begin
        strobe_errors++;
        if (strobe_errors <= 10)
          $display("# strobe error at integrating edge %0d: valid %b, expected %b", n, valid, exp_valid);
      end
      if (valid === 1'b1) begin
        if (prev_valid) begin
          strobe_errors++;
          $display("# valid wider than one cycle at edge %0d", n);
        end
        if (last_valid_edge >= 0 && n - last_valid_edge != R) begin
          strobe_errors++;
          $display("# valid period %0d clocks at edge %0d", n - last_valid_edge, n);
        end
        last_valid_edge = n;
        // word loaded at edge n - 1 holds the bits up to edge n - 4
        expected = 0;
        // (hist at head is the bit of edge n - 1)
        for (int k = 0; k < NH; k++) expected += h[k] * hist[(head - 3 - k) & (NHIST - 1)];
        got = $signed(data);
        words++;
        if ($isunknown(data) || got != expected) begin
          mismatches++;
          if (mismatches <= 10)
            $display("# word %0d at edge %0d: data %0d, expected %0d", words, n, got, expected);
        end
        if (source == 1 && source_since > NH + 4) begin
          forced_pos_seen = 1;
          if (got != 64'sd2097152) begin
            mismatches++;
            $display("# all ones gave %0d, not +2^21", got);
          end
        end
        if (source == 2 && source_since > NH + 4) begin
          forced_neg_seen = 1;
          if (got != -64'sd2097152) begin
            mismatches++;
            $display("# all zeros gave %0d, not -2^21", got);
          end
        end
      end
      prev_valid = (valid === 1'b1);
    end

    // shift in this edge's bit: 0 while the decimator is still in reset
    head = (head + 1) & (NHIST - 1);
    if (n >= 0) hist[head] = (bs === 1'b1) ? 1 : (bs === 1'b0) ? -1 : 99999;
    else        hist[head] = 0;
    if (n >= 0) source_since++;
  end

  task automatic run_words(input int count);
    repeat (count * R) @(posedge model_clk);
  endtask

  task automatic set_source(input int s);
    @(posedge model_clk);
    source = s;
    source_since = 0;
  endtask

  real t0;
  initial begin
    // reset both; release away from the edges (the decimator synchronises it)
    #(3.3 * TCLK);
    model_rst = 1'b0;
    #(2.1 * TCLK);
    rst_n = 1'b1;

    // sine
    fork : sine
      forever begin
        @(posedge model_clk);
        iin = 20e-6 * $sin(2.0 * 3.14159265358979323846 * 2968.75 * $realtime * 1e-9);
      end
    join_none
    run_words(240);
    disable sine;

    // DC
    @(posedge model_clk) iin = 14e-6;
    run_words(30);
    @(posedge model_clk) iin = -21e-6;
    run_words(30);

    // exact full scale
    set_source(1);
    run_words(6);
    set_source(2);
    run_words(6);
    set_source(0);
    run_words(4);

    failures = mismatches + strobe_errors;
    if (words < MIN_WORDS) begin
      $display("# only %0d words checked", words);
      failures += MIN_WORDS - words + 1;
    end
    if (!forced_pos_seen || !forced_neg_seen) begin
      $display("# full-scale words not reached");
      failures++;
    end
    $display("# words checked %0d, mismatched %0d, strobe errors %0d", words, mismatches, strobe_errors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
