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
  localparam real int2_scale = 0.25;

  // The cells carry integrator 1 at 1/a1 times the state of the loop equations and integrator 2
  // at int2_scale/a1 times, so the pins and both dacs enter at unity gain, as in the circuit.
  localparam real int1_scale = 1.0 / a1;
  localparam real dac2_scale = int2_scale * a2 / a1;
  localparam real sample_rate = 1.0 / 97.65625e-9;
  localparam real ln10 = 2.302585093;

  // one flicker pole a decade from 1 Hz to 100 kHz
  localparam int flicker_poles = 6;

  // block figures, ideal until a parameter file is read
  localparam int count = 20;
  string names [count] = '{
    "int1_offset", "int1_gain", "int1_c2", "int1_c3", "int1_settle",
    "int2_offset", "int2_gain", "int2_c2", "int2_c3", "int2_settle",
    "dac1_high", "dac1_low", "dac2_high", "dac2_low",
    "comparator_offset", "comparator_hysteresis",
    "sampled_a", "sampled_b", "continuous_white", "continuous_flicker"
  };
  real figure [count];

  real int1_offset = 0.0, int1_gain = 1.0, int1_c2 = 0.0, int1_c3 = 0.0, int1_settle = 0.0;
  real int2_offset = 0.0, int2_gain = 1.0, int2_c2 = 0.0, int2_c3 = 0.0, int2_settle = 0.0;
  real dac1_high = b1 * full_scale, dac1_low = -b1 * full_scale;
  real dac2_high = dac2_scale * b2 * full_scale, dac2_low = -dac2_scale * b2 * full_scale;
  real comparator_offset = 0.0, comparator_hysteresis = 0.0;
  real sampled_a = 0.0, sampled_b = 0.0, continuous_white = 0.0, continuous_flicker = 0.0;

  integer seed = 1;
  real white_sigma, flicker_sigma;
  real flicker_pole [flicker_poles];
  real flicker_state [flicker_poles];

  // parameter file
  initial begin
    string path, line, name;
    integer file, fields, index;
    real value;
    logic [count-1:0] seen;

    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "sidsm_model: cannot open %s", path);
      seen = '0;
      while (!$feof(file)) begin
        line = "";
        void'($fgets(line, file));
        fields = $sscanf(line, "%s %f", name, value);
        if (fields <= 0) continue;
        if (fields != 2) $fatal(1, "sidsm_model: %s: not a name and a value: %s", path, line);
        index = -1;
        for (int k = 0; k < count; k++)
          if (names[k] == name) index = k;
        if (index < 0) $fatal(1, "sidsm_model: %s: unknown parameter %s", path, name);
        figure[index] = value;
        seen[index] = 1'b1;
      end
      $fclose(file);
      for (int k = 0; k < count; k++)
        if (!seen[k]) $fatal(1, "sidsm_model: %s: parameter %s missing", path, names[k]);

      int1_offset = figure[0];  int1_gain = figure[1];  int1_c2 = figure[2];
      int1_c3 = figure[3];      int1_settle = figure[4];
      int2_offset = figure[5];  int2_gain = figure[6];  int2_c2 = figure[7];
      int2_c3 = figure[8];      int2_settle = figure[9];
      dac1_high = figure[10];   dac1_low = figure[11];
      dac2_high = figure[12];   dac2_low = figure[13];
      comparator_offset = figure[14];
      comparator_hysteresis = figure[15];
      sampled_a = figure[16];   sampled_b = figure[17];
      continuous_white = figure[18];
      continuous_flicker = figure[19];
    end

    // white over the first Nyquist band, and each flicker pole carries one decade's power
    white_sigma = $sqrt(continuous_white * sample_rate / 2.0);
    flicker_sigma = $sqrt(continuous_flicker * ln10);
    for (int k = 0; k < flicker_poles; k++) begin
      flicker_pole[k] = $exp(-2.0 * 3.14159265358979 * (10.0 ** k) / sample_rate);
      flicker_state[k] = 0.0;
    end
  end

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // memory cell: settles towards x from its last sample, then inverts through its transfer
  function automatic real held(real x, real previous, real settle);
    return x + settle * (previous - x);
  endfunction

  function automatic real transfer(real m, real offset, real gain, real c2, real c3);
    return -(offset + gain * m + c2 * m * m + c3 * m * m * m);
  endfunction

  real v1, v2;            // S/H-B outputs, as the cells carry them
  real m1a, m1b, m2a, m2b;  // memory of each S/H, as the current it sampled
  real q2;                // S/H-A2 output as the comparator sees it
  real x1, x2, y1a, y2a, feedback1, feedback2, threshold, continuous, noise_a, noise_b;
  logic decision;

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      v1 = 0.0;
      v2 = 0.0;
      m1a = 0.0;
      m1b = 0.0;
      m2a = 0.0;
      m2b = 0.0;
      q2 = 0.0;
      bs <= 1'b0;
    end else begin
      // quantizer
      threshold = comparator_offset + (bs ? -comparator_hysteresis : comparator_hysteresis) / 2.0;
      decision = q2 >= threshold;
      feedback1 = decision ? dac1_high : dac1_low;
      feedback2 = decision ? dac2_high : dac2_low;

      // continuous input noise
      continuous = white_sigma * gauss();
      for (int k = 0; k < flicker_poles; k++) begin
        flicker_state[k] = flicker_pole[k] * flicker_state[k]
                         + $sqrt(1.0 - flicker_pole[k] ** 2) * flicker_sigma * gauss();
        continuous += flicker_state[k];
      end
      noise_a = sampled_a * gauss();
      noise_b = sampled_b * gauss();

      // integrator 2 samples the old integrator-1 state
      x2 = v2 + int2_scale * a2 * v1 - feedback2;
      m2a = held(x2, m2a, int2_settle);
      y2a = transfer(m2a, int2_offset, int2_gain, int2_c2, int2_c3);
      q2 = -y2a;
      m2b = held(y2a, m2b, int2_settle);
      v2 = transfer(m2b, int2_offset, int2_gain, int2_c2, int2_c3);

      // integrator 1
      x1 = v1 + a1 * int1_scale * (iin + continuous - feedback1);
      m1a = held(x1, m1a, int1_settle) + noise_a;
      y1a = transfer(m1a, int1_offset, int1_gain, int1_c2, int1_c3);
      m1b = held(y1a, m1b, int1_settle) + noise_b;
      v1 = transfer(m1b, int1_offset, int1_gain, int1_c2, int1_c3);

      bs <= decision;
    end
  end

endmodule
