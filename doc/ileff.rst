==============
Ileff datasheet
==============

Ileff fits the devices of open process kits into technology files and characterises their cells
with ngspice into Liberty (NLDM) that OpenSTA and Yosys read without a warning. Every value it
writes comes from its own runs on the kit's device models and the kit's plain SPICE netlists, the
same files that the sign-off simulates. The flow has five steps (devices, cells, wires, stages,
paths). The device step is built for the drive fields and the cell step for combinational cells,
and the other parts stand on signoff/pending with the rules of section 7.

1 Kits and corners
==================

Each kit is run at its nominal supply at 25 C and at 340 K (66.85 C). The table gives the kits and
corners that kits/ describes.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cells
     - Models
     - Geometry unit
     - VDD
     - Corners
   * - sky130A
     - sky130_fd_sc_hd
     - libs.tech/combined, section tt
     - um (the models set scale=1.0u)
     - 1.80 V
     - tt_025C_1v80, tt_340K_1v80
   * - ihp-sg13g2
     - sg13g2_stdcell
     - cornerMOSlv.lib, section mos_tt
     - m
     - 1.20 V
     - typ_1p20V_25C, typ_1p20V_340K

The Liberty header (units, delay and slew thresholds, slew derate) is read from the kit's own
Liberty of that process and supply, and written unchanged. Neither kit ships a 340 K library, so
both corners of a kit take the header of its 25 C library. Functions, pin directions, power pins,
footprint and area are read from the kit Liberty as facts; the index grid of a cell starts from the
kit's index values. No timing, power or capacitance value of a shipped library is read.

2 Simulation
============

A deck is a template in decks/ filled from the kit description. Each run has its own folder under
build/runs with the deck, the kit's start-up file (.spiceinit) and the log. A worker runs one ngspice
process at a time with ``set num_threads=1``, HOME set to the run folder, and PDK set where the kit
needs it. ``--jobs N`` starts N workers (default: every core); the runs of all cells and corners of
a kit share them.

A run has failed when ngspice exits non-zero, when the log holds an error, fatal, "no model
available", "could not find a valid modelname", "Timestep too small", "singular matrix" or
"simulation(s) aborted" line, when a measure fails that the template does not declare as allowed to
fail, when an expected value is missing, repeated or not a number, when an analysis runs at a
temperature that the template does not declare, or when the log is empty or garbled. A failed run
stops the step with its folder named, and nothing stands in for it.

``ileff`` finds kits/, decks/ and build/runs/ from its own path in the build folder, and
``--kits``, ``--decks`` and ``--runs`` override them; ``ileff characterise --help`` shows the
defaults, and ``ileff --version`` the commit that the program was built from (with ``-dirty`` when
the tree held changes). A kit description with a key that the loader does not read fails with the
file, line and key. Before the first run ``ileff`` makes the run folder and each corner's output
folder and writes a file into each, so a folder that cannot be written fails at once with exit code
1. It then locks the run folder, so a second ``ileff`` on the same folders stops with exit code 1
instead of sharing run folders.

The Liberty and report of every corner are written beside the old ones and renamed only when all of
them are complete, with interrupt signals held during the renames. A run that fails leaves every
earlier file as it was, for every corner. SIGINT, SIGTERM and SIGHUP end every ngspice process that
``ileff`` started with SIGKILL, by its process id (ngspice in batch mode carries on after SIGINT),
and ``ileff`` then ends by the same signal, so a calling shell stops too. While runs are busy, a
line at least every 30 s gives the decks and transients done out of those planned and the time
taken. Later passes are planned only when the pass before them ends, so the deck count is an upper
bound (one static deck and three passes a cell) and the transient count covers the decks known so
far. The ngspice version (``ngspice -v``) is written into each Liberty's header comment and each
report.

3 Combinational cells
=====================

3.1 Arcs and side states
------------------------

The arcs follow from the function. For each input, every state of the other inputs that makes the
output follow the input is a side state of the arc, and its edge sense follows from the function.
An arc with several side states gets a ``when`` table for each, and a default table that holds at
each point the slowest delay and the largest slew of its states. An arc whose states differ in
sense is non-unate.

3.2 Measurement
---------------

The table gives each measured figure and its definition.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - input waveform
     - straight ramp whose full swing lasts the index slew x derate / (upper - lower slew threshold)
   * - delay
     - input crossing its delay threshold to output crossing its own, each edge a transient of its
       own from the operating point of its initial state
   * - slew
     - time between the output's slew thresholds, divided by the derate
   * - pin capacitance
     - charge that the input source delivers from the operating point to the end of the window,
       over VDD, at the first grid point; the largest over side states, rise and fall apart
   * - leakage
     - power that every source at a nonzero level delivers (the supply and each input held high,
       whose gate current the ihp-sg13g2 models draw), in every input state at gmin 1e-16 S; it
       must agree within 1% with a second run at 1e-17 S, and the cell figure is the mean of the
       states

Every measure looks for its crossings from the start of its own input edge, so an output glitch
before that edge is never taken for it. The window opens where the input ramp begins, not where the
input crosses its threshold, because a delay can be negative at a slow input slew (in an ngspice
probe of finding N7 of the review table, sky130A inv_1 gave -62.9 ps at tt_025C_1v80, a 1.5 ns slew
and 0.5 fF). Each crossing is qualified by its direction and taken
towards the output's final rail, so a Miller kick early in the input ramp, which moves the output
away from its new rail, is not read either. The settling time runs from the input's threshold
crossing to the output entering the 1% band of its new rail, at the smallest index slew. Before this rule
sky130_fd_sc_hd__buf_1 stopped in its static deck: the falling settle measure of its second edge found
a crossing at 17 ps, during the first edge, and read a settling time of -60 ns.

Each transient runs until the output has settled: a static deck first measures, for each arc, the
time to settle within 1% of VDD at the smallest and largest load, and each window is 1.5 times that
time plus 20 ps. An output that is not within 2% of VDD of its rail at the end of a window fails
the run. ngspice's measures interpolate linearly between time points, so the maximum step is a
hundredth of the settling time in the first pass and a twentieth of the smallest output slew at the
neighbouring points after it.

3.3 Index grid
--------------

A grid starts from the kit's index values for the cell. After each pass the centre of every new
grid cell and the midpoint of every new interval on the four outer grid lines are simulated, and
each is compared with the mean of its grid neighbours (four corners, or two ends), which is the
bilinear estimate there. A point that misses by more than 2.5% and 1 ps (half of the sign-off bound
of 5% or 2 ps) cuts intervals into two to four parts by its error: a centre cuts the axes whose
curvature along the grid lines predicts the miss (both when neither does), and an outer midpoint
cuts its own interval. An axis holds at most 25 points, the intervals furthest past the limit being
cut first, and at most three passes are made. A cell whose final grid still holds a point past 5%
and 2 ps is left out of the Liberty and named in the report.

3.4 Range of the tables
-----------------------

Refinement adds points inside the starting grid only, so the tables of a cell span the kit's own
index range. The table gives the limits written from that range. They state where the tables hold;
they are not electrical limits of the cell.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - ``max_capacitance`` (output pin)
     - largest load index of the cell's grid, which is the kit's starting value
   * - ``max_transition`` (output pin)
     - largest input-slew index of the cell's grid, which is the kit's starting value; a slew past
       it at this pin drives the fanout's tables beyond their range
   * - ``default_max_transition`` (library)
     - the smallest ``max_transition`` of the written cells

Near ``max_capacitance`` a cell's own output slew can pass ``max_transition``: in an ngspice probe
of finding N6 of the review table, sky130A inv_1 rose in 1.907 ns into 181.3 fF at tt_025C_1v80,
against a largest slew index of 1.5 ns. OpenSTA then reports a slew
violation at that pin before a capacitance one, which is the intended reading: the fanout's tables
do not reach that slew.

4 Device parameters
===================

The device step (``ileff devices``) writes one technology file a kit and corner, in the field
layout of the Bulk45LVT technology model (section "Parameters for transistors"), with its comments,
its ``Name``, ``Vdd`` and ``Temperature`` lines and its field names, in SI units. The files are
models/KIT/CORNER/PROCESS_CORNER.model (sky130A_tt_025C_1v80.model and so on), each with a fit
report (devices_report.txt) beside it. This release writes the drive fields. The capacitance and
off-state fields are not measured yet, and each file names them in a comment. No simulation here
measures the gate pitch, the minimum width or any interconnect or standard-cell field, so none of
them is written, and the file says so.

4.1 Definitions
---------------

The table gives the definition of each written field. PMOS uses magnitudes, with source and body at
VDD.

.. list-table::
   :header-rows: 1

   * - Field
     - Definition
     - Fit
   * - Nmos->EffResWidth, Pmos->EffResWidth
     - I_EFF = (I(VG = VDD/2, VD = VDD) + I(VG = VDD, VD = VDD/2)) / 2, R_EFF = VDD / I_EFF x
       1 / (2 ln 2), field = R_EFF x W (ohm m)
     - R_EFF = field / W by least squares on relative error over the six fit widths
   * - Nmos->EffResStackRatio, Pmos->EffResStackRatio
     - R_EFF(n) / R_EFF(1) = 1 + (n - 1) x field, for n devices of one width in series with every
       gate at the same bias (NAND pull-down, NOR pull-up), bodies at their rail, the current taken
       at the rail-side source
     - least squares on the relative error of R_EFF(n) over n = 2 to 4 at the six fit widths
   * - Nmos->CharacterizedTemperature, Pmos->CharacterizedTemperature
     - the corner temperature in K
     -

The fit widths are six widths spaced geometrically over the single-device widths of every cell
listed in kits/NAME.cells.toml, read a finger. ihp-sg13g2 writes the total width with ``ng``, so
sg13g2_buf_8's w=5.92u ng=8 is eight fingers of 0.74 um; the kit description names that finger
parameter. The devices are the ones the cells use, matched by their whole model name, so the
0.36 um sky130_fd_pr__special_nfet_01v8 devices of the sky130A flip-flops are not in the NMOS span.
The table gives the spans.

.. list-table::
   :header-rows: 1

   * - Kit
     - NMOS (um)
     - PMOS (um)
     - Gate length (um)
     - Diffusion length (um)
   * - sky130A
     - sky130_fd_pr__nfet_01v8, 0.42 to 0.65
     - sky130_fd_pr__pfet_01v8_hvt, 0.42 to 1.0
     - 0.15
     - 0.265
   * - ihp-sg13g2
     - sg13_lv_nmos, 0.42 to 0.77
     - sg13_lv_pmos, 0.42 to 1.12
     - 0.13
     - 0.34

One deck a kit, corner and device type loads the models once, holds stacks of one to four devices,
and loops over the fit widths with ``alterparam`` and ``reset``, never ``alter``, so a binned
sky130A device takes the bin of its new width. One DC sweep a width gives both bias points. Every
device carries ad = as = W x L_diff and pd = ps = 2 (W + L_diff) from the diffusion length of the kit
description, and the deck reads back the width that the model received, which must equal the one
asked within 0.01%. The same deck also sweeps the five geometric midpoints of the fit widths,
which no fit uses. A field whose worst fit residual or worst midpoint error passes 5% is left out
of the file, named in its comments and in the report, and must then stand on signoff/pending with
its error. The report gives the span and the cells it came from, the currents and R_EFF of every
width, the stack ratios, each fitted value with a text histogram of its residuals, the midpoint
errors of each field, and the ngspice processes and DC points used.

4.2 Proof
---------

The proof is the devices bench of the sign-off (src/devices/proof_bench.py with
decks/devices_proof.sp), which ``signoff run`` starts at every corner with its own model header.
It reads the committed technology file, reads the cells' widths from the kit netlists with its own
parser, and fails when the file's fit widths are not that span or its Vdd and temperatures are not
the corner's. It then measures again at the five geometric midpoints of the fit widths, which no
fit saw, and at n = 2 to 4 there. R_EFF, the predicted values and the errors are evaluated in
the deck's own ``meas`` and ``let`` lines, so a fault in the fitting code cannot
cancel against the same fault in the proof. The stack prediction takes the measured single device
at the same width, so the stack row judges the ratio alone. Each figure is the worst relative
error over its points, and the locked rows hold each to 5%.

The table gives each written field with its worst proof error in parentheses. The values are
those of the technology files committed at commit 875e59e, which ``make devices`` wrote again byte
for byte in the ``.ci/run`` of section 5, and the errors come from the devices bench of that run's
``signoff run signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml``. Every drive field is
written at every corner, and none was left out.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Nmos EffResWidth (ohm m)
     - Pmos EffResWidth (ohm m)
     - Nmos EffResStackRatio
     - Pmos EffResStackRatio
   * - sky130A tt_025C_1v80
     - 5.9157e-3 (1.66%)
     - 2.2847e-2 (0.60%)
     - 0.7506 (0.94%)
     - 1.0219 (1.04%)
   * - sky130A tt_340K_1v80
     - 6.1833e-3 (1.29%)
     - 2.1260e-2 (0.91%)
     - 0.7796 (0.73%)
     - 1.0230 (0.85%)
   * - ihp-sg13g2 typ_1p20V_25C
     - 4.8497e-3 (1.97%)
     - 9.0799e-3 (0.38%)
     - 0.8500 (0.56%)
     - 1.0356 (0.80%)
   * - ihp-sg13g2 typ_1p20V_340K
     - 4.9586e-3 (1.93%)
     - 9.1194e-3 (0.48%)
     - 0.8520 (0.60%)
     - 1.0265 (0.78%)

A second deck checks R_EFF at W = 1 um at the 25 C corner of each kit: DeviceRuns tests run the
device step at that one width and compare both written fields with VDD / I_EFF / (2 ln 2) x 1 um
from the two currents of a separately written deck (tests/cases/decks/reff_KIT.sp), within 1%. The
step is fitted at 1 um alone for this, because 1 um lies outside the sky130A NMOS span, where
R_EFF x W is 5.48e-3 ohm m against the written 5.92e-3. With the 1/(2 ln 2) factor dropped both
tests fail by 38.6% (a run on the working tree before commit c0b3b66). The planted fault
``dropped_2ln2`` drops the same factor in a copy of the project, rebuilds ``ileff`` there in a fresh CMake tree and rewrites
the sky130A technology files, and the sign-off's nmos_eff_res_width row must then fail. In the run
of section 5 it read 40.9% at tt_025C_1v80.

5 Results
=========

The figures below come from one run of ``.ci/run`` on a clean clone of commit 875e59e, under
``taskset -c 0,1`` with HOME set to an empty folder. Its ``make test`` ran the unit tests, wrote the
technology files of both kits (``make devices``), characterised the CI sample (``make sample``) and
ran ``signoff run signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml`` on them. The
sign-off simulated one grid point and one point between grid points of every table, compared the
25 C tables with the kit's own, ran the devices bench at every corner and planted the
``dropped_2ln2`` fault.

The table gives the kit median errors and the checked table value that stands furthest towards the
sign-off bound of 5% or 2 ps, with both verdicts. The device proof errors are in section 4.2.

.. list-table::
   :header-rows: 1

   * - Kit
     - Kit median error (25 C, plain)
     - Furthest arcs item
     - Arcs items
     - Verdict
   * - sky130A
     - 6.27% of 8108 entries (buf_1 furthest, 12.2%)
     - 1.29% (3.28 ps), inv_1 rise delay between points at 340 K
     - 200 of 200 passed
     - SIGNOFF OPEN
   * - ihp-sg13g2
     - 4.01% of 6036 entries (inv_1 furthest, 6.37%)
     - 2.24% (1.23 ps), buf_1 fall slew between points at 340 K
     - 201 of 201 passed
     - SIGNOFF OPEN

Both verdicts are OPEN because every cell, field and row not built yet stands on signoff/pending;
the 340 K corners have no kit tables to compare. The characterisation reports beside each Liberty
give decks, transients, final grids and the worst between-point error of every cell. After three
passes sg13g2_a21oi_1 at 25 C keeps five points past the split limit of 2.5% and 1 ps (worst 2.74%,
4.61 ps) and sg13g2_inv_1 keeps two at 25 C and three at 340 K (worst 3.08%, 2.10 ps); all lie
within the sign-off bound, so the cells are written.

That ``.ci/run`` took 17 min 51 s in all. ``make test`` took 1070 s, of which the unit tests took
90 s, the device step 17 s for sky130A and 1 s for ihp-sg13g2, and the sample characterisation 332 s
for sky130A and 359 s for ihp-sg13g2, both corners at once. The planted fault took 79 s of the
sky130A sign-off, with its fresh build of ``ileff``. The Debian packages were installed already, so
the run does not include their download. The Liberty files written were byte for byte equal to the
committed sample, and so were the technology files.

``make models JOBS=2``, the main job, was last timed on commit 815873d, before the device step: it
took 13 min 30 s and wrote the four libraries byte for byte equal to the committed sample, since the
full lists equal the CI lists for now. ``signoff run signoff/KIT.toml -D set=full`` on both kits
then gave SIGNOFF OPEN with the same medians (6.27% and 4.01%) and every arcs item passed.

6 Verification
==============

Each figure is checked once, by the sign-off where it can be and by the project's own tests
otherwise. The table gives where.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - Bound
     - Where
   * - delay and slew, on and between grid points
     - fresh ngspice runs
     - 5% or 2 ps
     - signoff check arcs
   * - delay and slew median
     - kit tables at 25 C
     - 25% (plain netlists)
     - signoff check reference
   * - pin capacitance, leakage
     - fresh ngspice runs
     - factor 1.35
     - signoff check arcs
   * - delay and slew measures
     - RC steps by hand (ln 2 and ln 4 times tau)
     - 0.5%
     - Simulation tests
   * - pin charge measure
     - a 2 fF capacitor by hand
     - 0.5%
     - Simulation tests
   * - pin capacitance and leakage of inv_1, one corner a kit
     - a separately written ngspice deck of the same definitions (charge over swing, ``.op`` supply
       and input currents)
     - 1%
     - SmallCells tests on a 2 x 2 grid from tests/cases
   * - leakage against gmin
     - the same state at a tenfold lower gmin
     - 1%
     - every static deck on sky130A; LeakageCheck tests. The ihp-sg13g2 PSP models place no gmin on
       their junctions, so this check cannot fail there, and that kit has no leakage check of its
       own beyond the SmallCells test
   * - EffResWidth and EffResStackRatio
     - the devices bench's own deck at the midpoint widths, n = 2 to 4
     - 5%
     - signoff [[spec]] rows on the devices bench
   * - R_EFF at W = 1 um, 25 C, both device types
     - a separately written deck, currents by hand
     - 1%
     - DeviceRuns tests
   * - I_EFF to R_EFF
     - hand calculation (6492.13 ohm for 0.1 and 0.3 mA at 1.8 V)
     - 0.01 ohm
     - DeviceFit.EffectiveResistanceByHand
   * - Liberty read by OpenSTA and Yosys
     -
     - no warning
     - signoff check liberty
   * - Yosys maps a comparator on each Liberty written
     -
     - every cell mapped, no warning
     - tests/yosys/run.sh

7 Parts not built yet
=====================

The parts below are planned and stand on signoff/pending. Their rules are fixed here so that the
build follows them.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - capacitance and off-state device fields
     - Gate->CapPerWidth, Drain->CapPerWidth, and for both device types OffCurrent, MinOffCurrent,
       SubthresholdSwing, DIBL and SubthresholdTempSwing, fitted over the spans of section 4.1 and
       proven by the devices bench at the midpoints. Off-state fields take the source current with
       the body tied to the source, at gmin 1e-15 or lower with a tenfold check. The temperature
       swing is proven from runs at T - 5 K and T + 5 K.
   * - drain capacitance
     - Every fit and proof device already carries ad, pd, as and ps from the kit's diffusion length
       (section 4.1); one point of each kit is to be checked against a Magic extraction of the
       kit's inv_1.
   * - flip-flop constraints
     - A setup, hold, recovery or pulse-width point passes when Q and Q_N settle to the new state and
       hold it; a removal point passes when the old state holds with no output edge. A missing edge
       alone never decides.
   * - internal power
     - internal_power tables per arc on the slew and load grid: supply energy per output edge less
       leakage over the window and the load's CV2 where the supply charges it, with one point
       checked against a hand calculation.
   * - path timing
     - Every side input is tied to its non-controlling constant in the Verilog netlist and the path
       deck. Constants alone disable the default arc and every other ``when`` arc of the pin in
       OpenSTA 3.1, and the path script checks with ``report_edges`` that exactly one arc a stage is
       live; Ileff's own timer picks the same table. ``sta_cond_default_arcs_enabled`` must stay at
       its default: set to 0, it also disables the single unconditional A1 to Y arc of o21ai_2 and
       a21oi_1, and no path is found on either kit.
   * - three-state cells
     - The output is held at the opposite rail through a resistor released at the enable edge, and
       disable is measured against a pull resistor.
