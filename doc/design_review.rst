Design review
=============

We keep here every finding of the design reviews, with its failing case, its
severity, the fix and the test or run that covers it. The file holds the design
review of the architecture, the second review of the plan, the reviews of the
reduced SPEF as a small D_NET, of pin capacitance for timing, of receiver
models in the SPEF and of the net deck cost and the range check, and the changes
found while building. The characteriser,
the moment engine, the net generator, the writers and the net bench are built
today. A finding whose part is not built yet says so plainly in the last column
and names the part or the pending row that will carry it.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - AC moment fit too short
     - An exact single RC with T = 1 ps, fitted to m0 to m3 over 1e-3 to
       5e-2 of 1/T, gives m2 7.7% low and m3 10.4% high against a 0.1% limit.
       A stiff aggressor (200 ps pole beside a 0.1 ps victim) inside a band
       taken from the victim alone leaves m1 25% off, so the row fails a
       correct engine and the split-source fault cannot turn it from pass to
       fail.
     - high
     - Fit m0 to m7 with w scaled by tau_max of the whole coupled set, over
       1e-3 to 1e-2 of 1/(2 pi tau_max). AC results are printed to 12 digits,
       and symmetric pi sections are run at N and 2N and extrapolated (the
       architecture, section Study).
     - ``test_fit_to_third_order_misses_by_several_percent`` repeats the
       failing case on an exact single RC (51 log-spaced points, m0 to m3:
       m2 7.1% low, m3 9.7% low in magnitude) and shows m0 to m7 in the
       planned band within 1e-6. ``test_fit_recovers_moments_of_a_known_rational_response``
       fits a three-pole H(s). The moment bench runs every lumped net of
       ``tests/cases/nets`` (the stiff pair among them) and is held by the
       spec row ``moment_error`` (0.1%). The ``split_source_sign`` fault
       turns that row from pass to fail. Lines are cut into 16 and 32
       symmetric pi sections and extrapolated as (4 m(2N) - m(N))/3, which
       ``test_open_line_points_against_ngspice`` holds to -RC (z - z^2/2)
       within 1e-7 at z = 1/4, 1/2, 3/4 and 1.
   * - R2
     - Rings with an even number of inversions, STA loop cut in the wrong
       place
     - Seven INVx1 and the NAND2xp5 enable stage make 8 inversions, and the
       ring latches. After ``set_disable_timing`` on the enable input the loop
       is still closed, OpenSTA cuts it at the NAND feedback arc and every
       stage reports 0 ps.
     - high
     - The NAND counts as a stage (one NAND2xp5 and 4, 6 or 10 INVx1) and the
       bench asserts an odd inversion count. ngspice starts from the
       enable-low operating point. OpenSTA times the ring cut at the feedback
       net, with a port driving the NAND feedback input at the iterated slew,
       for both start edges.
     - Not built yet. The ring bench will carry it.
   * - R3
     - OpenSTA ignores ``*Q`` and ``*K``
     - Two SPEF files that differ only in ``*Q`` and ``*K`` after
       ``*RC u2:A 20`` give the same arrival in OpenSTA 3.1.0 (75.4 ps),
       while ``*RC`` of 40 gives 92.5 ps. A two-pole load model in SPEF would
       report whatever ``*RC`` holds.
     - high
     - No pole-residue model goes into SPEF. The load models are ``elmore``
       and ``fit``. The two-pole response belongs to the fit, with a
       single-pole fallback where m0 m2 - m1^2 vanishes.
     - The reduced SPEF writer (``gull_trace/write/spef.py``) writes
       ``*C2_R1_C1`` and one ``*RC`` per load and nothing else, which
       ``test_reduced_spef_holds_the_pi_and_elmore_of_the_mode`` checks line
       by line. The load model built today is ``elmore``. How OpenSTA turns
       ``*RC`` into a wire delay and a load slew is established in
       ``tests/test_opensta.py`` and written up in "Moment method and OpenSTA"
       (section How OpenSTA uses what we write). The ``fit`` load model comes
       with the fit.
   * - R4
     - Fit target does not match what OpenSTA adds
     - DFFHQNx1 drives a 60 um M2 victim with one opposite aggressor, which
       moves the driver output's 50% crossing in ngspice (73.4 ps at zero
       skew against 61.2 ps for the pi model with coupling counted twice).
       OpenSTA takes the driver delay from the pi model alone, so even a
       perfect wire-delay fit leaves the path 14% long against the 10% limit.
     - high
     - The fit's delay target is the ngspice receiver arrival minus OpenSTA's
       driver-pin arrival for the same pi model (the architecture, section
       Fit).
     - The net bench gives both terms of the target. For each net, mode and
       victim edge the rows of ``gull-trace drift`` hold the ngspice arrival
       of the mode at each receiver (from the victim driver input's 50%
       point), and the driver pin's row holds OpenSTA's arrival there with
       the same mode's reduced model beside the ngspice one. The fit that
       trains on their difference is not built yet.
   * - R5
     - One ``*RC`` for both edges
     - OpenSTA keeps one pi model and one ``*RC`` per driver for both edges.
       DFFHQNx1 at 17 fF has output slews of about 157 ps rising and 126 ps
       falling, so a slew-dependent fit differs by about 25% between edges,
       and the writer was not given the driver's slews.
     - medium
     - Net files name the driver cell, its input pin and the input slew. The
       study writes one SPEF per victim edge and mode, the users' max and min
       files take the larger and smaller value per sink, and SDF carries
       separate rise and fall values.
     - Net files name the driver cell, input pin and input slew, and
       ``gull-trace write`` gives one reduced SPEF per victim edge and mode,
       the max and min files, and an SDF whose rise and fall values are each
       edge's own wire delay (``test_bound_file_takes_each_sink_from_the_right_edge``
       in both orders, ``test_sdf_triple_is_same_quiet_opposite``). OpenSTA
       3.1.0 reads an ``*R_NET`` into the rising edge in max analysis alone
       (B5), so the same models also go out as OpenSTA commands that set each
       edge and each of min and max (``reduced_<mode>.tcl`` and
       ``reduced.tcl``, ``test_tcl_sets_each_edge_and_bound``).
   * - R6
     - Negative near capacitance in the same mode
     - A victim with 36 um of M2 coupled at 46% and a 54 um tail into a
       0.5 fF pin, beside a similar aggressor in the same mode, has
       y1 = 14.13 fF, y2 = -2.74e-25 and y3 = 4.19e-36, which gives
       C_far = 17.95 fF and C_near = -3.82 fF. The planned guard lets it
       through and OpenSTA silently drives R_pi into 17.9 fF. Of 3000
       sampled two-tree nets, 6% did the same.
     - high
     - The pi model is used only where 0 < C_far < y1 and R_pi > 0.
       Otherwise C_near = 0, C_far = y1 and R_pi = -y2 / y1^2. The net is
       added to ``tests/cases``.
     - ``pi_model`` in ``gull_trace/rc/modes.py``, with tests just past each
       bound. The net ``tests/cases/nets/r6_same_mode.json`` is a lumped
       form of the failing case (M2 in symmetric pi sections, the
       aggressor's coupled 36 um behind a 54 um lead). In the same mode its
       three-moment C_far is 15.27 fF against y1 = 14.09 fF, so it falls
       back to C_near = 0 (``test_modes.py``), and its quiet and opposite
       modes keep a pi. Its moments are proven in both benches.
   * - R7
     - Receiver pin capacitance missing from the moments
     - OpenSTA takes a reduced net's pi as wire plus pins. A same-mode net of
       10 um M4 at 70% coupling into one INVx1 input has y1 = 0.57 fF without
       the pin, less than the 0.62 fF of the pin itself, so OpenSTA either
       drops the pi or loads the driver with half the real capacitance.
     - high
     - Receiver pin capacitances from our Liberty are placed on the sink
       nodes before the moment passes. The ``*RC`` hand calculation is done in
       both of OpenSTA's regimes (pi model and plain capacitor).
     - A generated net holds wire capacitance alone and says so
       (``"pin_capacitance": "from_liberty"``), and ``with_pins`` in
       ``gull_trace/rc/loads.py`` places each receiver's pin capacitance from
       our Liberty on its sink node before any moment is taken, for the
       writers, the range check and ``gull-trace moments`` alike.
       ``test_opensta_takes_the_pi_as_the_whole_load`` writes the same net
       with and without the pins in the moments and finds OpenSTA's driver
       delay at the table value of the pi total each time, within 0.01 ps, so
       OpenSTA adds no pin to an ``*R_NET``. The hand calculation covers both
       regimes (``test_rc_becomes_a_pole_on_the_driver_waveform`` and
       ``test_rc_is_the_wire_delay_on_a_plain_capacitor``). The detailed SPEF
       holds wire alone, because OpenSTA adds the pins to a ``*D_NET``.
   * - R8
     - Generated nets beyond the characterised range
     - Four coupled 80 um M4 sink segments at 70% coupling give an
       opposite-mode y1 of about 103 fF, 2.2 times the 46 fF top of the
       DFFHQNx1 tables, and an output slew of about 0.9 ns at tt, three times
       the 320 ps top of every receiving table. Path figures would then rest
       on extrapolation that no check covers.
     - medium
     - The generator keeps a draw only if y1 in every mode is within the
       driver's max_capacitance and the output slew is within the
       characterised range, and it reports the rejections. The study refuses
       and lists any net outside the range.
     - ``violations`` in ``gull_trace/rc/loads.py`` takes every tree of a
       draw as victim in every mode and checks y1 against its driver's
       max_capacitance, then the driver's slower output transition from our
       Liberty at y1 against the smallest max_transition of its receivers
       (``default_max_transition``, 320 ps, in our library). ``gull-trace
       nets`` prints the rejections by reason, and the writers refuse a net
       outside the range (``test_writers_refuse_a_net_outside_the_range``).
       ``tests/test_netgen.py`` puts a draw just past and just under each
       bound and takes the worst mode with the values in both orders. The
       net bench refuses a net outside the range before any run
       (``test_net_outside_the_range_is_refused_before_any_run`` in
       ``tests/test_drift.py``), and ``gull-trace drift`` draws only kept
       nets and prints the rejections by reason.
   * - R9
     - CI over budget once faults re-run the path benches
     - A path deck takes 4 s, a path needs 7 runs per edge, and a fault on the
       path row reruns the whole bench in a copy. With 20 paths on both
       edges, the fault and 100 test nets of the fit, CI comes to 48 to 62
       minutes on 2 cores, against 45 planned and 60 allowed.
     - high
     - ngspice results are cached in ``build/`` under the deck's hash, and
       fault copies carry the cache. Both faults are held by cheap linear-RC rows, each
       path runs one launch edge, and the configuration fixes the counts
       (12 paths, 3 rings, 60 test nets).
     - Built in part. Every run is cached in ``build/runs`` under a hash of
       the deck and its includes (``Deck.key`` in ``gull_trace/spice.py``),
       so a rerun of ``make liberty`` or a fault copy repeats nothing that
       did not change, and ``.ci/run`` rebuilds only the sample (INVx1 in
       full). ``tests/test_spice.py`` checks that a cache hit runs nothing.
       ``.ci/run`` on a clean clone, held to 2 cores with ``taskset``, took
       90 s with the INVx1 and NAND2xp5 library. The fault and path parts
       are not built yet and will come with the moment engine and the path
       benches. The net bench's 12 unseen nets took 1136 s of the 1701 s of
       ``.ci/run`` on commit 5912e6b (2 cores), with net decks of 5.3 s at the
       median and 28 s at worst against the 1 s that the budget assumed. At
       182 core-s a net, the 60 test nets that the fit's row plans would need
       about 90 minutes on 2 cores, so that count or the deck must change
       before the fit's row lands (``gull-trace:fit:delay`` in
       signoff/pending).
   * - R10
     - ``[[rebuilt]]`` compares a sample with the full library
     - Signoff compares committed and built Liberty group by group, so a CI
       build of INVx1 and part of DFFHQNx1 cannot equal the committed
       seven-cell library. A full rebuild in CI (about 9,500 flop runs) does
       not fit the budget.
     - high
     - ``make liberty`` also writes the sample, with the same jobs, order and
       brackets, as ``liberty/sample_tt.lib``. ``[[rebuilt]]`` pairs it with
       the CI build, and it is not a corner library.
     - Built. ``make liberty`` writes ``liberty/sample_tt.lib`` by calling the
       same characterisation as ``make sample`` in CI (INVx1 in full, and of
       DFFHQNx1 its CLK to QN tables and the setup table of a rising D edge),
       after the full build has run, so every sample run is a cache hit of
       the full build. Each setup point is bracketed from its neighbour in
       the same table, so the brackets do not depend on the other tables.
       ``[[rebuilt]]`` in ``signoff/gull.toml`` pairs the committed sample
       with the CI build, and the sample is not a library of the tt corner.
   * - R11
     - Refinement threshold leaves no margin at the cell centre
     - In the kit's INVx1 cell_fall table, the cell from 160 to 320 ps and
       2.88 to 5.76 fF passes a 2.5% or 1 ps test along each axis (1.35 and
       0.79 ps) but is 2.14 ps off at its centre, where signoff checks. Added
       to a 1% step error, that reaches 4.3% of a 5% limit.
     - medium
     - Refinement simulates cell centres and splits at 2% or 0.8 ps.
       Constraint tables stay on a fixed 5 by 5 grid, which also brings the
       sample characterisation from about 25 to about 8 minutes on 2 cores.
     - Built. Refinement simulates the centre of every grid cell (halfway on
       both axes) and splits the cell where the bilinear value misses by more
       than 2% or 0.8 ps, for at most 3 passes (``refine`` in
       ``gull_trace/char/grid.py``). ``tests/test_grid.py`` checks that a
       cell just past 2% is split, that one just under is not, and that the
       pass limit reports the miss. The run table of "Characterisation at
       tt", which ``make liberty`` writes to ``liberty/char_tt.md``, gives
       each grid before and after refinement.
   * - R12
     - Flop decks do not reach an operating point
     - A flop-to-flop deck with clock and data at 0 V at time zero failed
       ngspice's operating point through gmin and source stepping and then
       stopped on "timestep too small". The same deck with ``uic`` ran in
       4 s.
     - medium
     - Flop decks set the stored state explicitly, with ``.ic`` on the
       storage nodes or with ``uic`` and a settling interval before the first
       measured edge.
     - Built. Every flop deck runs from ``uic``, with ``.ic`` on the
       outputs at the stored value's levels, and a preamble clock pulse
       stores the wanted value before the first measured edge (``store`` and
       ``preamble`` in ``gull_trace/char/measure.py``).
       ``test_flop_deck_without_initial_state_fails`` in
       ``tests/test_flop.py`` runs the CLK to QN deck with ``uic`` and the
       initial conditions taken out, and expects the run to fail with
       ngspice's own message. Leakage needs a DC state, and a flop held for
       more than a few ns from ``uic`` stalls ngspice, so each leakage state
       is a DC solve started from ``.nodeset`` on every node, taken from a
       short run that stored the state, with gmin and source stepping off.
       A solve whose QN is not at the state's level fails
       (``operating_leakage``, tested in ``tests/test_sequential.py``).
   * - R13
     - Elmore transient integral undefined at quiet aggressor nodes
     - In the quiet and opposite modes the integral of (1 - v) at aggressor
       nodes keeps growing with the stop time, because those nodes end at 0.
       The row has no defined value there.
     - medium
     - Each node is integrated against its own swing. Nodes with no swing are
       held to their glitch area (the integral of v) against m1 (the
       architecture, section Study).
     - The Elmore bench (``gull_trace/study/steps.py``) integrates every
       switching node against its own source and swing and every quiet node
       (a quiet aggressor, or the victim held through its holding resistance)
       as the integral of v against m1. It runs every mode of every tree as
       victim and is held by the spec row ``elmore_error`` (0.5%). The
       ``no_opposite_doubling`` fault turns that row from pass to fail.
       ``test_integrals_against_own_swing_and_quiet_area`` checks both
       integrals on known waveforms.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - One setup and hold criterion (output reaches the captured value with
       at most 10% clock-to-output pushout) passes runt clocks on ICGx1 and
       has no meaning for DHLx1
     - ICGx1 is enabled with CLK low and ENA falls just before CLK rises, so
       GCLK starts to rise and falls back to 0. The output has reached the
       captured value and there is no final edge for the pushout, so the run
       passes and the setup table allows a runt pulse.

       For DHLx1 setup is to the closing edge while Q follows D during CLK
       high, so an early D gives a negative clock-to-output delay whose 10%
       means nothing. Taken from the opening edge instead, setup becomes
       nearly the whole pulse and forbids borrowing.
     - high
     - A criterion per cell type. DHLx1 is judged by D-to-Q pushout before
       the closing edge. ICGx1 also fails any GCLK pulse above a stated peak
       while disabled and any shortened pulse while enabled.
     - DHLx1 is built with its own trial (``latch_trial.sp``): setup and
       hold against the falling edge, D-to-Q pushout at most 10% and, for
       hold, Q within 10% of its rail from the closing on.
       ``test_latch_setup_entry_against_falling_clock_sweep`` checks the
       committed entry with a deck of its own, and
       ``test_latch_hold_excursion_just_inside_and_outside`` the criterion.
       ICGx1 (release 2) is not built yet, and its rule stands in its row on
       the pending list.
   * - S2
     - The fit's wire delay can be negative, which ``*RC`` in the reduced
       SPEF cannot carry
     - In the same mode a 40 um victim on M5 (772 ohm, 6.9 fF, 60% coupled,
       4.1 fF) with an earlier INVx2 aggressor has an effective coupling
       factor of -0.5, about 2 fF less load and about 4 ps less at 2 ps/fF,
       so the target is about -2.5 ps. The min file then gives a late
       arrival, and hold looks safer than it is.
     - high
     - Where the fitted delay is negative, the writer reduces the pi
       capacitance until OpenSTA's receiver arrival matches the fit. A row
       holds the receiver arrival from the written SPEF to the fit within
       the fit's 5% or 2 ps.
     - Not built yet. The fit and the reduced SPEF writer will carry it.
   * - S3
     - SDF interconnect delays assume driver loads that the SDF does not
       carry, and no specification row checks SDF
     - An 80 um victim on M4 (15.1 fF, 70% coupled) has driver loads of 4.5,
       15.1 and 25.7 fF plus pins behind min, typ and max. A user with the
       netlist, Liberty and SDF gets a driver delay for the pin capacitance
       alone, so the max arrival lacks the delay of 25.7 fF, which is tens of
       ps.
     - high
     - The SDF writer puts the driver's IOPATH delays for each mode beside
       the INTERCONNECT values. A new row holds path arrival from the SDF
       alone to ngspice within the existing 10% for min, typ and max.
     - Not built yet. The SDF writer will carry it.
   * - S4
     - The fit is trained at one aggressor skew but must predict the extreme
       over five
     - A test net fits within 2 ps at zero skew but arrives 8 ps later at
       +0.5 slew. The fit row passes, the 6.7% error on a 120 ps path passes
       the path row, and the max SPEF is 8 ps optimistic.

       The fit budget (2 core-h for 1000 nets, about six short runs a net)
       covers one skew, while five skews in both coupled modes need 22 runs,
       and the path budget prices 7 runs where the text needs 11.
     - high
     - The fit's targets, for training and test nets alike, are the latest
       (opposite) and earliest (same) receiver arrival over the path bench's
       five skews, with one stated zero-skew reference. Both budgets are
       recomputed.
     - The net bench runs the five skews in both coupled modes and takes the
       latest opposite and the earliest same arrival at each receiver, with
       the zero-skew quiet run (``extreme`` in
       ``gull_trace/study/drift.py``, ``test_extreme_over_skews_both_orders``
       and ``test_net_rows_take_the_mode_figures``). The aggressor ramps are
       placed by hand calculation at skew -1 and +1
       (``test_aggressor_ramp_lands_at_victim_plus_skew``). These are the
       targets that the fit will train on. The fit and the path study are not
       built yet.

Review of the reduced SPEF as a small D_NET
-------------------------------------------

The reduced model goes to users as a small ``*D_NET`` that OpenSTA reduces
back to our pi model and load delays in every edge and analysis, in place of
the ``*R_NET`` of B5.

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Negative fitted delays on a tree with several loads collapse to one
       arrival
     - Training seed 291 of the review's generator, aggressor1 as victim in
       the same mode: INVx1 at 23.3 ps drives two NAND2xp5 loads with Elmore
       delays of 4.74 and 0.60 ps. With both receivers fitted 5 ps early the
       wire delays are -0.33 and -4.40 ps, and a model that sets both to 0
       and reduces the capacitance matches one receiver while the other
       misses by 4.07 ps against a 2 ps limit.
     - high
     - The capacitance is reduced, far side first, until OpenSTA's driver
       arrival equals the earliest fitted receiver arrival of the tree, and
       every other load's fitted delay is converted again against the
       reduced model. A user file takes the earliest over both edges, and the
       other edge's drift is reported.
     - Not built yet. It comes with the load model ``fit``, and
       ``gull-trace:writer:fit_load_model`` in signoff/pending names it.
   * - D2
     - A file read without ``-pin_cap_included`` counts the pins twice,
       silently
     - The prototype's study file held the pins but said ``PIN_CAP NONE``.
       Read without the flag, training seed 0 moved from 185.90 to 205.12 ps
       at a receiver (+10.3%), with no message.
     - medium
     - The study's files hold the pins, say ``PIN_CAP INPUT_ONLY`` and give
       the read command in their first lines. The user files hold wire
       alone with a true ``PIN_CAP NONE``, solved with each pin's Liberty
       ``capacitance``, and the cost of leaving the pins to OpenSTA is
       reported. The OpenSTA runner compares the y1 that
       ``sta::find_pi_elmore`` reads back with the file's own, pins added
       where the file leaves them to OpenSTA, and fails the run naming the
       driver.
     - ``test_study_dnet_read_without_the_pin_flag_fails`` on a written
       study file, the runner's own tests in ``tests/test_opensta.py`` on
       hand-written files, and
       ``test_user_file_holds_wire_alone_and_the_target_with_liberty_pins``.
       The pin cost is in doc/results.md.
   * - D3
     - The 0.01 ps check against the commands cannot pass for merged user
       files or moved trees
     - An INVx1 driving a pi of 3 fF, 300 ohm and 5 fF with the same fitted
       wire delay of 18.39 ps on both edges needs T = 20.00 ps rising and
       20.63 ps falling. max.spef keeps 20.63 ps, so its rise arrival is
       0.52 ps later than a rise command.
     - medium
     - The ``*D_NET`` files are compared with commands built from the same
       merged and moved values, and the costs of merging, of each move and of
       leaving the pins to OpenSTA are reported apart.
     - ``test_study_dnet_times_as_commands_of_the_same_values`` on every
       committed sample net (all pins, both edges and both analyses, within
       0.01 ps), and ``gull-trace reduced`` for the costs (doc/results.md).
   * - D4
     - The nearest feasible pair in driver arrival does not hold receiver
       arrival or slew
     - Training seed 275 of the review's generator, aggressor1 in the same
       mode, a two-moment target. The feasible pair nearest in driver
       arrival misses the receiver by 0.19 ps and the load slew by 7.0 ps.
       For a capacitor target a pi-branch pair 0.06 ps away in driver
       arrival misses by 0.79 ps and 18 ps of slew.
     - medium
     - A moved tree keeps y1 and every load delay. A capacitor target is
       written at the capacitor corner (C_mid of 2e-4 of y1 far out, so that
       OpenSTA sees a far side below 5e-4 of y1 and takes its capacitor
       branch). Any other infeasible target takes the point of the boundary
       C_drv = 0 whose largest relative shift of receiver arrival or load
       slew, over every load and both edges, is least in our OpenSTA
       relation, passing over points where the pins' rise or fall
       capacitance would flip OpenSTA's branch (B14).
     - ``test_feasibility_limits`` (a target just inside and just past each
       of A >= 0, B >= 0 and A^2 <= (y1 - S) B),
       ``test_capacitor_target_goes_to_the_capacitor_corner``,
       ``test_two_moment_target_is_moved_along_the_boundary``,
       ``test_excess_in_y3_alone_is_moved`` and
       ``test_no_excess_is_a_lumped_network``. The moves' shifts in OpenSTA
       are in doc/results.md.
   * - D5
     - The search for moved trees has no budget
     - One driver-arrival evaluation of our OpenSTA relation costs about
       50 ms, and some 56 trees of CI's 60 unseen nets are moved. At 100
       evaluations per edge for both load models that is about 19
       core-minutes.
     - low
     - A one-dimensional golden-section search along the boundary, limited
       to 10 evaluations of both edges, with the target's own evaluation
       beside them. The budget row is under 1 core-s a tree. The source
       ramp of our relation solves its one pole in closed form, which made
       an evaluation about six times faster.
     - ``test_boundary_search_is_limited_by_count``. The solve times of the
       moved trees are in doc/results.md.

Review of pin capacitance for timing
------------------------------------

A probe timed the worst register-to-register path of a design mapped onto our
cells 12.5% late in OpenSTA against ngspice, and the pin capacitance (the whole
charge over the swing) was the cause. The plan first made rise_capacitance and
fall_capacitance delay-equivalent, and after this review it keeps the charge
over the swing for NLDM and adds a receiver model.

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - One capacitor cannot hold both delay and slew
     - INVx1 drives eight NAND2xp5 B pins (the other input high, 0.5 fF on
       each output) from a 20 ps ramp. Falling, ngspice gives 18.64 ps of
       delay and 36.84 ps of slew. The delay-equivalent 3.02 fF gives a
       23.5 ps slew (-36%), the whole charge (4.12 fF) gives 30.8 ps, and the
       slew alone needs about 5.0 fF, because the late charge slows the upper
       half of the swing. With each path net at its own ideal
       delay-equivalent value, the two probed paths go from +12.5% and +5.6%
       to -9.1% and -9.75%, with slews on heavy nets 40% fast. Early is the
       unsafe side for setup.
     - high
     - No single NLDM capacitance is used. Pin capacitance stays the charge
       over the swing, and a receiver model is added with one capacitance up
       to the delay threshold and one after it, per pin, edge and input slew
       (Liberty's receiver_capacitance1 and receiver_capacitance2), timed by
       an OpenSTA calculator that reads it. The bench holds path arrival and
       the slews at the path's pins.
     - The fix changed at the review of receiver models in the SPEF
       (X1 to X4): OpenSTA 3.1.0 ignores Liberty's receiver capacitances
       (P5), so each pin is carried as C1 and C2 behind R_r in the SPEF
       that we write, and the Liberty stays plain. The path bench
       (``python -m gull_trace.bench design_paths``) holds path arrival
       with the spec row ``design_path_error`` at 10% and prints the worst
       path-pin slew as a stretch row. On its four paths the receiver SPEF
       gives +0.8% to +5.1% against +6.7% to +10.5% with pins alone
       ("Results", section Mapped-design paths). The slews are not held.
       Timed through each path's own arcs the worst path-pin slew is 11 to
       28% fast with either pin model, and that miss stands in
       signoff/pending as ``gull-trace:study:design_path_slews``.
   * - P2
     - One value per pin cannot follow the edge rate
     - On the same paths the delay-equivalent share of the charge of
       NAND2xp5 B falling runs from 0.61 to 0.72 with the driver, and of A
       rising from 0.72 (24 ps edge, 2 pins) to 0.82 (108 ps edge, 14 pins).
       Values per pin taken from a light case put the 42-cell path 7.9% early
       and the 9-cell path 12.7% early, which fails the 10% row.
     - high
     - The receiver model is indexed by input slew, and the bench gates the
       worst path of its list rather than a stated context.
     - The receiver model is fitted in one context (INVx1 from a 20 ps
       ramp), not indexed by input slew, as the Receiver models paragraph of
       the architecture now states. The bench gates the worst path of its
       list: ``design_path_error`` over four paths with nets of up to 19
       pins and ngspice slews of up to 117 ps at the stage outputs (the
       bench's stage table). The heaviest nets stay about 5%
       late, which the architecture expects of slow edges into many pins.
   * - P3
     - Moving the left-out charge into internal energy breaks signoff's energy
       comparison
     - signoff compares each pin's rise plus fall energy within a factor of
       1.35. Moving 0.18 fF of NAND2xp5 B's charge into its input energy
       raises that group about tenfold (A about fortyfold), and moving it
       into the Y arc raises that arc's energy by 43%, so ``signoff run``
       fails. Each input's only input-energy group is taken with the other
       input low (``when : "!B"`` on A), a state with no Miller charge.
     - medium
     - NLDM capacitance stays the charge over the swing, so the energy does
       not change.
     - ``test_capacitance_by_hand`` (``tests/test_measure.py``) holds
       rise_capacitance and fall_capacitance to the metered charge over the
       swing. ``test_capacitance_against_ac`` (``tests/test_crosscheck.py``)
       holds INVx1 A and NAND2xp5 A, both edges, within 0.5% of an AC figure
       of the same charge. ``signoff run`` in CI makes the energy comparison
       of the failing case on the committed library.
   * - P4
     - Rise and fall values that differ make the study's one ``*D_NET``
       network inexact
     - Delay-equivalent values of 0.334 fF rising and 0.360 fF falling on
       NAND2xp5 B, and about 0.35 and 0.40 fF on A. The study's
       ``-pin_cap_included`` file holds one value per pin, which costs 0.8 to
       1.8 ps on one edge of a 4-sink net.
     - low
     - With charge over the swing, rise and fall agree (to 1e-5 fF today).
       Where a receiver model is used, the study writes and times its files
       per edge.
     - The two tests of P3 hold the charge over the swing. No test holds
       rise and fall together. In the committed library they agree within
       1e-5 fF on the inputs of INVx1, INVx2, BUFx2 and NAND2xp5 and on
       every clock pin, but the data inputs of the stored-bit cells differ
       by up to 13% (DHLx1 D, 0.489 and 0.432 fF). DFFHQNx1 D (0.498 and
       0.444 fF) stands in signoff/pending as
       ``gull-trace:capacitance:DFFHQNx1_ASAP7_75t_R/D/clock_low``. The
       receiver models take one network for both edges, as the architecture
       now states: s and C2 tau are averaged over the edges, and each pin's
       entry in liberty/receivers_tt.json gives the rms misfit of the
       averaged network on each edge beside the edge's own fit (0.4 to 2.2%
       of the charge over the swing). ``test_receiver_charge_moved_to_the_pin_misses_the_bound``
       and ``test_receiver_models_time_the_stage_within_the_bound``
       (``tests/test_receiver_stage.py``) time one stage of INVx1 into four
       NAND2xp5 B pins with the averaged model.
   * - P5
     - A stage-pair capacitance depends on the context it is measured in
     - rise_capacitance and fall_capacitance are set so that the driver's
       table delay plus the receiver's own table delay at the driver's table
       slew equals the two-stage ngspice arrival. Measured with INVx1 at
       20 ps driving one receiver, they come out 0.29 to 0.45 fF against 0.49
       to 0.62 fF of charge, and the two probed paths are 12.4% and 18.4%
       early, with slews up to 48% fast. Measured with NAND2xp5 at 60 ps
       driving four receivers, they are 6 to 31% higher and the paths 4.9%
       and 9.4% early. Every stage's slew comes out fast, so the next driver
       reads its table at a slew already too fast, and the value follows the
       context as much as the pin.
     - high
     - No per-pin capacitance holds whole paths of small gates without wires
       in OpenSTA 3.1.0, whose calculators ignore Liberty's receiver
       capacitances. Pin capacitance stays the charge over the swing, the
       effect is recorded as a known limit of NLDM timing in OpenSTA, and a
       receiver model carried in our SPEF is probed before any plan relies
       on it (X1 to X4).
     - The receiver model in the SPEF is built (X1 to X4), and no per-pin
       capacitance is fitted. The path bench measures the limit of Liberty
       pins alone on whole paths of our designs: +6.7% to +10.5% late,
       against +0.8% to +5.1% with the receiver SPEF ("Results", section
       Mapped-design paths), and
       ``test_receiver_charge_moved_to_the_pin_misses_the_bound``
       (``tests/test_receiver_stage.py``) shows one stage 14.9 to 20.2%
       late with each pin lumped at its model's total.

Review of receiver models in the SPEF
-------------------------------------

The receiver model moved into the SPEF. Each receiver pin is written as C1 at
the pin and C2 behind R_r in a ``*D_NET`` read with ``-pin_cap_included``,
which in a probe took the two paths from +12.5% and +5.6% to +3.1% and +2.4%
against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Nets with no wire are dropped at the Liberty value
     - OpenSTA keeps a net's parasitics only if its capacitance is at least
       the single-precision sum of its pins' Liberty values for the edge
       (rise_capacitance on a rising output). With C1 + C2 equal to
       ``capacitance``, DFFHQNx1 D holds 0.471 fF against a rise value of
       0.498 fF, so a net into D is dropped on rising edges and timed lumped
       (13.07 ps against 12.45 ps with the model). Both probed paths end on a
       rising D. With no margin, 6 of 60 wire-less nets into INVx1 and
       NAND2xp5 pins were dropped on one edge, because the single-precision
       sum lies 4e-8 to 1.5e-7 fF above the decimal total.
     - high
     - C1 + C2 is the larger of rise_capacitance and fall_capacitance, and
       the moment engine takes the same value. A margin of 1e-4 fF per net is
       written at the driver, and the runner checks the pi model of every
       driver arc in both edges and analyses.
     - C1 + C2 of every pin in liberty/receivers_tt.json is the larger of
       its rise_capacitance and fall_capacitance, and ``with_pins`` places
       the same models in the moment engine. Every file and command set
       with receiver models carries 1e-4 fF at each driver.
       ``test_wireless_fanout_is_timed_with_its_pi_model_in_both_edges_and_analyses``
       times an INVx1 into DFFHQNx1 D, INVx1 A and NAND2xp5 B with no wire
       and its pi model in both edges and analyses, and
       ``test_fanout_below_its_pins_fails_naming_the_driver`` fails the same
       net 1e-3 fF below its pins. ``test_wire_less_study_file_is_kept_by_its_margin``
       and ``test_wire_less_commands_are_kept_by_their_margin``
       (``tests/test_receiver_ladder.py``) hold the margin in the study
       files and commands. The runner (``opensta.design_arrivals``) checks
       every arc into the driver of each net it is given, a flop from CLK.
       A net driven by an input port has no arc, so only its model and y1
       are checked.
       ``test_net_below_its_pins_fails`` and
       ``test_net_just_above_its_pins_passes`` hold the check on
       hand-written files.
   * - X2
     - A receiver SPEF read the standard way, or by arnoldi, counts every pin
       twice
     - Read without ``-pin_cap_included``, OpenSTA adds each pin at its
       Liberty value on top of C1 and C2. A wire-less net into DFFHQNx1 D and
       INVx1 A goes from 12.45 to 17.28 ps (+39%), and four NAND2xp5 B
       through 5 um of M2 from 19.50 to 28.60 ps (+47%), with no message.
       arnoldi adds the pins even with the flag (17.07 and 27.45 ps). A
       ``PIN_CAP NONE`` file cannot hold the model, because its pin node
       would need C1 less the Liberty value, which is negative.
     - medium
     - Receiver models go only into pins-included files whose first lines
       give the read command. The users' max and min files carry none, and
       users get the receiver-aware models as ``set_pi_model`` and
       ``set_elmore`` commands. The runner's y1 read-back check runs on these
       files too.
     - Receiver models go into the study's reduced files,
       detailed_receivers.spef and the output of ``gull-trace receivers``,
       each opening with ``read_spef -pin_cap_included``. max.spef and
       min.spef stay wire alone and refuse a receiver-aware model
       (``test_user_files_refuse_receiver_models``).
       ``test_receiver_file_read_without_the_flag_fails_the_y1_check``
       (``tests/test_receiver_spef.py``) and
       ``test_pins_included_file_read_without_the_flag_fails``
       (``tests/test_receiver_ladder.py``) read receiver files without the
       flag and fail. No test covers arnoldi, and "gull-trace" says that the
       exactness holds for dmp_ceff_elmore alone.
   * - X3
     - The ladder's W and Q leave the receivers' shielding in C_mid, so it is
       counted twice
     - Four NAND2xp5 B through 5 um of M2, tau = 10.46 ps. The target pi of
       the net is 1.861 fF, 9.07 kohm and 1.126 fF, and the load arrives at
       19.50 ps rising. A ladder that takes W and Q over P_k T_k alone, with
       the C2 nodes also written, gives 1.007 fF, 5.49 kohm, 1.980 fF and
       17.64 ps (9.6% early). On 2 um of wire the same quiet tree needs
       C_drv = -0.56 fF, where the plan held every quiet tree feasible.
     - medium
     - W = sum(P_k T_k + C2_k tau_k) and Q = sum(P_k T_k^2 + 2 C2_k T_k
       tau_k + C2_k tau_k^2). The feasible counts are taken again with the
       receivers inside.
     - ``sums`` in ``gull_trace/write/network.py`` takes the C2 terms.
       ``test_four_pin_load_arrives_at_the_target_with_the_c2_terms``,
       ``test_four_pin_load_arrives_early_without_the_c2_terms`` and
       ``test_four_pin_short_wire_is_feasible_only_with_the_c2_terms``
       (``tests/test_receiver_ladder.py``) work the failing case, four
       NAND2xp5 B pins through 5 um and 2 um of M2, with test models that
       put a third of each pin behind 10 kohm. ``test_ladder_with_receivers_by_hand``
       holds y1 to y3 and each load's Elmore delay on a two-load tree. The feasible counts with the
       receivers inside are in "Results" (section Reduced SPEF): every
       quiet tree is still exact.
   * - X4
     - The detailed baseline keeps the lumped-pin error, so its drift is not
       from coupling alone
     - On the 5 um net of X3 with no aggressor, the detailed file (pins
       added by OpenSTA) gives 21.12 ps rising and 18.78 ps falling at a
       load, and the same wire with receiver models 19.50 and 17.18 ps. That
       is 1.6 ps (8%) of drift with no coupling.
     - low
     - The baseline is reported twice, extractor-style and with receiver
       models, so that the drift of coupling stands apart.
     - The net bench times detailed.spef as extracted and
       detailed_receivers.spef, and the drift bench prints both
       (``drift_MODE_detailed_*`` and ``drift_MODE_receivers_*`` stretch
       rows). On the bench's 12 nets the quiet mode moves only from +4.32%
       to +4.23% at the median ("Results", section Net bench), so the
       quiet-mode error there does not come from lumped pins.
       On the failing case's 5 um net the pins dominate, and
       ``tests/test_receiver_stage.py`` shows the models at work on a
       wire-less stage.

Review of the net deck cost, the range check and the fit's counts
-----------------------------------------------------------------

The net deck's step moved to ngspice's truncation-error control, the range check
became linear in the number of trees and bounds the receivers' slews, and the
plan for the fit now trains it on seeds 0 to 299 and gates it in CI on 24 nets of
the unseen range.

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The net bench is priced at the median deck and at a speed-up that the
       accepted setting does not give
     - The drift bench's 288 decks on 12 nets took 2183 s of ngspice, 7.6 s a
       deck at the mean against the 5.3 s median. In the probe only trtol=1
       met the 0.5% bound, and it halves the time, so 24 nets would take some
       18 minutes on 2 cores and CI about 46 to 50.
     - high
     - Decks are priced at the measured mean, and CI's budget is 50 minutes
       on 2 cores.
     - ``gull-trace timestep --range unseen --rule fixed --rule step`` on
       commit fddc8e2 timed both rules on the drift bench's 12 nets in one
       run. The chosen rule (trtol=0.2, see N2) takes 0.69 of the old mean
       (0.77 of the median, 0.73 of p90, 0.75 of the worst), so a net that
       cost 182 core-s would cost about 126 and not the 91 that the probe's
       trtol=1 promised. In ``.ci/run`` on 2 cores of this machine the drift
       bench took 768 s of ngspice time, 64 core-s a net, and the whole run
       762 s ("Results", section Net bench). The fit's cost row in
       signoff/pending carries the new figures.
   * - N2
     - A second simulation at a quarter of the maximum step cannot see
       truncation error
     - Under truncation-error control each step is the smaller of the
       controlled step and the maximum. At a fast edge, where the controlled
       step is already below 2.5 ps, a run at a quarter of a 10 ps maximum
       takes the same steps and shows nothing. In the probe trtol, not the
       maximum step, moved the slew error from +1.3% to +0.3%, and a trtol in
       .spiceinit would escape the run cache.
     - medium
     - The reference is the same deck at a fixed maximum step of a 100th of
       the fastest ramp, trtol goes in the deck's ``.options`` line, and the
       rule is justified on training-range decks.
     - ``gull-trace timestep --range training ... --reference`` on commit
       fddc8e2 over the 288 decks of the first 12 kept training nets: trtol=1
       missed by 2.26 times the bound and 0.5 by 1.38, both at driver pins
       whose waveform levels off just past 50%, and trtol=0.2 under 10 ps
       kept every arrival within 0.68, every slew within 0.45 and every glitch
       peak within 0.14 of its bound ("Results", section Net bench).
       ``test_deck_step_against_the_reference`` repeats the comparison on one
       delay run and one glitch run, and ``test_deck_step_options`` holds
       trtol and the steps in the deck text.
   * - N3
     - A worst-error gate on 24 unseen nets says little about the rest
     - With no miss on 24 nets the share of failing nets is bounded only at
       11.7% (95% confidence), and a fit that misses on 2 of 224 nets passes a
       24-net set 80% of the time. The elmore model's quiet fall worst is
       4.91 ps on 12 nets and 7.35 ps on 149.
     - high
     - The fit's terms are chosen by cross-validation within seeds 0 to 299,
       the CI row is named as the worst over its 24 nets, and 200 unseen
       nets from seeds never run before are scored at every review.
     - Not built yet. It comes with the fit, and ``gull-trace:fit:delay`` in
       signoff/pending names it.
   * - N4
     - The range check bounds the driver's slew, not the receivers'
     - Unseen seed_100091 passed the check, yet one receiver's ngspice slew
       was 380 ps against the tables' top of 320 ps (opposite mode, skew
       +0.5), because the check reads the driver's table at y1.
     - medium
     - Each sink's slew is bounded at its greatest Elmore delay as the
       root-sum-square of the driver's table slew and ln(9) times that delay,
       without enumerating modes, and a kept net whose receiver still leaves
       the tables in ngspice is listed by name with its figure.
     - The bound is built and rejects 7 training and 4 unseen candidates that
       the old check kept (``gull-trace nets``, commit fddc8e2).
       ``test_forty_trees_sink_just_past_max_transition_is_refused`` and
       ``..._just_inside_...`` hold its limit, and
       ``test_extremes_are_those_of_the_enumeration`` holds the extremes to
       the enumeration on sets of up to 6 trees. The failing case itself is
       not caught: the bound gives 266 ps on seed_100091, which reaches 518 ps
       at skew +1, and 54 of the 147 kept nets of seeds 100000 to 100199 pass
       320 ps somewhere (``gull-trace drift``, commit fddc8e2), because an
       opposite aggressor that arrives late pulls the node back. They stay
       open by name as ``gull-trace:netgen:range_slew``, held by the strict
       xfail ``test_kept_net_stays_within_the_receivers_tables`` on
       seed_100010 of the drift bench.

Changes found while building
----------------------------

Readings of the moment proof that had to be settled when the benches were
built, and faults that the runs showed. Each is written up like a finding, with
its failing case, fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 14 31 7 24 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - tau_max taken over every mode gives a meaningless band
     - On ``branching_victim.json`` with ``left`` as victim, ``victim``
       quiet and ``right`` opposite, the glitch area at ``victim/trunk``
       cancels to 5.0e-29 s, and its m2/m1 is 137 s. A band set from it
       would lie near 1e-15 Hz, against tau_max = 20.5 ps from the runs.
     - high
     - tau_max is the largest m2/m1 of any node in any run (one driven
       root, the others grounded or held), which are the responses the AC
       analysis measures. Modes are sums of runs and add no slower pole.
     - ``test_tau_max_is_the_slowest_in_either_order`` and the moment bench.
   * - B2
     - A relative error at a node whose superposed terms cancel
     - In the same case the engine's glitch area at ``victim/trunk`` is
       -5.0e-29 s and ngspice's integral is -1.3e-24 s, both rounding noise
       on terms near 1e-12 s. Taken relative to the node's own value, the
       Elmore row read 2.6e6% on a correct engine.
     - high
     - Each node's error is taken relative to the sum of the magnitudes of
       the runs superposed at it. Where no term cancels this is the node's
       own value.
     - The Elmore bench (``gull_trace/study/steps.py``, ``magnitude``) and
       the ``no_opposite_doubling`` fault, which still fails the row.
   * - B3
     - A sectioned line gives m1 exactly, so no Elmore figure sees a line's
       orientation
     - At order 1 the current density along a line is constant, and the
       section currents of a symmetric pi ladder are the exact currents at
       the section middles. Two unequal coupled lines give the same m1 at
       every point whether the aggressor's far end lies beside the victim's
       far end or its near end (``test_clean_copy_tells_the_line_orientations_apart``),
       so an engine that ignores the orientation passes the Elmore row.
     - medium
     - The moment bench judges m2 and m3 at the nodes and at z = 1/4, 1/2
       and 3/4 of every line, on nets with lines running both ways
       (``coupled_lines_near``, ``three_line_bus``).
     - The ``line_orientation_ignored`` fault, which fails the spec row
       ``moment_error`` (98.3% in the run of signoff on the commit that added it).
   * - B4
     - Two processes given one deck shared its run folder
     - signoff runs a bench command several times at once. Each run of the
       Elmore bench wrote the same deck into the folder named by the deck's
       hash while another ngspice read it, and one CI run failed with
       "incomplete or empty netlist" in 2 of 3 runs.
     - high
     - ngspice works in a private folder beside the deck's folder, which is
       moved into place when the run ends. A finished folder that another
       process placed first is kept. Under signoff the benches run in the
       folder that signoff gives each run.
     - ``test_simulation_runs_in_a_private_folder``,
       ``test_one_deck_in_several_processes_at_once`` and
       ``test_bench_runs_in_the_folder_signoff_gives``.
   * - B5
     - OpenSTA reads an ``*R_NET`` into the rising edge in max analysis alone
     - An INVx1 drives net ``n1`` to a second INVx1, and the SPEF gives
       ``*C2_R1_C1 3 300 5`` and ``*RC u2:A 20``. OpenSTA 3.1.0 moves the max
       rise arrival at ``u2/A`` by more than 20 ps, while the max fall and
       both min arrivals stay those of the run with no parasitics (pin
       capacitance alone and no wire delay). Nothing is printed. Its SPEF
       reader keeps the model under the rising edge and max analysis only.
       Every falling victim edge and every min arrival of the study would be
       timed with no wire, and the users' min file does nothing in OpenSTA.
     - high
     - The writer also gives each reduced model as OpenSTA commands
       (``sta::set_pi_model_cmd`` and ``sta::set_elmore_cmd``), one line per
       edge and analysis, which reach both edges and both analyses. The
       reduced SPEF is now a small ``*D_NET`` that OpenSTA reduces in every
       edge and analysis (D1 to D5 below), and no ``*R_NET`` goes into a
       written file.
     - ``test_rnet_reaches_only_the_rising_edge_in_max_analysis`` and
       ``test_commands_reach_both_edges_and_both_analyses``.
   * - B6
     - An ``*RC`` on a pin of another net is dropped without a warning
     - In the same two-cell case, ``*RC u1:A`` in the ``*R_NET`` of ``n1``
       leaves ``u2/A`` with no wire delay, and only
       ``report_parasitic_annotation`` shows it as a partially unannotated
       driver.
     - medium
     - ``gull_trace/sta/arrivals.tcl`` fails unless the annotation report
       finds no partially unannotated driver, and any Warning or Error line
       of OpenSTA fails the run.
     - ``test_load_of_another_net_fails``, ``test_warning_fails``,
       ``test_garbled_spef_fails`` and ``test_tcl_error_fails``.
   * - B7
     - ``get_property`` crashes OpenSTA after ``read_spef``
     - Asking a pin's ``arrival_max_rise`` right after ``read_spef`` ends
       OpenSTA 3.1.0 with a segmentation fault (exit status 139), before it
       writes anything.
     - medium
     - The arrivals script updates timing (``sta::find_timing``) before the
       first ``get_property``.
     - Every test of ``tests/test_opensta.py`` that reads a SPEF.
   * - B8
     - An SDF of Elmore delays does not match the SPEF of the same model
     - With ``*RC`` 20 ps on the two-cell case OpenSTA's wire delay is
       18.39 ps rising and 17.89 ps falling, because it passes the driver's
       waveform through one pole. An SDF that carried the Elmore delay itself
       would time the same net about 2 ps later than the SPEF and with equal
       rise and fall values.
     - medium
     - The SDF carries, per edge and mode, the wire delay that OpenSTA gives
       the reduced model of that mode, from the driver's table at its input
       slew (``gull_trace/wire_delay.py``).
     - ``test_sdf_wire_delay_is_what_opensta_gives_the_reduced_model`` holds
       the SDF values to OpenSTA's wire delays with each mode's commands,
       within 0.2 ps, on every sample net, edge and mode.
   * - B9
     - Yosys' dfflibmap maps no register onto our flops
     - With QN written as ``(!IQ)``, Yosys 0.69 stops on the counter of
       tests/cases/designs with ``$_DFFE_PP_ cannot be legalized: D
       flip-flops are not supported``. It takes an output of an ``ff`` or
       ``latch`` group only when its function is exactly ``IQ`` or ``IQN``.
     - high
     - The Liberty writer gives the outputs of a stored bit as the bare
       state variable (``IQN`` for QN, ``IQ`` for Q).
     - ``test_stored_outputs_are_bare_state_variables`` and
       ``test_counter_maps_onto_cells_of_our_library``.
   * - B10
     - Runs of SDFHx1 and BUFx2 stall ngspice
     - With Sparse 1.3 and abstol 1 pA, the floating nodes of SDFHx1's scan
       mux take about 19 Newton iterations a time step, so a 1.2 ns clock
       to output run takes 24 s against 1 s for DFFHQNx1, and some stored
       states ran for over 3 minutes. The arc and leakage decks of BUFx2
       ran for over 100 s without finishing.
     - medium
     - Every deck of the kit's cells runs with abstol=1e-11, and all but
       the leakage deck and a combinational cell's pin-capacitance deck with
       KLU (that deck of BUFx2 stalls with KLU, and the charge of DHLx1's D
       settles only with it). The same 1.2 ns run then takes 1.4 s. In the
       runs compared, delays and slews of DFFHQNx1, DHLx1 and BUFx2 moved by
       under 2 fs. Over the rebuilt table of DFFHQNx1, entries below the
       heaviest load moved by at most 0.17 ps.
     - The step check of every cell in liberty/char_tt.md, and the run
       times of ``make liberty`` there.
   * - B11
     - The DC solve of DHLx1 storing 0 with CLK low fails
     - With Sparse 1.3 at reltol 1e-3, Newton fails from the stored
       state's nodesets and ngspice falls back to its transient operating
       point, which ran for minutes. With KLU it converges.
     - medium
     - The leakage solve of a stored bit runs with KLU at reltol 1e-2. In a
       DHLx1 state where both converged, the VSS current moved by 0.07%.
     - The leakage states of DHLx1 in liberty/gull_asap7_tt.lib, from
       ``make liberty``.
   * - B12
     - The flop's first capture came at a fixed time whatever the load
     - The first measured capture came 582.5 ps into the run. At CLK slew
       5 ps and 46.08 fF, QN had not settled from the preamble by then, and
       cell_fall read 215.74 ps against 215.90 ps with the capture 2 ns
       later.
     - low
     - The first capture waits 80 ps plus 40 ps per fF of load after the
       preamble.
     - ``test_first_capture_after_output_settles`` holds cell_fall within
       0.05 ps of a run with the capture 2 ns later.
   * - B13
     - The leakage of SDFHx1 with CLK high and 1 stored is not pinned by its
       DC solve
     - The run that stores the state at a quarter of its time step moves the
       leakage of CLK & D & !SE & !SI & !QN from 157.34 to 162.44 pW (3.2%,
       against the step check's 0.5%). A node of the master floats there,
       and the solve lands within about 2% of where it starts. Solving again
       from its own solution moves it by 1 to 2%, and neither a 2 us settle
       nor KLU, abstol down to 1e-15 or reltol 1e-3 brought it within the
       bound.
     - low
     - Not fixed. The miss stands in signoff/pending as
       ``gull-trace:step:SDFHx1_ASAP7_75t_R/leakage``, which alone lets the
       build go on past it. signoff compares leakage within a factor of
       1.35.
     - ``test_scan_flop_leakage_does_not_move_with_storing_step``, a strict
       xfail on that row.
   * - B14
     - A tree moved to the edge of OpenSTA's far-only branch flips branch in
       a user file
     - Training seed 28's victim in the same mode, a two-moment target into
       DFFHQNx1 D, was moved along the boundary to a near side 0.99e-3 of
       its far side. In min.spef OpenSTA adds D's rise_capacitance, the
       ratio becomes 1.16e-3, and the rising edge is timed in the pi branch
       in place of the far-only one: 7.26 ps at the receiver against the
       same network with its pins (``gull-trace reduced --range training``,
       commit ecb22fb).
     - high
     - The boundary search passes over any point where OpenSTA's branch
       with the pins' rise or fall capacitance differs from the branch with
       the capacitance solved with. The same tree now costs 0.31 ps of pin
       and 1.90 ps of move.
     - ``test_steady_network_keeps_its_branch_with_the_edge_pins`` (just
       past and well inside the step) and
       ``test_user_file_keeps_the_branch_of_a_tree_moved_near_a_step`` on
       the committed net.
   * - B15
     - The pins that OpenSTA adds to a user file act through R_k
     - A load's delay in the network rests on its own pin: T_k - x = R_k P_k,
       so a pin whose rise or fall capacitance differs from ``capacitance``
       by 6% (DFFHQNx1 D) moves that part of its delay by 6%. Unseen seed
       100684, aggressor3, an exact tree, has a load 5.24 ps away from the
       same network with its pins, where a real tree would move it by its
       path resistance times 0.027 fF. The architecture expected a few
       tenths of a ps.
     - medium
     - Not fixed. The cost is reported at every load apart from the moves
       (doc/results.md), and the study's pins-included files and the
       commands files do not carry it. A network that keeps a load's path
       resistance near that of the tree would need more nodes than the
       architecture's.
     - ``test_pin_cost_is_the_table_at_the_edge_capacitance`` holds the
       figure against a hand calculation, and ``gull-trace reduced``
       reports it.
   * - B16
     - OpenSTA's driver arrival steps by 0.12 ps for a 1e-7 change in the pi
     - Training seed 261, aggressor2 in the quiet mode, an exact tree. The pi
       that OpenSTA reduces from the study's file and the one that commands
       of the same values set differ in the seventh digit, and the driver's
       rising arrival is 54.398 ps with one and 54.279 ps with the other. A
       pi written to 3 digits gives 54.281 ps. It is the one tree of 20859 in
       both ranges and all three modes that misses the 0.01 ps between the
       file and the commands (``gull-trace reduced``, commit c0107e5).
     - low
     - Not fixed. The step is inside OpenSTA's delay calculator, so no
       writer can stay clear of it, and the miss stands in signoff/pending
       as ``gull-trace:writer:dnet_solver_step``.
     - ``test_study_dnet_times_as_commands_across_a_solver_step``, a strict
       xfail on that row, on the committed net.
   * - B17
     - A net deck's start stalls under a tight trtol
     - From ``uic`` the inner nodes of the receivers start at 0 V and move
       within femtoseconds. With ngspice's first step at a tenth of the print
       step (0.09 to 0.1 ps), training seed_8's falling quiet deck stopped
       with "timestep too small" at 10 fs at trtol=1, seed_1's rising quiet
       deck at trtol 0.5, 0.6 and 0.8 but not at 0.7 or 0.9, and six decks of
       seed_11 under the old rule itself (trtol 7) at 9 fs.
     - medium
     - A controlled rule prints every 0.01 ps, so its first step is 1 fs.
       The reference and the old rule keep their decks.
     - No deck of a controlled rule failed over the 288 training decks of
       each of six rules (``gull-trace timestep``, commit fddc8e2), nor the
       3528 decks of seeds 100000 to 100199 at the chosen rule
       (``gull-trace drift``, the same commit). ``test_deck_step_options``
       holds the print step.
   * - B18
     - Pin capacitance and the path bound hold in one side state
     - Off-path NAND2xp5 loads with the other input low: rotator and
       mux_bank paths run over 10% late.
     - medium
     - "gull-trace" names the side state.
     - No bench runs that state.
