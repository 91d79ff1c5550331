# Propagator launch decided differently by the model

The model launches `tin2` one `r1` rise late when the first `r1` rise after a fall of `tin_b` comes within the aperture, which `agree` takes from its own transistor run. The decision needs the model's `r1` rises to land where the transistors' do, to a fraction of the aperture.

At `ss_cold`, in the ramp that still started from the supply ramp (extracted pair, schematic leaf cells, on the tree of commit c459933), the propagator launched late once, at the fall of `tin_b` at 43.71 us with a gap of 0.181 ns, so the aperture handed to the model was 0.181 ns. The smallest gap of an on-time launch was 0.286 ns, at the fall at 30.646 us. The model, started at 30.5 us from the transistors' phases, put its `r1` rise 0.098 ns after that fall, inside the aperture, and launched late where the transistors had not. `tin2` then lasted one fast ring-1 period less, ring 2 came to the next rise of `tin_b` 0.343 cycle off, and the sample loaded at 31.25 us had `DB1` 8 against 9 with `D1` and `D2` equal.

The model's rise was early because ring 1 runs slow for a while after every change of state, which the model's constant frequencies do not hold. In the ramp at `ss_cold` the two slow periods before that fall were 50.83 and 50.80 ns against the 50.69 ns of the short run, and at `tt` the first three slow periods after a rise of `tin_b` were 52.67, 52.54 and 52.47 ns against 52.41 ns. The first fast periods after a fall are short by about as much (32.14 to 32.24 ns against 32.27 ns at `tt`), so the two errors cancel to 0.002 to 0.009 cycle at the next rise of `tin_b`, but at the fall the model's `r1` rises come 0.05 to 0.35 ns early when the input is longer than 60 ns.

A fall of `tin_b` within about 0.35 ns of an `r1` rise can therefore be launched differently by the model. That happened once in 100 samples here. It costs at most one count of `DB1` and of `D2` (the model moves each ring to the transistors' phase at the next rise of `tin_b`), so the agreement row holds, but `phase_error_cycles` reads about 0.35 cycle for that period. `agree` prints the largest phase error of each ring apart (`phase_error1_cycles`, `phase_error2_cycles`), so that a flipped launch, which shows in ring 2 only, can be told from a frequency error.

Not fixed. A model term for the frequency step after a change of state (about +0.5% for the first slow period and -0.4% for the first fast period, decaying within two to three periods) would remove most of the timing error at the fall. The short run already shows the step after the input falls.
