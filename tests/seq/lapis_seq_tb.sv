// Self-checking testbench of lapis_seq around a behavioural model of the four OTAs and the latch.

`timescale 1ns / 1ps

module lapis_seq_tb;

  localparam int PERIOD      = 50000;     // 20 kHz
  localparam int FIRST_TRIAL = 18;        // cycles counted in rising edges after reset release
  localparam int CLEAR_CYCLE = 58;
  localparam int DONE_CYCLE  = 60;
  localparam int WATCHDOG    = 40000;     // cycles of the whole run
  localparam int SHOWN       = 20;        // failures printed in full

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

  lapis_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // SETTINGS
  // A set trim bit steers its weight in DAC units to fb, or to fa where its bit in inverted is set.
  int         weight [5] = '{1, 2, 4, 8, 16};
  logic [4:0] inverted = 5'b10000;
  real        half_scale;
  int         seed = 7;

  int    checks = 0;
  int    failures = 0;
  string case_name = "power-up";

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic read_settings;
    int given = 0;
    int value;

    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($value$plusargs($sformatf("weight%0d=%%d", bit_index), value)) begin
        weight[bit_index] = value;
        given++;
      end
    if ($value$plusargs("inverted=%b", inverted)) given++;
    if (given != 0 && given != 6)
      $fatal(1, "the DAC needs all of +weight0 to +weight4 and +inverted, %0d given", given);
    void'($value$plusargs("seed=%d", seed));

    half_scale = 0.0;
    foreach (weight[bit_index]) half_scale += weight[bit_index] / 2.0;
    $display("dac weights %0d %0d %0d %0d %0d, inverted %b, seed %0d",
             weight[0], weight[1], weight[2], weight[3], weight[4], inverted, seed);
  endtask

  // CHECKS
  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL %s, %s at %.3f us: %0h, expected %0h", case_name, what, $realtime / 1000.0,
                 got, want);
    end
  endtask

  // Chosen by an if, because Icarus pads the shorter string of a conditional expression.
  function automatic string half_name(input bit late);
    if (late) return "low";
    return "high";
  endfunction

  task automatic check_held(input string where);
    check({where, ", run"}, run, 1);
    check({where, ", cal_n"}, cal_n, 1);
    check({where, ", osh_n"}, osh_n, 4'b1111);
    check({where, ", trim"}, trim, 0);
    check({where, ", sel"}, sel, 0);
    check({where, ", strobe"}, strobe, 0);
    check({where, ", cal_done"}, cal_done, 0);
  endtask

  // OTA AND LATCH MODEL
  // Offsets are in DAC units. An OTA integrates its offset less its trim while its output short is
  // open and its input shorts are closed, and clears when the output short closes. The latch takes
  // the sign of the selected integral at the rising strobe. Under reset and after cal_done the
  // latch is never strobed, and cmp toggles at random there, which the sequencer must ignore.
  real      offset [4];
  real      integral [4];
  realtime  opened [4];
  realtime  last_change = 0;
  realtime  strobe_rise;
  realtime  last_edge = 0;
  logic [19:0] held_trim;
  logic [3:0]  held_osh_n;
  logic        held_cal_n;
  int       strobes;
  int       edges;                        // rising edges since reset release

  function automatic real dac(input logic [4:0] field);
    real units = -half_scale;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ((field[bit_index] ^ inverted[bit_index]) === 1'b1) units += weight[bit_index];
    return units;
  endfunction

  function automatic void advance;
    for (int ota = 0; ota < 4; ota++)
      if (held_osh_n[ota] !== 1'b1) integral[ota] = 0.0;
      else if (held_cal_n === 1'b0)
        integral[ota] += (offset[ota] - dac(held_trim[5 * ota +: 5])) * ($realtime - last_change);
    last_change = $realtime;
    held_trim   = trim;
    held_osh_n  = osh_n;
    held_cal_n  = cal_n;
  endfunction

  always @(trim or osh_n or cal_n) advance();

  always @(posedge osh_n[0]) opened[0] = $realtime;
  always @(posedge osh_n[1]) opened[1] = $realtime;
  always @(posedge osh_n[2]) opened[2] = $realtime;
  always @(posedge osh_n[3]) opened[3] = $realtime;

  always @(posedge strobe) begin
    advance();
    strobes++;
    strobe_rise = $realtime;
    check("integration time", $realtime - opened[sel] == PERIOD, 1);
    cmp <= integral[sel] > 0.0;
  end

  always @(negedge strobe)
    if (!reset) check("strobe width", $realtime - strobe_rise == PERIOD / 2, 1);

  always @(negedge clk) if (reset || cal_done) cmp <= pick(0, 1);

  always @(posedge clk) begin
    last_edge = $realtime;
    if (!reset) edges++;
  end

  always @(negedge reset) begin
    edges   = 0;
    strobes = 0;
  end

  always @(posedge cal_done) check("rising edges from release to cal_done", edges, DONE_CYCLE);

  always @(negedge cal_done) check("cal_done falls only under reset", reset, 1);

  // EXPECTED SEQUENCE
  // The sequencer stores the MSB inverted, so a stored field is its code with bit 4 flipped. The
  // reference search gives the expected levels of every trial, and the codes found are held to the
  // nearest codes on their own.
  logic [4:0] expected [4];

  function automatic logic [4:0] stored(input logic [4:0] code);
    return code ^ 5'b10000;
  endfunction

  function automatic logic [4:0] trial_field(input logic [4:0] code, input int position,
                                             input bit second);
    logic [4:0] upper, lower;
    upper = code & ~((5'd2 << position) - 5'd1);
    lower = (5'd1 << position) - 5'd1;
    return stored(second ? upper | lower : upper | (5'd1 << position));
  endfunction

  function automatic logic [4:0] search(input real value);
    logic [4:0] code = '0;
    real        middle;
    for (int position = 4; position >= 0; position--) begin
      middle = (dac(trial_field(code, position, 0)) + dac(trial_field(code, position, 1))) / 2.0;
      code[position] = value - middle > 0.0;
    end
    return stored(code);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // No code lies nearer the offset than the field
  function automatic bit nearest(input real value, input logic [4:0] field);
    real least = magnitude(value - dac(field));
    for (int code = 0; code < 32; code++)
      if (magnitude(value - dac(code)) < least - 1e-9) return 0;
    return 1;
  endfunction

  // Offsets that lie within 0.02 units of the middle between two codes move 0.05 units up, so
  // every case has one nearest code.
  function automatic real untied(input real value);
    real first = 1e9, second = 1e9, distance;
    for (int code = 0; code < 32; code++) begin
      distance = magnitude(value - dac(code));
      if (distance < first) begin
        second = first;
        first  = distance;
      end else if (distance < second) second = distance;
    end
    return second - first < 0.02 ? value + 0.05 : value;
  endfunction

  function automatic real random_offset(input real beyond);
    return (pick(0, 100000) / 100000.0 - 0.5) * 2.0 * (half_scale + beyond);
  endfunction

  // Levels in cycle n after reset release, cycle n beginning at the nth rising edge.
  task automatic check_cycle(input int n, input bit late);
    logic [19:0] want_trim = '0;
    logic [3:0]  want_osh_n = '0;
    logic [1:0]  want_sel = '0;
    logic        want_strobe = 1'b0;
    int          trial, ota, position;
    bit          second;
    string       where;

    where = $sformatf("cycle %0d %s", n, half_name(late));
    if (n <= 1) begin
      check_held(where);
      return;
    end

    if (n >= FIRST_TRIAL && n < CLEAR_CYCLE) begin
      trial    = (n - FIRST_TRIAL) / 2;
      second   = (n - FIRST_TRIAL) % 2;
      ota      = trial / 5;
      position = 4 - trial % 5;
      want_sel = ota;
      for (int earlier = 0; earlier < ota; earlier++) want_trim[5 * earlier +: 5] = expected[earlier];
      want_trim[5 * ota +: 5] = trial_field(stored(expected[ota]), position, second);
      want_osh_n  = (second || late) ? 4'b0001 << ota : 4'b0000;
      want_strobe = second && late;
    end else if (n >= CLEAR_CYCLE) begin
      for (int each = 0; each < 4; each++) want_trim[5 * each +: 5] = expected[each];
    end

    if (n >= DONE_CYCLE) want_osh_n = 4'b1111;
    check({where, ", trim"}, trim, want_trim);
    check({where, ", sel"}, sel, want_sel);
    check({where, ", osh_n"}, osh_n, want_osh_n);
    check({where, ", strobe"}, strobe, want_strobe);
    check({where, ", cal_n"}, cal_n, n >= DONE_CYCLE);
    check({where, ", run"}, run, n >= DONE_CYCLE);
    check({where, ", cal_done"}, cal_done, n >= DONE_CYCLE);
  endtask

  // SEQUENCE CONTROL
  function automatic void plan(input real first, input real second, input real third,
                               input real fourth);
    offset[0] = untied(first);
    offset[1] = untied(second);
    offset[2] = untied(third);
    offset[3] = untied(fourth);
    for (int ota = 0; ota < 4; ota++) expected[ota] = search(offset[ota]);
  endfunction

  function automatic void plan_random(input real beyond);
    plan(random_offset(beyond), random_offset(beyond), random_offset(beyond),
         random_offset(beyond));
  endfunction

  task automatic assert_reset(input string where);
    reset = 1'b1;
    #1ps check_held({where, ", at once"});
  endtask

  task automatic hold(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(PERIOD / 4) check_held("reset held, clock high");
      #(PERIOD / 2) check_held("reset held, clock low");
    end
  endtask

  task automatic release_at(input int delay);
    @(posedge clk);
    #(delay) reset = 1'b0;
    #1ps check_held("released, at once");
  endtask

  // Follows the sequence from a release in cycle 0 to the end of cycle last, or until reset is
  // asserted stop_delay after the rising edge of cycle stop_cycle.
  task automatic follow(input int last, input int stop_cycle = -1, input int stop_delay = 0);
    realtime start, instant;
    string   where;

    start = last_edge;
    for (int n = 0; n <= last; n++) begin
      if (n > 0) begin
        @(posedge clk);
        start = $realtime;
      end
      for (int late = 0; late < 2; late++) begin
        instant = start + PERIOD / 4 + late * PERIOD / 2;
        if (n == stop_cycle && start + stop_delay <= instant) break;
        if (instant > $realtime) #(instant - $realtime) check_cycle(n, late);
      end
      if (n == stop_cycle) begin
        where = $sformatf("reset in cycle %0d %s", n, half_name(stop_delay >= PERIOD / 2));
        #(start + stop_delay - $realtime) assert_reset(where);
        return;
      end
    end
  endtask

  task automatic check_codes(input string what);
    for (int ota = 0; ota < 4; ota++)
      check($sformatf("%s, ota%0d nearest code", what, ota + 1),
            nearest(offset[ota], trim[5 * ota +: 5]), 1);
  endtask

  // A full calibration from reset held: release, every level to cal_done and tail cycles beyond
  // it, the codes, then reset asserted again somewhere in the next cycle.
  task automatic calibrate(input string name, input int delay, input int tail = 4,
                           input int sense_ota = -1, input int sign = 0);
    case_name = name;
    release_at(delay);
    follow(DONE_CYCLE + tail);
    check("strobes", strobes, 20);
    check_codes("after cal_done");
    if (sense_ota >= 0)
      check("trim on the side of the offset", (dac(trim[5 * sense_ota +: 5]) > 0.0) == (sign > 0), 1);
    follow_to_reset(pick(0, 1));
  endtask

  task automatic follow_to_reset(input bit late);
    @(posedge clk);
    #(late ? pick(PERIOD / 2 + 100, PERIOD - 100) : pick(100, PERIOD / 2 - 100));
    assert_reset("reset after cal_done");
    hold(pick(1, 2));
  endtask

  // CASES
  initial begin : cases
    real sweep [$];
    real swapped, level;
    int  other, stop_cycle, stop_delay;

    read_settings();

    // Power-up with reset held from time zero, which the RTL never sees rise. The co-simulation
    // shell drives every output low until the first rising edge, and from that edge the
    // reset-held levels must stand, never the all-zero vector.
    @(posedge clk);
    #1ps begin
      check_held("first edge under reset, at once");
      check("first edge under reset, outputs not all zero",
            {trim, sel, cal_n, osh_n, strobe, run, cal_done} != 0, 1);
    end
    hold(2);
    plan(1.3, -2.6, 4.2, -7.7);
    calibrate("power-up", 10000);

    // Offsets across the range, three in each code
    for (int code = 0; code < 32; code++)
      for (int place = -1; place <= 1; place++) sweep.push_back(dac(code) + 0.45 * place);
    for (int index = sweep.size() - 1; index > 0; index--) begin
      other         = pick(0, index);
      swapped       = sweep[index];
      sweep[index]  = sweep[other];
      sweep[other]  = swapped;
    end
    for (int group = 0; group < sweep.size() / 4; group++) begin
      plan(sweep[4 * group], sweep[4 * group + 1], sweep[4 * group + 2], sweep[4 * group + 3]);
      calibrate($sformatf("sweep %0d", group), pick(100, PERIOD - 100));
    end

    // Both ends of the range and beyond
    plan(half_scale, half_scale - 0.3, half_scale + 0.4, half_scale + 50.0);
    calibrate("top end", pick(100, PERIOD - 100));
    plan(-half_scale + 0.3, -half_scale, -half_scale - 50.0, -half_scale - 0.4);
    calibrate("bottom end", pick(100, PERIOD - 100));
    plan(-1e3, 1e3, 1e3, -1e3);
    calibrate("far ends", pick(100, PERIOD - 100));

    // Latch sense of each OTA alone
    level = half_scale / 3.0;
    for (int ota = 0; ota < 4; ota++)
      for (int sign = -1; sign <= 1; sign += 2) begin
        plan(ota == 0 ? sign * level : 0.0, ota == 1 ? sign * level : 0.0,
             ota == 2 ? sign * level : 0.0, ota == 3 ? sign * level : 0.0);
        calibrate($sformatf("ota%0d alone, %s offset", ota + 1, sign > 0 ? "positive" : "negative"),
                  pick(100, PERIOD - 100), 4, ota, sign);
      end

    // cal_done held through 40 cycles
    plan_random(0.0);
    calibrate("cal_done held", 30000, 40);

    // Reset at every step of the sequence
    for (int n = 0; n <= DONE_CYCLE; n++)
      for (int late = 0; late < 2; late++) begin
        case_name = $sformatf("reset in cycle %0d %s", n, half_name(late));
        plan_random(1.0);
        release_at(10000);
        if (late) stop_delay = pick(PERIOD / 2 + 100, PERIOD - 100);
        else      stop_delay = pick(n == 0 ? 10100 : 100, PERIOD / 2 - 100);
        follow(n, n, stop_delay);
        hold(pick(1, 3));
        plan_random(1.0);
        calibrate({case_name, ", next calibration"}, pick(100, PERIOD - 100), 2);
      end

    // Reset pulses of 1 us inside a calibration
    for (int pulse = 0; pulse < 8; pulse++) begin
      case_name = $sformatf("pulse %0d", pulse);
      plan_random(1.0);
      release_at(pick(100, PERIOD - 100));
      stop_cycle = pick(2, DONE_CYCLE);
      if (pick(0, 1)) stop_delay = pick(PERIOD / 2 + 100, PERIOD - 1200);
      else            stop_delay = pick(100, PERIOD / 2 - 1200);
      follow(stop_cycle, stop_cycle, stop_delay);
      #(1000 - 2) check_held("pulse, before release");
      #2 reset = 1'b0;
      plan_random(1.0);
      follow(DONE_CYCLE + 2);
      check("strobes", strobes, 20);
      check_codes("after pulse");
      follow_to_reset(pick(0, 1));
    end

    // Random offsets and release phases
    for (int index = 0; index < 16; index++) begin
      plan_random(2.0);
      calibrate($sformatf("random %0d", index), pick(100, PERIOD - 100));
    end

    $display("lapis_seq_tb: %0d checks, %0d failed", checks, failures);
    $finish(0);
  end

  initial begin : watchdog
    #(real'(WATCHDOG) * PERIOD);
    $fatal(1, "no summary after %0d cycles", WATCHDOG);
  end

endmodule
