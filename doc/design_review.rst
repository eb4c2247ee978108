=====================
Ileff design review
=====================

Each finding against the plan is listed with the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. DR1 to DR11 come from the design review of the
architecture. R2-1 to R2-5 come from the second review of the plan, which was made by reading
alone; each was then run at the shortest scale that shows it where its part exists. P1 to P5 were
found while the characteriser was built. C1 to C12 come from a review of those changes to the cell
step by a reviewer who saw only the requirements and the plan. A part that is not built yet is named
as such, and its rows stand on signoff/pending.

1 Findings of the architecture review
=====================================

The table below gives DR1 to DR11.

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
     - Not built yet: the device step (release 1). The fit span rule stands in the plan.
     - On signoff/pending (ileff:devices:technology_file and the [[spec]] rows).
   * - DR3
     - Off-state fields read body leakage from the drain current.
     - high
     - Not built yet: the device step.
     - On signoff/pending.
   * - DR4
     - The first failed-run rule rejects bisections and temperature sweeps.
     - high
     - Each deck template declares its may-fail measures and its temperatures; the log check
       accepts only those. Built for the log check; no bisection deck exists yet.
     - test_logcheck.cpp: every failure kind fails a real ngspice log, a declared may-fail measure
       and a declared temperature pass, undeclared ones fail, garbled and empty logs fail. The
       dfxtp_1 setup search is not built (signoff/pending).
   * - DR5
     - The temperature-swing proof at T + 15 K misses by physics.
     - high
     - Not built yet: the device proof bench.
     - On signoff/pending (ileff:devices:proof_bench).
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
     - Not built yet: no [[fault]] exists.
     - On signoff/pending (ileff:faults rows).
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
     - Characterise.CommittedReportsHoldOneDeckACellAndPass reads the committed reports.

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
     - Not built yet. The rule is in the datasheet: fit and proof decks write ad, pd, as and ps from
       the kit layouts.
     - On signoff/pending (ileff:devices:drain_junctions).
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
     - Not built yet. The rule is in the datasheet: the path script sets
       sta_cond_default_arcs_enabled to 0 and ties side inputs, and Ileff's timer picks the same
       when table.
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

The table below gives the findings of the review of P1 to P4 and of the static deck, the pin
charge and the shared workers. The reviewer ran ngspice probes on both kits for most of them.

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
     - GridSplit and interval tests.
   * - C8
     - Under taskset the hardware thread count gives eight workers on two cores; a failed run must
       stop every chain and leave its folder.
     - low
     - None needed: workers follow the affinity mask, each run has its own folder, and the first
       failure stops every chain with no Liberty written.
     - Closing CI run under ``taskset -c 0,1``.
   * - C9
     - The PSP models of ihp-sg13g2 ignore gmin, so the gmin check there is always met.
     - low
     - None: the check is harmless there and guards sky130A, where it moves leakage up to 57 times.
     - LeakageCheck tests.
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
