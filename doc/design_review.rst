=====================
Ileff design review
=====================

Each finding against the plan is listed with the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. DR1 to DR18 come from the design review of the
architecture and its later sections. R2-1 to R2-5 come from the second review of the plan, which
was made by reading alone; each was then run at the shortest scale that shows it where its part
exists. P1 to P5 were found while the characteriser was built. C1 to C12 come from a separate
reading of those changes to the cell step against the requirements and the plan alone. F1 to F17
come from a review of the built code at commit 59849f2, and N1 onwards from a separate reading of
the resulting changes against the requirements and the plan alone. P6 and D1 to D12 belong to the
device step (section 7), and R3-1 onwards to the second review of the device step (section 8).
Section 9 holds the wire step: DR19 to DR21 and DR26 of the release 2 review, B1 onwards found
while it was built, and W1 onwards from a separate reading of its code against the requirements
and the wire section of the plan alone. Section 10 holds the stage step with the table driver:
DR22, DR23, DR25, DR28, DR29 and DR30 of the release 2 review, and S1 onwards from a separate
reading of its code against the requirements and the stage section of the plan alone. A part that
is not built yet is named as such, and its rows stand on signoff/pending.

1 Findings of the architecture review
=====================================

The table below gives DR1 to DR18. DR12 to DR16 belong to the device step, and DR17 and DR18 were
found by probes after the first build.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - The sky130A models set scale=1.0u, so a width written in metres falls in no bin, and a reader
       that takes netlist widths as metres is off by 1e6.
     - high
     - The kit description carries the geometry unit (1e-6 and 1). Decks write W and L in it, and
       netlist widths are converted to metres with it.
     - Unit tests read X1 of sky130_fd_sc_hd__o21ai_2 as 6.5e-7 m and XN0 of sg13g2_inv_1 as
       7.4e-7 m. Simulation.Sky130WidthEchoesInMetres and Sg13g2WidthEchoesInMetres run a one-point
       deck per kit and read the model's own width back; Sky130WidthInMetresFailsTheRun shows the
       fault ("could not find a valid modelname").
   * - DR2
     - One R = rho/W misses 5% over 1 to 16 Wmin.
     - high
     - Every per-width field is fitted over six widths spanning the single-device widths of every
       cell listed in kits/NAME.cells.toml (sky130A nfet_01v8 0.42 to 0.65 um, pfet_01v8_hvt 0.42
       to 1.0 um), and a fit whose worst residual passes 5% is refused, so its field is left out.
     - DeviceFit.WideSky130SpanIsRefused fits the committed sky130A nfet_01v8 currents over 0.42 to
       6.72 um (tests/cases/devices/sky130_nfet_wide.csv): worst residual -10.5% at 0.42 um,
       refused. The devices bench of ``signoff run`` proves EffResWidth at the midpoint widths at
       all four corners (datasheet section 4). The second-deck tests (DeviceRuns) fit at W = 1 um
       alone, because 1 um lies outside the sky130A NMOS span, where R_EFF x W is 5.48e-3 ohm m
       against the written 5.92e-3 (7.9% apart).
   * - DR3
     - Off-state fields read body leakage from the drain current.
     - high
     - Every off-state field of the step and the bench takes the source current, with the body on
       its own 0 V source so that the source meter reads I_S alone.
     - SecondDeck.Sky130SwingFromTheSourceNotTheDrain: at 1 um and the default gmin the two-point
       swing of I_S reads 0.0900 V/dec, as written, and that of I_D 0.1718 V/dec, which must miss by
       more than 5%. At the step's gmin of 1e-15 S the two swings agree within 0.3%, so
       DeviceDecks.Sky130DrainMeterStopsTheStep runs the step on a deck patched to the drain meter,
       which must stop at the tenfold gmin check (D13).
   * - DR4
     - The first failed-run rule rejects bisections and temperature sweeps.
     - high
     - Each deck template declares its may-fail measures and its temperatures; the log check
       accepts only those. Built for the log check; no bisection deck exists yet. The device drive
       decks declare their one corner temperature, and the off-state decks T and T - 20, -10, -5,
       +5, +10 and +20 K. DriveLog.UndeclaredTemperatureFails feeds a drive log with one analysis at
       30 C instead of 25 C, which must fail, and DeviceDecks.OffDeckDeclaresItsTemperatures fails
       a committed off-state log checked against the corner temperature alone.
     - test_logcheck.cpp: every failure kind fails a real ngspice log, a declared may-fail measure
       and a declared temperature pass, undeclared ones fail, garbled and empty logs fail. The
       dfxtp_1 setup search is not built (signoff/pending).
   * - DR5
     - The temperature-swing proof at T + 15 K misses by physics.
     - high
     - The bench and the step's midpoint check take the swing from a pair of runs at T - 5 K and
       T + 5 K, which no fit used. The bench fails unless its log holds exactly those two
       temperatures besides the corner's.
     - OffState.TemperatureSwingFromThePairAtFiveKelvin (exp(-5700/T): the pair within 1%, a point
       15 K above 10.3% off at 25 C and 9.0% at 340 K); ProofBench.HeaderAtTheUpperTemperatureFails;
       the temp_swing rows of the devices bench at all four corners (datasheet section 4.2).
   * - DR6
     - The stack-ratio fault cannot show on an absolute NOR3 delay.
     - high
     - Not built yet: the R_EFF driver and its fault.
     - On signoff/pending (ileff:stages:reff_driver, ileff:faults:stack_ratio_exchange).
   * - DR7
     - Receiver pin capacitance counted twice in SPEF.
     - medium
     - Not built yet: the wire step.
     - On signoff/pending (ileff:wires:spef).
   * - DR8
     - A disabled ebufn_2 output rests near its enabled level, so the enable measure fails.
     - medium
     - Not built yet. The characteriser refuses a three-state cell by name instead of
       characterising it without the held output.
     - Characterise.ThreeStateCellIsRefusedByName; ebufn_2 rows on signoff/pending.
   * - DR9
     - A copied build folder keeps the unpatched program in a planted fault.
     - high
     - The ``dropped_2ln2`` fault configures a fresh CMake tree inside the copy with relative
       paths (``cmake -S . -B build/fault``), builds only ``ileff``, rewrites the copy's sky130A
       technology files and reruns only ``spec:nmos_eff_res_width``. It is entered once, in
       signoff/sky130.toml. CMake itself refuses a build folder whose CMakeCache.txt names another
       source folder: a copy of the project given build/cmake's CMakeCache.txt in build/fault stops
       ``cmake -S . -B build/fault`` with exit code 1 ("does not match the source ... used to
       generate cache"), in a run at commit c0b3b66. The other four faults are not built yet.
     - ``signoff run signoff/sky130.toml --only faults`` (datasheet section 4 gives the run and its
       time); the remaining faults stand on signoff/pending (ileff:faults rows).
   * - DR10
     - ihp-sg13g2 dfrbp_1 costs more than the whole CI characterisation.
     - high
     - The CI sample holds no dfrbp_1; flip-flops are not built yet.
     - dfrbp_1 rows on signoff/pending.
   * - DR11
     - The sky130A model load (about 7 s) is paid per process.
     - medium
     - One static deck and one deck a refinement pass for each cell and corner; every transient of
       a pass shares one model load. Reports print decks and transients per cell.
     - SmallCells.Sky130OneDeckACellAndPass and Sg13g2OneDeckACellAndPass characterise inv_1 and
       buf_1 and count the decks of each cell. The earlier test read the committed reports, so no
       code change could fail it; it was removed.
   * - DR12
     - The reference off-current model cannot follow the kits' narrow devices (best worst error
       32.6% on sky130A NMOS).
     - high
     - None for the model: it is fitted and proven as defined, and where it misses, both
       OffCurrent and MinOffCurrent are left out and named with their errors. No bound is widened.
       The report prints the measured currents against width beside the fitted model.
     - OffCurrentFit.Sky130NmosCurrentsMissAtTheMidpoints on the committed currents
       (tests/cases/devices/sky130_nfet_off.csv); the off-current rows on signoff/pending with the
       errors of every corner (42.1% and 30.7% at sky130A 25 C, 7.6% and 7.2% at ihp-sg13g2 25 C).
   * - DR13
     - DIBL and swing depend on width, and a proof at one width cannot see it.
     - medium
     - Swing and DIBL are measured at all six fit widths, fitted as one value each, and proven at
       the five midpoints. The sky130A PMOS DIBL (0.0235 at 0.42 um to 0.0329 at 1.0 um) misses by
       13.4% and 14.6% and is left out.
     - The swing and DIBL rows of the devices bench at all four corners; sky130:spec:pmos_dibl on
       signoff/pending with its errors.
   * - DR14
     - Drain capacitance loses its junction on sky130A only (0.31 against 0.60 fF/um).
     - high
     - Every device of the step and the bench carries ad, as, pd and ps from the diffusion length of
       the kit description (0.265 um and 0.34 um), and the deck builder refuses a device line
       without them. Drain->CapPerWidth reads 0.610 and 0.615 fF/um on sky130A.
     - DeviceDecks.DeviceWithoutJunctionFails; Extraction.Sky130Inverter and Sg13g2Inverter
       (drain charge with Magic's extracted junctions of inv_1 against the formula's: 0.73% and
       0.00%, bound 5%); the drain_cap_per_width rows of the devices bench.
   * - DR15
     - The body current read as junction leakage is gmin.
     - medium
     - Every static deck of the cell step runs at gmin 1e-16 and again at 1e-17. The off-state decks
       of the step and the bench run at gmin 1e-15 and again at 1e-16, and the off current must
       agree within 1%. Because the source junction sits at 0 V and the ihp-sg13g2 PSP models take
       no gmin, I_S did not move at all for six of the eight types and corners (at most 0.019%
       elsewhere), and the report says that the check can then fail only for a current read at
       another terminal.
     - LeakageCheck tests; DeviceDecks.OffCurrentThatMovesWithGminFails (1.0099 and 0.9901 pass,
       1.0101 and 0.9899 fail, at both widths).
   * - DR16
     - ihp-sg13g2 finger counts read as width stretch the span to 11.84 um.
     - medium
     - The kit description names the finger parameter (``fingers = "ng"`` on ihp-sg13g2), and the
       device step reads every width a finger, so sg13g2_buf_8's w=5.92u ng=8 is eight fingers of
       0.74 um and the NMOS span is 0.42 to 0.77 um.
     - DeviceSpan.Sg13g2Buf8IsReadAsFingers (both buf_8 NMOS read as 0.74 um, and the report's span
       line reads 0.42 to 0.77 um with no 5.92 or 11.84); the devices_report.txt of each corner.
   * - DR17
     - With ``sta_cond_default_arcs_enabled 0``, OpenSTA 3.1 disables the single unconditional A1
       to Y arc of o21ai_2 and a21oi_1 and finds no path on either kit.
     - high
     - The rule is corrected in the datasheet (section 8) and on signoff/pending: side inputs are
       tied as constants, which disable the default and non-matching ``when`` arcs, and
       ``report_edges`` must show exactly one live arc a stage. The variable is not set.
     - Not built yet: the path script (ileff:paths:side_states on signoff/pending).
   * - DR18
     - Every positive-unate cell stopped at its settle measure: sky130_fd_sc_hd__buf_1's falling
       settle measure found a crossing at 17 ps, during the first edge, and read -60 ns.
     - high
     - Every measure (delay, slew, settle) looks for both crossings from the start of its own input
       edge (``td``). The start of the ramp is used, not the input threshold crossing, so negative
       delays at slow slews are kept.
     - Simulation.GlitchBeforeTheEdgeIsNotRead (a case deck whose output pulses before the edge
       reads 1.0 ns, 0.6 ns and 1.49 ns, where time zero gives -4.25, 0.3 and -4.005 ns);
       SmallCells.Sky130BufferIsCharacterised and Sg13g2BufferIsCharacterised; buf_1 of both kits
       in the CI sample at both corners, judged by signoff arcs.

2 Findings of the second review
===============================

The table below gives the five cases of the second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - At ngspice's default gmin of 1e-12 S across each drain junction, the supply current of
       sky130A inv_1 with A=0 reads 3.46 pW against 0.222 pW at gmin 1e-16 (a probe at 25 C).
       Held. The sign-off's own leakage check prints both figures.
     - high
     - Leakage decks run at gmin 1e-16 and again at 1e-17, and the two must agree within 1% in
       every state, or the run fails.
     - LeakageCheck tests (1% limit both ways, the 3.46 against 0.222 pW case); the signoff arcs
       leakage items of the committed sample, which print the kit at its configured gmin and at
       1e-15.
   * - R2-2
     - Drain capacitance would be fitted and proved on devices with no drain junction (ad = pd = 0).
     - high
     - Fit and proof decks write ad, pd, as and ps from the kit's diffusion length, and the deck
       builder refuses a device without them (DR14).
     - DeviceDecks.DeviceWithoutJunctionFails; Extraction tests; datasheet section 4.2.
   * - R2-3
     - Constraint searches would judge an output edge, not the settled state.
     - high
     - Not built yet. The rule is in the datasheet: pass is judged by the settled Q and Q_N, and
       removal by no output edge.
     - On signoff/pending (ileff:cells:constraint_pass).
   * - R2-4
     - Switching energy is listed as checked but never measured, so OpenSTA reports zero internal
       power. Held: the written Liberty has no internal_power group.
     - medium
     - Not built yet. The rule is in the datasheet: supply energy per output edge less leakage and
       the load's CV2, on the slew and load grid, with one hand-calculated point.
     - On signoff/pending (ileff:cells:internal_power).
   * - R2-5
     - OpenSTA's default arc (the slowest side state) would time a path whose side inputs select a
       faster state in ngspice.
     - medium
     - Not built yet. The rule is in the datasheet: side inputs are tied as constants in the netlist
       and the path deck, ``report_edges`` must show exactly one live arc a stage, and Ileff's timer
       picks the same when table. An earlier form of this rule set
       ``sta_cond_default_arcs_enabled`` to 0, which removes every path (DR17).
     - On signoff/pending (ileff:paths:side_states).

3 Findings while building
=========================

The table below gives the faults that the first characterisation runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - Both input edges in one transient leave the internal nodes in the state of the edge before.
       sky130A o21ai_2, B1 to Y rising with A1&!A2 at 87.8 ps and 8.342 fF, read 65.35 ps of slew
       after a falling edge and 66.97 ps from the operating point; the sign-off read 67.07 ps.
     - high
     - Each input edge is its own transient from the operating point of its initial state.
     - signoff arcs on the committed sample.
   * - P2
     - A default table that takes the slew of the slowest-delay state jumps where another state
       becomes the slowest, and no grid interpolates it: a centre of sg13g2_a21oi_1 missed by 16.7%.
     - high
     - The default table takes the slowest delay and the largest slew of its states at each point.
     - Characterisation reports (missed centres); signoff arcs.
   * - P3
     - ngspice's measures interpolate linearly between time points: a 153 ps slew read 1.1% high at
       a 40 ps maximum step and 0.14% high at 10 ps.
     - medium
     - The maximum step is a hundredth of the settling time in the first pass, and a twentieth of the
       smallest neighbouring output slew after it.
     - signoff arcs on the committed sample (grid points).
   * - P4
     - Halving both intervals of every missed centre left sg13g2_a21oi_1 at 25x13 points with 24
       centres still past 2.5% after three passes.
     - medium
     - The axis to cut is chosen from the curvature along each grid line, and an interval is cut
       into two to four parts by its predicted error.
     - Refinement tests; characterisation reports.
   * - P5
     - ABC's default mapper stops with status B on a Liberty without a buffer, such as the CI sample.
     - low
     - The Yosys script maps with ABC's classic map command.
     - tests/yosys/run.sh on every written Liberty.

4 Review of the changed cell step
=================================

The table below gives the findings of the separate reading of P1 to P4, the static deck, the pin
charge and the shared workers. ngspice probes on both kits were run for most of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - A rail check written as ``find v(y) at=`` the stop time fails in 17% of transients with "out
       of interval", since the last time point falls short of the stop time.
     - high
     - None needed: the check reads the output half a maximum step before the stop time.
     - Every pass deck of the committed sample.
   * - C2
     - Only centres are judged, so an error along an outer grid line can pass: sg13g2_a21oi_1, A1
       falling, read 6.4% (3.2 ps) at slew 57.6 ps and 1 fF in an emulation, with its cell centre
       at 0.9%.
     - high
     - The midpoint of every interval on the four outer grid lines is judged as well, and a miss
       there cuts its own interval.
     - Refinement.OuterLineMissCutsItsOwnAxis; Checks.CentresAndOuterLineMidpoints; signoff arcs.
   * - C3
     - Leakage from the supply alone leaves out the gate current that the ihp-sg13g2 models draw
       from inputs held high: sg13g2_a21oi_1 with A1&A2&B1 read 22.2 pW against 96.25 pW from all
       sources in the sign-off's own run, which passed the check all the same.
     - high
     - Leakage is the power of every source at a nonzero level.
     - Simulation.DeliveredPowerMatchesHandCalculation (1 Gohm and 2 Gohm loads, 4.86 nW); signoff
       arcs leakage items.
   * - C4
     - A first-pass step taken from the settling time at the largest load reads a 10 ps slew 17%
       high at 0.5 fF.
     - medium
     - None needed: the settling time is interpolated at the point's own load.
     - signoff arcs on the committed sample.
   * - C5
     - A window counted from the ramp start fails every slow-slew run.
     - medium
     - None needed: the window is counted from the end of the input ramp.
     - Every pass deck of the committed sample.
   * - C6
     - Cutting into four parts a pass leaves the grid unbounded (7, 25, 97 points an axis).
     - medium
     - An axis holds at most 25 points; the intervals furthest past the limit are cut first.
     - Refinement.AxesStayWithinTheirPointLimit; CI time on two cores in the closing run.
   * - C7
     - Near-zero delays judged on the percentage alone would be cut needlessly.
     - low
     - None needed: predictions use the same 2.5% and 1 ps rule as a miss.
     - IntervalExcess.NearZeroDelayUnderOnePicosecondStaysUnderTheLimit: delays of 0.5, 1 and
       2.5 ps are 25% off their chord but under 1 ps, and stay under the limit; the same shape 8.4
       times larger reaches 1.05.
   * - C8
     - Under taskset the hardware thread count gives eight workers on two cores; a failed run must
       stop every chain and leave its folder.
     - low
     - None needed: workers follow the affinity mask, each run has its own folder, and the first
       failure stops every chain with no Liberty written.
     - Workers.DefaultCountFollowsTheAffinityMask; Workers.FailedRunStopsEveryChainAndKeepsItsFolder
       (one worker, two chains, the second run of the first fails: no later run starts, and the
       error names the folder, which keeps its deck and log).
   * - C9
     - The PSP models of ihp-sg13g2 ignore gmin, so the gmin check there is always met.
     - low
     - None: the check guards sky130A, where it moves leakage up to 57 times, and cannot fail on
       ihp-sg13g2. The datasheet says so where the check is listed. ihp-sg13g2 has no leakage check
       of its own in the static deck; its inv_1 leakage is compared with a second deck in a test (F11).
     - LeakageCheck tests; SmallCells.Sg13g2InverterMatchesASecondDeck.
   * - C10
     - Pin charge integrated over the ramp alone reads 20% low.
     - low
     - None needed: the charge is integrated to the end of the window.
     - Simulation.CapacitorChargeOverSwingMatchesHandCalculation; signoff arcs capacitance items.
   * - C11
     - Each edge from its own operating point: found sound.
     - none
     - None.
     - signoff arcs.
   * - C12
     - The default table of slowest delay and largest slew: found sound, with the default table to
       be judged like the others.
     - low
     - None needed: the default tables are among the values that every check judges.
     - Characterisation reports.

5 Review of the first build
===========================

The table below gives the faults that a review of commit 59849f2 found, by running the program as a
new user would and by reading every source file. F1 and F13 are DR18 and DR17 of section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - ``ileff characterise --kit sky130 --cells buf_1 --passes 1`` stopped after the static deck with
       "settling time is not positive", so no positive-unate cell could be characterised.
     - high
     - DR18: every measure looks for its crossings from the start of its own input edge.
     - As DR18.
   * - F2
     - SIGINT to the ``ileff`` process alone exited 130, left its ngspice child running under init,
       and had already emptied the output folder.
     - high
     - SIGINT, SIGTERM and SIGHUP kill every ngspice child by its process id (a lock-free table that
       the handler reads; a child added after the signal is killed by its worker). Outputs are
       written beside the old ones and renamed when all are complete.
     - Program.InterruptEndsNgspiceAndKeepsEarlierOutput and
       Program.TerminateEndsNgspiceAndKeepsEarlierOutput: a signal while a pass deck runs leaves
       no ngspice process in the test's run folders, and the earlier Liberty and report byte for
       byte.
   * - F3
     - An output folder that could not be written was found after the simulation, as "internal
       error" with exit code 2.
     - medium
     - The run folder and every corner's output folder are made and written to before the first
       run; a failure is a plain error with exit code 1.
     - Program.UnwritableOutputFailsBeforeAnyRun (the folder's parent is a file, which stops root
       too; no run folder is made) and Program.UnwritableRunFolderFailsBeforeAnyRun.
   * - F4
     - A misspelt key (``min_lenght``) in a kit description passed silently.
     - medium
     - Every table of a kit description and a cell list rejects each key that the loader does not
       read, naming the file, line and key. [environment] stays free-form.
     - KitUnknownKey.MisspeltDeviceKey, TopLevel, InsideCorner and InsideCellList.
   * - F5
     - ``ileff`` ran only from the project root ("kits here: none" elsewhere), had no
       ``--version``, and recorded no ngspice version.
     - medium
     - Data folders come from the program's own path; ``--help`` shows them; ``--version`` prints
       the commit; the ngspice version is in each Liberty comment and report.
     - Program.FindsItsKitsFromAnotherFolder, HelpShowsTheDefaultFolders and VersionNamesTheCommit;
       the committed sample's headers.
   * - F6
     - A long pass printed nothing for minutes, and no line gave a total.
     - low
     - A line every 30 s while runs are busy gives decks done out of the most still possible,
       transients done out of those planned so far, and the time.
     - ``make sample`` output of the ``.ci/run`` of datasheet section 6.
   * - F7
     - No ``max_transition``, so OpenSTA never checked slews on the written Liberty.
     - medium
     - Each output pin gets ``max_transition`` (largest slew index) and the library
       ``default_max_transition`` (the smallest of them), described as table-range facts.
     - The committed sample; signoff liberty reads it with no warning.
   * - F8
     - With PDK_ROOT unset, 24 tests were skipped and the run passed.
     - high
     - A test that needs a kit fails when the kit is absent; no test is skipped.
     - ``env -u PDK_ROOT build/cmake/ileff_tests`` on commit 815873d: 34 of 302 tests fail and
       none is skipped.
   * - F9
     - The sign-off compares pin capacitance and leakage within a factor of 1.35 only: a copy with
       ``rise_capacitance`` doubled passed all unit tests.
     - high
     - A second, separately written ngspice deck of each kit's inv_1 (charge over swing, ``.op``
       supply and input currents) is compared with the written values within 1%. The rise and
       fall charges of inv_1 differ by 0.02% in that deck, because a full settled swing moves the
       same charge both ways, so a swap of the two cannot be seen; the two leakage states differ
       twelvefold (sky130A) and twofold (ihp-sg13g2).
     - SmallCells.Sky130InverterMatchesASecondDeck and Sg13g2InverterMatchesASecondDeck.
   * - F10
     - The interval order of the refinement, the worst pick among final checks, the larger-curvature
       pick, the settle-time interpolation in load and the step bracket had no test that fails when
       reversed or unclamped.
     - medium
     - The settle interpolation, the bracket and the smallest-of-four pick were moved out of the
       characteriser into grid.cpp so that they can be tested.
     - CapParts tests (excesses 1.5 and 3.0 in both orders, room for one cut, ties to the lower
       interval); FinalCentres tests (7 ps against 5 ps in the first and the last cell, 4.98% and
       5.04%, 1.99 and 2.01 ps); IntervalExcess.InnerIntervalTakesTheLeftBend and
       TakesTheRightBend; SettleAtLoad tests (off the grid, at the ends, held beyond them);
       Bracket and SmallestAround tests on a 3 x 4 grid whose values all differ (first, middle and
       last intervals of both axes, off the grid, on an inner grid line). Each was applied by hand
       to its reversed or unclamped pick and seen to fail.
   * - F11
     - The gmin check cannot fail on ihp-sg13g2, whose PSP models ignore gmin.
     - low
     - Stated where the check is listed (datasheet section 7, C9). ihp-sg13g2 has no leakage check
       of its own in the static deck.
     - SmallCells.Sg13g2InverterMatchesASecondDeck compares one kit's inv_1 leakage with a second deck.
   * - F12
     - ``ileff pending`` repeated a rule that ``signoff run`` already enforces.
     - low
     - The subcommand and its rules were removed, since nothing of the project's own was left in
       it; CI prints signoff/pending.
     - .ci/run output.
   * - F13
     - ``sta_cond_default_arcs_enabled 0`` removes every path in OpenSTA 3.1.
     - high
     - DR17.
     - As DR17.
   * - F14
     - Datasheet figures named "the code of this commit" and a CI time from an earlier commit.
     - low
     - Each figure names the commit and the command that made it.
     - Datasheet section 6.
   * - F15
     - C7 and C8 cited tests that did not exist, and DR11 a test that could not fail on a code
       change; rows said that a reviewer did something.
     - low
     - The tests were written (C7, C8, DR11) and the rows rephrased to say what was run.
     - The rows of C7, C8 and DR11.
   * - F16
     - The CI sample had no buffer, so the Yosys script used ABC's classic map instead of its
       default script (P5).
     - low
     - buf_1 is in the CI sample of both kits, and the comparator maps with ABC's default script.
     - tests/yosys/run.sh on every written Liberty; signoff arcs on buf_1.
   * - F17
     - Six mutants of a random draw (seed 20261220) survived every test: c004 (slew check deleted),
       c009 (item number off by two), c010 (heading repeats), c014 (``||`` made ``&&``), c015
       (``waitpid`` error not thrown) and c017 (bracket starts at 1).
     - medium
     - A test for each, each applied to its mutant by hand and seen to fail. The draw is a score and
       is not in CI.
     - c004: MeasureSlew tests; c009: LibertyParser.NamesTheItemOfAGarbledNumber; c010:
       ReportCharacterisation.ListsLeftOutCellsUnderOneHeading; c014: KitBroken.EmptyPortName and
       NumberAsPortName; c015: Program.WaitOnAProcessNotOursFails; c017: Bracket and
       SmallestAround tests.

6 Separate reading of the repairs
=================================

The table below gives the findings of a separate reading of the changed datasheet against the
requirements of section 5 alone, with ngspice probes on both kits and runs of the built program.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - N1
     - Two ``ileff`` runs on the same run root write the same run folders
       (runs/KIT/CORNER/CELL/pass1), so one can read the other's log.
     - medium
     - The run root is locked (flock) before the first run; a second program stops with exit code 1.
     - Program.RunFolderInUseFails.
   * - N2
     - After a signal ``ileff`` exited with code 130, so a shell loop over cells went on to the next
       cell.
     - medium
     - ``ileff`` ends by the same signal with its default action once its children are ended.
     - Program.InterruptEndsNgspiceAndKeepsEarlierOutput reads the signal's status.
   * - N3
     - ngspice in batch mode carries on after SIGINT (alive 25 s later in two of two probes), and the
       killed deck printed as FAILED.
     - medium
     - Children are killed with SIGKILL, which the datasheet now names; a deck ended by an interrupt
       prints as stopped.
     - Program interrupt tests.
   * - N4
     - A failed run leaves the earlier report in place with nothing to say that a newer run failed,
       and a failure at one corner discards the complete output of the others.
     - medium
     - None: the earlier output must stay until a new one is complete, and a failure note beside it
       would be a half-written result. The error on standard error names the run folder.
     - Program interrupt tests (earlier files kept).
   * - N5
     - A signal between the renames of two corners leaves a new 25 C file beside an old 340 K one.
     - medium
     - Interrupt signals are held while the files are renamed.
     - None beyond the interrupt tests; the window is too short to hit from a test.
   * - N6
     - Near ``max_capacitance`` the cell's own output slew passes ``max_transition`` (sky130A inv_1
       1.907 ns into 181.3 fF against 1.5 ns), and ``default_max_transition`` as the smallest over
       cells moves every pin's limit when a cell with a shorter grid is written.
     - low
     - None: both are table-range facts, and every cell of both kits shares one slew index. The
       datasheet says so.
     - Datasheet section 3.4.
   * - N7
     - A window opening at the ramp start could still take a Miller kick for the edge.
     - low
     - None needed: every crossing is qualified by direction towards the final rail, and the kicks
       seen in probes of buf_1, fa_1 and mux2_4 (down to -323 mV) move away from it. Negative delays
       (-62.9 ps on inv_1) are kept. The datasheet says so.
     - Simulation.GlitchBeforeTheEdgeIsNotRead; buf_1 in the CI sample.
   * - N8
     - The datasheet did not say where the settling time starts; taken from the ramp start at a
       1.5 ns slew, its hundredth is a 13.9 ps step that reads a buf_1 slew 6.7% high.
     - low
     - The datasheet states it: from the input threshold crossing at the smallest index slew, as
       built.
     - Datasheet section 3.2.
   * - N9
     - The deck upper bound counts three passes a cell, so a finished run can end at "9 of 12".
     - low
     - None: the line says "at most" and "planned so far", and the last line gives the totals.
     - ``make sample`` output.
   * - N10
     - The datasheet did not state unknown keys, ``--version`` or the defaults in ``--help``, and its
       figures came from the three-cell sample.
     - medium
     - Stated in section 2; section 6 holds the figures of the closing run.
     - Datasheet sections 2 and 6.

7 Findings of the device step
=============================

P6 to P9 were found while the device step was built. D1 to D12 come from a separate reading of
the built device step (commit c0b3b66) against the requirements and the plan alone, with runs of
the built program and the bench for the entries marked as run. D13 to D21 come from a separate
reading of its second part (commit 4d2635f) in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P6
     - sky130A flip-flops hold 0.36 um sky130_fd_pr__special_nfet_01v8 devices. A reader that
       matched nfet_01v8 as a part of the model name would put 0.36 um into the NMOS span, where
       nfet_01v8 at L = 0.15 um has no bin ("could not find a valid modelname" in a probe).
     - medium
     - Model names are matched whole, without regard to case.
     - DeviceSpan.Sky130SpecialNfetIsNotInTheSpan.
   * - P7
     - At ngspice's default abstol of 1e-12 A an ihp-sg13g2 NMOS off-state sweep point settled 4.3%
       away from the solution (1.058e-11 against 1.105e-11 A at 12 mV, W = 0.446 um), so the
       step's NMOS swing read about 1% low.
     - medium
     - The off-state decks of the step and the bench run at abstol 1e-18 A. The bench's results did
       not move between 1e-16 and 1e-20 or with reltol 1e-6.
     - The technology files of commit 7a8ac35: the ihp-sg13g2 25 C NMOS swing moved from 8.3475e-2
       to 8.4154e-2 V/dec, and its bench error from 1.05% to 0.25%.
   * - P8
     - An ngspice ``integ`` measure whose window starts after the transient ends prints
       ``from= nan`` and a value of 0 and reports no failure. A window that ends after the transient
       is cut at its end without a word.
     - medium
     - The log check fails a measure line whose value or window is not a number, and every charge
       must be positive. None for the cut window: the charge decks take the window end and the
       transient stop from the same value.
     - CheckLog.MeasureWindowThatIsNotANumberFails; DeviceDecks.FailedChargeMeasureStopsTheStep.
   * - P9
     - In the first bench deck the PMOS off gate was driven from its source node, which put gate
       leakage on the source meter (+2.2% on I_OFF).
     - medium
     - Every off-state gate has its own source in the step and the bench.
     - decks/device_off.sp and decks/devices_proof.sp; the off_current figure of the bench on the
       ihp-sg13g2 case file equals the step's midpoint error (7.60% and 7.22%).
   * - D1
     - The metres test ran two decks at once and expected the NMOS folder in the error, so it
       failed when the PMOS deck failed first (two of four runs).
     - high
     - The test runs one deck at a time.
     - DeviceRuns.Sky130WidthInMetresFailsWithTheModelError.
   * - D2
     - The datasheet had no device section, while README and DR2 and DR9 pointed to it.
     - medium
     - Datasheet section 4 gives the definitions, spans, proof and the fields of every kit and
       corner with their worst proof errors and the run that made them.
     - Datasheet section 4.
   * - D3
     - No test pinned least squares on relative error: the stack test accepted 0.7 +/- 0.014,
       which plain least squares (0.69425) also meets, and the DR2 test never checked rho.
     - medium
     - The tests pin the relative-error values: 0.6920114 and rho = 5.33159e-3 with a worst
       residual of -10.535%.
     - StackFit.UnequalErrorsPickTheWorstInBothOrders, DeviceFit.WideSky130SpanIsRefused.
   * - D4
     - The bench took its proof widths from the comment line that the fitting code writes, so a
       fault in the span reading (the 8.96 um total width of sg13g2_buf_8 read as one PMOS,
       accepted at -2.48%) would move the proof points with it.
     - medium
     - The bench reads the kit's cell netlists itself, with its own parser and the kit's finger
       parameter, and fails when the file's fit widths are not the cells' span within 0.01%.
     - ProofBench.GarbledOrMissingInputFails (a file with the PMOS span stretched to 8.96 um);
       DeviceSpan.Sg13g2Buf8IsReadAsFingers now also reads XP1 as 1.12 um.
   * - D5
     - A corner given twice made two runs share one folder, or wrote a file and then failed its
       rename.
     - low
     - A corner given twice is refused before any run, and a file staged twice is refused.
     - Program.DevicesCornerGivenTwiceFails.
   * - D6
     - The second-deck test fits at 1 um alone, which nothing explained.
     - low
     - Stated in DR2 and the datasheet: 1 um lies outside the sky130A NMOS span.
     - DeviceRuns tests.
   * - D7
     - Temperature and CharacterizedTemperature were never compared with the corner.
     - low
     - The bench fails when any of the three differs from the corner's temperature in K.
     - ProofBench.GarbledOrMissingInputFails (a 25 C file that says 340 K).
   * - D8
     - A field within 5% at the fit widths but past 5% at the midpoints stayed in the file, and
       only the sign-off row failed.
     - low
     - The drive decks also sweep the midpoint widths, and a field whose worst midpoint error passes
       5% is left out like one whose fit residual does. The bench measures the same points again
       with its own deck.
     - DeviceFit.MidpointErrorJustPastTheBoundIsRefused and MidpointChecksByHand; the midpoint table
       of each devices_report.txt.
   * - D9
     - The file names Gate->MinWidth among the fields that no simulation measures, though the kit
       description holds a minimum width.
     - low
     - None: the minimum width is a layout rule of the kit, not a figure of the project's runs, and
       no issue asks for it, so it is not written and the file says why.
     -
   * - D10
     - .ci/run did not check for Python 3.11, whose tomllib the bench needs.
     - low
     - .ci/run installs python3 with the other packages and stops when tomllib is missing.
     - .ci/run.
   * - D11
     - DR4 named no drive-deck test, and DR9 named no run for CMake's refusal.
     - low
     - DriveLog.UndeclaredTemperatureFails, and the run given in DR9.
     - DR4 and DR9.
   * - D12
     - A residual of exactly +5.0%, which the fit accepts, was counted in the row labelled "above
       +5.0%".
     - low
     - The row reads "+5.0% and above".
     - DeviceReport.ResidualOfExactlyFivePercentIsInTheTopRow.
   * - D13
     - The DR3 swing test compares a drain swing taken at the default gmin, while the step runs at
       1e-15 S, where a drain meter reads 0.0902 against 0.0900 V/dec at 1 um (run). A step that
       read the drain would pass it.
     - medium
     - DeviceDecks.Sky130DrainMeterStopsTheStep patches the step's off-state deck to the drain meter
       and expects the tenfold gmin check to stop the step (run: 3.25e-14 against 3.09e-14 A at
       0.42 um). DR3 and datasheet section 4 say which check guards what.
     - DeviceDecks.Sky130DrainMeterStopsTheStep.
   * - D14
     - The gate-charge comparison had a 25% bound set after its +20.2% was seen, so a fault between
       5% and 25% would pass (run: 101 biases give -0.10%).
     - medium
     - The test integrates the AC capacitance over 101 biases and holds it to the field's 5%. The
       11-bias figure that the issue names is printed and stands on signoff/pending.
     - SecondDeck.GateChargeAgainstSmallSignalCapacitance (-0.05% and -0.10%).
   * - D15
     - ihp-sg13g2 PMOS OffCurrent at 340 K is left out on its fit residual (5.3%) although its
       midpoint error is 4.4%.
     - medium
     - None: a fit whose residual passes 5% is refused by the rule of DR2 for every field. The
       pending row gives both errors. A least-worst-error pair was computed once outside the
       repository; that figure was removed after the second review (R3-7), because no command here
       makes it.
     - sg13g2:spec:pmos_off_current on signoff/pending.
   * - D16
     - The pending errors of the off current belong to the plan's two-point fit in log space, not
       to the best that the model can do; the plan's expected ihp-sg13g2 NMOS DIBL miss does not
       occur, because the plan's probe spanned 0.30 to 0.88 um and the cells span 0.42 to 0.77 um.
     - low
     - The pending rows name the fit and give its errors from the step's report. The best worst
       error of any value pair, from a grid search made outside the repository, was removed after
       the second review (R3-7). ihp-sg13g2 NMOS DIBL is written (2.87% and 2.74% in the bench).
     - signoff/pending; the devices bench.
   * - D17
     - OffCurrentFit.Sky130NmosCurrentsMissAtTheMidpoints only asserted a miss past 5%, which any
       fit of that table shows, and never wrote the file.
     - medium
     - The test pins the worst midpoint error (42.10%) and residual (66.46%) and checks that the
       technology file leaves both fields out and names them.
     - OffCurrentFit.Sky130NmosCurrentsMissAtTheMidpoints.
   * - D18
     - The off-state log check accepted any declared temperature at any analysis, so the gate sweep
       could run at T + 20 K unnoticed.
     - low
     - The log rules take the order of the analysis temperatures, and the off-state deck gives it.
     - CheckLog.AnalysesMustFollowTheDeclaredSequence; DeviceDecks.OffDeckDeclaresItsTemperatures
       (the half-drain point moved to 45 C fails).
   * - D19
     - OffCurrentFit.UnequalErrorsPickTheWorstInBothOrders kept the worst point in the middle,
       where reversing the order does not move it.
     - low
     - The worst point is the widest, index 2 forward and 0 backward.
     - OffCurrentFit.UnequalErrorsPickTheWorstInBothOrders.
   * - D20
     - The report's gmin note appeared only at a change of exactly zero and did not name the PSP
       models; the datasheet called the minimum off current a mean of widths.
     - low
     - The note is printed on every off-state table; the datasheet gives the geometric mean of the
       currents below the split.
     - devices_report.txt of each corner; datasheet section 4.1.
   * - D21
     - The datasheet's run times came from a run before this part (device step 17 s and 1 s).
     - low
     - Section 5 gives the closing ``.ci/run`` of this part.
     - Datasheet section 6.

8 Second review of the device step
==================================

A review of the device step at commit c97b76f ran the project as a new user would, recomputed
fields with separate decks and drew 24 random mutants of src/. R3-1 to R3-9 are its findings. The
draw itself is a score and is not part of CI. Each surviving mutant now has a unit test that fails
with it, which was checked by applying the mutant to a copy of the tree and running that test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R3-1
     - The technology file did not say that its fields hold only inside the fit widths. At W = 1 um
       a separate deck reads the sky130A NMOS R_EFF x W as 5.4846e-3 ohm m against the written
       5.9157e-3 ohm m, and the ihp-sg13g2 NMOS residuals rise steadily with width.
     - medium
     - Each file says, beside its fit widths, that every transistor field holds for one finger
       between the smallest and the largest fit width of its type and that a wider device is
       several fingers in parallel, and names both ends of each span. Datasheet section 4 says the
       same, and its section 7 row says that the 1 um test refits at 1 um alone.
     - TechnologyFile.RangeLineNamesBothEndsOfEachSpan; the committed technology files.
   * - R3-2
     - The report's histograms counted the fit residuals only, while the midpoint errors decide
       whether a field is written, and lost the width order that shows a trend.
     - low
     - Each field has a table in width order of the fit points and midpoints (measured, model,
       error), and a histogram of the midpoint errors beside the residual one, in 2.5% bins. The
       sky130A report went from 312 to 266 lines.
     - DeviceReport.ErrorOfExactlyFivePercentIsInTheTopRow; devices_report.txt of each corner.
   * - R3-3
     - The closing line of ``ileff devices`` counted fit entries, not fields (6 for 10 on sky130A),
       and told the user to list them on signoff/pending.
     - low
     - OffCurrent and MinOffCurrent count as two fields, the count is given by corner, and the
       line says that the technology file's comments and the report give the reasons.
     - TechnologyFile.OffCurrentCountsAsTwoFields and FieldFitsNameEveryFieldOnce; the closing run
       printed 10 fields for sky130A and 8 for ihp-sg13g2.
   * - R3-4
     - The device step's progress total grew during a run (6, 7, 9, 10 decks), because its runs
       gave the runner no planned total.
     - low
     - Every run of a fixed list counts itself until it is given out, a progress line is printed
       at the start, and each finished deck's line gives its number out of the total.
     - DeviceRuns.FirstProgressLineNamesTheFinalDeckCount; SmallCells.Sky130ProgressTotalHoldsFromTheFirstLine.
   * - R3-5
     - README section 4 said that the capacitance and off-state fields were not built, and the
       README did not say how to build or list the subcommands.
     - low
     - README sections 1 and 4 corrected.
     - README.
   * - R3-6
     - An empty PDK_ROOT was reported as "not set".
     - low
     - The kit loader, the devices bench and .ci/run say "set but empty".
     - KitBroken.EmptyVariable.
   * - R3-7
     - Datasheet section 4 held figures that named no run, and some that no command in the
       repository makes (a grid search and a relative-error fit of the off currents, a settling
       point at the default abstol, a Miller peak, the 38.6% of the dropped factor on the unit
       tests).
     - medium
     - Every figure names its command and commit, or was removed. The tests that make the Miller
       peak and the 1 um refit now print them, the dropped-factor figure comes from the fault patch
       applied to a copy, and the grid-search and relative-error figures were removed from the
       datasheet, signoff/pending and D15 and D16. Section 5 was rerun on the final commit.
     - Datasheet sections 4 and 6.
   * - R3-8
     - Seven mutants survived every unit test: c011 (delay table multiplied by the time unit
       instead of divided), c008 (empty string accepted for a required kit key), c025 (grid item
       that is not a number), c017 (progress total one high for each cell in progress), c018 (the
       "cell has no input" error deleted), c023 (the file's bias point written as 2 VDD) and c002
       (an interrupted wait retried once past its limit).
     - medium
     - One unit test for each. The kits' tie cells have no delay table and are refused by the
       Liberty reader first, so c018's test uses tests/cases/liberty/tie_conb_1.lib. The wait
       takes its limit as an argument, so a limit of 0 shows the bound.
     - SmallCells.*InverterTimingMatchesASecondDeck (c011), KitBroken.EmptyProcess and
       NumberAsCornerName (c008), GridFile.TextInTheSlewAxisThrows (c025),
       SmallCells.Sky130ProgressTotalHoldsFromTheFirstLine (c017),
       Characterise.CellWithoutInputIsRefusedByName (c018),
       TechnologyFile.BiasPointsAreHalfAndFullSupply (c023), WaitChild.NoAttemptLeftGivesUpBeforeWaiting
       (c002).
   * - R3-9
     - The unit tests left their scratch folders (about 1480 in one draw).
     - low
     - Every scratch folder lies under one root per test process, which a GoogleTest environment
       removes after the last test, passed or failed. A crash or a kill still leaves it.
     - ``ls /tmp | grep ileff-test`` before and after a run of the unit tests.
   * - R3-10
     - Found while the figures were checked against the reports: the datasheet said that the
       ihp-sg13g2 off currents grow more slowly than width, which holds for the PMOS only. The NMOS
       current per width rises from 1.76e-11 to 2.11e-11 A/um over 0.42 to 0.77 um at 25 C.
     - low
     - Datasheet section 4.2 and the sg13g2:spec:nmos_off_current row give each type's trend from
       the committed reports.
     - devices_report.txt of each ihp-sg13g2 corner.

9 Wire step
===========

The table below gives the release 2 findings that the wire step answers, and the faults found while
it was built. The figures of the tests and runs named here are in datasheet sections 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR19
     - ``extresist`` gives a straight wire as one resistor from via to via with its capacitance on
       one node, and splits no net without ``all``. A pi taken from it misses under a strong driver.
     - high
     - The layout is flattened and carries 15 plain labels that cut the wire into 16 pieces, and
       ``extresist all`` is run. The capacitance comes from a second extraction of the wire and its
       vias alone and is spread over the pieces by length.
     - WireStep.SixteenPiecesGiveThePiOfOneHundredTwentyEight (first layer of each kit at
       1600 um); WireStep.LongestWiresAgreeWithTheTechFile; the hand error columns of each
       wires_report.txt.
   * - DR20
     - The ``ext2spice`` netlist merges labelled nodes and drops the wire resistor, and ``port
       make`` on the wire ends crashes ``extresist``.
     - high
     - The tree is read from ``.res.ext`` (pieces and via stacks) and the wire-only ``.ext`` (node
       capacitance), and every label is a plain one. A missing label, a missing piece, a branch off
       an inner label, a garbled or empty file and a second node in the wire-only file stop the
       step with the file named.
     - WireSample.TreeMatchesFiles on the four committed extractions (the resistance between the
       wire's ends equals the sum of its stack and piece resistors read apart); WireExtraction
       tests on broken copies (tests/cases/wires/case_*).
   * - DR21
     - Under inv_1 even a poor pi plays back well, so the playback and the ``pi_exchange`` fault
       would pass a wrong model.
     - high
     - Every wire is drawn and played back under inv_1 and under buf_8 of its kit, and the fault
       is judged on ``spec:pi_delay``, whose worst case falls on a 1600 um wire under buf_8.
     - WireBench.Sg13g2PlaybackPassesAndExchangedPiFails; the ``pi_exchange`` fault of
       signoff/sg13g2.toml in the closing ``.ci/run``.
   * - DR26
     - A playback that ends the tree or the pi in the receiver's transistors counts the receiver
       twice, because C_far already holds its pin capacitance.
     - high
     - Both loads end in the receiver's Liberty pin capacitor and carry no receiver transistors.
       The bench checks that the pi file's receiver capacitance equals the Liberty's and that
       C_near + C_far equals the tree plus that capacitor.
     - The wires bench of both sign-off configurations; WireBench capacitance match cases
       (bench_receiver_past, bench_sum_past and the cases just inside them).
   * - B1
     - Magic writes a via stack as one resistor (13.8 ohm for mcon and via1 on sky130A met2)
       between the end label and a node at the same place, so no count of via resistors tells
       where the pin is.
     - medium
     - The reader follows resistors from each end label to nodes at exactly its coordinates, and
       the last such node is the pin. A stack without one fails.
     - WireExtraction.ChainedViaStack, NoDriverVia and NoReceiverVia.
   * - B2
     - The LEF pins put some via centres off Magic's 0.005 um grid (sky130_fd_sc_hd__buf_8 X at
       4.4175 um), so a drawn via edge would be rounded.
     - low
     - Via centres are snapped to the grid given in the kit description, and the sizes and pads
       are even multiples of it.
     - MagicLog.SnapPicksTheNearestGridPoint; the DRC count of every layout in the wire reports.
   * - B3
     - On ihp-sg13g2 a stacked via with 0.30 um pads leaves a Metal2 landing under the 0.144 um2
       minimum area (M2.d).
     - medium
     - The pads are 0.40 um on ihp-sg13g2. A layout with any DRC error stops the step.
     - WireStep.DrcErrorStopsTheStep, which draws the 0.30 um pads.
   * - B4
     - Magic appends .tech to every ``include`` of a tech file, so ihp-sg13g2's extract section is
       in ihp-sg13g2-extract.tech.
     - low
     - The tech reader resolves includes as Magic does and fails on one it cannot find.
     - WireTech tests with ``tests/cases/wires/tech_include*.tech``.
   * - B5
     - OpenSTA 3.1 sums the ``*CAP`` lines of a D_NET and ignores its total, so a wrong total would go
       unseen.
     - low
     - The writer's total is the sum of its ``*CAP`` lines, and a test holds them equal.
     - WireSpef tests.
   * - B6
     - A fresh fault tree recompiled every file of ``ileff`` even through ccache, because the
       generated version header's folder is in each build tree and reached every command line of
       the program's files.
     - medium
     - Only main.cpp sees the generated header, and ``make ileff BUILD=build/fault TARGETS=ileff``
       builds the faults with ccache based at the copy's root.
     - The fault build times of the closing ``.ci/run`` (datasheet section 6).
   * - B7
     - The first playback bench bounded its ngspice runs by wall-clock time-outs.
     - low
     - Each deck is bounded by its step count and its number of passes of doubled stop time, and
       the bench waits on its runs without a clock. An unsettled output after the last pass fails.
     - WireBench tests; the bench's own checks of settling and step count.

The table below gives the findings of the separate reading of the wire step's code against the
issue and the wire section of the plan alone, with Magic, OpenSTA and ngspice probes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - The layout script ran Magic's default DRC style, drc(fast), which holds no latch-up or tap
       rule, so a sky130A layout with both tap cells removed still counted no error.
     - medium
     - The flattened cell is checked with drc(full). The hierarchical layout is not checked,
       because inv_1 alone inside it shows tap errors that its neighbours clear.
     - WireStep.Sky130LayoutWithoutTapsFails; the DRC count of every layout in the wire reports.
   * - W2
     - The via stack was found by coordinates alone, so a cell node at the via centre would join
       the tree, and a stack cut short would drop a via, with no error. The hand check saw neither
       below 1600 um.
     - low
     - The stack resistance at each end of every wire must equal the sum of the layer's contacts
       in the tech file within 2%, so a lost via or a cell resistor in the stack stops the step.
     - HandGate tests; the stack columns of each wires_report.txt.
   * - W3
     - Limits without a test just past them: the 2% hand gate, the longest-wire pick in another
       order, the pi's near-capacitance floor, the bench's rail band, pass count and step count,
       its table interpolation, and a missing or garbled pin capacitance.
     - medium
     - The hand gate is a function of the results. Each limit has a case just inside and one just
       past, the bench's log and step checks are reached through its own functions, and its
       table now refuses loads out of order.
     - HandGate tests; WirePi.NearCapacitanceJust*; WireBench.InitialLevel*, FourPasses*,
       StepCount*, TreeJust*, RowAt*, GarbledTableFails;
       WireStep.PinCapacitanceMissingOrGarbledFails.
   * - W4
     - The OpenSTA test read SPEF written from hand-made trees, never the files of ``ileff wires``.
     - low
     - A test runs the step for one sky130A corner and reads its SPEF and Verilog back with the
       written Liberty.
     - WireSpefStep.Sky130StepOutputReadsBack.
   * - W5
     - The hand gate compared totals (stacks and pads in them), not the values per length that the
       issue names.
     - low
     - The gate judges the pieces' resistance and the capacitance per length at the longest wire,
       and the stacks apart (W2).
     - HandGate tests; WireStep.LongestWiresAgreeWithTheTechFile.
   * - W6
     - The SPEF test ran OpenSTA under a 120 s clock limit.
     - low
     - Removed. A run that does not end is left to the CI job's own limit.
     - WireSpef tests.
   * - W7
     - Comments joined with semicolons, one pointing to a review ID, and an interrupt message that
       named ngspice alone after Magic runs.
     - low
     - Reworded. The interrupt message names ngspice and Magic.
     - Reading of the named files.

10 Stage step
=============

The table below gives the release 2 findings that the stage step with the table driver answers,
and the findings of a separate reading of its code. The figures of the tests and runs named here
are in datasheet sections 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR22
     - D2M, a step-response metric, misses the wire delay of a slow driver on 1600 um falling
       stages, where the wire delay tends to the Elmore delay.
     - medium
     - The wire delay is the output-threshold crossing at the receiver node of a two-pole model
       matched to the node's first two voltage moments, driven by the driver's ramp, less the
       ramp's own crossing. Complex or positive poles stop the step.
     - StageWire.SlowRampGivesTheElmoreDelay (a 1600 um line under a ramp 1000 times its Elmore
       delay, within 1%); StageWire.StepGivesTheTwoPoleStepDelay;
       StageWire.SinglePoleGivesItsClosedForm; the stage_delay rows of the stages bench.
   * - DR23
     - Returning the total capacitance moves sky130A rising stages at 1600 um by less than 5%, and
       every stage at 400 um or less by at most 3.5%, so a fault stated on them could pass.
     - medium
     - The total_capacitance fault is stated on the falling outputs of the 1600 um wires and
       entered in signoff/sky130.toml against spec:stage_delay.
     - The total_capacitance [[fault]] of the sign-off (datasheet section 6).
   * - DR25
     - A Ceff reference that ends the tree in the receiver's transistors judges the receiver model,
       not Ceff, because the transistors load a short wire about 1 fF less than the pin
       capacitance up to the threshold.
     - high
     - The Ceff reference ends the tree in the same Liberty pin capacitor as the model. Its
       bisection runs from 0 to a bracket above the total and fails when it ends at either end.
       The stage delay is judged into the receiver's transistors, and the receiver term is printed
       for each case.
     - The stages bench of both sign-off configurations; StageBench tests.
   * - DR28
     - Two corners double every bench, and the first stage budget with both corners passed the
       60 minutes of CI.
     - high
     - CI stage cases take the grid's smallest input slew and two drivers a kit. The OpenSTA run
       and the Ileff model take under a second a kit. The fault build goes through ccache and reruns
       only the stage_delay row.
     - The timed ``.ci/run`` of datasheet section 6.
   * - DR29
     - A 50% threshold, 20 to 80% slew span or derate of 1 written as a constant passes every run on
       both kits, whose headers give exactly those values.
     - medium
     - Every threshold and the derate of the stage model come from the written Liberty's header.
     - StageCeff.CaseLibraryGivesTheHandAnswerNotTheFiftyPercentOne on tests/cases/stages/
       thresholds.lib (45 and 55% outputs, 10 to 90 and 30 to 70% slews, derate 0.5: 21.273 and
       28.526 fF against 33.191 fF at 50%); StageCeff.RampFromTheHeaderThresholdsAndDerate.
   * - DR30
     - The single-ramp Ceff may lose to OpenSTA's own calculator, whose wire delay in turn runs low
       at 1600 um, and ``dmp_ceff_two_pole`` gives zero wire delay with no warning.
     - medium
     - Every stage case is timed in OpenSTA 3.1 with ``dmp_ceff_elmore`` on the same Liberty and a
       SPEF of the same tree. The stage report prints its Ceff, driver delay, slew and wire delay
       beside Ileff's, and the stages bench prints both against ngspice. A warning, an unparsed
       line, a missing path or an arc of another delay stops the step.
     - StageSta tests (a real run, OpenSTA's driver delay against inv_1's table at its Ceff, and
       the log refusals); models/KIT/stages_report.txt; the stages bench report.
   * - S1
     - Every transition table of the case Liberty was constant, so a Ceff iteration that looked the
       slew up at the total instead of the running Ceff passed every unit test.
     - medium
     - The case Liberty gains slewed_inv, whose slew grows 2 ps/fF. Its hand iteration from 50 fF
       settles at the sixth update, within 0.1% of the fixed point.
     - StageCeff.LoadDependentSlewSettlesAtTheHandFixedPoint.
   * - S2
     - The 45% rising and 55% falling thresholds give the same fraction of the swing, so a model
       that read the rising threshold for both edges passed.
     - medium
     - A second hand case sets the falling threshold to 40% (60% of the swing) and checks the falling
       Ceff and wire delay.
     - StageCeff.FallingThresholdIsTheFallingOne.
   * - S3
     - OpenSTA's wire delay and slew were parsed but only checked to be positive. The pin's slew in
       the path is also the slowest over every arc into the pin, the constant-disabled ones
       included, so on o21ai_2 and a21oi_1 it is not the live arc's slew.
     - medium
     - The slew is read from the ``Driver waveform slew`` line of the live arc, and arcs of the
       path's delay that differ in Ceff or waveform stop the step. OpenSTA's wire delay must lie
       within 10% of Ileff's in the real-run test.
     - StageSta.SlewIsTheLiveArcsWaveform; StageSta.EveryCaseGetsItsFigures.
   * - S4
     - The two-pole response to a ramp was tested only at its limits (slow ramp, step), so a single
       pole at the Elmore time constant passed.
     - low
     - A ramp of the wire's own scale is checked against a fourth-order Runge-Kutta solution of the
       two-pole equation, and a single pole misses it by more than 1 ps.
     - StageWire.RampOfTheWiresOwnScaleMatchesANumericalSolution.
   * - S5
     - The bench report gave errors against ngspice for Ceff and the stage delay alone.
     - medium
     - Error columns of Ileff and OpenSTA against ngspice are added for the driver delay, slew and
       wire delay.
     - StageBench.ResultsGiveBothFiguresAsByHand (the table row); the stages bench report.
   * - S6
     - Leaving the short ihp-sg13g2 stages out of the cases also dropped their Ceff, their receiver
       term and any new measure of the miss that signoff/pending states.
     - medium
     - The cases are built and benched, and a ``left`` line after each marks its stage delay as left
       out of stage_delay_error_pct. The report prints them with the worst of their misses.
     - StageCases.LeftOutCaseIsBuiltWithItsReason; StageBench.LeftOutCaseIsReportedButNotJudged.
   * - S7
     - The listed-miss test passed whenever the figure stood at 5% or more with the pending row
       present, so a new miss on a long wire would have passed.
     - medium
     - The test case marks its 25 um cases as left out, judges the others against 5%, and requires
       the pending row exactly while a left-out case misses.
     - StageBench.Sg13g2StageDelayWithinFivePercent.
   * - S8
     - The bench judged whatever cases the stages file held, so a step that dropped every 1600 um
       case would pass.
     - medium
     - Every driver, output edge and input slew of the file must reach all eight wires of the kit as
       a case or a skipped case, unless ``--partial`` is given (the tests' three-wire files).
     - StageBench.CasesIntoOnlySomeWiresFailWithoutPartial.
   * - S9
     - A charge match or ramp that failed inside the iteration (a negative slew extrapolated below
       the grid) stopped the step without naming the case.
     - low
     - The iteration's errors name the case and the Ceff they were met at.
     - StageCeff.NegativeSlewFailsNamingTheCase.
   * - S10
     - Ileff and the bench place the pin's ``capacitance`` at the receiver, while OpenSTA uses
       rise_capacitance or fall_capacitance by edge; the loads differ by about 0.001 fF on sky130A.
     - low
     - None. The wire step's pi and the bench's Ceff reference use the same capacitor, so Ileff is
       judged on like terms; the difference is far below the printed digits of Ceff.
     - Read from the OpenSTA logs of the stage step.
   * - S11
     - A missing max_capacitance let every case through unnamed, arcs of one edge could carry
       different slew indices, another sta version was read as 3.1, and a stray end marker threw a
       library exception.
     - low
     - Each now stops the step with its cause named.
     - StageCases.MissingMaxCapacitanceFails; StageSta.StrayEndMarkerFails. The slew-index and
       version checks were read, not tested, because the written Liberty gives every arc of a cell
       one grid and the machine has one OpenSTA.
   * - S12
     - Stale test comments (a missing-trees run that was not made, a shielding check that was not
       there), an unused variable and a comment pointing to a review ID.
     - low
     - Reworded or removed.
     - Reading of the named files.
