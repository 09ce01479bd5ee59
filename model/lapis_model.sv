// Sampled charge model of the two biquads of LAPIS, one clock period a step in its two phases.

`timescale 1us / 1ns

module lapis_model;

  localparam real PERIOD = 50.0;  // us, 20 kHz clock
  localparam int  ITERATIONS = 8;  // fixed-point steps of each charge balance
  localparam int  MAX_POINTS = 256;
  localparam int  ORDER = 5;       // highest power of the static transfer

  // CIRCUIT
  // Capacitors in units, per biquad: CA CB K1 K2 K3 K4 K5 K6
  real ca [2], cb [2], k1 [2], k2 [2], k3 [2], k4 [2], k5 [2], k6 [2];
  real offset [4];                // input of each OTA at zero output after trim, V
  real transfer [2][2:ORDER];     // static transfer of each section, a2 to a5
  real level [MAX_POINTS];        // OTA gain table: output level, V differential
  real gain [MAX_POINTS];         // large-signal gain at that level
  int  points;

  // STATE
  real v1 [2], y [2];             // integrator outputs, V differential
  real g1 [2], g2 [2];            // virtual-ground errors of the two integrators
  real x_held [2];                // section input at the end of the previous phase 2
  real x_phase1 [2];              // section input at the end of this phase 1
  real y_phase1 [2];              // section output at the end of this phase 1
  real peak [4];                  // largest output magnitude of each OTA
  int  clipped [4];               // phases with each OTA at its limit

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

  // Virtual-ground error of an OTA at an output level. Each OTA's inverting input faces its
  // positive output through the integrating capacitor (gan to v1p, gbn to outp), so the
  // differential virtual ground is minus the OTA's own input: -(offset + v_out / A(v_out)).
  function automatic real ground_error(input logic [1:0] ota, input real v);
    return -(offset[ota] + v / gain_at(v));
  endfunction

  // Section input through the section's static transfer, x + a2 x^2 + ... + a5 x^5.
  function automatic real static_transfer(input bit s, input real x);
    real sum, power;
    sum = x;
    power = x;
    for (int k = 2; k <= ORDER; k++) begin
      power = power * x;
      sum = sum + transfer[s][k] * power;
    end
    return sum;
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

  // PHASE 1 OF ONE BIQUAD
  // The switched capacitors' right plates sit at vcmi, so only CA with the unswitched K2 and
  // CB with the unswitched K3 stay on the virtual grounds. Both integrators follow the input's
  // change since the end of phase 2, and the second one's output is the sample that the ADC
  // and K5 take.
  task automatic phase1(input int s, input real x_in);
    real q, x;
    x = static_transfer(1'(s), x_in);

    q = ca[s] * (g1[s] - v1[s]) + k2[s] * (g1[s] + x_held[s] - x);
    balance(2'(2 * s), ca[s], k2[s], q, v1[s], g1[s]);

    q = cb[s] * (g2[s] - y[s]) + k3[s] * (g2[s] + x_held[s] - x);
    balance(2'(2 * s + 1), cb[s], k3[s], q, y[s], g2[s]);

    x_phase1[s] = x;
    y_phase1[s] = y[s];
  endtask

  // PHASE 2 OF ONE BIQUAD
  // The first integrator (CA) takes K1 switched from the input, K2 unswitched from the crossed
  // input and K5 charged to the phase-1 output. The second (CB) takes K4 switched from the
  // first integrator's new output, K3 unswitched from the crossed input and K6 switched from
  // its own output, which acts as part of its feedback.
  task automatic phase2(input int s, input real x_in);
    real q, x;
    x = static_transfer(1'(s), x_in);

    q = ca[s] * (g1[s] - v1[s]) + k2[s] * (g1[s] + x_phase1[s]) - k5[s] * y_phase1[s]
        + (k1[s] - k2[s]) * x;
    balance(2'(2 * s), ca[s], k1[s] + k2[s] + k5[s], q, v1[s], g1[s]);

    q = cb[s] * (g2[s] - y[s]) + k3[s] * (g2[s] + x_phase1[s]) + k4[s] * v1[s] - k3[s] * x;
    balance(2'(2 * s + 1), cb[s] + k6[s], k3[s] + k4[s], q, y[s], g2[s]);

    x_held[s] = x;
  endtask

  // CALIBRATION SHORTS
  // Outputs shorted and virtual grounds held at the input common mode until the end of the
  // cycle, when the shorts open with the input x on the unswitched capacitors.
  task automatic clear(input real x);
    for (int s = 0; s < 2; s++) begin
      v1[s] = 0.0;
      y[s]  = 0.0;
      g1[s] = 0.0;
      g2[s] = 0.0;
      x_phase1[s] = 0.0;
      y_phase1[s] = 0.0;
    end
    x_held[0] = static_transfer(0, x);
    x_held[1] = static_transfer(1, 0.0);
  endtask

  // FILES
  // Parameters: 16 unit counts (CA CB K1 K2 K3 K4 K5 K6 of each biquad), 4 offsets, a2 to a5
  // of each section, the number of table points and then each point's level and gain.
  // Input: one line a clock cycle, clear flag and the differential input at the ends of
  // phase 1 and phase 2. Output: one line a cycle, the phase-1 outputs of the filter and
  // of the first biquad, then their phase-2 outputs.
  string parameter_file, input_file, output_file;
  string line, extra;
  int    parameters, stimulus, record;
  int    status;
  int    flag;
  real   x1, x2;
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
    for (int s = 0; s < 2; s++)
      for (int k = 2; k <= ORDER; k++)
        if ($fscanf(parameters, "%f", transfer[s][k]) != 1) fail("static transfer cut short");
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

    // CYCLES
    // The first biquad's phase-1 output drives the second in phase 1, and its phase-2
    // output in phase 2.
    status = $fgets(line, stimulus);
    while (status != 0) begin
      // The $sscanf of Verilator 5.046 gives -1 where a trailing %s finds nothing, so each
      // line is read once for its three fields and once more for anything after them.
      if ($sscanf(line, "%d %f %f", flag, x1, x2) != 3)
        fail($sformatf("input line %0d unreadable", samples + 1));
      if ($sscanf(line, "%d %f %f %s", flag, x1, x2, extra) == 4)
        fail($sformatf("input line %0d runs on into '%s'", samples + 1, extra));

      #(PERIOD / 2.0);
      if (flag == 0) begin
        phase1(0, x1);
        phase1(1, y_phase1[0]);
      end

      #(PERIOD / 2.0);
      if (flag == 0) begin
        phase2(0, x2);
        phase2(1, y[0]);
      end else begin
        clear(x2);
      end

      $fwrite(record, "%.9e %.9e %.9e %.9e\n", y_phase1[1], y_phase1[0], y[1], y[0]);
      samples = samples + 1;
      status = $fgets(line, stimulus);
    end
    $fclose(stimulus);
    $fclose(record);

    $display("samples = %0d", samples);
    for (int i = 0; i < 4; i++)
      $display("ota%0d peak = %.6f V, clipped = %0d", i + 1, peak[i], clipped[i]);
    $finish;
  end

endmodule
