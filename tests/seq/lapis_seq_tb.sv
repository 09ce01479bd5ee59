// Self-checking testbench of lapis_seq with a behavioural OTA and latch.

`timescale 1ns / 1ps

module lapis_seq_tb;

  localparam int PERIOD = 50000;  // 20 kHz
  localparam int CYCLES = 60;     // reset release to cal_done

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        cmp = 1'b0;
  logic [19:0] trim;
  logic [1:0]  sel;
  logic        cal_n;
  logic [3:0]  osh_n;
  logic        strobe;
  logic        run;
  logic        cal_done;

  real offset [4];                // OTA input offsets in trim steps
  int  errors;                    // within one case
  int  passed = 0;
  int  failed = 0;
  int  strobes;

  lapis_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // OTA AND LATCH MODEL
  // Code P moves the offset by (P - 15.5) steps. The open OTA integrates over its whole window, so
  // the latch sees the mean of the code held when the short opened and the code at the strobe,
  // and it keeps its decision between strobes.
  int first_code;

  function automatic int code(input int ota);
    return int'(trim[5 * ota +: 5] ^ 5'b10000);
  endfunction

  // The code nearest the offset.
  function automatic int expected_code(input real value);
    int result = 0;
    for (int p = 1; p < 32; p++)
      if (value - (p - 16.0) > 0.0) result++;
    return result;
  endfunction

  always @(negedge clk) #1 if (osh_n[sel] && !strobe && !run) first_code = code(sel);

  always @(posedge strobe) begin
    strobes++;
    cmp <= (offset[sel] - ((first_code + code(sel)) / 2.0 - 15.5)) > 0.0;
  end

  // CHECKS
  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) begin
      errors++;
      if (errors <= 8) $display("  %0t ns: %s = %0h, expected %0h", $time, what, got, want);
    end
  endtask

  task automatic check_held(input string where);
    check({where, " run"}, run, 1);
    check({where, " cal_n"}, cal_n, 1);
    check({where, " osh_n"}, osh_n, 4'b1111);
    check({where, " trim"}, trim, 0);
    check({where, " sel"}, sel, 0);
    check({where, " strobe"}, strobe, 0);
    check({where, " cal_done"}, cal_done, 0);
  endtask

  // Expected levels in cycle n after reset release (n = 1 follows the first rising edge).
  task automatic check_cycle(input int n, input bit late);
    int     trial, ota, position, partial;
    string  where;

    where = $sformatf("cycle %0d%s", n, late ? "b" : "a");
    if (n == 1) begin
      check_held(where);
      return;
    end

    check({where, " cal_done"}, cal_done, n >= CYCLES);
    if (n >= CYCLES) begin
      check({where, " run"}, run, 1);
      check({where, " cal_n"}, cal_n, 1);
      check({where, " osh_n"}, osh_n, 4'b1111);
      check({where, " strobe"}, strobe, 0);
      check({where, " sel"}, sel, 0);
      return;
    end

    check({where, " run"}, run, 0);
    check({where, " cal_n"}, cal_n, 0);
    if (n < 18 || n >= 58) begin
      check({where, " osh_n"}, osh_n, 0);
      check({where, " strobe"}, strobe, 0);
      check({where, " sel"}, sel, 0);
      if (n < 18) check({where, " trim"}, trim, 0);
      return;
    end

    trial    = (n - 18) / 2;
    ota      = trial / 5;
    position = 4 - trial % 5;
    partial  = code(ota);
    check({where, " sel"}, sel, ota);
    for (int later = ota + 1; later < 4; later++)
      check({where, " untouched trim"}, trim[5 * later +: 5], 0);
    if ((n - 18) % 2 == 0) begin
      check({where, " trial bit"}, partial[position], 1);
      check({where, " lower bits"}, partial & ((1 << position) - 1), 0);
      check({where, " osh_n"}, osh_n, late ? 4'b0001 << ota : 4'b0000);
      check({where, " strobe"}, strobe, 0);
    end else begin
      check({where, " complement trial bit"}, partial[position], 0);
      check({where, " complement lower bits"}, partial & ((1 << position) - 1), (1 << position) - 1);
      check({where, " osh_n"}, osh_n, 4'b0001 << ota);
      check({where, " strobe"}, strobe, late);
    end
  endtask

  // CASES
  task automatic calibrate(input string name, input real o1, o2, o3, o4, input int phase_ns);
    int n;

    errors  = 0;
    offset  = '{o1, o2, o3, o4};
    strobes = 0;

    // Reset held
    @(posedge clk);
    #1000 reset = 1'b1;
    #1 check_held("reset asserted");
    repeat (3) @(posedge clk);
    #(PERIOD / 4) check_held("reset held");

    // Release at a chosen phase of the cycle
    @(posedge clk);
    #(phase_ns) reset = 1'b0;

    n = 0;
    while (n < CYCLES + 3) begin
      @(posedge clk);
      n++;
      #(PERIOD / 4) check_cycle(n, 0);
      #(PERIOD / 2) check_cycle(n, 1);
    end

    check("strobes", strobes, 20);
    for (int ota = 0; ota < 4; ota++)
      check($sformatf("ota%0d code", ota + 1), code(ota), expected_code(offset[ota]));

    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d mismatches", name, errors);
    end
  endtask

  // Reset asserted in the middle of a calibration must restore the held levels at once.
  task automatic interrupt(input string name);
    errors = 0;
    offset = '{3.2, -3.2, 9.9, -9.9};
    @(posedge clk);
    #1000 reset = 1'b1;
    repeat (3) @(posedge clk);
    #1000 reset = 1'b0;
    repeat (31) @(posedge clk);
    #(PERIOD / 4) if (trim == 0) errors++;
    #(PERIOD / 2) reset = 1'b1;
    #1 check_held("reset mid-calibration");
    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d mismatches", name, errors);
    end
  endtask

  initial begin : cases
    int seed;

    seed = 7;

    calibrate("small offsets", 0.3, -3.7, 7.2, -12.9, 10000);
    calibrate("release with clock low", 0.3, -3.7, 7.2, -12.9, 40000);
    calibrate("range limits", 20.0, -20.0, 15.4, -15.4, 20000);
    calibrate("near mid-scale", 0.0, 0.5, -0.5, 0.001, 30000);
    calibrate("every code edge", 15.49, -15.49, 14.51, -14.51, 15000);
    interrupt("reset during trial");
    calibrate("after interrupted run", -1.1, 2.2, -3.3, 4.4, 5000);
    for (int i = 0; i < 8; i++)
      calibrate($sformatf("random %0d", i),
                ($urandom(seed) % 3200) / 100.0 - 16.0, ($urandom % 3200) / 100.0 - 16.0,
                ($urandom % 3200) / 100.0 - 16.0, ($urandom % 3200) / 100.0 - 16.0,
                1000 + ($urandom % 48000));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
