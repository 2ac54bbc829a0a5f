Design review
=============

The plan of the column was reviewed before any circuit was designed, by working concrete cases through it
without simulation. Each finding below was fixed in the plan. The last column says whether the test that covers it
exists in this project yet. A test that does not exist yet has a row in ``signoff/pending``.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The column has no reset, and the sequence began with pixel 0, which drives no address line. A power-up
       ADDR of 0000 scored pixel 0 correct without an event, and its latency could not be measured.
     - blocks
     - An unscored pixel-15 event primes each sequence. An event counts only when EVT rises within 8 ns of its
       trigger and ADDR then holds its address. Latency is printed for every event.
     - fault ``pixel0_output_removed`` fails ``function_default_code``
     - yes
   * - R2
     - The counter bench never brought a counter near 65,535, so an off-by-one saturation compare passed.
     - blocks
     - Directed cases of 65,534, 65,535 and 65,537 events on one address, with a saturating reference.
     - fault ``saturation_off_by_one`` fails ``counter_model``
     - yes
   * - R3
     - EVT is the register clock, so it rises about 0.5 ns before ADDR changes. Sampling ADDR on EVT rising
       books each event to the previous pixel.
     - blocks
     - ADDR is valid from one clock-to-Q after EVT rises until the next rise, and is sampled on EVT falling.
       The counters run inside two_events through d_cosim.
     - single_pixel prints ``addr_after_evt_pixelN_ns`` for every event; row ``two_events_counted`` at
       every corner
     - yes
   * - R4
     - The model kept a pixel dead for its whole dead time, while a pixel that has released the bus starts a new
       event. At 50 Mcount/s on one pixel the two differ by about 30%.
     - degrades
     - A re-trigger before release extends the hold. After hold and release it starts a new event.
     - seeded 50 Mcount/s single-pixel run in the model bench, model against transistors, row
       ``model_saturation``
     - yes
   * - R5
     - A second pixel that takes the bus within about 0.2 ns of a release can make the delay line emit a runt
       on the net that is both CLK and EVT.
     - degrades
     - The delay line starves only the rising edge, passes the release fast and ends in a regenerative latch,
       so CLK low is absent or at least 0.5 ns.
     - release_race at slow_hot and fast_cold, rows ``release_race_addresses`` and ``release_race_clock``
     - yes
   * - R6
     - A bias whose start-up device never conducts could pass on the current that a fast supply ramp drives
       through the core capacitance, and stay off after a slow ramp.
     - blocks
     - Start from rest with the core held at zero current, and ramps of 1 us and 1 ms with VDDL before or
       after VDDH.
     - bias_startup at every corner; fault ``bias_startup_removed`` fails ``bias_startup``
     - yes
   * - R7
     - The shortest delay meets the slowest logic at ss, low resistance and 85 C, not at fast_cold, and
       mismatch ran at typical only.
     - degrades
     - slow_hot pairs ss with bcs passives. setup_margin samples mismatch at typ and slow_hot. Every code must
       latch at every corner.
     - setup_margin with 30 samples at typ and slow_hot; single_pixel at four codes and four corners
     - yes
   * - R8
     - A strong-inversion core with a 5 uA typical total reached 8.5 uA at ss, bcs, 85 C.
     - blocks
     - A weak-inversion core on rppd with a typical total of 4.5 uA or less (4.17 uA at typ in the CI run named in the README, schematic).
     - bias at every corner
     - yes
   * - R9
     - A small maximum step would make the 20 us power run take over 17 minutes, and the quench fault would rerun
       four long column runs.
     - degrades
     - No bench sets a small maximum step, every bench states its minutes, and the maximum rate moves to a
       model-only bench.
     - run time of each bench at typ, in the README
     - yes
   * - R10
     - The budget used two values for one delay, a 2.8 V recharge and a single bus hold.
     - cosmetic
     - One delay of 1.9 ns, a 2.6 V recharge and the hold range.
     - the model bench prints hold, window and dead time at each corner
     - yes

Cases from the second review
----------------------------

A second reading of the plan gave four more cases. The ones that held for the plan are kept here.

.. list-table:: Cases that held
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - S1
     - No listed corner pairs VDDH at 3.6 V with 85 C and VDDL at 1.08 V, where the recharge to the inverter
       threshold is shortest and the delay line slowest, so the registers could sample a released bus.
     - Simulate single_pixel at that crossing at ss and ff, with bcs passives, at all four codes.
     - run once outside CI with ``signoff sim`` on the two crossings: 16 of 16 addresses at every code and
       both process corners, worst latency 3.75 ns (schematic)
   * - S2
     - The counters clock on EVT falling and decode ADDR, but nothing bounds the EVT high and low times or
       the ADDR hold after the counting edge. An ordinary clock constraint on the counter flow passes while
       the column can give an EVT low of 0.5 ns after an interrupted release.
     - Measure the minimum EVT high, low and period and the ADDR valid and hold times from the column benches
       at every corner and code, and constrain the counter flow with them.
     - counter_flow, whose SDC is written from the Port timing table at every run: 0.675 ns of setup and
       0.437 ns of hold slack at the slow Liberty corner, 5% derate
   * - S3
     - Setup margin under mismatch was checked at the default code only, while code 00 is the shortest delay.
     - Run setup_margin at code 00 with the same 30 samples and 200 ps limit at slow_hot, where the shortest
       delay meets the slowest logic. Without mismatch, code 00 has 1.29 ns of margin at typ.
     - row ``setup_margin_code0``
   * - S4
     - start_us ended when the core current first reached half its value, so a spike on a fast ramp passed
       even if the bias then died, and so did a slow overshoot or a VQ still charging.
     - start_us ends when the core current and VQ, and VBN and VBP once VDDL is up, last enter a 10% band
       around their final values and stay there. A core that ends below half its design current reads nan.
     - bias_startup, and the start-up measurement tests

Findings while closing the corners and drawing the array
--------------------------------------------------------

The landed column was read once more with the specification, the plan and its run logs, before the corners
were closed and the pixel array drawn. The findings below, and the plan's second review (G1 to G5), are
fixed or placed as stated.

.. list-table:: Findings on the landed column and the remaining plan
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Two events 35 ns apart at typ, and DSEL moved between events at typ and fast_cold, stopped with
       "Timestep too small". The joints between two rppd legs had no capacitance but the model's own, and the
       step control left the receivers' small internal nodes unchecked (Design failures, "Timestep too small as
       the receivers switched").
     - blocks
     - One rppd leg per pull-up and in the bias core, 5 fF wire loads on the receiver outputs, and sign-off
       options that judge small charges by their own size.
     - ``stress``: 24 seeded single events in every pixel, 25 to 200 ns apart, at every corner, row
       ``stress_events`` (40 events until the CI budget of M5)
   * - F2
     - At fast_cold and code 11 no address latched, because each starved stage was driven by the slow ramp
       of the one before and the step grew from 0.6 ns at typ to 1.6 ns, so the bus was released first.
     - blocks
     - Every starved stage is driven by a sharp tap edge, and the taps trip near the NMOS threshold, so the
       delay spread over the corners narrowed. The last step is 0.3 ns at typ to keep EVT high at least
       1.5 ns at ff, bcs, 0 C.
     - single_pixel prints ``release_margin_ns``, row ``release_margin`` (at least 0.5 ns at every corner
       and code), and the timing contract rows
   * - F3
     - The CI run took 57 minutes on eight cores. The decks capped the step at the 100 ps print step, and
       the 90 setup_margin samples each simulated a long search through the whole column.
     - degrades
     - ``.tran 100p STOP 0 1n`` in every column deck, no ``trtol=1``, the setup search in a small deck of
       its own beside one column event, release_race cut to 41 offsets in three segments
       (about 120 core-minutes in the CI run that the README names).
     - the bench budgets and the CI wall time in the README
   * - G1
     - With a layout key, a fault patched into ``cells/pixel_array.spice`` alone reaches no simulation.
     - blocks
     - The two pixel faults patch the schematic and ``layout/pixel_array.py`` together, with
       ``build = "make layout"``.
     - faults ``pixel6_address_a2`` and ``pixel0_output_removed`` against ``function_default_code`` (the
       default code at typical, one run each) on the extracted array
   * - G2
     - A goal cannot catch the quench fault, and a fault run measures no stretch row.
     - blocks
     - Row ``max_rate_floor`` of the project's own holds ``model_rate.max_rate_mcps`` to at least
       35 Mcount/s.
     - fault ``quench_third_width`` fails ``max_rate_floor``
   * - G3
     - Nothing held the EVT and ADDR times that the counters' flow will be constrained with.
     - blocks
     - The timing contract in the README, each entry held by a row at every corner and code that bears on
       it (single_pixel, and release_race at codes 00 and 11).
     - rows ``contract_*`` and ``release_margin``; the counter flow once built
   * - G4
     - Counted per bench, CI was far over 180 core-minutes with the model and the flow still to come.
     - blocks
     - A core-minute budget per bench in the README, the project's own sweeps cut first.
     - the bench table and the wall time that ``.ci/run`` prints
   * - G5
     - A model that credits events through single_pixel's rule can pass or fail the 5% row by luck.
     - blocks
     - EVT pulses matched one to one with triggers, lost and wrong counts printed.
     - model bench, rows ``model_agreement`` and ``model_saturation``

Crossings and mismatch before the corners close
-----------------------------------------------

Each block's shortest bench and single_pixel at all four codes were run once outside CI at the three
crossings of the specification's ranges below, with ``signoff sim`` on a configuration that adds these
corners to the locked ones. The configuration is not kept in the project. Every figure comes from the
schematic with estimated wire loads, on the cells of commit 950172c at codes 00 to 10 and of commit a1d72e4
at code 11 (a1d72e4 changes only the last timing cap of the delay line). The delay is from bench/delay_line.sp
with the column's bias (``own_bias=1``).

.. list-table:: Crossings
   :header-rows: 1
   :widths: 22 8 55 15

   * - Crossing
     - Code
     - Figures
     - Command
   * - ff, bcs, 85 C, VDDH 3.0 V, VDDL 1.08 V
     - all
     - bias total 5.44 uA, start from rest 0.51 us, delay 1.13, 1.45, 1.90 and 2.08 ns
     - ``bias``, ``bias_startup --at ramp_us=0 --at lv_first=0,1``, ``delay_line --at own_bias=1``
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 1.99 to 2.95 ns, dead time 9.12 ns, release margin 2.97 ns and
       EVT high 3.26 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3``
   * - ss, wcs, 85 C, VDDH 3.0 V, VDDL 1.08 V
     - all
     - bias total 4.28 uA, start from rest 0.94 us, delay 1.61, 2.25, 3.01 and 3.34 ns
     - as above
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 2.86 to 4.60 ns, dead time 11.31 ns, release margin 3.09 ns and
       EVT high 3.59 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3``
   * - ff, bcs, 0 C, VDDH 3.6 V, VDDL 1.32 V
     - all
     - bias total 4.52 uA, start from rest 0.43 us, delay 1.13, 1.52, 2.12 and 2.44 ns
     - as above
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 1.79 to 3.13 ns, dead time 10.81 ns, release margin 1.72 ns and
       EVT high 1.98 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3``

The last crossing has the least EVT high time. Its bias current is higher than at fast_cold, which shortens
the bus hold by more than the delay. release_race at code 11 was also run there (``release_race --at dsel=3
--at segment=0,1,2``). After an interrupted release EVT stayed high for only 1.47 ns and the period was
4.49 ns, against the 1.5 ns that the counters need, so the last step of the delay line was shortened. With
commit a1d72e4 the sweep gives an EVT high time of 1.72 ns, an EVT low time of 2.77 ns, a period of 4.49 ns,
an ADDR valid time of 1.57 ns and no wrong address, and the contract in the README takes 4.0 ns for the
period.

Mismatch was sampled once with ``signoff sim ... single_pixel --samples 10``, through a row with 10
fixed-seed samples at code 01 at slow_hot and fast_cold in a configuration of the same kind, on the cells of
commit 950172c (code 01 is the same on a1d72e4).

.. list-table:: Mismatch at code 01, 10 samples
   :header-rows: 1
   :widths: 15 15 20 20 30

   * - Corner
     - Addresses
     - Worst latency
     - Worst dead time
     - Worst release margin
   * - slow_hot
     - 16 in every sample
     - 3.42 ns
     - 10.08 ns
     - 2.72 ns
   * - fast_cold
     - 16 in the 9 samples that finished
     - 2.70 ns
     - 16.10 ns
     - 2.93 ns

At fast_cold, sample 5 stopped with Timestep too small at 1155 ns, so it gives no figure.

The same runs were made once more on the whole column extracted (every cell from its layout, the SPAD
bench model with its quench latch, the options of commit 4a14d82), with ``signoff sim`` on a configuration
that adds the three crossings and the two sample rows to ``signoff/caecol.toml`` and is not kept in the
project. The delay line ran with 30 fixed-seed mismatch samples at every crossing and code, so its delays are
given as the range over the samples.

.. list-table:: Crossings, whole column extracted
   :header-rows: 1
   :widths: 22 8 55 15

   * - Crossing
     - Code
     - Figures
     - Command
   * - ff, bcs, 85 C, VDDH 3.0 V, VDDL 1.08 V
     - all
     - bias total 5.44 uA, start from rest 0.51 us, delay 1.00 to 1.15, 1.35 to 1.52, 1.77 to 1.99 and 1.91
       to 2.17 ns, timer EVT high 1.69 ns in the worst of 30 samples at code 11 (1.65 ns at code 01)
     - ``bias``, ``bias_startup --at ramp_us=0 --at lv_first=0,1``, ``delay_line --at dsel=0,1,2,3``
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 2.03 to 2.96 ns, dead time 8.88 ns, release margin 2.62 ns and EVT
       high 3.09 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3 --samples 0``
   * - ss, wcs, 85 C, VDDH 3.0 V, VDDL 1.08 V
     - all
     - bias total 4.28 uA, start from rest 1.01 us, delay 1.64 to 1.85, 2.30 to 2.62, 3.03 to 3.44 and 3.32
       to 3.78 ns
     - as above
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 3.21 to 4.93 ns, dead time 11.00 ns, release margin 2.33 ns and EVT
       high 3.07 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3 --samples 0``
   * - ff, bcs, 0 C, VDDH 3.6 V, VDDL 1.32 V
     - all
     - bias total 4.52 uA, start from rest 0.38 us, delay 0.91 to 1.15, 1.38 to 1.65, 1.92 to 2.33 and 2.18
       to 2.71 ns
     - as above
   * -
     - 00 to 11
     - 16 of 16 at every code, latency 1.76 to 3.10 ns, dead time 10.51 ns, release margin 1.40 ns and EVT
       high 1.97 ns at code 11
     - ``single_pixel --at dsel=0,1,2,3 --samples 0``

Every block works at every crossing. The timer's shortest EVT high time, 1.65 ns, is 0.15 ns over the 1.5 ns
that the counters need, against 0.13 ns on the schematic.

Mismatch at code 01 with 10 fixed-seed samples at slow_hot and fast_cold, on the whole column extracted (the
same configuration, ``single_pixel --corner slow_hot,fast_cold --at dsel=1 --samples 10``):

.. list-table:: Mismatch at code 01, 10 samples, whole column extracted
   :header-rows: 1
   :widths: 15 15 20 20 30

   * - Corner
     - Addresses
     - Worst latency
     - Worst dead time
     - Worst release margin
   * - slow_hot
     - 16 in every sample
     - 3.83 ns
     - 10.80 ns
     - 2.16 ns
   * - fast_cold
     - 16 in the 9 samples that found their operating point
     - 2.71 ns
     - 18.01 ns
     - 2.69 ns

At fast_cold, sample 9 failed its operating point search (dynamic gmin, true gmin and source stepping), so
it gives no figure. The operating point of the column under mismatch is not yet robust (finding C5); CI
samples mismatch in setup_margin, whose 90 runs all found it, and in the delay line alone.

Findings while building the model and the counters
--------------------------------------------------

The model, the counters and their flow were built against the plan's Model and Logic sections and design
review findings R2 to R5, R10, G2, G3 and G5. Working them through the landed column gave the cases below.

.. list-table:: Findings on the model, the counters and the CI budget
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The bench SPAD's avalanche state clears ten times faster than it sets, so a photon that arrives with
       less than 1.1 V of excess bias only drains the cathode weakly. A model that restarted the full hold on
       every retrigger counted 4.35% too few events at 50 Mcount/s into one pixel at typ.
     - degrades
     - The model takes such a retrigger as a weak avalanche, from the cathode slew and capacitance that the
       block runs measure.
     - ``model_saturation`` at every corner, and the model's retrigger tests
   * - M2
     - Six fixed-seed mismatch samples of release_race at fast_cold, code 11, segment 0, gave a shortest EVT
       high time of 1.53 to 2.25 ns (1.84 ns without mismatch) and an ADDR valid time of 1.37 to 2.09 ns. The
       lowest EVT high time is 0.03 ns above the contract's 1.5 ns, so a larger sample will likely fall under
       it at code 11.
     - degrades
     - First none, since the counters need only the ADDR valid time. Later the delay line got a timer of its
       own that holds EVT high (C3 below).
     - the six samples, run once outside CI with ``signoff sim`` through a row of 6 samples in a copy of the
       configuration on commit ff746cb (extracted array); now row ``contract_evt_high_timer`` (C3)
   * - M3
     - Any XSPICE instance in a column deck, even one digital gate, almost doubled the accepted time points of
       the analog solution, so two_events with the counters through d_cosim takes about 70% longer. The same in
       the model bench's 10 us sequence would add about 50 core-minutes.
     - degrades (CI budget)
     - The counters run inside two_events only, which is held at every corner by ``two_events_counted``.
     - the bench budget table in the README
   * - M4
     - Once per run at slow_hot, ngspice logged that it rejected a step after Icarus had already advanced
       ("XSPICE time is behind vtime"). A counter event in that step could be counted twice.
     - degrades
     - None. The counts read after every event stayed exactly one apart, and the row fails on any other step.
     - ``two_events_counted`` at every corner
   * - M5
     - With the model and the counters added, the CI run on commit 68f0cf2 summed 227 core-minutes over its
       runs (31 min on 8 cores) against 180. The model bench alone took 75 (about 7 s of one core for each of
       the 166 photons of its two sequences), and every bench ran 10 to 30% slower than in the CI run before it,
       with eight runs sharing eight cores.
     - blocks (CI budget)
     - The two pixel faults rerun a row at the default code at typical (``function_default_code``, one run
       each) in place of the four codes of ``function_typical``, and the start-up fault reruns the start from
       rest (``bias_startup_from_rest``, four runs) in place of all six cases. Sign-off solves with KLU, which
       took about 6% less time with the same time steps (the noise deck sets Sparse, since KLU has no .noise).
       release_race bisects a 20 ps grid from the centre to 0.8 ns after it for the first offset with a second
       EVT pulse and then steps from 60 ps before it to 120 ps after it, 13 points in place of 41, with the
       same minima at both corners and codes; two rows check that the grid holds a merged point and a second
       pulse. The stress sequence has 24 events, which still give every pixel and every 25 ns band of
       spacings, as design review G4 asks. The single-pixel run of the model bench takes 70 photons in place
       of 100, which leaves about 40 detected events at every corner.
     - the CI wall time, its cores and the bench budget table in the README
   * - M6
     - The power bench at typ read 15.44 uW with the Sparse solver (CI run on commit 7fa7d17, and again with
       ``signoff sim`` on commit 8c00d17) and 20.81 uW with KLU (CI run on commit 4cd56ce), on the same cells
       and stimulus. VDDH gave 12.64 uW both times and VDDL 2.79 against 8.17 uW, so the two solvers start the
       run from different operating points, and some VDDL node keeps a state that draws about 4.5 uA more
       through the 20 us window and its 20 events. The node was not traced.
     - degrades (the figure depends on the state the column starts in; both meet the 80 uW of the
       specification)
     - The node was the registers' slave latches, and the power bench now primes them (C2 below).
     - ``power`` at typ

Findings while fitting CI on two cores
--------------------------------------

With every row of the specification met, the column was made cheaper to simulate, every figure was made to
start from a set state, and the timing contract was made to hold under mismatch by construction. The plan's
third review (H2 and H5) is taken up here too.

.. list-table:: Findings on the simulation cost, the start state and the timing contract
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The sign-off options set ``chgtol=3e-16`` so that the receivers' stack nodes (about 2 fC of swing) were
       judged by their own charge. It tightened the step on every small charge of the column and doubled the
       cost of every column run (92 s against 45 s of CPU for single_pixel at fast_cold and code 11), so CI
       could not finish on two cores.
     - blocks (CI budget)
     - Each receiver's stack nodes carry the gate of a 1.5 um by 1 um device (about 20 fF), so over most of
       their swing they hold about the default ``chgtol`` of 10 fC or more and the snap is judged by the step
       control. The options are back to the default ``chgtol``. The release reads up to 0.25 ns early with it,
       on the safe side, so the model's two short block runs (single events and the gap search) keep
       ``chgtol=3e-16`` for themselves (Design failures, "Column runs took twice as long for the receivers"
       and "Model saturation count moved with the options").
     - ``make solver-check`` (the runs that had stopped before), ``stress_events`` at every corner and every
       column run of CI; ``model_saturation``
   * - C2
     - KLU's operating point leaves the four registers' slave latches at their metastable point, which draws
       84 uA from VDDL until the first event. Power read 20.81 uW with KLU and 15.44 uW with Sparse (M6). The
       release race started its pixel-5 event from the same state, and its shortest ADDR valid time came from
       two bits that rose from it.
     - degrades (figures depend on the solver)
     - The power bench fires pixel 15 at 50 ns and opens its window at 500 ns, and its measurement fails
       without a settled event ahead of the window. The release race fires pixel 15 before pixel 5 and skips
       it. KLU and Sparse now both read 15.5456 uW at typ (the power run of the CI run on commit 954d10b, and
       its deck rerun without ``klu``).
     - ``power`` at typ; ``release_race`` rows; the power and race measurement tests
   * - C3
     - EVT high after an interrupted release rested on the bus hold outlasting the delay. Six mismatch samples
       at fast_cold and code 11 gave 1.53 ns against the contract's 1.5 ns (M2), and CI sampled none.
     - degrades (timing contract)
     - The delay line holds EVT high for a starved timer of its own, started by select and about 2.2 ns at
       typ. While it runs, a low IN can't take the reset, so a second event before its end merges into the
       first and gives no EVT low pulse.
     - row ``contract_evt_high_timer`` (H5), and the release race rows at slow_hot and fast_cold
   * - H2
     - Halving every column run leaves about 200 core-minutes against 180 once the column end is drawn and
       the 112-pixel column is added.
     - blocks (CI budget)
     - Each bench's core-minutes were measured on the CI host after C1, and stand in the README. The CI run on
       commit 954d10b under ``taskset -c 0,1`` took 56 min 49 s, and its runs add up to 117.6 core-minutes:
       the model bench 32.5, single_pixel 18.2, counter_flow 12.3, setup_margin 10.7, the planted faults
       8.5, release_race 8.4, two_events 8.1, the timer row 5.9, stress 5.1 and the rest 7.9. About 60
       core-minutes are left for the column end drawn and extracted and for the 112-pixel column, whose
       events cost about seven times those of the 16-pixel column to simulate.
     - the README's bench table and ``taskset -c 0,1 .ci/run``
   * - H5
     - A release race with mismatch checks the timer only indirectly, misses the crossing where a starved
       timer is shortest, and costs about 3 core-minutes a sample.
     - degrades
     - The delay line's own bench holds IN high for the code's delay plus 0.1 ns, so nothing but the timer
       holds EVT, at code 11 with 30 fixed-seed samples at every corner.
     - row ``contract_evt_high_timer``; the ff, bcs, 85 C crossing once outside CI
   * - C7
     - After an interrupted release at ff, bcs, 85 C with VDDH 3.6 V and VDDL 1.08 V (code 00), the EVT period
       falls under 4.0 ns.
     - documentation
     - The contract's period minimum narrowed to the four corners.
     - none

Start state of each bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The column has no reset, so each bench was read for the state it starts from.

.. list-table:: Start state
   :header-rows: 1

   * - Bench
     - Starts from
     - Figure depends on it
   * - single_pixel, two_events, stress, dsel_change
     - an unscored event that writes every register before the first scored event (pixel 15, and pixel 8 in
       stress, whose first scored pixel is 0)
     - no
   * - power
     - a pixel-15 event at 50 ns, 450 ns before the window
     - no (primed, C2)
   * - release_race
     - a pixel-15 event at 5 ns, before pixel 5 at 30 ns
     - no (primed, C2)
   * - setup_margin
     - pixel 15 from the operating point, whose ADDR was 0000 with KLU and 1111 with Sparse in one sample at
       typ
     - no, the D-to-CLK separation moved by 0.23 ps, because the registers sit after both paths
   * - setup_margin search deck
     - the spare register's operating point
     - no, its first clock writes it before any scored clock
   * - model block runs
     - ``model_events.sp`` is primed by pixel 15; ``model_gap.sp`` has one state with IN low; ``model_noise.sp``
       is an operating point without registers or delay line
     - no
   * - model column run
     - not primed
     - no, it counts EVT pulses, which come before the registers, and each pulse writes every register before
       its address is read
   * - pixel_dead_time, bias, bias_startup
     - array and receivers with the bus high; the bias from zero supplies, read after 30 us; the bias start-up
       from its own held state
     - no
   * - delay_line
     - the delay line alone with IN low, whose reset latch has one state
     - no

The power and release race runs were made with ``signoff sim`` at typ and at slow_hot and code 00. The
model_gap, model_noise and model column rows of the table come from reading the decks, without a run.

The timer
~~~~~~~~~

The delay line's row ``contract_evt_high_timer`` gave these EVT high times at code 11 with 30 fixed-seed
mismatch samples (``signoff sim`` on the delay line alone with the column's bias cell, schematic).

.. list-table:: EVT high held by the timer alone
   :header-rows: 1

   * - Corner
     - Worst of 30 samples
     - Margin over 1.5 ns
   * - typ
     - 2.04 ns
     - 0.54 ns
   * - slow_hot
     - 2.12 ns
     - 0.62 ns
   * - slow_cold
     - 2.94 ns
     - 1.44 ns
   * - fast_cold
     - 2.02 ns
     - 0.52 ns
   * - ff, bcs, 85 C, VDDH 3.0 V, VDDL 1.08 V (once, outside CI)
     - 1.63 ns
     - 0.13 ns

Without mismatch the timer gives 2.24 ns at typ and 1.75 ns at the crossing. The crossing's corner was added
to a copy of the configuration that is not kept. The timer loads select, which adds 40 to 70 ps to every code
(1.34, 1.92, 2.59 and 2.85 ns at typ). At code 01 the timer never sets EVT high: the shortest single-event EVT
high times were 3.61, 3.28, 4.90 and 3.42 ns at typ, slow_hot, slow_cold and fast_cold. At fast_cold and code
11 it does, for single events too.

Findings while drawing the column end
-------------------------------------

The bench SPAD was repaired and the receivers, the delay line, the registers and the bias were drawn, so
that every column bench simulates the whole column extracted (capacitance only). The wires between the
cells stay as estimated loads in ``cells/column.spice``, because no top level is drawn.

.. list-table:: Findings on the bench SPAD, the budget and the drawn column end
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C4
     - The bench SPAD's avalanche stopped 20 to 45 mV above the latching level at a step point, because its
       state cleared on a condition that depends on the state itself, so every time after the quench came
       out 0.05 to 0.18 ns short. The model's block runs set ``chgtol=3e-16`` for themselves and its column
       runs did not.
     - degrades every figure after the quench
     - A quench latch, set on the excess bias alone and released by the trigger, clears the state, with every
       condition a clamped ramp (Design failures, "Avalanche ended at a step point", for the three attempts).
       One set of options for every run: the model's block runs lost their private ``chgtol``.
     - single_pixel's quench check at every run; the two runs against the strict run below
   * - H9
     - The quench check was first worded as the cathode within 5 mV of 0.100 V, which holds only at VDDH 3.0 V
       (the cathode quenches to VDDH - 2.9 V).
     - blocks CI as worded
     - The single_pixel measurement takes the lowest excess bias, V(K) - V(A) - 10.0 V, within 2 ns of each
       trigger, and fails the run when it is more than 5 mV off 0.1 V.
     - unit cases at VDDH 3.0, 3.3 and 3.6 V, on the level and 6 mV and 30 mV off it, first and last
   * - D1
     - The column rows rested on the schematics of the receivers, the delay line, the registers and the
       bias, with estimated loads, so a drawing that slowed the delay line would have gone unseen. The first
       drawing of the delay line doubled every code (code 11 at 6.75 ns against 2.86 ns at typ) through a
       shared routing channel under its timing nodes.
     - blocks (every column row)
     - Every cell is drawn and has its layout key in the column's configuration, and its own configuration
       of kind analog with DRC, LVS and a row on the cell alone at every corner. The delay line was redrawn
       as abutted stage slices with 1.1 to 1.3 fF on each timing node, and three timing capacitors were
       retrimmed on the extraction (Design failures, "Delay line doubled its delays when drawn").
     - ``signoff run`` on ``schmitt``, ``addr_latch``, ``delay_line`` and ``bias``; every column row
   * - C5
     - With the quench latch in the bench SPAD and the whole column end extracted, the operating point search
       of single_pixel failed at slow_cold and code 10 (dynamic gmin, true gmin and source stepping all
       stopped), and with KLU also at fast_cold and codes 00 and 11. The failing cases moved with every change
       of the SPAD model, the solver or the options, and the landed SPAD model passed them by chance.
     - blocks any column run
     - The column benches start the search from the idle column (``.nodeset`` on the bias core, the delay
       line's reset latch, the bus lines, the receiver outputs and the cathodes), the quench latch can't set
       at the operating point, the column runs use the Sparse solver, and a 1 TOhm shunt from every node to
       ground (``rshunt=1e12``) steadies the search, after the delay line alone had failed it in 2 of 30
       mismatch samples at slow_cold (Design failures, "Operating point lost with the column end extracted").
       With the start from the idle column, KLU finds the operating point of single_pixel at every corner
       and code again, and the column runs went back to it, since it takes 15% less time than Sparse for the
       same time points (93 against 109 s of CPU, single_pixel at typ and code 00, one host). Open: outside
       CI, one of 10 single_pixel mismatch samples at fast_cold failed its search with Sparse; it was not
       rerun with KLU.
     - every column run of CI
   * - C6
     - The model's jitter estimate read 17.9 ps at typ against 4.82 ps in the CI run on commit 954d10b. With
       the quench latch the bench SPAD's state node is held at rest only by its 1 GOhm leak, whose thermal
       noise reaches the cathode through the slope of the avalanche current in the .noise analysis at the
       trip. The typ noise deck of the CI run on commit 4a14d82, rerun directly in ngspice with both leaks
       of the model noiseless (``noisy=0``), gave 4.77 ps.
     - degrades (the model's timing spread reads high; a noise of the bench model, not of the IP)
     - Both leaks of the bench SPAD are noiseless (``noisy=0``). They only give the state nodes a DC path,
       and the transient is unchanged. The model bench now reads 4.77, 4.08, 6.48 and 5.07 ps at typ,
       slow_hot, slow_cold and fast_cold, and model_saturation is unchanged at 4.44% at typ and slow_hot
       (``signoff sim`` of the model bench on commit a9e2b05).
     - the model bench's jitter_estimate_ps at every corner
   * - D2
     - The spare register's setup search in the setup-margin bench started at 170 ps, about 141 ps at the
       pins, which the drawn register already captures slowly (558 ps against 459 ps of clock-to-Q at
       slow_hot), so the measurement reported a search that starts too late and no margin.
     - blocks ``setup_margin`` once the register is drawn
     - The search runs from 300 ps down to 30 ps in 10 ps steps (``bench/make_setup_search.py --first 300``).
     - ``setup_margin`` and ``setup_margin_code0``
   * - H7
     - The budget of the drawn column end: 70 minutes on two cores for CI.
     - blocks landing on a two-core CI
     - Each bench's CPU time stands in the README. The cure costs 10% more Newton iterations a column run
       (12,879 against 11,715 over the first 700 ns of single_pixel at slow_hot and code 00), the Sparse
       solver about 8% more time for each iteration, and the extracted column end the rest of the 25% that
       single_pixel at slow_hot takes over the landed run (73.5 s against 58.8 s of CPU).
     - the README's bench table and ``taskset -c 0,1 .ci/run``

The accuracy runs compare each of the 16 scored events of single_pixel at the sign-off options, taken from the
CI run on commit 4a14d82, with a strict run (``reltol=1e-4 method=gear chgtol=3e-16 trtol=1``, with the same
1 TOhm shunt) made with ``signoff sim`` on the same commit, both on the whole column extracted. The figures
are the largest differences over the 16 events, the sign-off run being shorter where it is negative.

.. list-table:: Sign-off options against the strict run, single_pixel
   :header-rows: 1

   * - Run
     - Lowest excess bias
     - Dead time
     - Latency
     - Release margin
     - EVT high
     - ADDR valid
   * - slow_hot, code 00
     - 101.1 to 101.5 mV (strict 101.1 to 101.3)
     - -0.009 ns
     - +0.017 ns
     - -0.036 ns
     - -0.033 ns
     - -0.039 ns
   * - slow_cold, code 11
     - 100.7 to 102.9 mV (strict 100.6 to 100.9)
     - -0.012 ns
     - -0.047 ns
     - +0.031 ns
     - +0.016 ns
     - +0.009 ns

Every avalanche now ends within 2 mV of the strict run, where the landed model ended 20 to 45 mV early, and
dead time is within 0.012 ns. A strict run costs about three times the CPU of a sign-off run (205 and 263 s
against 73.5 and 82.8 s at the two runs, one core each, before the shunt was added). The rest of the
difference is not the SPAD's: the cathode reaches 0.5 V about 10 ps early because the exponential end of the discharge is integrated loosely at the default ``chgtol``,
the bus release and the receiver add about 20 ps, and the starved stages of the delay line give the latency
at slow_cold. With the array alone extracted, ``chgtol=3e-15`` held every event within 0.018 ns at both runs,
at 23% more CPU at slow_hot and 47% more at slow_cold, and ``chgtol=5e-15`` left 0.026 ns at slow_cold.
Either would take the CI run past 90 minutes on two cores, so the 0.02 ns aim is not met at the sign-off
options and stands in ``signoff/pending`` with these figures. The differences are on the safe side for the
release margin, EVT high and ADDR valid at slow_hot, and the latency reads short by at most 0.047 ns against
a margin of 1.7 ns to its 8 ns limit.

Both runs were made once more on the whole column extracted with ``signoff sim`` on the working tree of commit
a9e2b05, against the same strict runs. With KLU in place of Sparse, slow_hot at code 00 reads exactly as
above, and slow_cold at code 11 gives -0.034 ns of latency and +0.021 ns of release margin. With Sparse and
``chgtol=5e-15``, slow_cold at code 11 is within 0.017 ns on every figure, but slow_hot at code 00 still
reads -0.022, -0.020 and -0.024 ns on release margin, EVT high and ADDR valid, at 16% and 19% more accepted
time points than the sign-off run. That is the third set of options that misses the aim or the budget.

Findings while building the 112-pixel column
---------------------------------------------

The 112-pixel column reads pixels 0 to 111 with the same pixel front end, receivers, delay line, registers
and bias on a bus of eight lines. Its array (``cells/pixel_array112.spice``) and column
(``cells/column112.spice``) are written by ``cells/make_column112.py``, and a unit test fails when the
committed netlists differ from it. The array is simulated on its schematic, with the bus, rail and wire loads
that ``cells/column112.spice`` states as estimates, and the column end from its extraction. Its rows are in
``signoff/column112.toml``, of kind models like the 16-pixel column's configuration, so that they gate CI on
the schematic until the array is drawn.

.. list-table:: Findings on the 112-pixel column
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - VSS and VDDL reach the far pixels through 2.8 mm of rail, which capacitance-only extraction leaves
       out, so every bench would read a clean low level.
     - blocks the 112-pixel column
     - The rails are planned as wide top-metal straps fed from both ends. ``cells/column112.spice`` puts the
       worst pixel's path (5 Ohm of strap and 2 Ohm of local path on VSS, 5 Ohm of strap on VDDL) under
       every pixel, since one pixel holds the bus at a time. The pull-ups sit at the far end, so the line's
       own resistance carries no current between a pixel and its receiver.
     - ``bus_low_level``: 0.120 V at slow_hot with VDDL at 1.32 V, 27 mV of it on the rails; pixel 111 is in
       every run of the chosen events
   * - H3
     - The larger drivers load each pixel inverter with up to eight 12 um gates, about 200 fF against 14 fF,
       and latency is worst at slow_cold and code 11, EVT high at fast_cold and code 11, setup at slow_hot
       and code 00.
     - blocks the 112-pixel rows
     - The front inverter keeps its size, so the cathode load and the trip do not move, and drives a
       two-stage buffer (3/1.5 um, then 10/4 um, hv devices at 0.45 um). The event rows run each corner at
       its tightest code.
     - ``column112_latency_code11``: 7.11 ns at slow_cold and code 11 against 8 ns (the plan's estimate was
       about 6.8 ns); EVT high at least 3.74 ns at fast_cold
   * - H6
     - A 6 um driver against a 3 kOhm pull-up gives 0.16 to 0.24 V at the receiver at slow_hot.
     - blocks the 112-pixel low level
     - Drivers of 12 um in two fingers on one drain, and 2.4 kOhm rppd pull-ups (w=2u, l=17.5u) with about
       0.8 pF on NOUT.
     - ``bus_low_level``; the planted fault ``column112_small_driver`` (the 16-pixel column's 1 um driver
       left in the array) reads 0.770 V and fails it
   * - H7
     - The 112-pixel column may take at most 30 core-minutes of CI.
     - blocks landing on a two-core CI
     - Nine chosen events a run at four corner and code pairs, three operating points for the low level, one
       scored block event for the model; the long sweeps are make targets run once.
     - CI run on commit e533858: 11.5, 0.2, 1.4, 6.4 and 1.5 core-minutes for column112_events,
       low_level112, bias_startup112, model_rate112 and power112, 21.1 in all; the whole run 82 min 15 s
   * - H8
     - The 16-pixel rows can't all run on the 112-pixel column in CI.
     - blocks the 112-pixel rows
     - The table below places each row in CI, in a make target run once, or among the parts not built.
     - this table
   * - H10
     - The plan's power figure held too few lines and too little charge.
     - cosmetic
     - ``power112`` takes the idle power of a primed column and the energy of events in pixels 0, 42 and 111,
       weighed at the 4.29 lines that a uniformly hit column holds on average.
     - ``power112``: 32.21 uW at typ (12.19 uW idle, 20.01 pJ an event); ``make power112-check`` read 31.16
       uW over 20 us of a seeded 1 Mcount/s Poisson input
   * - E1
     - A deck whose supply node was called vddl, the name of the corner parameter, had the node read as
       ``{vddl}`` on the long column112 instance line, a new floating node, and the column end sat at 0 V
       with no error.
     - blocks any 112-pixel run
     - The benches join the column to a node vddl_column through a zero-volt source, and the first run of
       each bench was checked at its operating point.
     - every 112-pixel bench
   * - E2
     - With KLU the operating point of the chosen events at slow_cold and code 11 failed in every search
       method, at a fired pixel's SPAD state node.
     - blocks a 112-pixel row
     - The benches start each fired SPAD's state and quench latch and each pixel's inverter, buffer and driver
       gate at rest (``bench/make_column112_pixels.py``).
     - the chosen-event rows at every corner
   * - E3
     - The run at fast_cold and code 11 stopped with 'timestep too small' on vddh as the first bus release
       began, at the same instant with KLU or Sparse, a larger gmin or a load on VDDL. A zero-volt sense source
       between vddh and the column had left vddh with no capacitance, and the pixel buffers had no VDDH wire
       load. The same deck had finished with a different netlist of the output load buffer.
     - blocks a 112-pixel row
     - The column sits on vddh itself, and the rails carry their estimated wire loads (the drawn 16-pixel
       array's 139, 43 and 220 fF on VDDH, VDDL and VSS, times seven).
     - the chosen-event rows at fast_cold and slow_cold, ``signoff sim`` on commit f05b214
   * - E4
     - KLU has no noise analysis, so with KLU back for the column runs the model's noise decks stopped.
     - blocks the model rows
     - Both noise decks go back to the Sparse solver themselves.
     - ``model_saturation``, ``max_rate_floor``, ``max_rate112_floor``

The pixel buffer delays the bus release as well as its take, so the cathode stands at about 1.85 V at typ
when the bus is released, not at the inverter trip near 1.6 V. The model bench of the 112-pixel column
takes its trip level, and its noise, there.

.. list-table:: Rows of the 112-pixel column
   :header-rows: 1
   :widths: 35 20 45

   * - Row
     - Where
     - How
   * - Every chosen event latches its address, dead time, latency, release margin, EVT high, ADDR valid and
       hold, two events 40 ns apart
     - CI, ``column112_events``
     - after a pixel-0 priming event, pixels 111, 16, 96, 95, 0, 63, 64, 15 and 32 fire 40 ns apart, which
       sets and clears every line from both ends of the column; slow_cold and fast_cold at code 11, slow_hot
       at code 00, typ at code 01
   * - Bus low level under 0.15 V
     - CI, ``low_level112``
     - pixels 63, 95 and 111 held on in turn at slow_hot with VDDL at 1.32 V, three operating points
   * - Bias start-up within 20 us
     - CI, ``bias_startup112``
     - from rest at every corner, and the supply ramps at slow_cold, under 112 quench gates and the VQ wire;
       the ramps at the other corners once outside CI
   * - Power at 1 Mcount/s within 80 uW
     - CI, ``power112``
     - typ, from the idle power and the energy of an event; checked once by ``make power112-check``
   * - Maximum column rate, at least 25 Mcount/s
     - CI, ``model_rate112``
     - the model with 112 pixels, its block runs on the 112-pixel column at every corner
   * - Every position latches its address
     - ``make column112-positions``, run once
     - 112 events at each of the four corner and code pairs of the event rows
   * - Setup margin, 30 fixed-seed mismatch samples
     - ``make column112-setup``, run once
     - slow_hot, code 00
   * - Stress, release race, model against transistors
     - ``make column112-stress``, ``column112-race``, ``column112-model-agreement``, run once
     - as for the 16-pixel column
   * - Two events counted by the photon counters
     - not built
     - the counters are 16 x 16-bit; a 112-pixel counter bank is later work

112-pixel setup, stress and race runs outside CI
------------------------------------------------

The 112-pixel column is simulated with its array on the schematic, carrying the estimated rail resistances
and wire loads of ``cells/column112.spice``, and with the receivers, the delay line, the registers and the
bias extracted. Three benches of ``signoff/column112.toml`` cost more than the column's share of CI, so no
row holds them. You run each once with its make target, which writes one folder and one log a corner under
``build/``:

.. list-table:: Make targets of the 112-pixel column
   :header-rows: 1
   :widths: 20 20 60

   * - Target
     - Bench
     - What it runs
   * - ``column112-setup``
     - setup_margin112
     - pixel 111 once from the idle bus, so the six registers of its set bits take a rising D, and the setup
       search on a spare register in a deck of its own, 30 fixed-seed mismatch samples at slow_hot and code 00
   * - ``column112-stress``
     - column112_stress
     - an unscored pixel-0 event, then every pixel once in a seeded order (seed 7), 25 to 200 ns apart, at code
       01 at the four corners (``bench/make_column112_stress.py``)
   * - ``column112-race``
     - release_race112
     - a pixel-111 priming event, then pixel 85 (1010101) across the bus release of pixel 42 (0101010), so every
       line changes, on the 16-pixel column's 20 ps grid, at codes 00 and 11 at slow_hot and fast_cold

Every figure below comes from these runs on the benches and cells of commit 9154bb8, on two cores (6 and 7) with one ngspice thread a
run, shared at times with a second run of the same list. The CPU time is the user time of the whole ``signoff
sim`` command. The limits are those of the 16-pixel column's rows.

.. list-table:: Results, array on the schematic with estimated loads
   :header-rows: 1
   :widths: 20 14 48 10 8

   * - Run
     - Corner, code
     - Figures
     - CPU time
     - Status
   * - setup_margin112, 30 samples
     - slow_hot, 00
     - setup margin 1722.2 to 1947.8 ps (limit 200 ps), register setup time 142.4 to 189.4 ps, D to CLK 1893.9
       to 2136.3 ps
     - 1183 s
     - met
   * - column112_stress
     - typ, 01
     - 112 of 112 events correct, latency at most 3.40 ns, dead time at most 11.93 ns
     - 3058 s
     - met
   * - release_race112
     - slow_hot, 00
     - 11 points, 6 merged, 5 with a second EVT pulse, no wrong address, EVT high at least 5.30 ns, EVT low
       1.93 ns, period 7.24 ns, ADDR valid 4.75 ns, ADDR hold 2.46 ns
     - 738 s
     - met
   * - release_race112
     - slow_hot, 11
     - 11 points, 6 merged, 5 with a second EVT pulse, no wrong address, EVT high at least 3.75 ns, EVT low
       3.48 ns, period 7.23 ns, ADDR valid 3.21 ns, ADDR hold 3.99 ns
     - 733 s
     - met
   * - release_race112
     - fast_cold, 00
     - 13 points, 5 merged, 8 with a second EVT pulse, no wrong address, EVT high at least 5.60 ns, EVT low
       1.27 ns, period 6.97 ns, ADDR valid 5.38 ns, ADDR hold 1.47 ns
     - 934 s
     - met
   * - release_race112
     - fast_cold, 11
     - 13 points, 5 merged, 8 with a second EVT pulse, no wrong address, EVT high at least 3.53 ns, EVT low
       3.44 ns, period 6.98 ns, ADDR valid 3.31 ns, ADDR hold 3.66 ns
     - 982 s
     - met
   * - column112_stress
     - slow_hot, 01
     - 112 of 112 events correct, latency at most 4.31 ns, dead time at most 9.20 ns
     - 2724 s
     - met
   * - column112_stress
     - fast_cold, 01
     - 112 of 112 events correct, latency at most 2.85 ns, dead time at most 14.01 ns
     - 2976 s
     - met
   * - column112_stress
     - slow_cold, 01
     - no figure: the operating point failed (dynamic gmin, true gmin and source stepping), because the
       bench predates the pixels' start values of commit 0c0ecb2
     - 88 s
     - failed, rerun
   * - column112_stress, rerun
     - slow_cold, 01
     - 112 of 112 events correct, latency at most 5.27 ns, dead time at most 14.65 ns (benches of commit e533858,
       with the rail wire loads and the pixels' start values)
     - 2686 s
     - met

The stress run at typ took 51 minutes of CPU for 113 events, about 27 s an event. The three other corners
were started afterwards with ``signoff sim signoff/column112.toml column112_stress --corner CORNER -j 1`` on
the same benches, one core each.

At slow_hot the first point with a second EVT pulse comes 0.72 ns after the start of the grid, against
0.54 ns on the 16-pixel column, and at fast_cold 0.34 ns after it against 0.24 ns. The grid ends at 0.8 ns, and the
deck runs both of its ends before the bisection, so a pair whose release falls outside it says so in its log.

The bias start-up rows of CI hold the supply ramps at slow_cold only. The ramps were run once at the other
three corners with ``signoff sim signoff/column112.toml bias_startup112 --corner typ,slow_hot,fast_cold --at
ramp_us=1,1000 --at lv_first=0,1`` on the deck and cells of commit abe9c06. Every ramp case started
within 0.84 us (slow_hot, VDDH ramp of 1 us with VDDL after it), and a 1 ms ramp had started by the time VDDH
reached 95%, against 2.61 to 5.05 us from rest.

112-pixel model and power runs outside CI
-----------------------------------------

The 112-pixel column is held in CI by two rows of ``signoff/column112.toml``: ``max_rate112_floor`` on the
model's rate at every corner and ``power112`` on its power at typ. Its array is simulated on the schematic
with the estimated bus, rail and cathode loads of ``cells/column112.spice``, and the receivers, the delay
line, the registers and the bias from their extraction. The two runs below are too long for CI, so they are
make targets, run once on commit 71f934c with ``taskset -c 4,5`` on a shared host, one ngspice thread each.

Power under a Poisson input
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make power112-check`` runs the bench of row ``power112`` and, beside it, ``power112_check``: a pixel-111
event primes every register at 50 ns, then a seeded 1 Mcount/s Poisson input (seed 1, 20 triggers over the
112 pixels, ``bench/make_column112_bench.py``) runs for the 20 us window that ``caecol/power.py`` averages,
as in the 16-pixel power bench.

.. list-table:: Power at typ, schematic array with estimated loads
   :header-rows: 1

   * - Run
     - Figures
     - CPU
   * - ``power112`` (row estimate)
     - idle 12.19 uW (VDDH 11.21, VDDL 0.98), events in pixels 0, 42 and 111 of 7.47, 19.0 and 30.3 pJ,
       3.70 pJ plus 3.81 pJ a line held, 20.01 pJ at the mean of 4.29 lines, 32.21 uW at 1 Mcount/s
     - about 2.2 min
   * - ``power112_check``
     - 31.16 uW over the window (VDDH 14.65, VDDL 16.50 uW), 20 events
     - about 11 min
   * - Estimate at the sample's own 4.00 lines an event
     - 31.12 uW
     -

The Poisson sample holds 4.00 lines an event against 4.29 for a uniformly hit column, so it reads 3.3% under
the row's estimate. Weighed at its own mean, the estimate is within 0.2% of the simulated power, and both
are well under the 80 uW limit. The CPU of ``power112_check`` is the make target's 802 s less the row's
bench and the extraction.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``make column112-model-agreement`` runs ``bench/model_bench.py model --pixels 112``: the block runs of the
rate bench, then the seeded sequence of the 16-pixel model bench over 112 pixels (96 photons in 10 us at
10 Mcount/s, then 70 photons into pixel 5 at 50 Mcount/s) on the whole column and on the model. The block
runs score pixel 111 alone after the priming event, so the model's parameters carry no latency spread over
the positions.

The run at typ was made once with ``signoff sim signoff/column112.toml model_agreement112 --corner typ -j 1`` on
the benches of commit 57d8369 (the 112-pixel column before its estimated rail wire loads), and took 4016 s
of CPU. Its block runs gave hold 6.80 ns, release 1.23 ns, latch window
2.06 ns, minimum gap 0.21 ns, dead time 11.90 ns and latency 3.42 ns. The column run finished, but the bench
then stopped, because the waveform file printed two accepted time points 1e-17 s apart at 11.2425 us as the
same time in ten digits, which the reader refuses. The counts below were read from that run's files by the
bench's own matching code with the repeated row dropped (the later of the two kept), once, outside the bench.

.. list-table:: Model against transistors, 112-pixel column at typ
   :header-rows: 1

   * - Sequence
     - Model detected
     - Column detected
     - Count error
     - Limit
   * - 96 photons over the column in 10 us (10 Mcount/s)
     - 89 (88 correct, 1 wrong address)
     - 88 (87 correct, 1 wrong address)
     - 1.14%
     - 5%
   * - 70 photons into pixel 5 at 50 Mcount/s
     - 41
     - 40
     - 2.50%
     - 5%

The other three corners were run once each with ``signoff sim signoff/column112.toml model_agreement112
--corner CORNER -j 1`` on the benches of commit e533858, with the rail wire loads, one core each. Their bench
finished and printed its counts itself.

.. list-table:: Model against transistors, 112-pixel column at the other corners
   :header-rows: 1

   * - Corner
     - Column sequence, model and column detected
     - Count error
     - 50 Mcount/s into pixel 5, model and column detected
     - Count error
     - CPU
   * - slow_hot
     - 90 and 88
     - 2.27%
     - 41 and 40
     - 2.50%
     - 3202 s
   * - slow_cold
     - 88 and 88 (4 wrong addresses on each side)
     - 0.00%
     - 35 and 34
     - 2.94%
     - 3429 s
   * - fast_cold
     - 90 and 90
     - 0.00%
     - 41 and 41
     - 0.00%
     - 3560 s

The model agrees with the 112-pixel column within 3% at every corner, against the 5% of the 16-pixel rows.

112-pixel column runs outside CI
--------------------------------

The bench ``column112_positions`` fires each of the 112 pixels once, 40 ns apart in the order 0, 111, 1,
110, ... 55, 56, after an unscored pixel-111 event, with the bench SPAD on every cathode. You run it with
``make column112-positions`` at the corner and code pairs of the 112-pixel event rows, each corner at its
tightest code. Each pair runs in its own folder under ``build/column112_positions``, so ``make -j2`` runs two
at once. The pixel array is the schematic of pixel_array112 with the estimated bus, rail and wire loads of
cells/column112.spice. The receivers, delay line, registers and bias are extracted from their layouts. The
figures are the worst of the 112 events as ``caecol.measure`` reads them with ``--timing --quench``, and the
CPU time is that of the whole ``signoff sim`` command on one core with one thread.

.. list-table:: Every position, run once with ``make column112-positions``
   :header-rows: 1

   * - Corner and code
     - Commit
     - Correct addresses
     - Dead time
     - Latency
     - Release margin
     - EVT high
     - ADDR valid
     - ADDR hold
     - CPU
   * - typ, 01
     - 57ce003
     - 112 of 112
     - 11.93 ns
     - 3.40 ns
     - 3.96 ns
     - 5.22 ns
     - 4.89 ns
     - 34.86 ns
     - 3106 s
   * - slow_hot, 00
     - 85e8f1d
     - 112 of 112
     - 9.20 ns
     - 3.81 ns
     - 3.80 ns
     - 5.26 ns
     - 4.73 ns
     - 34.93 ns
     - 2708 s
   * - slow_cold, 11
     - 0c0ecb2
     - 112 of 112
     - 14.65 ns
     - 7.09 ns
     - 3.22 ns
     - 4.96 ns
     - 4.42 ns
     - 35.14 ns
     - 3137 s
   * - fast_cold, 11
     - 85e8f1d
     - 112 of 112
     - 14.01 ns
     - 4.09 ns
     - 2.62 ns
     - 3.74 ns
     - 3.52 ns
     - 36.24 ns
     - 3110 s

Every event latched its correct address, and every avalanche ended between 100.8 and 102.8 mV of excess bias,
within 5 mV of the latching level. The run at typ was made before the start values of the pixels were added to
the benches (commit 0c0ecb2), which moved the chosen events' figures at typ by less than 0.01 ns. At typ,
slow_hot and slow_cold pixel 111 gives the worst latency, and at slow_hot and slow_cold also the least release
margin, EVT high and ADDR valid time. At fast_cold the worst events lie near the column end (pixel 48 for the
release margin, pixels 0 and 1 for ADDR valid and EVT high). The chosen events of the rows, run with ``signoff
run`` on commit 0c0ecb2, give the worst dead time, latency, release margin, EVT high and ADDR valid of every
position within 0.03 ns:

.. list-table:: Chosen events of the 112-pixel rows, ``signoff run`` on commit 0c0ecb2
   :header-rows: 1

   * - Corner and code
     - Correct addresses
     - Dead time
     - Latency
     - Release margin
     - EVT high
     - ADDR valid
     - ADDR hold
     - CPU
   * - typ, 01
     - 9 of 9
     - 11.92 ns
     - 3.41 ns
     - 3.96 ns
     - 5.23 ns
     - 4.89 ns
     - 34.81 ns
     - 215 s
   * - slow_hot, 00
     - 9 of 9
     - 9.19 ns
     - 3.83 ns
     - 3.80 ns
     - 5.26 ns
     - 4.70 ns
     - 34.85 ns
     - 200 s
   * - slow_cold, 11
     - 9 of 9
     - 14.62 ns
     - 7.11 ns
     - 3.19 ns
     - 4.94 ns
     - 4.40 ns
     - 35.04 ns
     - 264 s
   * - fast_cold, 11
     - 9 of 9
     - 13.99 ns
     - 4.10 ns
     - 2.60 ns
     - 3.75 ns
     - 3.54 ns
     - 36.19 ns
     - 256 s

The CPU times of the chosen events are those of ``signoff sim`` of each pair alone, one thread, on commits
57ce003 (typ and slow_hot) and 0c0ecb2 (slow_cold and fast_cold). The four take 15.6 core-minutes of CI. The
pixel array is still the schematic, so these rows stand in ``signoff/pending`` until it is drawn.

The first run at slow_cold and code 11 stopped at the operating point with KLU: dynamic and true gmin
stepping, source stepping and the transient start all failed, with the SPAD state of pixel 63 named. The
Sparse solver found the point, and so did KLU once each fired SPAD's state and quench latch and each pixel's
inverter, buffer and driver gate had start values at rest. The benches now carry those start values, and
every run since has found its operating point.
