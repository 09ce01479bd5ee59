// Sampled charge model of the two biquads of LAPIS, one sample a clock period.

`timescale 1us / 1ns

module lapis_model;

  localparam real PERIOD = 50.0;  // us, 20 kHz clock
  localparam int  ITERATIONS = 8;  // fixed-point steps of each charge balance
  localparam int  MAX_POINTS = 256;

  // CIRCUIT
  // Capacitors in units, per biquad: CA CB K1 K2 K3 K4 K5 K6
  real ca [2], cb [2], k1 [2], k2 [2], k3 [2], k4 [2], k5 [2], k6 [2];
  real offset [4];                // input offset of each OTA after trim, V
  real level [MAX_POINTS];        // OTA gain table: output level, V differential
  real gain [MAX_POINTS];         // large-signal gain at that level
  int  points;

  // STATE
  real v1 [2], y [2];             // integrator outputs, V differential
  real g1 [2], g2 [2];            // virtual-ground errors of the two integrators
  real x_last [2];                // section input in the previous sample
  real peak [4];                  // largest output magnitude of each OTA
  int  clipped [4];               // samples with each OTA at its limit

  // OTA
  // Gain at an output level, linear between table points.
  function automatic real gain_at(input real v);
    int k;
    if (v <= level[0]) return gain[0];
    if (v >= level[points - 1]) return gain[points - 1];
    k = 1;
    while (level[k] < v) k++;
    return gain[k - 1] + (gain[k] - gain[k - 1]) * (v - level[k - 1]) / (level[k] - level[k - 1]);
  endfunction

  // Virtual-ground error of an OTA at an output level: its offset less v_out / A(v_out).
  function automatic real ground_error(input logic [1:0] ota, input real v);
    return offset[ota] - v / gain_at(v);
  endfunction

  // CHARGE BALANCE AT ONE VIRTUAL GROUND
  // c_fb is the capacitance between the virtual ground and the OTA output, c_rest the other
  // capacitance on the node in this phase, and q the charge that the rest of the circuit
  // leaves on the node: c_fb (g - v) + c_rest g = q, with g = ground_error(v). The output
  // clips at the table's ends, and the virtual ground then takes what the OTA cannot hold.
  task automatic balance(input logic [1:0] ota, input real c_fb, input real c_rest, input real q,
                         inout real v, output real g);
    real low, high;
    low  = level[0];
    high = level[points - 1];
    for (int i = 0; i < ITERATIONS; i++)
      v = ((c_fb + c_rest) * ground_error(ota, v) - q) / c_fb;
    if (v > high || v < low) begin
      v = (v > high) ? high : low;
      g = (q + c_fb * v) / (c_fb + c_rest);
      clipped[ota]++;
    end else begin
      g = ground_error(ota, v);
    end
    if ((v < 0 ? -v : v) > peak[ota]) peak[ota] = (v < 0 ? -v : v);
  endtask

  // ONE SAMPLE OF ONE BIQUAD
  // Phase 2 of clock period n. The first integrator (CA) takes K1 switched from the input,
  // K1 unswitched from the crossed input and K5 charged to the output in phase 1. The second
  // (CB) takes K4 switched from the first integrator's new output, K3 unswitched from the
  // crossed input and K6 switched from its own output, which acts as part of its feedback.
  task automatic section(input int s, input real x, output real out);
    real q;

    q = ca[s] * (g1[s] - v1[s]) + k2[s] * (g1[s] + x_last[s]) - k5[s] * y[s]
        + (k1[s] - k2[s]) * x;
    balance(2'(2 * s), ca[s], k1[s] + k2[s] + k5[s], q, v1[s], g1[s]);

    q = cb[s] * (g2[s] - y[s]) + k3[s] * (g2[s] + x_last[s]) + k4[s] * v1[s] - k3[s] * x;
    balance(2'(2 * s + 1), cb[s] + k6[s], k3[s] + k4[s], q, y[s], g2[s]);

    x_last[s] = x;
    out = y[s];
  endtask

  // CALIBRATION SHORTS
  // Outputs shorted, virtual grounds held at the input common mode, inputs present.
  task automatic clear(input real x);
    for (int s = 0; s < 2; s++) begin
      v1[s] = 0.0;
      y[s]  = 0.0;
      g1[s] = 0.0;
      g2[s] = 0.0;
    end
    x_last[0] = x;
    x_last[1] = 0.0;
  endtask

  // FILES
  // Parameters: 16 unit counts (CA CB K1 K2 K3 K4 K5 K6 of each biquad), 4 offsets, the
  // number of table points and then each point's level and gain. Input: one line a sample,
  // clear flag and differential input. Output: one line a sample.
  string parameter_file, input_file, output_file;
  int    parameters, stimulus, record;
  int    items;
  int    flag;
  real   x, middle, out;
  real   unit [16];
  int    samples;

  function automatic void fail(input string why);
    $display("lapis_model: %s", why);
    $fatal(1);
  endfunction

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file)) fail("no +parameters=FILE");
    if (!$value$plusargs("input=%s", input_file)) fail("no +input=FILE");
    if (!$value$plusargs("output=%s", output_file)) fail("no +output=FILE");

    parameters = $fopen(parameter_file, "r");
    if (parameters == 0) fail({"cannot read ", parameter_file});
    for (int i = 0; i < 16; i++)
      if ($fscanf(parameters, "%f", unit[i]) != 1) fail("unit counts cut short");
    for (int s = 0; s < 2; s++) begin
      ca[s] = unit[8 * s];
      cb[s] = unit[8 * s + 1];
      k1[s] = unit[8 * s + 2];
      k2[s] = unit[8 * s + 3];
      k3[s] = unit[8 * s + 4];
      k4[s] = unit[8 * s + 5];
      k5[s] = unit[8 * s + 6];
      k6[s] = unit[8 * s + 7];
      if (ca[s] <= 0.0 || cb[s] <= 0.0) fail("an integrating capacitor has no units");
    end
    for (int i = 0; i < 4; i++)
      if ($fscanf(parameters, "%f", offset[i]) != 1) fail("offsets cut short");
    if ($fscanf(parameters, "%d", points) != 1) fail("no table length");
    if (points < 2 || points > MAX_POINTS) fail("table length out of range");
    for (int i = 0; i < points; i++) begin
      if ($fscanf(parameters, "%f %f", level[i], gain[i]) != 2) fail("gain table cut short");
      if (gain[i] <= 0.0) fail("gain table holds a gain of zero or less");
      if (i > 0 && level[i] <= level[i - 1]) fail("gain table levels do not rise");
    end
    $fclose(parameters);

    stimulus = $fopen(input_file, "r");
    if (stimulus == 0) fail({"cannot read ", input_file});
    record = $fopen(output_file, "w");
    if (record == 0) fail({"cannot write ", output_file});

    clear(0.0);
    for (int i = 0; i < 4; i++) begin
      peak[i] = 0.0;
      clipped[i] = 0;
    end
    samples = 0;

    // SAMPLES
    items = $fscanf(stimulus, "%d %f", flag, x);
    while (items != -1) begin
      if (items != 2) fail($sformatf("input line %0d unreadable", samples + 1));
      #(PERIOD);
      if (flag != 0) begin
        clear(x);
        middle = 0.0;
        out = 0.0;
      end else begin
        section(0, x, middle);
        section(1, middle, out);
      end
      $fwrite(record, "%.9e %.9e %.9e %.9e\n", out, middle, v1[0], v1[1]);
      samples = samples + 1;
      items = $fscanf(stimulus, "%d %f", flag, x);
    end
    $fclose(stimulus);
    $fclose(record);

    $display("samples = %0d", samples);
    for (int i = 0; i < 4; i++)
      $display("ota%0d peak = %.6f V, clipped = %0d", i + 1, peak[i], clipped[i]);
    $finish;
  end

endmodule
