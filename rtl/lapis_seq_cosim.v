// Single-vector shell of lapis_seq for ngspice co-simulation.

module lapis_seq_cosim (
  input  wire [2:0]  in_vec,      // clk, reset, cmp
  output wire [29:0] out_vec      // trim, sel, cal_n, osh_n, strobe, run, cal_done
);

  wire [29:0] core;
  reg         started;

  lapis_seq seq (
    .clk      (in_vec[2]),
    .reset    (in_vec[1]),
    .cmp      (in_vec[0]),
    .trim     (core[29:10]),
    .sel      (core[9:8]),
    .cal_n    (core[7]),
    .osh_n    (core[6:3]),
    .strobe   (core[2]),
    .run      (core[1]),
    .cal_done (core[0])
  );

  // The ngspice shim reports only outputs that differ from a static copy, and that copy outlives
  // an ngspice reset, so a second run would never drive outputs that end the first run high.
  // Holding every output low until the first clock edge brings the copy back to zero.
  always @(posedge in_vec[2]) started <= 1'b1;

  assign out_vec = started ? core : 30'd0;

endmodule
