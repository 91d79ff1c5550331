# Over-range missed the sample after a gap

`ovr` was first set only for a period in which a ring domain did not write. The first write after a stuck input spans several periods and can still look like a normal count (one missed period at 29 MHz gives `D1` = 29).

Fix: `ovr` is also set for the sample after a missed write and for any saturated count. Codes are valid again from the second period after the input returns.
