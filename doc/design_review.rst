Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification, its limits and the plan. Each finding below was fixed in the plan before design. The last column names the run that covers the finding in this project. A row marked *pending* has its part or its run listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ring 2 marked its period with a two-flop synchroniser of ``tin_b`` clocked by ``r2``. Ring 2 runs fast while ``tin`` is high, so a 5 ns high time was caught only 13% of the time and ``D2`` then held two periods.
     - high
     - A flip-flop toggled by ``tin_b`` every period is synchronised into the ``r2`` domain, and each change of its level ends a ring-2 period.
     - ``convert`` with 5 ns and 20 ns steps (rows ``function_tt`` and ``function``). The model's sine down to 5 ns (row ``sndr``) is pending.
   * - 2
     - The counts crossed into the ``ck`` domain through a flag and a two-flop synchroniser, too slow for holding registers rewritten every 500 ns, so ``D1`` and ``DB1`` of one period were paired with ``D2`` of the one before.
     - high
     - The ``ck`` domain loads every holding register on the falling edge of ``ck_b``, 250 ns after its rise, so ``tin`` may lead or lag ``ck`` by 40 ns.
     - ``convert`` prints ``write_margin_ns``. ``make skew`` runs ``convert`` with ``tin`` 40 ns early and 40 ns late (recorded in the README).
   * - 3
     - With the inverter's own gate as the node capacitance, the unstarved stage delay goes as L². At ``ss_cold`` an inverter of L = 1 to 2 um capped the fast state, and the ratio fell to 1.1 to 1.4.
     - high
     - Inverter L = 0.5 um, made wide for 50 fF a node.
     - Rows ``ratio`` and ``f_min`` at ``ss_cold``. ``rings`` prints ``f_inv_mhz`` and ``inv_margin``, the inverter-limited frequency with the starving sources bypassed against the fast state.
   * - 4
     - A ring fed by a fixed current is slowest where a node swings the most charge, so the slow state fell near 12.6 MHz at ``ff_hot``.
     - medium
     - Typical slow state 18 MHz (fast 29 MHz), sized on extracted ``ff_hot``.
     - Row ``f_min`` at ``ff_hot`` on the schematic now. The extracted rings are pending, because the layout is not drawn yet.
   * - 5
     - The bias bank moves every stage of a ring together. Separate 3.75 uA branches made as much noise as a cycle jitter of 0.10%, and in band it scales the whole count.
     - high
     - One NMOS and one PMOS diode branch of 10 uA, each ring's lines through a poly resistor and MOS decoupling, large-area devices, at most 35 ppm rms in band.
     - ``ring_noise`` prints ``bias_noise_ppm``. Row ``sndr`` with this noise in the model is pending.
   * - 6
     - At four corners and ten mismatch samples CI needed about 530 CPU minutes, and one ``agree`` run passed signoff's default limit of 30 minutes.
     - high
     - ``agree`` and ``tester`` set ``minutes``, ``rings`` uses 0.5 us windows, planted circuit faults aim at short benches, and the CPU time per simulated microsecond is measured.
     - The CPU time of the whole core per simulated microsecond (``make cpu-time`` repeats the measurement) and CI's run time, both recorded in the README.
   * - 7
     - ``tin2`` rises on an ``r1`` edge, so a model with its own ring phases differs from the transistors' ``D2`` by 2 on about 0.1% of samples.
     - medium
     - The model starts each ring at the phase read from the transistor run.
     - Row ``agreement`` at every corner, pending until the model exists.
   * - 8
     - With 3.75 uA into each of four decoupled lines, the first full-swing cycle came about 1.0 us after the supply ramp.
     - medium
     - Bias branches of 10 uA, each line's decoupling behind its resistor.
     - Row ``startup`` at every corner.

Second review
-------------

A second review of the plan found four more cases by reading it. Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A 17-stage ring without a reset can run with three travelling edges at three times its frequency (87 MHz), which puts ``D1`` near 40, past its 5 bits.
     - high
     - None in the circuit yet. The rings start from the supply ramp with one edge in every run so far, and the start-up bench prints each ring's frequency after start.
     - Rows ``start_one_edge_ring1`` and ``start_one_edge_ring2`` of ``signoff/hoot.toml`` at every corner. A reset device and a run with mismatch and a slow ramp are open in ``signoff/pending``.
   * - 10
     - Interleaved stages put nodes of both rings side by side, so 0.5 fF of coupling moves ring 1 by up to 0.02 cycle per cycle with ring 2's phase, and the model's independent rings would not show it.
     - high
     - The layout is not drawn yet. It must place the rings as separate matched rows with a grounded shield between them, and the extracted pair must show ring 1's phase shift against ring 2's phase.
     - Open in ``signoff/pending`` until the layout exists.
   * - 11
     - Flicker noise of each stage's own starving sources is slow like the bias bank's noise, but a model that treats it as white cycle jitter hides it.
     - medium
     - ``ring_noise`` integrates the relative current noise of the 17 stages' starving devices with the bias bank from 100 Hz to 20 kHz in ``bias_noise_ppm``. The model must add this figure as frequency noise.
     - ``ring_noise`` (``bias_noise_ppm``). The model's use of it is open in ``signoff/pending``.
   * - 12
     - Both counts run from one ``tin_b`` rise to the next, so a rising edge that wanders within the allowed skew changes the period and reads as signal, about 14 codes for 40 ns of wander at 10 kHz.
     - medium
     - None yet. The README states the rule that the period of ``tin`` must equal the period of ``ck``. Ending the counts on ``ck_b`` is open.
     - Open in ``signoff/pending``.

Review of the first landing
---------------------------

The converter on transistors at four corners was then reviewed with its benches rerun in parts, and the plan was changed. This review repeats finding 9, which it fixes with the core input ``en``, and continues at 13.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The rings have no reset, so nothing keeps them from starting with three travelling edges.
     - high
     - Core input ``en``. While it is low, a small hold device on every ring node sets the even nodes low and the odd nodes high, so each ring rests with its one edge at stage 0 and restarts from there.
     - Rows ``start_one_edge_ring1`` and ``start_one_edge_ring2`` at every corner, and ``start_one_edge_ring1_mismatch`` and ``start_one_edge_ring2_mismatch`` over 10 mismatch samples, from the rise of ``en`` after a fast and a slow supply ramp (``startup``), and for the mismatch rows after a start, a drop of ``en`` with ring 1's last node mid-swing and a restart (``start_en``).
   * - 13
     - ``rings`` costs 11 CPU minutes a run because it also simulates the inverter-limited pair at reltol 1e-4, and the long benches use gear, where trapezoidal integration gave the same edge times for 42 instead of 73 CPU seconds per simulated microsecond in the review's runs.
     - high
     - The inverter-limited pair in its own bench (``rings_limit``, outside CI), and one measured option set for the long benches (``doc/notes/simulator-options.md``). Trapezoidal integration was measured and dropped for the long benches, because it stopped more of them and, in the Newton iterates logged under gdb, threw them further past the rails; the long benches cap the step at 0.2 ns instead (``doc/notes/timestep-at-ring-edge.md``). The benches simulate the drawn pair with its parallel fingers merged (18% fewer device evaluations in the core), and the pair's configuration runs beside the core's (``doc/notes/ci-time.md``): the CI run of 37706b2 took 35 minutes, against 53 and 66 before, part of which was a faster machine.
     - Each bench's CPU time and CI's run time, recorded in the README.
   * - 14
     - ``ring_noise`` scales every corner by a fixed 29 MHz and evaluates the fast state only.
     - medium
     - Both states, each at the ring's own frequency at that corner, and the worse printed as ``rj_pct``.
     - Rows ``jitter`` and ``jitter_stretch``. ``ring_noise`` prints both states.
   * - 15
     - ``bias_noise_ppm`` is 41.6 ppm in the fast state at ``tt``, above the budget, and it is the largest term of the SNDR budget.
     - high
     - A budget of 30 ppm in both states at every corner, met with larger mirror area.
     - ``ring_noise`` prints both states at every corner. The budget is not met yet (33 to 38 ppm), which ``signoff/pending`` lists as ``review_bias_noise``. Longer starving legs met it but nearly doubled the fast ring frequency and missed the jitter row (``doc/notes/stage-leg-charge.md``).
   * - 16
     - The ``convert`` run with ``tin`` 40 ns late stopped with "Timestep too small", and ``agree`` will run 208 us of the same core in every CI run.
     - medium
     - Find the cause, and run the long benches' options through the late-skew case and the ramp at every corner before they are fixed.
     - ``make skew`` at ``tt`` and ``ss_cold`` and ``make ramp`` at the four corners, recorded in the README. The stops come from Newton iterates thrown far past the rails, which the kit's PSP103 does not limit, until a NaN ends the run (``doc/notes/timestep-at-ring-edge.md``, traced under gdb). The long benches cap the step at 0.2 ns, which keeps the iterates near the rails in the measured runs but does not bound them, so the risk stays listed as ``review_timestep``.
   * - 17
     - Over the ramp, changing time steps make the transistor rings drift about 0.3 cycle from a free-running model, which brings back the 2-count ``D2`` misses of finding 7.
     - high
     - ``agree`` re-reads both ring phases at every rise of ``tin_b`` and prints the largest phase error found there.
     - Row ``agreement``, pending until the model exists.
   * - 18
     - After ``en`` rises only the mirrored 10 uA charges the PMOS lines, so start-up at ``ss_cold`` grows close to the 1000 ns row.
     - medium
     - A start-up boost in ``hoot_bias``, and ``startup`` prints when each ring has settled to 0.1%.
     - Row ``startup`` at every corner. ``startup`` prints each ring's settling time to 0.1% from the rise of ``en``, 2.3 to 3.0 us in the runs recorded in the README, because the boost ends up to 40% off the final current and the rest settles with the large gate area that the noise budget needs.
   * - 19
     - A ring stopped by ``en`` can rest with its last node mid-rail, so the tap buffer conducts and the propagator's dynamic nodes float.
     - medium
     - The hold devices of finding 9 pull the last ring node to the rail, so each tap buffer's output is held low, and ``en`` low pulls both of the propagator's dynamic outputs high (``tin2`` low).
     - ``startup`` drops ``en`` at several ring phases, one with ``n16`` mid-swing, and prints the supply current 1 us later.
   * - 20
     - The CPU budgets used the lightly loaded rate of 73 s per simulated microsecond, where CI measured 90.
     - medium
     - Budgets taken under CI's load, and CI's run time stated against its 30-minute aim.
     - CI's run time and the CPU time of the whole core per simulated microsecond, recorded in the README.
