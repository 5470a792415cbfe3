Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding
below came with a failing case, and the plan carries its fix. A second set of cases, found by reading the plan
and the specification, was worked through with the shortest run that would show each one. The tables give the
case, its severity, the fix or the reason for none, and the test or run that covers it. Test names are those of
the GoogleTest suite (``ctest`` in the build folder).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``pmos_rvt`` swept without the mirror: at V_G = 0.45 V the ratio I_F/(φ_t·g_ms) stays between 38.6 and
       47.5, so no crossing exists.
     - blocks acceptance
     - Every bias is type-normalised, and a p-type card sees V → nom_voltage − V with its body at the rail.
     - ``BiasPlan.GatesAndSources``, ``Extraction.PTypeMirrorGivesTheSameFigures``, and the ``pmos_rvt``
       extraction of ``make``, which crossed at 23 of 23 gate voltages.
   * - 2
     - Yosys ``abc -liberty`` refuses the one-cell files ("Library with only 1 cell classes cannot be used").
     - blocks acceptance
     - ``eracm flavour-libraries`` builds ``build/liberty/eracm_<flavour>_tt.lib`` from every committed file of
       the flavour, and OpenSTA reads each one with no warning.
     - Covered by the mapping run of ``make test`` in CI: ``eracm map`` has Yosys map the four-bit adder onto each
       of the three flavour libraries with ``abc -liberty`` and checks the netlist (``FlavourLibraries.*``,
       ``OpenStaRead.*``, and the tests of ``test_paths``).
   * - 3
     - The xp5 and xp33 cells given the x1 load axis (0.72 to 46.08 fF), two columns outside the kit's range.
     - wrong result
     - Each cell's slew and load index is read from its own ``cell_rise`` in the kit file, and
       ``max_capacitance`` is the last load.
     - ``CellIndex.KitNand3`` (0.36 to 23.04 fF), ``CellIndex.KitBufx4`` (2.88 to 184.32 fF),
       ``Grid.KitLoadAxis``.
   * - 4
     - ``n_forced_to_one`` absorbed by the refit of our terms, and the Q_B constant singular at n = 1.
     - blocks the faults check
     - The patch writes n = 1 into the cards after the fit, and the Q_B constant is left out. The shift was
       measured before the entry was written: NAND3xp33 delays move by −3.4 percent at the median and at most
       6.7 percent.
     - ``[[fault]]`` ``n_forced_to_one``, caught by ``arcs`` (A-Y rise 8.0 percent below ngspice).
   * - 5
     - ``log_term_sign`` has no root for x < 0, so Halley steps give NaN and the build crashes.
     - blocks the faults check
     - Each Halley step is clipped to a bracket of positive q, and the flip is planted in the Verilog-A only.
       The patched model moved NAND3xp33 delays by −33 percent at the median and at most 65 percent.
     - ``[[fault]]`` ``log_term_sign``, ``Inversion.ChargeStaysFiniteAndPositiveFarOutside``,
       ``VerilogA.FlippedLogTermStaysFiniteThroughTheBracket``.
   * - 6
     - Cell decks named the netlist's own cards, so a patched copy reused clean cache entries, and the copied CMake
       tree rebuilt nothing.
     - blocks the faults check
     - Device lines name the card that the flavour map chooses, and each fault's build configures
       ``build/fault`` and reruns the fit, the cards, OpenVAF and one R cell into ``liberty/tt``.
     - ``Deck.CardMapsOfBothModes`` and the three ``[[fault]]`` entries of ``signoff/eracm.toml``.
   * - 7
     - The cache key read only the first line of ``ngspice --version``, which is ``******`` in every release.
     - wrong result
     - The whole output is hashed.
     - ``CacheKey.WholeVersionTextCounts``.
   * - 8
     - W0(e^(x+1)) overflows above i_f ≈ 5e5, and √(1+i_f) − 1 loses precision at i_f = 1e-6.
     - blocks the round-trip test
     - q + ln q = z is solved without forming e^z, and q is formed as i_f/(1 + √(1+i_f)).
     - ``Inversion.RoundTripHoldsLevelFromMicroToMega``, ``Inversion.StrongInversionAtLevelMillion``.
   * - 9
     - BSIM-CMG transients stop with "Timestep too small" in about 1 percent of runs under the default options.
     - blocks acceptance
     - ``klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-9``, a maximum step of 1/100 of the span,
       and one counted retry with a fixed fallback set.
     - ``Deck.FallbackHalvesTheStepAndTightensTolerance``, and the runs of ``make``: 1,352 transients of
       NAND3xp33 and BUFx4 with no failed deck and no retry.
   * - 10
     - The departure at i_f = 1000 lies beyond the sweep, which reaches i_f of about 140 to 310.
     - degrades
     - The report stops at i_f = 100, and a level beyond the data is an error.
     - ``Departure.LevelAboveTheSweepFails``, ``Departure.ExtractionFailsWhenALevelIsOutOfReach``.
   * - 11
     - The leakage guard compared with the current at V_S = V_G, where V_DS = 0 and the current is negative.
     - degrades
     - The crossing current must be at least 100 times \|I_D\| at V_S = V_G − 0.1 V. The third review moved the
       guard point to 0.15 V past the crossing (its row 1).
     - ``LeakageGuard.GenuineCrossingBeforeLeakageCrossing``, ``LeakageGuard.LeakageCrossingBeforeGenuineCrossing``,
       ``LeakageGuard.JustAboveTheLimitPasses``, ``LeakageGuard.JustBelowTheLimitFails``.

The shifts of rows 4 and 5 come from one run of each patch on a copy of the project (``make fault-cell``), with
every NAND3xp33 table compared entry by entry with the committed file. ``is_other_normalization``, the third
planted fault of this release, moved the same delays by −62 percent at the median and at most 75 percent.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - I_S, n and V_T0 are extracted at V_D = 0.7 V with every short-channel effect inside, then frozen while
       the added terms apply those effects again, so the fit cannot recover a device of its own model.
     - wrong result
     - The extracted figures are reported as measured, and the model's core is solved with the added terms
       until the same extraction on the full model returns them.
     - ``Extraction.DiblShiftsTheExtractedCore`` shows the shift (over 10 mV in V_T0), and
       ``Fit.RecoversADeviceOfItsOwnModel`` recovers such a device (worst held-back error 6.4e-5).
   * - 2
     - Holding q_d at its saturation value puts a step into C_gs at the onset of saturation.
     - wrong result
     - The drain side is limited smoothly in V_DS with the order msat, symmetric in source and drain.
     - ``Smoothness.GateSourceCapacitanceHasNoStepFromWeakToStrongInversion``; the hard hold, kept in the test
       as a negative control, shows the step (``Smoothness.CheckFindsTheStepOfTheHardHold``).
   * - 3
     - One median over all tables lets a cell that misses the kit bound ship.
     - wrong result
     - ``eracm kit-median`` gates the median of each cell from the sign-off's ``reference.tt.csv`` at the locked
       bound, beside the overall median.
     - ``KitMedian.OneCellOffInEveryFlavourFailsUnderAPassingOverallMedian`` and ``make test``.
   * - 4
     - The CI sample has no L or SL cell, inverter or two-input gate.
     - wrong result
     - Not built: the CI sample stays at NAND3xp33, AOI22xp5 and BUFx4 in R, so no L or SL card is fitted in CI.
       The L and SL cards and cells are rebuilt by the main job only.
     - ``eracm-plan:ci-sample:flavours`` in ``signoff/pending``.

Third review
------------

Carrying the chain to the L and SL cards and to all eight cells was worked through with the runs of the main job
over all 24 cells and a run of the same decks with the kit's cards (``eracm characterise --reference``), compared
entry by entry. Each row below came from one of those runs or from the test suite.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The leakage guard at V_S = V_G − 0.1 V rejects genuine crossings of low-threshold cards. On ``nmos_slvt``
       the crossing lies near V_GS = 0.2 V and its current is only 24 times the current at the guard point, so
       0 of 23 gate voltages crossed. ``pmos_lvt`` lost 8 of 23 the same way.
     - blocks acceptance
     - The guard point follows the crossing: \|I_D\| at V_S 0.15 V past the crossing, where a channel current
       falls about e^6 and a leakage floor barely moves. A crossing whose guard point lies past the end of the
       sweep is left out.
     - ``LeakageGuard.GuardPointPastTheSweepIsNotTaken``, ``LeakageGuard.ReferenceBetweenPoints``,
       ``Crossing.GuardCurrentInTheLastInterval`` and the extraction of ``make``, 23 of 23 crossings on every card.
   * - 2
     - The root-search extraction on trial cards of the fit applied the same guard. The first guess of
       ``pmos_slvt`` crosses within 0.15 V of V_S = V_G, so no gate voltage crossed and the fit stopped.
     - blocks acceptance
     - The model has no leakage, so its guard point is evaluated even past the end of the sweep.
     - The fit of ``pmos_slvt`` in ``make``.
   * - 3
     - With the strong-inversion weights alone, seven of the eight SL cells miss 5 percent or 2 ps at the slowest
       input slew (320 ps) and the smallest load. The inverter's DC switching point was 2.2 mV low and its gain
       −20.9 against −17.1, from current errors near V_G = V_D = 0.35 V.
     - wrong result
     - Saturated I-V points with V_G within 0.1 V of half the supply carry weight 6 in the fit. This choice
       followed the cell runs, although the fit itself reads no cell data. Three SL cells still missed, their
       output slew 5.1 to 5.2 percent fast against the bound of 5 percent, and were left out until row 1 of the
       fifth review. Uniform weights, weights 3 and 10, a DIBL term screened by the inversion charge and residuals
       on the V_D slope of the current were tried and did worse.
     - ``Weights.RegionsJustInsideAndJustPastTheirEdges`` and row 1 of the fifth review.
   * - 4
     - Two processes on one build folder shared ``run/0``, so one ngspice read the other's deck and a garbled
       ``measures.txt`` entered the cache. It showed when ctest ran the three side-state tests at once.
     - wrong result
     - Each worker holds a lock beside its run folder and passes over folders that another process holds. The
       temporary cache folder is named after the run folder.
     - ``Pool.HeldRunFolderIsPassedOver``, ``Pool.TwoPoolsOnOneFolderKeepTheirResults``.
   * - 5
     - ``sl_cards_for_r`` planted in ``kit_cards`` renames the cards that the netlists name, so the deck
       generator finds no card for ``nmos_rvt`` and the build crashes, which is no catch.
     - blocks the faults check
     - The flavour map ``fitted_cards`` chooses the fitted cards apart from the cards that the netlists name,
       and both the fit and the card map of the decks follow it. The patch changes that map.
     - ``Cards.FittedCardsOfEachFlavourAreItsOwn`` and ``[[fault]]`` ``sl_cards_for_r``. One run of the patch
       moved NAND3xp33 delays by −34 percent at the median and at most −112 percent (a delay near zero).

The fit weights of row 3 change every card, so ``n_forced_to_one`` was run once more on a copy of the project
(``make fault-cell``). It moved NAND3xp33 delays by −2.7 percent at the median and at most −6.4 percent, and the
sign-off's arcs items on the patched file missed by up to −7.9 percent (B-Y rise delay). ``is_other_normalization``
and ``log_term_sign`` were not run again apart from the sign-off; their catches are those of the ``[[fault]]`` entries
in ``make test``.

Fourth review
-------------

The gm/I_D tables, their playback and the histograms were worked through with the main job, the playback bench of
the sign-off and a dense run of BSIM-CMG operating points on all six cards (40 points a decade of i_f, V_DS in
12.5 mV steps), against which the grid was measured.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gm as a central difference of the terminal current (±1 mV) differs from BSIM-CMG's own ``didsdvg`` by up
       to 2.3 percent on ``pmos_rvt``, where the solved current of a 0.1 nA point moves in steps of about 1e-13 A.
     - wrong result
     - gm is ``didsdvg``, which a 1 Hz AC run of the drain current matched within 0.07 percent on
       ``nmos_rvt`` and ``pmos_rvt`` (GIDL making the difference on ``nmos_rvt``). I_D is the terminal current.
     - ``GmidBsimcmgTable.PointAgainstAnOperatingPoint``, a plain ``.op`` deck at i_f = 1 and V_DS = 0.4 V on both
       R cards.
   * - 2
     - In one DC sweep over the table's biases, the terminal current of each point carried up to 0.3 percent of
       Newton error from the jump from the previous bias. A tighter ``reltol`` sent ngspice into gmin stepping.
     - wrong result
     - The deck visits each bias twice in a row and the reader keeps the second visit.
     - ``GmidPoints.SecondVisitIsKept``.
   * - 3
     - With V_DS in 0.05 V steps, gm/I_D between grid points erred by up to 1.66 percent in the first V_DS
       interval near i_f = 8, close to the 2 percent of the playback.
     - degrades
     - V_DS of 0.075 V and 0.125 V were added, which brought the worst error against the dense run to 0.65
       percent. Ten points a decade of i_f were enough.
     - The six ``gmid_*`` rows of ``[[spec]]``, worst 0.61 percent (``nmos_slvt`` at i_f = 89.1, V_DS = 0.0625 V).
   * - 4
     - BSIM-CMG's gm/I_D is not monotonic in i_f below i_f of about 0.01 at high V_DS (GIDL on the n-type cards,
       solver steps on the p-type), so a target above about 37 1/V there is reached twice.
     - degrades
     - The inverse fails only when the target is reached more than once or lies on a flat piece, and names
       both levels.
     - ``GmidInverse.TargetReachedTwiceFails``, ``GmidInverse.TargetOutsideTheColumnFails``.

The full-grid histograms of the main job find no entry outside 5 percent and 2 ps among the 75,036 entries of the 21
written files. Ninety-seven SL delays lie beyond 5 percent, all within 2 ps. One of them is negative:
``XNOR2xp5_ASAP7_75t_SL`` ``cell_fall`` of B when !A, at 320 ps and 0.72 fF, is −0.158 ps against 0.164 ps with
BSIM-CMG, so in our run the output crosses half the supply just before its input does.

Fifth review
------------

The mapping of the adder and its timed paths were worked through with ``eracm map`` and ``eracm paths`` on all three
flavours, ``report_dcalc`` in OpenSTA, DC transfer curves of INVx1_SL and NAND2xp5_SL with both models, and the main
job over all 24 cells against the same decks run with the kit's cards.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The three left-out SL cells switch their output too fast at a slow input: on NAND2xp5_SL the input range
       that takes the output from 90 to 10 percent was 109.5 mV against BSIM-CMG's 117.4 mV, almost all of it at
       the low end. Mixing the cards put most of it on ``nmos_slvt``, whose current at V_G of 0.3 to 0.45 V and
       V_D of 0.02 to 0.05 V was 7 to 11 percent high. Those linear-region points carried weight 1, because the
       switching weight held only from V_D = 0.2 V.
     - blocks acceptance
     - The switching weight of 6 holds at every V_D, and I-V points with V_G at the rail carry weight 6 too, since
       a fast edge applies the rail and the output of either edge crosses every V_D. The weighting alone at every
       V_D left 116 fast-input SL delays beyond 5 percent (``pmos_slvt`` at the rail went to +8.6 percent), which
       the rail weight brought back. The choice followed the cell runs. The series resistance of the kit's cards
       (``rdsw``) remains the cause, and our theta follows it only to first order.
     - ``Weights.RegionsJustInsideAndJustPastTheirEdges``; the sign-off's arcs, 1113 of 1113 items on all 24
       files; the full grid of ``reports/histograms.md``, none of 89,232 entries outside 5 percent and 2 ps, worst
       SL slew −4.39 percent.
   * - 2
     - ABC's ``&nf`` stops on an assertion (``Nf_ManCutMatch``) with the SL library of INVx1, BUFx4, XNOR2xp5,
       OAI21xp5 and MAJIxp5: no two-input gate of the AND class, so some cuts have no match in either polarity.
       A library of INVx1 and NAND2xp5 alone is refused as having two cell classes.
     - blocks acceptance
     - ``eracm map`` refuses a library without an inverter and a two-input AND, NAND, OR or NOR gate before it
       runs Yosys, and the SL library now holds NAND2xp5 (row 1).
     - ``PathsMapping.XnorAndInverterOnlyFails``, ``PathsMapping.LibraryWithoutAnInverterFails`` and the mapping
       run of ``make test``.
   * - 3
     - OpenSTA takes the transition at a cell's output as the greatest over every arc into that pin and edge,
       including arcs from pins held by ``set_case_analysis`` and arcs whose ``when`` is false; the delay uses the
       sensitised arc. On b3_s3 (rise) the first XNOR2 passes on 24.79 ps from its !A arc where the A arc gives
       13.33 ps, which adds 3.03 ps (5.6 percent) to the path.
     - degrades
     - None in the library: the rule is OpenSTA's, and the paths gate holds OpenSTA's delay as it is. The
       calculation from the tables follows the same rule and matches OpenSTA within 0.00001 ps.
     - ``HandCalculation.B3S3MatchesOpenSta``, ``HandCalculation.SlewIsTheGreaterOfTheArcsInEitherOrder``;
       ``reports/paths.md``, where every flavour's worst path lies on the sum of XNOR2 stages.
   * - 4
     - A second simulation of the XNOR2 stage of cin_s0 with B on an ideal source differs from the path deck by
       1.49 percent (30.57 against 31.02 ps), because the A edge couples onto B through the XNOR2 that drives it.
     - degrades
     - The same cell with B driven by that XNOR2 agrees within 0.007 percent. The single-cell case stays as a
       listed miss.
     - ``PathsNgspice.Xnor2StageAgainstADeckWithItsDriver`` and the listed miss
       ``PathsNgspice.Xnor2StageAgainstASingleCellDeck``.
   * - 5
     - The CI sample held R cells only, so CI fitted no L or SL card, and a flavour map that gave the L netlists
       the SL cards would have passed it.
     - blocks the faults check
     - INVx1 and NAND2xp5 of every flavour join the sample, and the fault ``sl_cards_for_l`` rebuilds INVx1_L with
       the SL cards (``make fault-sample``). One run of the patch moved its cell_rise by −14.1 percent and its
       cell_fall by −14.2 percent at the median.
     - ``[[fault]]`` ``sl_cards_for_l``, caught by ``rebuilt``.

The weights of row 1 change every card, so every committed Liberty file was written again by the main job. The
four faults of the plan were not run apart from the ``[[fault]]`` entries of ``make test``, and the delay shifts
quoted in the first and third reviews are those of the earlier cards.

Sixth review
------------

The pin capacitance of the next release and the timed paths of c17 and the multiplexer were worked through with
``eracm capacitance-study`` on the main job's 24 cells, ``eracm pin-check`` on every cell of R, the sign-off's arcs
check on the rewritten files, a trial configuration holding the new fault alone, and ngspice runs of the c17 path with
B2 of its AOI22 held at either rail. Rows 1 and 2 are findings 14 and 15 of the review of the next release.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The charge up to the input threshold taken from a DC sweep: on INVx1_R pin A the output has already moved at
       DC, so the figure would come out near the whole-swing charge.
     - wrong result
     - Both charges come from the Table I charges along a transient of the cell at 20 ps into its smallest index
       load, in every side state of the pin. INVx1_R pin A gives 0.4506 fF up to the threshold (rising) and
       0.6133 fF over the whole swing.
     - ``PinCapacitance.InverterWholeSwingAgainstTheModelAtTheRails``, and ``make pin-check`` in ``make test``: 96
       figures of OAI21xp5_R within 2 percent of the charge drawn in a second simulation, worst +1.094 percent.
   * - 2
     - c17 and the multiplexer missing 10 percent could leave the paths gate, or hide a miss of the designs it holds.
     - breaks a requirement
     - ``eracm paths`` fails when a gated design misses on a path that is not a listed miss, and only names the
       others. The multiplexer is in the gate less its sel[0] paths that stand in ``signoff/pending`` with their
       errors. c17 stays out, and each of its paths that misses stands there with its error.
     - ``PathsBench.CommittedBenchGatesTheAdderAndTheMux``,
       ``PathsComparison.GatedPathsLeaveOutTheDesignsThatTheGateDoesNotHold``,
       ``PathsListed.GateLeavesOutExactlyTheListedPathAndEdge`` and the ``paths`` bench of the sign-off.
   * - 3
     - c17 n3_n22 misses with every definition (+16.66 to +19.03 percent with H, falling input). N3
       reaches AOI22xp5 on A1 and, through NAND2xp5, on B2, so B2 switches with A1. OpenSTA times the A1 arc of the
       slower side state B2 = 1; ngspice gives 35.43 ps with B2 held at the supply, 31.43 ps held at ground and
       31.33 ps on the path (R).
     - degrades
     - None in the library: no vector can hold B2, and the rule is OpenSTA's. The paths stand as listed misses.
     - ``PathsC17.B2SwitchesWithA1OnN3N22`` and the four ``eracm-tests:paths:c17/n3_n22`` rows.
   * - 4
     - The sign-off compares pin capacitance with its own charge over the whole swing, within a factor of 1.35.
       The charge up to the threshold is 0.4506 fF on INVx1_R pin A against 0.6133 fF over the whole swing, and lay
       past the factor there and on BUFx4 in R and L.
     - blocks the sign-off
     - The Liberty files carry definition G, the charge up to the threshold moved seven tenths of the way to the
       charge over the whole swing, which is within the factor on every pin, and the configuration has no
       ``[models] differs``.
     - The sign-off's arcs check, ``make pin-check`` and the ``[[fault]]`` ``gate_drain_charge_dropped``.
   * - 5
     - The sign-off runs a command fault's command on a clean copy without its build, so a command on
       ``build/fault/eracm`` failed there and the fault was refused.
     - blocks the faults check
     - ``make fault-program`` compiles the program into the copy's ``build/release`` from the copy's own sources,
       and the command runs ``build/release/eracm``. One trial run of the entry passed in 121 s.
     - ``[[fault]]`` ``gate_drain_charge_dropped``: 48 of 48 figures missed, worst −24.6 percent, when the patch was
       first run.
   * - 6
     - NAND3xp33 pin B with A = C = 0: both stack nodes float at both levels of B, so there is no rail that they
       last connected to.
     - degrades
     - They take the operating point that leakage gives. With definition G the state is the worst of pin B on
       NAND3xp33_R at TT in no figure, so the Liberty value of the pin does not rest on that operating point.
     - ``Floating.StackNodeTakesTheRailOfTheOtherLevel`` on a test cell with the same stack.
   * - 7
     - The charge up to the threshold made the adder's carry chain optimistic in R (cin_cout_b at SS, falling input,
       −11.23 percent) and a fanout-of-four chain of INVx1 −12.25 to −22.49 percent at every corner.
     - breaks a requirement
     - Definition G (row 1 of the thirteenth review): the adder is within +7.51 percent and the chain within
       −8.11 percent at every corner, and no path is optimistic by more than 8.11 percent.
     - The ``paths`` bench, which gates ``fo4`` and times ``cin_cout_b``, and ``reports/pin_capacitance.md`` at
       every corner.

The study maps every design onto each definition's libraries of TT, and Yosys gives the same netlists with each, so
the sets of paths differ only in the pin capacitance. Every Liberty file was written again by the main job with
definition G.

Seventh review
--------------

The FF and SS corners were worked through with the fit at each corner (``eracm all --corner`` on the six cards and
the 24 cells), the reference run of the same cells with the kit's cards, ``signoff run`` over the three corners, the
report of every corner and the timed paths at every corner. Rows 1 and 2 are findings 12 and 13 of the review of the
next release.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fit grids stepped 25, 50 and 100 mV from 0 V and refused 0.77 V and 0.63 V, the V_G list stopped short
       of the rail, and the gm/I_D drain axis and two playback points lay at fixed voltages above the SS supply.
     - fails to run
     - Every grid divides 0 to the rail into the whole count of steps nearest its nominal step and ends at the
       rail (I-V 26, 28, 30 and 48 steps at 0.63, 0.7, 0.77 and 1.2 V, an even count so that the rail is a fitted
       point). The gm/I_D drain axis is in fourteenths of the rail with 3/28 and 5/28 added, and the playback points
       in 56ths. At 0.7 V every grid and axis equals the old one bit for bit.
     - ``Grids.EveryGridEndsAtTheRail``, ``Grids.CountNearestTheNominalStep``, ``Grids.RailTooLowOrNotANumberFails``,
       ``GmidGrid.DrainAxisAtEveryRail``, ``GmidGrid.PlaybackPointsAtEveryRail``, and the fits at FF and SS of the
       main job.
   * - 2
     - The leakage guard looked 0.15 V past a crossing, 4.7 phi_t at 100 C, so at SS it kept none of the 20
       crossings on five cards, and on pmos_slvt the guard point lay past the end of the sweep.
     - fails to run
     - The guard offset is 6 phi_t at the corner's temperature (0.154 V at TT, 0.141 V at FF, 0.193 V at SS), and
       each V_S sweep runs that far past V_G, rounded up to a whole millivolt. A guard point past V_D reads the
       reverse current, and the crossing is kept only where that current is below 1 percent of the crossing's.
       The SS extraction keeps 20 of 20 crossings on five cards and 19 of 20 on pmos_slvt, whose crossing at the
       rail is left out by that rule.
     - ``LeakageGuard.CoreSweepAt100C``, ``LeakageGuard.LowThresholdCoreAt100C``,
       ``LeakageGuard.SecondCrossingNearTheEndAt100C``, ``Bsimcmg.CrossingsOfPmosSlvtAtSs``, and
       ``reports/ss/extraction.md``.
   * - 3
     - With the longer V_S sweeps the TT extraction found a spurious crossing past V_D (V_S = 0.746 V), where the
       channel conducts in reverse and g_mg is not positive, and the fit stopped.
     - fails to run
     - A crossing is looked for only up to V_S = V_G. The TT extraction keeps its 23 crossings on every card, and
       every extracted figure agrees with the old files to 2e-14 relative.
     - ``Crossing.CrossingPastTheGateIsNotTaken``.
   * - 4
     - The kit holds the RVT FF SIMPLE cells in two files (dated 211120 and 250407), so the reader refused every
       such cell at FF.
     - fails to run
     - Where every file that holds a cell is equal byte for byte, the first by name is taken; files that differ are
       refused, naming them. The two kit files are equal.
     - ``NldmForCell.EqualFilesGiveTheFirstByName``, ``NldmForCell.EqualFilesWrittenInTheOtherOrder``,
       ``NldmForCell.FilesOneByteApartFail``, ``NldmForCell.KitFfCornerTakesTheEqualFiles``.
   * - 5
     - The same RVT FF SIMPLE files name their operating conditions FF_0.77_0, where every other FF file of the kit
       has PVT_0P77V_0C. Our files copied the name, and the FF flavour libraries refused to merge files whose
       attributes differ.
     - fails to run
     - Every file names its operating conditions from its supply and temperature in the kit's usual form.
     - ``Files.OperatingConditionsName``, and ``make libraries`` over the three corners.
   * - 6
     - The benches knew TT only, and a corner given with a supply or temperature other than the kit's would have
       been run at the wrong conditions.
     - wrong result
     - Both benches read ``SIGNOFF_CORNER``, ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP`` through one reader, which fails on
       an unknown corner or on figures more than 1e-6 from the kit's header, and then use that corner's tables,
       cards and flavour libraries.
     - ``SignoffCorner.*``, ``GmidSignoff.*``.
   * - 7
     - At FF the SL cells missed 5 percent and 2 ps on 267 entries of their tables, and NAND3xp33_L on 2, all at
       input slews of 160 to 320 ps (worst +16.45 percent past 2 ps). The fit pins the current at i_f = 3 through
       the extraction, so the p-type cards stayed 3 to 6 percent low near half the rail in saturation, and the
       switching point of INVx1_SL fell 2.3 mV below BSIM-CMG's with a peak gain 10 percent high.
     - breaks a requirement
     - A last pass of the fit frees a scale of ``is`` between 0.9 and 1.1 with ``msat`` held (``doc/model.md``,
       "Scale of I_S in the fit"). Every entry of the 72 files of the three corners is now within 5 percent or
       2 ps of BSIM-CMG. Weighting the mid-rail points up to 15 times, a g_ds residual, a ``theta`` on q_hi, a
       higher floor of ``zeta`` and a scale with ``msat`` free were tried first and missed.
     - ``Fit.LastPassScalesIsToTheGrid``, ``Fit.ScaleJustPastEitherBoundEndsAtTheLimit``, ``Bsimcmg.FitOfTheRCards``,
       and the full-grid tables of ``reports/histograms.md``.
   * - 8
     - The last pass depends on its start: with ``msat`` free, a start of the scale that differed by rounding sent
       nmos_slvt at FF to ``msat`` = 20 and 104 SL misses.
     - degrades
     - ``msat`` is held in the last pass. The case of the synthetic grid reaches 1.2 percent held-back error against
       its 1 percent and stands as a listed miss.
     - ``Fit.LastPassScaleRecoversTheGridToOnePercent`` (listed miss).
   * - 9
     - c17 n3_n22 misses 10 percent at FF and SS as at TT, for the same reason (B2 of the AOI22 switches with A1).
     - degrades
     - None in the library; each path and edge that misses stands in ``signoff/pending`` with its corner.
     - ``eracm paths --misses`` and the ``eracm-tests:paths:c17`` rows.
   * - 10
     - Each planted fault compiled the program from nothing, about 86 of its 100 s on two cores, and seven faults
       run in CI.
     - degrades
     - Every build compiles through ccache with paths relative to the tree's root and the cache in
       ``build/ccache``, which the fault copies inherit; only the deck reader and the tests carry the tree's folder,
       and the program finds its compiled model beside itself. One fault of a trial configuration took 54.9 s
       against 131.7 s (median of three).
     - The CI log (``ccache --show-stats`` and the faults check's time).
   * - 11
     - At SS the departure at i_f = 0.1 of the lvt and slvt cards reads low (0.6735 on pmos_slvt), because i_f = 0.1
       lies within about 20 mV of V_D on the sweep at the rail and the reverse current is taken into I_F. The SS
       table of nmos_rvt reaches V_G = 0.653 V at i_f = 100, above the 0.63 V supply.
     - degrades
     - None yet; neither figure gates a library. I_F = I_D + I_R with I_R read past V_D would remove the first.
     - ``reports/ss/extraction.md`` and ``reports/ss/gmid/R_n.csv``.

The planted fault ``tt_cards_for_ff`` was run once on a copy before its entry was written: the FF fit swept the TT
devices, and INVx1_ASAP7_75t_R at FF came out slower by a median of 16.6 percent in cell_rise and 19.0 percent in
cell_fall against the committed file.

Eighth review
-------------

The fit on the SG13G2 core devices was worked through with ``eracm fit --kit sg13g2`` on ``sg13_lv_nmos`` and
``sg13_lv_pmos``, the playback bench under ``signoff run signoff/sg13g2.toml``, and the same fit again from fresh
sweeps into another folder. Row 1 is finding 16 of the review of the next release, and row 2 its finding 13 on PSP.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``sg13_lv_nmos`` is a subcircuit around a PSP 103 device, and PSP 103 has no ``didsdvs``:
       ``@n.x1.nsg13_lv_nmos[didsdvs]`` gives "no such parameter", which the log scan turns into a failed sweep.
     - fails to run
     - The decks read the operating point through the subcircuit path and take g_ms = gm + gds + gmb, g_mg = gm and
       g_md = gds (``kit::device_deck``). Under the mirror of a p-type device all three come out positive. On the
       sweeps at V_G = 0.7 V and V_D = 1.2 V the body term gmb reaches more than 5 percent of g_ms on both devices,
       so a deck that left it out would be seen.
     - ``Psp.DerivativeSignsAgainstCentralDifferences`` (both devices, 1 percent against central differences of the
       terminal current over 1 mV wherever the current is above 1 uA).
   * - 2
     - A guard of 100 times at a fixed 0.15 V kept none of the 43 crossings of ``sg13_lv_pmos``.
     - fails to run
     - The guard of the seventh review (6 phi_t, 0.154 V at 25 C, with each V_S sweep running that far past V_G)
       serves PSP unchanged. The fit keeps 43 of 43 crossings on both devices.
     - ``Psp.ExtractionKeepsTheCrossingsOfBothDevices`` and ``reports/sg13g2/typ/extraction.md``.
   * - 3
     - PSP's ``cgg``, ``cgs`` and ``cgd`` leave out the overlap, which it gives apart as ``cgsol`` and ``cgdol`` (at
       V_G = 0.8 V, V_D = 1.2 V and w = 1 um, 4.5e-16 F intrinsic against 6.4e-16 F and 5.8e-16 F of overlap), so a
       C-V grid of ``cgg`` alone would fit our ``cgso`` and ``cgdo`` to nothing.
     - degrades
     - The C-V deck reads cgg + cgsol + cgdol, cgs + cgsol and cgd + cgdol. A 1 MHz AC run of the gate current
       agrees with the sum.
     - ``Psp.GateCapacitanceAgainstAnAcRun`` (1 percent on both devices).
   * - 4
     - The SG13G2 Liberty has no ``voltage_map``, and the header reader that the ASAP7 cells need refused it.
     - fails to run
     - The SG13G2 corner reads ``nom_voltage`` and ``nom_temperature`` alone from
       ``sg13g2_stdcell_typ_1p20V_25C.lib`` (1.2 V, 25 C).
     - ``Psp.CornerAndTestDevicesFromTheKitsFiles``, ``GmidSignoff.Sg13g2CornerAndTables``.
   * - 5
     - The card is per width, and the kit's netlists give ``w``, ``l``, ``ng`` and ``m``. A card per fin would have
       no width to scale, and a width read from a single cell would be arbitrary.
     - degrades
     - The model takes ``wref`` on the card and ``w``, ``ng`` and ``m`` on the instance (``doc/model.md``, Card
       geometry). The test device of each SG13G2 card is one finger at the length and finger width that most of
       the standard cells' instances carry (130 nm in 452 of 462; 740 nm in 226 n-type and 1120 nm in 168 p-type
       instances). The fit's ranges of ``cox``, ``cgso`` and ``cgdo`` are 100 times those of a fin on SG13G2.
     - ``VerilogA`` per-width tests, ``Model`` width tests, ``Psp.CornerAndTestDevicesFromTheKitsFiles``.
   * - 6
     - The playback of I_D, which the fault of the SG13G2 decks needs, read the tables' I_D in its logarithm across
       V_DS, and at low V_DS, where I_D grows about in proportion, the interpolation was 2.05 to 2.30 percent low
       on every card of both kits (on SG13G2 between the first two drain points).
     - fails a gate
     - I_D is interpolated in its logarithm along i_f and as it is along V_DS. In the sign-off runs of the first CI
       run of this change, the worst playback errors of I_D are 1.13 to 1.48 percent on the ASAP7 cards at the three
       corners and 1.36 and 1.48 percent on the SG13G2 devices.
     - ``GmidLookUp.OffTheGridAndInTheLastIntervals``, ``GmidLookUp.OnePointComputedInTheTest`` and the
       ``gmid_id_*`` spec rows of both configurations.
   * - 7
     - The rebuilt check compares text files byte for byte, and every generated file recorded the folders it was
       written to, so a fit rebuilt into ``build/models`` could never equal the committed one.
     - fails a gate
     - The recorded command leaves out the job count and the folders of the runs and of the files that ``all``,
       ``fit``, ``characterise`` and ``gmid-tables`` write. The fit from fresh sweeps in its own cache gives the
       committed files byte for byte. The check reads every ``.lib`` as Liberty, so the card library is held to its
       parameter files by a unit test instead.
     - The ``[[rebuilt]]`` entries of ``signoff/sg13g2.toml`` and ``ModelCards.CommittedLibraryEqualsItsParameterFiles``.
   * - 8
     - The model's n is constant, while PSP's weak-inversion slope is not that of its crossings. In a run of PSP and
       of the committed card in ngspice at V_D = 0.05, 0.35 and 1.2 V (decks outside the project), ``sg13_lv_nmos``
       gives 84.9 mV a decade at V_D = 0.05 V and V_G = 0.1 to 0.3 V (n = 1.43), against n = 1.142 from g_ms/g_mg at
       the crossings and 1.197 in the fitted core, and the card's current is 14 to 82 percent low at V_G = 0.1 to
       0.3 V and 13 to 31 percent low with the gate at the rail. The departure at i_f = 0.1 is 1.139 and 1.184. The
       held-back median error is 13.9 percent on ``sg13_lv_nmos`` and 3.5 percent on ``sg13_lv_pmos``, and the scale
       of ``is`` ends at its bound of 1.1 on the n-type device.
     - degrades
     - None in that release. The tenth review adds the ideality m, read from the sweeps, and the drive terms
       ``vdibl`` and ``gain`` on SG13G2 (rows 1 to 4 there).
     - ``reports/sg13g2/typ/extraction.md``, ``reports/weak_inversion_study.md``.

Ninth review
------------

Finding 22 of the review of the release after next was worked through with the key of the SG13G2 device deck on a
copy of the kit's model folder, and with ngspice runs of small nested libraries (``tests/cases/run/includes``). The
other findings of that review belong to parts that are not built yet. Rows 2 to 4 are cases found on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An SG13G2 deck hashed ``cornerMOSlv.lib`` and ``psp103.osdi``, but the PSP and junction parameters lie in
       ``sg13g2_moslv_parm.lib``, reached through ``sg13g2_moslv_mod.lib``, so an edited parameter file would have
       served stale results.
     - stale results
     - The key hashes every file that ngspice reads for the deck and its fallback through ``.include`` and ``.lib``,
       followed to the end (``run::reached_files``). As in ngspice, every ``.include`` of a file read counts, and a
       ``.lib`` line only in the section taken. An ASAP7 deck reaches no file beyond its inputs, so its key is
       unchanged.
     - ``CacheKey.EditedNestedFileOfTheKitGivesANewKey``, ``CacheKey.MissingNestedFileOfTheKitFails``,
       ``Pool.EditedNestedFileRunsAgain``, ``ReachedFiles.FailsWhereNgspiceFails``.
   * - 2
     - ngspice 45 ends with a segmentation fault on a library that includes itself or a pair that include each other,
       and was still running after 20 s on a section that takes itself.
     - fails to run
     - The walk keeps the files it has open and fails on the second opening, naming the chain, before ngspice runs.
     - ``ReachedFiles.FileThatIncludesItselfFails``, ``CacheKey.FileThatIncludesItselfFails``.
   * - 3
     - ngspice accepts ``m = 0`` and a negative ``m`` on an eracm instance, and gives no current or a reversed one,
       while the C++ copy refuses them.
     - wrong result
     - The Verilog-A stops the run with ``$fatal`` when ``$mfactor`` is not positive, and ngspice names the instance
       in the message.
     - ``VerilogA.PerWidthCardWithoutWidthOrPastALimitStopsTheRun`` (m = 0 and m = −1 stop, m = 1e-30 runs).
   * - 4
     - Once the sign-off stopped comparing pin capacitance, ``eracm pin-check`` held the figure of one cell at TT
       alone, and the figure of every other cell and corner had no second simulation.
     - degrades
     - ``make pin-check`` runs on every cell of the CI sample at the corner where the sample builds it, and on
       OAI21xp5_ASAP7_75t_R at TT.
     - ``make pin-check`` in ``make test``.

Tenth review
------------

Findings 18 and 21 of the review of the release after next were worked through with the SG13G2 fit, the
weak-inversion study (``reports/weak_inversion_study.md``) and trial fits. Rows 3 to 7 are cases found on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Finding 18: the ``sg13_lv_nmos`` card gave 0.71 to 0.91 of PSP's current with the gate at the rail, with zeta,
       theta and lambda at their lower limits and msat and the scale of ``is`` at their upper ones. With the ideality
       alone the three delay bias points still came to +2.4, +6.3 and +5.5 percent.
     - misses the 5 percent
     - The SG13G2 fit frees ``vdibl``, which bends the DIBL into an inverse sine of each terminal voltage, and
       ``gain``, a rise of the current with the channel charge, both held at 0 on ASAP7. Every device geometry of the
       seven cells meets the three bias points within 4.46 percent, and no parameter of the four cards is at a
       limit. Each kit's parameter limits are in ``doc/model.md`` with their reasons.
     - The spec row ``drive_worst`` of ``signoff/sg13g2.toml`` (``eracm drive-playback``, nine geometries held), the
       table at the end of ``reports/sg13g2/typ/extraction.md``, ``ModelTerms.*``, ``VerilogA.PerWidthCardsMatchCppWithTwoFingersAndTwoDevices``.
   * - 2
     - Finding 21: the weak-inversion ratio read 0.69 on ``pmos_slvt`` at SS on the sweep at V_G = 0.63 V, where
       V_DS is 34 mV and the reverse current counts.
     - wrong result
     - The ideality is read only where V_DS is at least 5 φ_t and the point passes the leakage guard, and is the
       median of the readings of every sweep.
     - ``IdealityAt100C.ReadingNearTheDrainIsRefused``, ``IdealityAt100C.ExtractionLeavesTheTopSweepsUnread``,
       ``IdealityDrain.JustAboveFivePhitIsReadJustBelowIsRefused``, ``IdealityGuard.JustAboveTheLimitPasses``,
       ``IdealityGuard.JustBelowTheLimitFails``.
   * - 3
     - With the crossings at 1.5 m, the guard at 6 φ_t kept no crossing of ``sg13_lv_nmos`` at m = 1.2 and 3 of 43 at
       m = 1.15: with m near 1.19 the current falls by less than 100 over 6 φ_t at the crossings.
     - fails to run
     - The guard lies 6 m φ_t along V_S, and every V_S sweep runs 6·1.5 φ_t past V_G, the guard of the largest
       ideality that the extraction accepts. The ASAP7 crossings at m = 1 are unchanged.
     - ``IdealityCrossing.GuardPointSixMPhitFurther``, ``Bsimcmg.DecksCarryTheCorner``, ``BiasPlan.GatesAndSources``.
   * - 4
     - The plan holds that a FinFET card keeps m = 1 within the noise of its crossings. The ASAP7 cards at TT read
       1.006 to 1.013, with half the interquartile spread of the readings at 0.003 to 0.004, so m is not 1 within
       the spread of its own readings.
     - degrades
     - ASAP7 holds m at 1 because the study finds no gain from it (held-back median −0.07 to +0.40 points, no delay
       bias point moved by more than 0.34 points), and its cards and Liberty files stay as they were.
     - ``reports/weak_inversion_study.md``, ``doc/model.md`` (Study of the weak-inversion term).
   * - 5
     - With an ideality given, readings with a median above 1.5 stopped the extraction, although they are only
       reported, and with 1 to 9 readings the median was left at 1 beside the count.
     - wrong result
     - At a given ideality the readings and their median are reported and never checked against the limit or the
       count.
     - ``IdealityFailure.GivenIdealityReportsAMedianAboveTheLimit``, ``IdealityFailure.GivenIdealityNeedsNoDrain``.
   * - 6
     - ``vdibl`` = 0 gives the linear DIBL, which is the limit of a large ``vdibl``, while the term vanishes as
       ``vdibl`` falls towards 0. A fit that stepped ``vdibl`` near 0 would see a jump of the drive.
     - degrades
     - The SG13G2 fit keeps ``vdibl`` between 0.02 and 5 V, and ASAP7 holds it at exactly 0.
     - ``ModelTerms.DrainBarrierLoweringFollowsTheAsinhOfTheDrainVoltage``.
   * - 7
     - The devices of ``sg13g2_o21ai_1`` are 150 nm long, and a card fitted at 130 nm scales only its I_S and C_ox
       by the length.
     - misses the 5 percent
     - One card per length in use, fitted at a test device of that length, picked by the device line's ``l``; a
       length with no card fails naming the cell and the device line. The planted fault ``card_130_for_150`` gives
       the 150 nm devices the 130 nm card.
     - ``PlanarCard.KitLengthsGiveTheirCardsAndOthersFail``, ``PlanarCard.SevenCellsUseExactlyTheLengthsOfTheCards``,
       the ``[[fault]]`` ``card_130_for_150`` (−27.9 percent on ``lv_n_w740_l150_ng1`` in one run of the patch).

Eleventh review
---------------

The geometry cause of the plan's section on the SG13G2 fit for cells (every device line carries ``ad``, ``as``,
``pd`` and ``ps``, and the fitted model had no junction) was worked through with the junction fit and its playback.
Rows 2 to 6 are cases found on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cards had no junction charge, so a cell output lost its drain junctions: 0.31 fF at 0 V on a 740 nm
       n-type drain in PSP, and 0.93 fF on the 4.48 µm p-type drain of ``sg13g2_buf_4``.
     - misses the 5 percent
     - Source and drain junction charges from ``as``, ``ad``, ``ps`` and ``pd`` in both copies of the model, fitted
       to PSP's junction capacitances on two sides of one device with area to perimeter ratios a factor of 2 apart.
       Every geometry of the seven cells meets 5 percent in its capacitance at 0 V and 1.2 V and its charge to the
       rail (worst 3.02 percent). The planted fault ``junction_perimeter_dropped`` drops the perimeter part.
     - The spec row ``junction_worst`` of ``signoff/sg13g2.toml`` (nine geometries held),
       ``DriveJunctionNgspice.OneDeviceLineAgainstAHandCalculationAndPsp``, ``Junction.DrainLineAgainstAHandCalculation``,
       ``JunctionFit.RecoversKnownParametersFromTheModelsOwnCurves``, the ``[[fault]]``
       ``junction_perimeter_dropped`` (−27.6 percent on ``lv_p_w840_l130_ng1`` in one run of the patch).
   * - 2
     - PSP's ``cjd`` reports the source junction once V_DS is negative. With the drain of the fit device at 0.3 V
       forward against source and body, it read the source's capacitance at 0 V (3.6623e-16 F) in place of the
       drain's 3.7924e-16 F, so a drain sweep reads no forward bias.
     - wrong result
     - The junction deck holds drain, gate and source together and sweeps the body, so V_DS stays 0 on both types.
     - ``JunctionDeckNgspice.BodySweepSeesTheForwardRiseThatADrainSweepHides``.
   * - 3
     - PSP takes a gate-edge part of the junction along the gate width, which our two parts do not have. The fit
       spreads it over area and perimeter at the single-finger ratio, so the devices with several fingers miss most:
       +3.02 percent at 1.2 V on ``lv_p_w4480_l130_ng4`` and +2.88 percent on ``lv_p_w1680_l130_ng2``.
     - degrades
     - None beyond the fit. The margin to 5 percent is stated in ``doc/model.md`` (Junctions of the SG13G2 cards).
     - The junction table at the end of ``reports/sg13g2/typ/extraction.md`` and the row ``junction_worst``.
   * - 4
     - In a first draft of the Verilog-A, the operating-point value ``cjd`` that the bench reads was computed apart
       from the charge that the device stamps, so a fault in the stamped charge alone would have passed the bench.
     - wrong result
     - ``cjd`` and ``cjs`` are the derivatives (``ddx``) of the stamped junction charges, and the planted fault
       changes the charge.
     - ``VerilogA.AcDrainBodyCapacitanceIsTheJunctionCapacitance``, the ``[[fault]]`` ``junction_perimeter_dropped``.
   * - 5
     - The junction fit accepted two sides whose area to perimeter ratios differ by 1e-12 and returned the gradings
       of area and perimeter nearly exchanged (mj 0.2514 for 0.42, mjsw 0.4477 for 0.23) with a worst error of
       2.7e-7.
     - wrong result
     - The fit refuses two sides whose area to perimeter ratios lie within a factor of 1.5 of each other. The fit
       device's sides lie a factor of 2 apart.
     - ``JunctionFit.SidesOfNearlyOneRatioAreRefusedOrRecovered``, ``JunctionFit.RatiosJustInsideAndJustPastTheLimit``.
   * - 6
     - An unknown geometry in ``--held-junctions`` failed the bench with the message of ``--held``, which named
       neither list.
     - degrades
     - The message names the list.
     - ``DriveBench.UnsetVariablesMissingHeaderAndUnknownGeometriesFail``.

Twelfth review
--------------

The pin capacitance was worked through again at every corner with the fanout-of-four chain and a second carry vector
of the adder (row 7 of the sixth review gives the finding and its fix), and the multiplexer's sel[0] paths with each
level of the other pair.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - mux4 sel[0], other pair 10 or 01: OAI21 A2 switches with B, up to +14.86 percent with definition G.
     - misses the 10 percent
     - None in the library; listed misses, out of the gate.
     - ``PathsListed`` tests, ``signoff/pending``.

Thirteenth review
-----------------

The pin capacitance was worked through again with seven fanout-of-four chains of multi-input cells, at every corner
and with twelve definitions.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Median side state holds the output: NAND3xp33 A chain −29.35 percent.
     - breaks a requirement
     - Definition G, every chain within −8.11 percent; c17 and mux4 misses listed.
     - ``fo4_nand3_a``, ``fo4_oai21_a1`` in the bench.
