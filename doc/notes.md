# Design notes

Each design failure met while building LAPIS, with its cause and the fix. Newest at the end.

## Coefficients

- **Wrong pole-zero pairing.** The first coefficient script paired the 0.9518 pole with the 1081 Hz zero. It walked the poles from the smallest radius, so the low-Q pole took the nearest zero first. The poles are now paired from the largest radius down, so the pole at 0.9802 gets the 1081 Hz zero.
- **No asinh in Tcl 8.6.** `expr` has no inverse hyperbolic functions. The script computes asinh(x) as log(x + sqrt(x^2 + 1)).
- **First integrator of the second section over full scale.** With K5 of the second section tied to the first section's K1 (for an exact DC gain), the first search left ota3's output at 1.16 of full scale. The search now rejects any candidate whose OTA outputs exceed full scale up to 10 kHz.

## Sequencer co-simulation

- **Stale outputs after an ngspice reset.** The d_cosim shim reports only outputs that differ from a static copy, and that copy survives `reset`. A second transient in one session started with run low and every short closed. The co-simulation shell now holds its output vector at zero until the first rising clock edge, which refreshes the copy. Every run therefore sits in the all-zero safe state until the clock starts.
- **A failed Verilator build exits 0.** `ngspice vlnggen` took `--top-module` as its own option, Verilator failed and ngspice still returned 0. Only the two source files are passed, and the Makefile checks that the library exists before it renames it.
- **Library name.** vlnggen names the library after its first `.v` argument, so the `.v` shell goes first and the Makefile renames the result.
