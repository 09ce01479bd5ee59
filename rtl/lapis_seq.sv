// Offset trim sequencer for the four filter OTAs.

module lapis_seq (
  input  logic        clk,
  input  logic        reset,      // asynchronous, active high
  input  logic        cmp,
  output logic [19:0] trim,       // relative to mid-scale, ota4 in the top five bits
  output logic [1:0]  sel,
  output logic        cal_n,
  output logic [3:0]  osh_n,
  output logic        strobe,
  output logic        run,
  output logic        cal_done
);

  typedef enum logic [1:0] {SETTLE, TRIAL, CLEAR, DONE} phase_t;

  logic [1:0]  rst_pipe;
  logic        rst;
  phase_t      phase;
  logic [3:0]  count;             // settle and clear cycles
  logic [1:0]  ota;
  logic [2:0]  step;              // 0 is the MSB trial
  logic        half;              // second cycle of a trial
  logic [4:0]  index;             // trim bit under trial
  logic [19:0] trim_q;
  logic        cal_n_q;
  logic [3:0]  osh_n_q;
  logic        run_q;
  logic        strobe_arm;
  logic        late;              // second half of the first trial cycle
  logic [4:0]  base;              // lowest trim bit of the selected OTA
  logic [19:0] below;             // trim bits up to the trial bit
  logic [19:0] complement;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or posedge reset)
    if (reset) rst_pipe <= 2'b11;
    else       rst_pipe <= {rst_pipe[0], 1'b0};

  assign rst = rst_pipe[1];

  // SEQUENCE
  // Every register clears to the first settle cycle, so the all-zero state closes every short and
  // leaves the trims at mid-scale. The reset-held levels are forced on by rst at the outputs.
  assign index = {1'b0, ota, 2'b00} + {3'b000, ota} + 5'd4 - {2'b00, step};

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase    <= SETTLE;
      count    <= '0;
      ota      <= '0;
      step     <= '0;
      half     <= 1'b0;
      trim_q   <= '0;
      cal_n_q  <= 1'b0;
      osh_n_q  <= '0;
      run_q    <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (phase)
        SETTLE: begin
          count <= count + 4'd1;
          if (count == 4'd15) phase <= TRIAL;
        end

        TRIAL: begin
          if (!half) begin
            half <= 1'b1;
          end else begin
            half <= 1'b0;

            // The MSB is inverted in the stored code, so its trial value is already in place.
            trim_q[index] <= cmp ^ (step == 3'd0);
            if (step != 3'd4) begin
              step              <= step + 3'd1;
              trim_q[index - 5'd1] <= 1'b1;
            end else begin
              step <= '0;
              ota  <= ota + 2'd1;
              if (ota == 2'd3) begin
                phase <= CLEAR;
                count <= '0;
              end
            end
          end
        end

        CLEAR: begin
          count <= count + 4'd1;
          if (count == 4'd1) begin
            phase    <= DONE;
            cal_n_q  <= 1'b1;
            osh_n_q  <= '1;
            run_q    <= 1'b1;
            cal_done <= 1'b1;
          end
        end

        default: ;
      endcase
    end

  // STROBE
  // The arm flop turns the strobe on at the falling edge inside the second trial cycle, and half
  // turns it off at the next rising edge. Neither input changes while the other would pass a pulse.
  always_ff @(negedge clk or posedge rst)
    if (rst) strobe_arm <= 1'b0;
    else     strobe_arm <= half;

  // TRIAL WINDOW
  // The selected OTA's output short opens at the falling edge inside the first trial cycle, and
  // the OTA integrates for one whole cycle: half with the trial code (trial bit set, lower bits
  // clear) and half with its complement (trial bit clear, lower bits set). The two codes lie one
  // DAC unit either side of the decided bits, so the latch compares the offset with the midpoint
  // between the codes that remain, and the search ends within half a step of the null.
  always_ff @(negedge clk or posedge rst)
    if (rst) late <= 1'b0;
    else     late <= (phase == TRIAL) && !half;

  // A shift by 20 gives zero, so below is every bit when the trial bit is the top one.
  assign base       = {1'b0, ota, 2'b00} + {3'b000, ota};
  assign below      = (20'd1 << (index + 5'd1)) - 20'd1;
  assign complement = below & ~((20'd1 << base) - 20'd1);

  // OUTPUTS
  assign trim   = (phase == TRIAL && half) ? trim_q ^ complement : trim_q;
  assign sel    = ota;
  assign cal_n  = cal_n_q | rst;
  assign osh_n  = osh_n_q | {4{rst}} | ((late | half) ? 4'b0001 << ota : 4'b0000);
  assign run    = run_q | rst;
  assign strobe = strobe_arm & half;

endmodule
