// Reset test of the synthesised sequencer, started from random register states.

`timescale 1ns / 1ps

module lapis_seq_reset_tb;

  localparam int PERIOD        = 50000;  // 20 kHz
  localparam int CYCLES        = 60;     // reset release to cal_done
  localparam int RANDOM_STATES = 64;
  localparam int SETTLE        = 10;     // several unit delays of the cell models

  // Output bits in one vector, and their levels while reset is held
  localparam int OUTPUTS = 30;
  localparam logic [OUTPUTS-1:0] HELD = {20'd0, 2'd0, 1'b1, 4'b1111, 1'b0, 1'b1, 1'b0};

  logic        clk = 1'b0;
  logic        reset = 1'b0;
  logic        cmp = 1'b0;
  logic [19:0] trim;
  logic [1:0]  sel;
  logic        cal_n;
  logic [3:0]  osh_n;
  logic        strobe;
  logic        run;
  logic        cal_done;

  lapis_seq dut (.*);

  // The bench writes this file from the gate-level netlist. It declares start_state, the tasks
  // hold_flop_inputs and free_flop_inputs, which force and release every flop's D net and its
  // asynchronous set and reset nets, and misloaded_registers, which compares every flop's UDP
  // state with start_state.
  `include "lapis_seq_flops.svh"

  int seed = 20240;
  int trials = 0;
  int unknown_outputs = 0;
  int wrong_levels = 0;
  int calibration_failures = 0;
  int reports = 0;
  bit clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // LATCH MODEL
  int target [4];

  always @(posedge strobe) cmp <= trim[5 * sel +: 5] < target[sel];

  // START STATE
  // A force on a flop's output net leaves the state of the kit's UDP untouched, and the state comes
  // back at the release. Each state is therefore clocked in through the UDP itself: every D net is
  // forced to its start value (0, 1 or x) and every asynchronous set and reset net to inactive, one
  // clock pulse loads the rising-edge and falling-edge flops, and the nets are released with the
  // clock low. A start state with rst set clears the other flops as soon as it is released.
  task automatic load(input logic [STATE_BITS-1:0] state);
    start_state = state;
    hold_flop_inputs();
    #SETTLE clk = 1'b1;
    #SETTLE clk = 1'b0;
    #SETTLE if (misloaded_registers() != 0)
      $fatal(1, "trial %0d: %0d registers missed their start state", trials, misloaded_registers());
    free_flop_inputs();
    #SETTLE;
  endtask

  function automatic logic [STATE_BITS-1:0] random_state();
    logic [STATE_BITS-1:0] state;
    for (int bit_index = 0; bit_index < STATE_BITS; bit_index++)
      state[bit_index] = $random(seed) < 0;
    return state;
  endfunction

  // CHECKS
  task automatic check_reset(input string where);
    logic [OUTPUTS-1:0] outputs;
    int unknown, wrong;

    outputs = {trim, sel, cal_n, osh_n, strobe, run, cal_done};
    unknown = 0;
    wrong   = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
      if (outputs[bit_index] !== HELD[bit_index]) wrong++;
    end
    unknown_outputs += unknown;
    wrong_levels    += wrong;
    if ((unknown > 0 || wrong > 0) && reports < 10) begin
      reports++;
      $display("trial %0d, %s: outputs %b, held levels %b", trials, where, outputs, HELD);
    end
  endtask

  // Reset is released at a random point of a cycle with the clock running, and cal_done must
  // rise exactly CYCLES rising edges later.
  task automatic calibrate();
    logic [OUTPUTS-1:0] outputs;
    int failures;

    for (int ota = 0; ota < 4; ota++) target[ota] = $unsigned($random(seed)) % 32;
    clock_on = 1'b1;
    @(posedge clk);
    #(1000 + $unsigned($random(seed)) % (PERIOD - 2000)) reset = 1'b0;

    failures = 0;
    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (cycle == CYCLES - 1 && cal_done !== 1'b0) failures++;
      if (cycle == CYCLES && cal_done !== 1'b1) failures++;
    end
    outputs = {trim, sel, cal_n, osh_n, strobe, run, cal_done};
    if ($isunknown(outputs)) failures++;
    if (failures > 0) begin
      calibration_failures++;
      if (reports < 10) begin
        reports++;
        $display("trial %0d: calibration did not complete in %0d cycles", trials, CYCLES);
      end
    end

    @(negedge clk) clock_on = 1'b0;
  endtask

  // TRIALS
  // Reset with the clock stopped, low or high, and then two clock edges with reset held
  task automatic stopped_trial(input logic [STATE_BITS-1:0] state, input bit high);
    trials++;
    load(state);
    if (high) #SETTLE clk = 1'b1;
    #SETTLE reset = 1'b1;
    #SETTLE check_reset("clock stopped, at assertion");

    #(PERIOD / 4) clock_on = 1'b1;
    @(posedge clk) #(PERIOD / 4) check_reset("clock stopped, after a rising edge");
    @(negedge clk) #(PERIOD / 4) check_reset("clock stopped, after a falling edge");
    calibrate();
  endtask

  // Reset at a random instant within the first three cycles from the start state
  task automatic running_trial(input logic [STATE_BITS-1:0] state);
    trials++;
    load(state);
    clock_on = 1'b1;
    #($unsigned($random(seed)) % (3 * PERIOD)) reset = 1'b1;
    #SETTLE check_reset("clock running, at assertion");

    @(posedge clk) #(PERIOD / 4) check_reset("clock running, after a rising edge");
    @(negedge clk) #(PERIOD / 4) check_reset("clock running, after a falling edge");
    calibrate();
  endtask

  initial begin : trials_run
    logic [STATE_BITS-1:0] state;

    // Every register unknown
    state = 'x;
    stopped_trial(state, 1'b0);
    stopped_trial(state, 1'b1);
    running_trial(state);

    for (int index = 0; index < RANDOM_STATES; index++) begin
      state = random_state();
      stopped_trial(state, index % 2);
      running_trial(state);
    end

    $display("summary trials %0d unknown %0d wrong %0d calibration %0d",
             trials, unknown_outputs, wrong_levels, calibration_failures);
    $finish(0);
  end

endmodule
