# Tester shift register loaded on a level

The shift register first loaded the counts whenever the synchronised done level was low. A second tester sequence, started after `sclk` had stopped, then shifted out zeros, because the register never saw done fall and rise again in the `sclk` domain. The logic unit test found it with a 16-period hold followed by a 256-period hold.

Fix: the `ck` domain flips a done marker at the end of each sequence, and the register loads at the first `sclk` edge that sees a new marker value. The first bit still appears after the third `sclk` rising edge. Because the counts cross without synchronisers, `sclk` must not start within 200 ns of the end of the hold.
