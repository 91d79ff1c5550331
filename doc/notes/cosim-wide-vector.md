# Code bits wrong above bit 31 of the d_cosim output

With `code` and `valid` added, the logic's outputs came to 36 bits, and the first build put them all in one output vector of `hoot_cosim`. Verilator holds a port wider than 32 bits as a 64-bit word, but the shim that `ngspice vlnggen` compiles around the model reads and writes each port bit with `1 << i` on a plain `int`. Bits 32 to 35 of that vector therefore came out as copies of bits 0 to 3, and the top four bits of `code` were wrong.

`make test-cosim` (tests/logic/cosim_smoke.sp, rings from pulse sources, default coefficient 1589) showed it. The code read 32768 where the filter gives 0 (bit 15 copied `ovr`), and 2437 where it gives 22917. The counts, `ovr` and `valid` were right.

Fix: the outputs take two vectors, `dout` (19 bits, as before) and `dcode` (`code` and `valid`, 17 bits), each within 32 bits. Verilator orders ports by width class and then as declared, so both vectors must stay between 17 and 32 bits. `make cosim` compares the ports that vlnggen took with the order in spice/hoot_logic.spice and fails when they differ. After the fix every code of the smoke deck matched the filter's equation (11 checks passed).
