# Valid codes with forced counts on entering tester mode

The first filter blocked `valid` with the synchronised `test` of the `ck_b` domain. The state drivers take the forced states as soon as `test` rises, while the synchroniser sees it two loads later, so a sample whose period held the rise of `test` could load with `valid` high. The case that shows it is `test` rising after the falling edge of `ck_b`: the spoiled counts are loaded at the next fall, when the synchroniser's first stage takes `test` and its second still holds the old level. In `tests/logic/hoot_logic_tb.sv` with `test` rising 400 ns after `ck_b` rises, that logic gave valid codes on spoiled samples (checks of the tester case with the old blocking failed).

Fix: a flag set asynchronously by `test` and cleared from the synchroniser's first stage blocks `valid`. It is set the moment the drivers switch, and it clears one load after `test` falls, as the synchronised level did, so `valid` still returns at the fifth load after `test` falls. The bench's reference blocks a sample whenever `test` was high at any time since the previous load or at the load before it, and the tester case now runs with `test` rising 100 ns and 400 ns after the rise of `ck_b` (`make test-logic`, 1800 checks passed).
