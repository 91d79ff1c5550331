# Tester flag rejected by the flow's reader

The tester flag that blocks `valid` was one register with an asynchronous reset from `rst_n` and an asynchronous set from `test`, clocked by the fall of `ck_b`. Verilator, Icarus and d_cosim took it, but the stock flow's SystemVerilog reader (slang in Yosys) stopped at elaboration with "multiple asynchronous loads unsupported", so the `flow` bench printed no figure.

Fix: the flag is now `test || tester_hold`, where `tester_hold` is a plain register that takes the synchroniser's first stage at each fall of `ck_b`. The flag still rises the moment `test` rises and still clears one load after `test` falls, so every load sees the same flag as before while `test` stays high across a load. The one case that differs is a pulse of `test` that rises and falls between two loads. The old register held the flag until the next load, and the new one drops it with `test`, so the rings' forced states can spoil that period's counts with `valid` high. The datasheet therefore asks that `test` stay high for at least one period of `ck` (500 ns). `make test-logic` (1800 checks), `make test-cosim` and the `logic` bench passed on the new flag, and a `signoff sim` run of `flow` on commit a97266c met every flow row.
