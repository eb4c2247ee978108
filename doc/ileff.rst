===============
Ileff datasheet
===============

Ileff fits the devices of open process kits into technology files and characterises their cells
with ngspice into Liberty (NLDM) that OpenSTA and Yosys read without a warning. Every value it
writes comes from its own runs on the kit's device models and the kit's plain SPICE netlists, the
same files that the sign-off simulates. The flow has five steps (devices, cells, wires, stages,
paths). The device step is built for the transistor fields of the technology model, the cell
step for combinational cells, the wire step for the loads of release 2 and the stage step for its
table driver, and the other parts
stand on signoff/pending with the rules of section 8.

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
earlier file as it was, for every corner. SIGINT, SIGTERM and SIGHUP end every ngspice and Magic process that
``ileff`` started with SIGKILL, by its process id (ngspice in batch mode carries on after SIGINT),
and ``ileff`` then ends by the same signal, so a calling shell stops too. A progress line at the
start, at least every 30 s while runs are busy and at the end gives the decks and transients done
out of those planned and the time taken, and the line of each finished deck gives its number out
of the same total. The device step knows every deck before it starts, so its total holds from the
first line. The cell step plans a later pass only when the pass before it ends, so its deck count
is an upper bound (one static deck and three passes a cell) that falls as cells finish early, and
its transient count covers the decks known so far. The ngspice version (``ngspice -v``) is written into each Liberty's header comment and each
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
report (devices_report.txt) beside it. This release writes the drive, capacitance and off-state
fields of both device types. No simulation here measures the gate pitch, the minimum width or any
interconnect or standard-cell field, so none of them is written, and the file says so.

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
   * - Gate->CapPerWidth
     - charge that the input source delivers to an unloaded inverter with the P/N ratio of the
       kit's inv_1 over a full swing (0 to VDD in 1 ns, 2.1 ns integrated), over VDD (Wn + Wp)
       (F/m)
     - through the origin by least squares on relative error over six scale factors of inv_1
   * - Drain->CapPerWidth
     - charge into the joined drains of an off NMOS and an off PMOS over the same swing, over
       VDD (Wn + Wp) (F/m)
     - as Gate->CapPerWidth, from the same transients
   * - Nmos->OffCurrent, Nmos->MinOffCurrent (and Pmos)
     - I_OFF = I_S at VDS = VDD and VGS = 0, body tied to the source, at gmin 1e-15 S;
       model max(OffCurrent x W, MinOffCurrent) (A/m and A)
     - two-point fit in log space over the six fit widths: the narrowest widths up to a split take
       the geometric mean of their currents as the minimum, the rest set OffCurrent, and the split
       with the least squared logarithmic error is kept
   * - Nmos->SubthresholdSwing (and Pmos)
     - 1 / slope of the least-squares line of log10 I_S against VGS from 0 to VDD/10 in
       11 steps at VDS = VDD (V/dec)
     - one value by least squares on relative error over the values at the six fit widths
   * - Nmos->DIBL (and Pmos)
     - S x log10(I_OFF(VDD) / I_OFF(VDD/2)) / (VDD/2), S measured at the same width (V/V)
     - as SubthresholdSwing
   * - Nmos->SubthresholdTempSwing (and Pmos)
     - dT / dlog10(I_OFF) from the least-squares line of log10 I_OFF over T - 20, T - 10,
       T + 10 and T + 20 K (K/dec)
     - as SubthresholdSwing
   * - Nmos->CharacterizedTemperature, Pmos->CharacterizedTemperature
     - the corner temperature in K
     -

The fit widths are six widths spaced geometrically over the single-device widths of every cell
listed in kits/NAME.cells.toml, read a finger. ihp-sg13g2 writes the total width with ``ng``, so
sg13g2_buf_8's w=5.92u ng=8 is eight fingers of 0.74 um; the kit description names that finger
parameter. The devices are the ones the cells use, matched by their whole model name, so the
0.36 um sky130_fd_pr__special_nfet_01v8 devices of the sky130A flip-flops are not in the NMOS span.
The table gives the spans. Every field of the file holds for one finger between the smallest and
the largest fit width of its type, and a wider device is taken as several fingers in parallel. Each
technology file says so beside its fit widths and names both ends of each span. Outside the span
the fields are not proven. At W = 1 um, above the sky130A NMOS span, the step refitted at that width
alone gives an NMOS R_EFF x W of 5.4848e-3 ohm m against the written 5.9157e-3 ohm m (section 4.2).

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
which no fit uses.

The off-state deck of a kit, corner and type follows the same width loop. Every terminal of its
device has its own source, so the source meter reads I_S alone. The drain current of a sky130A
NMOS at VGS = 0 is mostly gmin current into the body at ngspice's default gmin of 1e-12 S (DR3),
and a swing read from it there misses the source's by far more than 5% (section 4.2 gives the
second deck's figures). The deck runs at gmin 1e-15 S, and at abstol 1e-18 A because the default
abstol of 1e-12 A lies above the sky130A off currents at 25 C (the smallest in the reports is
2.36e-15 A) and within a factor of ten of the smallest ihp-sg13g2 one (7.38e-12 A). At gmin 1e-15 S the body current is 1.8e-15 A at 1.8 V, about 6% of the 3.0e-14 A off
current of a 0.42 um sky130A NMOS, so a swing read at the drain would no longer show the fault
plainly. The deck therefore runs each width again at gmin 1e-16 S, and the step stops when I_OFF
moves by more than 1%. A deck patched to read the sky130A drain stops there
(DeviceDecks.Sky130DrainMeterStopsTheStep). The source junction sits at 0 V, where gmin carries
next to no current, and the ihp-sg13g2 PSP models take no gmin, so the source current moved by at
most 0.019% on every corner (the reports of ``make devices`` in the run of section 6). The deck
sets its temperatures with ``option temp`` after each operating point. The log check is given the order of its analyses (T
for the gate sweep, the half-drain point and the gmin point, then T - 20, -10, -5, +5, +10 and
+20 K), and fails an analysis at any other temperature or out of that order.

The charge deck of a corner holds an unloaded inverter and an off pair, both at the P/N ratio of
the kit's inv_1 (sky130A 0.65 and 1.0 um, ihp-sg13g2 0.74 and 1.12 um), and scales both widths
by six factors spaced geometrically from the larger of the two smallest ratios to the smaller of
the two largest, so every device stays inside its own span, and by their five midpoints. Every
device carries its drain and source area and perimeter. The sky130A hd netlists carry none, and
the models then leave out the junction, so the drain charge would lose its junction part (DR14).
A field whose worst fit residual or worst midpoint error passes 5% is left out of the file, named
in its comments and in the report, and must then stand on signoff/pending with its error.

The report gives the span and the cells it came from, and for each field its value, whether it is
written, and a table in width order (scale order for the capacitances) of the fit points and the
midpoints between them, with the measured value, the model's value and the error at each. The fit
residuals and the midpoint errors are counted side by side in a text histogram of 2.5% bins, and
the midpoint errors decide whether the field is written together with the residuals. The heading
gives the ngspice processes, DC points and transients used.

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

The table gives each drive field with its worst proof error in parentheses. The values have not
changed since commit 875e59e (the files have gained comment lines since), ``make devices`` wrote
the committed files again byte for byte in the ``.ci/run`` of section 6, and the errors come from the devices bench of that run's ``signoff run
signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml``. Every drive field is written at
every corner, and none was left out.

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

The same bench proves the capacitance and off-state fields. The off-state devices sit in the
drive deck beside the stacks, and the charge transients run in a deck of their own
(decks/devices_proof_cap.sp). The bench computes the inverter's scale factors from its own reading
of inv_1 and fails when the file's line differs from them by more than 0.01%. Capacitances are
measured at the five midpoints of the scale factors, and off current, swing and DIBL at the
midpoint widths, from the source current at gmin 1e-15 S and abstol 1e-18 A. Every off-state
point is run again at gmin 1e-16 S and must agree within 1%. The temperature swing comes from a
pair of runs at T - 5 K and T + 5 K, which no fit used, because the swing of an activated current
grows as T squared and a single point 15 K above the corner reads about 9% more (DR5). The log must
hold exactly those two temperatures besides the corner's. A field that is left out of the file
prints no figure, and its row stands on signoff/pending with the step's midpoint error.

The table gives each capacitance and off-state field with its worst proof error in parentheses,
or the step's worst midpoint error where the field is left out. The values have not changed since
commit 7a8ac35, the ``.ci/run`` of section 6 wrote the committed files again byte for byte, and the
errors come from the devices bench of that run. OffCurrent and MinOffCurrent are
written or left out together.

.. list-table::
   :header-rows: 1

   * - Field
     - sky130A tt_025C_1v80
     - sky130A tt_340K_1v80
     - ihp-sg13g2 typ_1p20V_25C
     - ihp-sg13g2 typ_1p20V_340K
   * - Gate->CapPerWidth (F/m)
     - 1.251e-09 (0.28%)
     - 1.273e-09 (0.26%)
     - 2.015e-09 (0.07%)
     - 2.013e-09 (0.06%)
   * - Drain->CapPerWidth (F/m)
     - 6.104e-10 (1.34%)
     - 6.150e-10 (1.33%)
     - 8.215e-10 (0.69%)
     - 8.258e-10 (0.69%)
   * - Nmos->OffCurrent (A/m)
     - left out (42.1% at the midpoints)
     - left out (31.9% at the midpoints)
     - left out (7.6% at the midpoints)
     - left out (6.6% at the midpoints)
   * - Pmos->OffCurrent (A/m)
     - left out (30.7% at the midpoints)
     - left out (25.8% at the midpoints)
     - left out (7.2% at the midpoints)
     - left out (fit residual 5.3%, 4.4% at the midpoints)
   * - Nmos->SubthresholdSwing (V/dec)
     - 0.0871 (1.81%)
     - 0.09938 (1.81%)
     - 0.08415 (0.25%)
     - 0.09424 (0.31%)
   * - Pmos->SubthresholdSwing (V/dec)
     - 0.07769 (0.07%)
     - 0.08917 (0.25%)
     - 0.09107 (1.80%)
     - 0.1018 (1.68%)
   * - Nmos->DIBL (V/V)
     - 0.04032 (0.47%)
     - 0.04216 (0.64%)
     - 0.02848 (2.87%)
     - 0.03081 (2.74%)
   * - Pmos->DIBL (V/V)
     - left out (13.4% at the midpoints)
     - left out (14.6% at the midpoints)
     - 0.03577 (1.27%)
     - 0.03585 (1.32%)
   * - Nmos->SubthresholdTempSwing (K/dec)
     - 30.86 (2.97%)
     - 40.18 (2.93%)
     - 43.98 (0.58%)
     - 52.59 (0.60%)
   * - Pmos->SubthresholdTempSwing (K/dec)
     - 20.11 (4.24%)
     - 26.21 (4.01%)
     - 47.09 (1.62%)
     - 55.54 (1.30%)

The off-current model cannot follow the kits' narrow devices (DR12). The currents below come from
the committed fit reports, which ``make devices`` wrote again byte for byte in the run of section
5. On sky130A the NMOS currents grow faster than width, from 3.02e-14 A at 0.42 um to 1.13e-13 A at
0.65 um at 25 C, and the plan's fit misses by 42.1% at the midpoints. The sky130A PMOS current is
not even monotonic in width (2.36e-15 A at 0.42 um, 5.85e-15 A at 0.59 um, 4.57e-15 A at 1.0 um).
On ihp-sg13g2 the NMOS current per width rises from 1.76e-11 A/um at 0.42 um to 2.11e-11 A/um at
0.77 um and the PMOS one falls from 4.67e-11 to 4.01e-11 A/um over 0.42 to 1.12 um (25 C). Both
miss by 6.6% to 7.6%, except the PMOS at 340 K, whose midpoints lie within 4.4% but whose fit
residual at 1.12 um is 5.3%. The sky130A PMOS
DIBL runs from 0.0235 at 0.42 um to 0.0329 at 1.0 um at 25 C, so one value misses by 13.4% and
14.6% at the midpoints (DR13). Each report prints the measured values at every width beside the
fitted model, so a user of the file sees how far it holds.

Second decks check one point of each off-state and capacitance kind at the 25 C corner of each
kit. The SecondDeck tests run the device step at W = 1 um and the inverter at inv_1's own widths,
and compare the written file with separately written decks (tests/cases/decks/off_KIT.sp and
gate_ac_KIT.sp). The table gives the figures that these tests printed in the run of section 6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - sky130A
     - ihp-sg13g2
     - Bound
   * - NMOS swing, written against two source currents at VGS = 0 and VDD/10, default gmin
     - 0.0900 against 0.0900 V/dec
     - 0.0837 against 0.0837 V/dec
     - 5%
   * - the same from the drain current
     - 0.1718 V/dec, must miss
     - not judged (PSP takes no gmin)
     - more than 5%
   * - NMOS I_OFF, written OffCurrent x 1 um against a ``.op`` source current at gmin 1e-15 S
     - 2.0537e-13 against 2.0537e-13 A
     - 2.2794e-11 against 2.2794e-11 A
     - 1%
   * - Gate->CapPerWidth against the AC input capacitance at 101 biases, trapezoid over the swing
     - -0.05%
     - -0.10%
     - 5%
   * - the same at the 11 biases of every tenth point, printed only
     - -6.3%
     - +20.2%
     - 5%, missed

At 11 biases one bias falls on the Miller peak at the switching point, and the trapezoid misses.
The same test prints the peak: the input capacitance of the unloaded ihp-sg13g2 inverter reaches
19.63 fF at 0.6 V against 2.75 fF at 0 V and 2.59 fF at 1.2 V in the run of section 6. The 11-bias comparison therefore stands on
signoff/pending, and the test judges the 101-bias integral.

The swing row runs at the default gmin, so it cannot catch a step that reads the drain at the
step's own gmin of 1e-15 S. DeviceDecks.Sky130DrainMeterStopsTheStep runs the step on an off-state
deck patched to the drain meter, which must stop at the tenfold gmin check.

One point of each kit checks the drain junction against Magic. Extraction.Sky130Inverter and
Sg13g2Inverter extract the kit's inv_1 with tcl/extract_inv.tcl and the kit's magicrc, read the
area and perimeter of the output-side junctions, and compare the drain charge of the off pair at
inv_1's widths with those junctions against the charge with W x L_diff and 2 (W + L_diff), within
the 5% bound of the field. In the run of section 6 the tests printed these figures. The sky130A
layout's diffusion is 0.26 um long against the kit description's 0.265 um (ad 0.169 against
0.172 um2 for the NMOS), and the charges differ by 0.73%. The ihp-sg13g2 layout's
junctions equal the formula's exactly, so there the charges agree to the printed digits.

A second deck checks the R_EFF arithmetic at W = 1 um at the 25 C corner of each kit. The DeviceRuns
tests refit the device step at that one width alone and compare both fields of that refit with
VDD / I_EFF / (2 ln 2) x 1 um from the two currents of a separately written deck
(tests/cases/decks/reff_KIT.sp), within 1%. They do not check the committed fields, whose spans end
below 1 um on sky130A: the refit NMOS field is 5.4848e-3 ohm m against the committed
5.9157e-3 ohm m. With the 1/(2 ln 2) factor dropped (tests/faults/dropped_2ln2.patch applied to a
copy of commit 931dc3c, then ``ileff_tests --gtest_filter='DeviceRuns.*SecondDeck*'``) both tests
fail by 38.6% on both types, the factor 2 ln 2. The planted fault
``dropped_2ln2`` drops the same factor in a copy of the project, rebuilds ``ileff`` there in a fresh CMake tree and rewrites
the sky130A technology files, and the sign-off's nmos_eff_res_width row must then fail. In the run
of section 6 it read 40.9% at tt_025C_1v80.

5 Wires and stages
==================

Each kit has eight wires: its two routing layers at 25, 100, 400 and 1600 um. ``ileff wires``
draws each one in Magic (tcl/wires.tcl) between a driver and a receiver inv_1 and extracts it into
an RC tree, which it reduces to a pi model at every corner and writes as SPEF. The same wire is
drawn a second time with buf_8 of the kit driving, for the playback of section 5.3.

.. list-table::
   :header-rows: 1

   * - Kit
     - Layers and minimum width
     - Via stack from the pin layer
     - Tap cells
   * - sky130A
     - met1 and met2, 0.14 um
     - mcon (met1); mcon and via1 (met2)
     - sky130_fd_sc_hd__tapvpwrvgnd_1 beside each cell
   * - ihp-sg13g2
     - Metal2 and Metal3, 0.20 um
     - Via1 (Metal2); Via1 and Via2 (Metal3)
     - none; the cells hold their own

5.1 Layout and extraction
-------------------------

The wire runs straight at the height of the receiver's input pin, from a via on the driver's
output pin (the rightmost rectangle of the pin in the kit LEF that holds the via) to a via on the
receiver's input pin, and its length is the distance between the two via centres. Via centres
are snapped to Magic's 0.005 um grid. The wire carries 17 plain labels, one on each via and 15
evenly spaced between them, so ``extract all``, ``ext2sim`` and ``extresist all`` give 16 pieces.
No port is made, because a port on the wire crashes ``extresist``. The layout is flattened into a
new cell, which Magic's full rule deck checks before extraction. The fast deck that Magic loads
first holds no latch-up or tap rule, and a cell checked alone inside the hierarchy shows tap errors
that its neighbours clear. The error count is printed, and any error stops the step.

The tree is read from the ``.res.ext`` file. It runs from the driver pin through the driver's via
stack, which Magic writes as one resistor from the end label to a node at the same place, over the
16 pieces and through the receiver's stack to the receiver pin. The cells' own li1 or Metal1
between their pins and their drains is left out. The wire's capacitance comes from a second
extraction of the wire and its vias alone (the node capacitance of the ``.ext`` file), spread over
the pieces by length with half of each piece at either end. A 128-piece cut of the 1600 um wire of
each kit's first layer gives a pi within 1% of the 16-piece one (WireStep tests).

The extracted resistance and capacitance are held against a hand calculation from the extract
section of the kit's Magic tech file, default style and variant: sheet resistance over width for
the pieces, the sum of the contact resistances for each via stack, and area capacitance times width
plus two perimeter capacitances, to the substrate. Every stack and, at 1600 um, the resistance and
capacitance per length must agree within 2%, or the step stops.

5.2 Pi model and SPEF
---------------------

The receiver's input pin capacitance is read from the written Liberty of each corner
(models/KIT/CORNER) and placed at the receiver node. The admittance moments y1, y2 and y3 of that
loaded tree at the driver pin give the O'Brien-Savarino pi, C_far = y2^2/y3, C_near = y1 - C_far
and R = -y3^2/y2^3. A non-positive or non-finite value stops the step with the wire named.

Each corner gets one SPEF file with a D_NET for every wire that inv_1 drives, with ``*CONN`` (the
driver's output pin as O, the receiver's input pin as I), ``*CAP`` and ``*RES``. It holds the wire's
capacitance only, because OpenSTA adds the Liberty pin capacitance to a net read without
``-pin_cap_included``; a matching Verilog netlist is written beside it. The WireSpef tests read
both into OpenSTA 3.1 with the written Liberty and check with ``report_net`` that the net's total is
the wire's capacitance plus the receiver's pin capacitance once, with no warning.

5.3 Playback
------------

The sign-off's ``wires`` bench (src/wires/playback_bench.py) plays every pi back in ngspice at the
corner it is run for. For each wire, driver (inv_1, buf_8) and output edge, the driver cell's kit
netlist drives the full tree ending in the receiver's Liberty pin capacitor and, beside it, the pi,
which already holds that capacitor. Neither carries the receiver's transistors. The input is a
ramp at the smallest slew of the kit's index grid, and delays and slews are measured at the
thresholds of the written Liberty's header. The bench prints ``pi_delay_error_pct`` and
``pi_slew_error_pct``, the worst relative error at the driver pin among cases that differ by more
than the 2 ps of the specification, and its report lists every case with the far-end delay and
slew of the tree. On the 25 um wire under inv_1 the tree's driver-pin delay and slew lie within
2% of the written inv_1 tables at the same slew and total load (WireBench tests).

5.4 Stage cases
---------------

A stage is a driver cell and one of the eight wires, ending in the receiver inv_1. ``ileff stages``
(src/stages) builds a case for each driver arc, output edge, input slew and wire, and times it with
the table driver. The driver arc of an output edge is the slowest of the cell's sensitised arcs at
the case's input slew and total load, each side state with its own ``when`` table where the pin has
several. A case whose total load (the wire and the receiver's pin capacitance) exceeds the
driver's max_capacitance is not built and is named in the report. A driver and wire listed under
``[[stages_left_out]]`` in kits/KIT.cells.toml with a measured miss are built and benched, but
their stage delay is left out of the judged figure and the reason is printed beside them; each
such entry stands on signoff/pending. The table gives the cases.

.. list-table::
   :header-rows: 1

   * - Set
     - Drivers
     - Input slews
     - Wires
   * - ``ci`` (``make stages``, from build/models/ci)
     - the ``stages`` list of kits/KIT.cells.toml: inv_1 and o21ai_2 on sky130A, inv_1 and a21oi_1
       on ihp-sg13g2
     - the smallest of the grid
     - all eight
   * - ``full`` (``make models``, from build/models/full)
     - every cell of the written Liberty
     - the smallest and the middle of the grid
     - all eight

5.5 Table driver and wire delay
-------------------------------

The driver's output is a saturated ramp whose full-swing time is the table slew at Ceff times
slew_derate_from_library over the span of the slew thresholds of the edge. Ceff matches the charge
that this ramp delivers into the pi of section 5.2 up to the output threshold with the charge into
one capacitor (Qian, Pullela and Pillage, "Modeling the effective capacitance for the RC
interconnect of CMOS gates"), Ceff = C_near + C_far [1 - (tau/T)(1 - exp(-T/tau))] with tau = R
C_far and T the ramp's time to output_threshold_pct_rise, or to output_threshold_pct_fall counted
from the top of a falling edge. The iteration starts from the total capacitance and stops when
Ceff moves by less than 0.1%. After 50 updates without that the step stops with the case named;
there is no fallback to the total or to an Elmore load. Every threshold and the derate come from
the header of the written Liberty.

The driver delay is the table delay at Ceff. The wire delay is the crossing of the output threshold
at the receiver node by a two-pole model, 1/(1 + b1 s + b2 s^2) with b1 = -m1 and b2 = m1^2 - m2 from
the tree's first two voltage moments there, driven by the driver's ramp, less the ramp's own
crossing. For a ramp much slower than the wire it tends to the Elmore delay. Moments that give
complex or positive poles stop the step. The stage delay is the driver delay plus the wire delay,
and the slew handed on is the table slew at Ceff.

Each corner's cases are also timed in OpenSTA 3.1 (tcl/stages.tcl) on the same written Liberty and
on a SPEF and Verilog netlist of one driver, wire and receiver per case, with the side inputs held
by ``set_case_analysis`` and the delay calculator ``dmp_ceff_elmore``. The driver delay, driver
slew and wire delay are read from ``report_checks -digits 6`` and Ceff from the ``Pi model``
line of ``report_dcalc`` for the arc whose delay is the path's. A warning, an error, a missing path
or a log line of no known form stops the step. The step writes CORNER/stages.txt (every case in SI
units, with OpenSTA's figures) and stages_report.txt, committed as models/KIT/stages_report.txt.

5.6 Stage proof
---------------

The sign-off's ``stages`` bench (src/stages/stage_bench.py) drives each case's tree with the driver
cell's kit netlist in ngspice at the corner it is run for, in two loads. For Ceff the tree ends in
the same Liberty pin capacitor that the model places at the receiver, and the reference Ceff is the
lumped capacitor that gives the same driver-pin delay, found by 16 bisection steps inside the deck
from a bracket that reaches above the total capacitance. A bisection that ends at either end of its
bracket fails. For the stage delay the tree ends in the receiver cell's transistors, and the
receiver term, the receiver-pin delay into the transistors less that into the pin capacitor, is
printed for each case. The bench prints ``ceff_error_pct``, the worst relative error of Ceff, and
``stage_delay_error_pct``, the worst relative error of the stage delay among the cases that miss by
more than the 2 ps of the specification and are not left out. Its report gives Ileff's and
OpenSTA's Ceff, driver delay, slew, wire delay and stage delay beside ngspice's for every case,
each with its error, and the worst miss of the left-out cases. A stages file that does not reach
all eight wires for each driver, edge and slew it holds fails the bench.

6 Results
=========

The figures below come from one run of ``.ci/run`` on a clean clone of commit 181382d, under
``taskset -c 0,1`` with HOME set to an empty folder, on an otherwise idle machine. Its ``make test``
ran the unit tests, wrote the technology files of both kits (``make devices``), characterised the
CI sample (``make sample``), drew and extracted the wires (``make wires``), wrote the CI stage
cases (``make stages``) and ran ``signoff run signoff/sky130.toml`` and ``signoff run
signoff/sg13g2.toml``. The sign-off simulated one grid point and one point between grid points of
every table, compared the 25 C tables with the kit's own, ran the devices, wires and stages
benches at every corner and planted the ``dropped_2ln2``, ``total_capacitance`` and
``pi_exchange`` faults. The cell, device and wire figures are the same to the printed digit as
those of the earlier run on commit 658f6d4.

6.1 Cells and devices
---------------------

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
     - 1.29% (3.3 ps), inv_1 rise delay between points at 340 K
     - 200 of 200 passed
     - SIGNOFF OPEN
   * - ihp-sg13g2
     - 4.01% of 6036 entries (inv_1 furthest, 6.37%)
     - 2.24% (1.23 ps), buf_1 fall slew between points at 340 K
     - 201 of 201 passed
     - SIGNOFF OPEN

Both verdicts are OPEN because every cell, field and row not built yet, and every field left out,
stands on signoff/pending; the 340 K corners have no kit tables to compare. The reff_slope_ratio
row fails because the R_EFF driver and its bench are not built yet, and stands on signoff/pending.
The characterisation reports beside each Liberty give decks, transients, final grids and the worst
between-point error of every cell. After three passes sg13g2_a21oi_1 at 25 C keeps five points
past the split limit of 2.5% and 1 ps (worst 2.74%, 4.61 ps) and sg13g2_inv_1 keeps two at 25 C
and three at 340 K (worst 3.08%, 2.10 ps); all lie within the sign-off bound, so the cells are
written. The planted fault ``dropped_2ln2`` read 40.9% on nmos_eff_res_width at tt_025C_1v80 and
was caught. The Liberty files, technology files, wire reports and stage reports written were byte
for byte equal to the committed ones.

6.2 Wires
---------

Every layout counted no DRC error under Magic's full rule deck, and every via stack equals the sum
of its contacts in the tech file. The tables give each kit's eight wires from its wire report
(models/KIT/wires_report.txt) and the wires bench at the 25 C corner. R is the path from pin to
pin, R per length is that of the 16 pieces alone, and C is the wire with its vias. The pi holds the
receiver's pin capacitance of the written Liberty. The playback columns give the larger relative
error of the two output edges at the driver pin, before the 2 ps limit is applied.

The table below gives the sky130A wires (tt_025C_1v80).

.. list-table::
   :header-rows: 1

   * - Wire
     - R (ohm)
     - ohm/um
     - Hand error R/um
     - C (fF)
     - aF/um
     - Hand error C/um
     - Pi C_near, R, C_far
     - inv_1 delay, slew error
     - buf_8 delay, slew error
   * - met1 25 um
     - 40.79
     - 0.8875
     - -0.60%
     - 2.24
     - 89.49
     - +5.59%
     - 0.32 fF, 28.1 ohm, 3.98 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - met1 100 um
     - 107.75
     - 0.8915
     - -0.15%
     - 8.59
     - 85.93
     - +1.40%
     - 1.22 fF, 59.0 ohm, 9.43 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - met1 400 um
     - 375.61
     - 0.8925
     - -0.04%
     - 34.02
     - 85.05
     - +0.35%
     - 5.39 fF, 187.1 ohm, 30.69 fF
     - 0.00%, 0.00%
     - 0.00%, 0.01%
   * - met1 1600 um
     - 1447.04
     - 0.8928
     - -0.01%
     - 135.72
     - 84.82
     - +0.09%
     - 22.46 fF, 702.6 ohm, 115.32 fF
     - 0.01%, 0.03%
     - 0.61%, 3.80%
   * - met2 25 um
     - 49.76
     - 0.8864
     - -0.72%
     - 2.18
     - 87.02
     - +11.61%
     - 0.27 fF, 34.0 ohm, 3.96 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - met2 100 um
     - 116.73
     - 0.8913
     - -0.18%
     - 8.02
     - 80.23
     - +2.90%
     - 1.00 fF, 63.3 ohm, 9.08 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - met2 400 um
     - 384.58
     - 0.8925
     - -0.05%
     - 31.41
     - 78.54
     - +0.73%
     - 4.73 fF, 190.6 ohm, 28.74 fF
     - 0.00%, 0.00%
     - 0.00%, 0.01%
   * - met2 1600 um
     - 1456.01
     - 0.8928
     - -0.01%
     - 124.98
     - 78.11
     - +0.18%
     - 20.40 fF, 705.7 ohm, 106.64 fF
     - 0.01%, 0.03%
     - 0.61%, 3.54%

The table below gives the ihp-sg13g2 wires (typ_1p20V_25C).

.. list-table::
   :header-rows: 1

   * - Wire
     - R (ohm)
     - ohm/um
     - Hand error R/um
     - C (fF)
     - aF/um
     - Hand error C/um
     - Pi C_near, R, C_far
     - inv_1 delay, slew error
     - buf_8 delay, slew error
   * - Metal2 25 um
     - 28.91
     - 0.4365
     - -0.80%
     - 1.97
     - 78.78
     - +7.57%
     - 0.33 fF, 23.0 ohm, 5.39 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal2 100 um
     - 61.91
     - 0.4391
     - -0.20%
     - 7.46
     - 74.62
     - +1.89%
     - 1.05 fF, 38.0 ohm, 10.16 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal2 400 um
     - 193.91
     - 0.4398
     - -0.05%
     - 29.43
     - 73.58
     - +0.47%
     - 4.49 fF, 100.4 ohm, 28.69 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal2 1600 um
     - 721.91
     - 0.4399
     - -0.01%
     - 117.31
     - 73.32
     - +0.12%
     - 19.16 fF, 354.1 ohm, 101.90 fF
     - 0.01%, 0.00%
     - 0.53%, 0.52%
   * - Metal3 25 um
     - 46.91
     - 0.4365
     - -0.80%
     - 1.87
     - 74.85
     - +14.97%
     - 0.29 fF, 37.4 ohm, 5.33 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal3 100 um
     - 79.91
     - 0.4391
     - -0.20%
     - 6.75
     - 67.54
     - +3.74%
     - 0.73 fF, 48.5 ohm, 9.77 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal3 400 um
     - 211.91
     - 0.4398
     - -0.05%
     - 26.29
     - 65.71
     - +0.94%
     - 3.37 fF, 108.0 ohm, 26.66 fF
     - 0.00%, 0.00%
     - 0.00%, 0.00%
   * - Metal3 1600 um
     - 739.91
     - 0.4399
     - -0.01%
     - 104.41
     - 65.25
     - +0.23%
     - 16.13 fF, 360.3 ohm, 92.02 fF
     - 0.01%, 0.00%
     - 0.47%, 0.48%

At 1600 um the extracted resistance per length agrees with the hand calculation within 0.01% and
the capacitance per length within 0.09 to 0.23%. The short wires read up to 15% high in
capacitance per length, because the via pads weigh more on them, and they are not judged. The
wires bench gave ``pi_delay_error_pct`` = 0 on both kits at both corners, since no case of 32
differs by more than 2 ps (the largest delay error is 0.61%, on met1 and met2 at 1600 um under
buf_8). ``pi_slew_error_pct`` was 3.80% at tt_025C_1v80 and 3.20% at tt_340K_1v80 on sky130A, both
on met1_1600_buf_8 falling, and 0 on ihp-sg13g2. The planted fault ``pi_exchange`` read 30.39% on
pi_delay at typ_1p20V_25C (Metal2_1600_buf_8 rising) and was caught.

6.3 Stages
----------

The stages bench of that run gave the figures below, with the worst case of each at either corner.
Edges in the case names are the driver's input edges.

.. list-table::
   :header-rows: 1

   * - Kit
     - ceff_error_pct
     - stage_delay_error_pct
     - Stage delays left out
   * - sky130A
     - 3.81% at tt_025C_1v80 and 3.00% at tt_340K_1v80 (o21ai_2 A1 rising into met2 1600 um)
     - 2.83% and 2.25% (o21ai_2 A1 rising and inv_1 rising into met2 1600 um)
     - inv_1 into the 25 um wires, within 2 ps at the smallest slew
   * - ihp-sg13g2
     - 1.56% at typ_1p20V_25C and 1.40% at typ_1p20V_340K (inv_1 rising into Metal3 1600 um)
     - 2.68% and 2.66% (inv_1 rising into Metal3 400 um)
     - inv_1 and a21oi_1 into the 25 and 100 um wires, worst 11.25% (3.4 ps, inv_1 into Metal3
       25 um at 340 K)

The single-ramp Ceff lies below the reference at 1600 um, by up to 3.8% on sky130A's falling
outputs, where OpenSTA's ``dmp_ceff_elmore`` stays within 0.9%. Over all 128 CI cases Ileff's Ceff
is closer to the reference in 104 and its stage delay in 104, OpenSTA's driver delay is closer in
103, and the wire delays split 70 to 58. On the short ihp-sg13g2 wires both timers miss the stage
delay by the same amount, the receiver term, because both place the Liberty pin capacitance at the
receiver. The planted fault ``total_capacitance`` read 13.9% on stage_delay at tt_025C_1v80 (o21ai_2
A1 rising into met2 1600 um) and was caught. The table gives the 400 and 1600 um cases at 25 C;
stages_bench.txt of each corner lists every case with its driver, slew and wire delays.

.. list-table::
   :header-rows: 1

   * - Kit
     - Driver
     - Output
     - Wire
     - Total (fF)
     - Ceff Ileff (fF)
     - Ceff OpenSTA (fF)
     - Reference (fF)
     - Ileff err (%)
     - OpenSTA err (%)
     - Stage Ileff (ps)
     - Stage OpenSTA (ps)
     - ngspice (ps)
     - Ileff err (%)
     - OpenSTA err (%)
   * - ihp-sg13g2
     - inv_1
     - rise
     - Metal2 400 um
     - 33.18
     - 32.45
     - 32.56
     - 32.46
     - -0.02
     - +0.31
     - 111.0
     - 111.3
     - 108.6
     - +2.27
     - +2.53
   * - ihp-sg13g2
     - inv_1
     - rise
     - Metal2 1600 um
     - 121.06
     - 111.29
     - 112.66
     - 112.15
     - -0.76
     - +0.46
     - 369.2
     - 372.4
     - 370.7
     - -0.39
     - +0.46
   * - ihp-sg13g2
     - inv_1
     - rise
     - Metal3 400 um
     - 30.03
     - 29.29
     - 29.39
     - 29.30
     - -0.02
     - +0.33
     - 102.3
     - 102.6
     - 99.8
     - +2.54
     - +2.82
   * - ihp-sg13g2
     - inv_1
     - rise
     - Metal3 1600 um
     - 108.16
     - 99.07
     - 100.37
     - 99.88
     - -0.81
     - +0.49
     - 331.9
     - 334.9
     - 333.1
     - -0.37
     - +0.53
   * - ihp-sg13g2
     - inv_1
     - fall
     - Metal2 400 um
     - 33.18
     - 32.19
     - 32.32
     - 32.22
     - -0.08
     - +0.31
     - 91.2
     - 91.4
     - 89.0
     - +2.41
     - +2.70
   * - ihp-sg13g2
     - inv_1
     - fall
     - Metal2 1600 um
     - 121.06
     - 107.45
     - 109.42
     - 109.01
     - -1.44
     - +0.37
     - 297.1
     - 300.5
     - 299.7
     - -0.87
     - +0.26
   * - ihp-sg13g2
     - inv_1
     - fall
     - Metal3 400 um
     - 30.03
     - 29.02
     - 29.13
     - 29.05
     - -0.10
     - +0.26
     - 84.3
     - 84.5
     - 82.1
     - +2.68
     - +2.94
   * - ihp-sg13g2
     - inv_1
     - fall
     - Metal3 1600 um
     - 108.16
     - 95.47
     - 97.37
     - 96.98
     - -1.56
     - +0.40
     - 267.2
     - 270.5
     - 269.6
     - -0.89
     - +0.32
   * - ihp-sg13g2
     - a21oi_1
     - rise
     - Metal2 400 um
     - 33.18
     - 32.84
     - 32.88
     - 32.84
     - +0.02
     - +0.14
     - 244.7
     - 244.9
     - 240.0
     - +1.95
     - +2.04
   * - ihp-sg13g2
     - a21oi_1
     - rise
     - Metal2 1600 um
     - 121.06
     - 116.48
     - 116.98
     - 116.56
     - -0.07
     - +0.36
     - 766.1
     - 768.6
     - 763.0
     - +0.40
     - +0.74
   * - ihp-sg13g2
     - a21oi_1
     - rise
     - Metal3 400 um
     - 30.03
     - 29.69
     - 29.73
     - 29.68
     - +0.02
     - +0.16
     - 226.5
     - 226.8
     - 221.8
     - +2.14
     - +2.24
   * - ihp-sg13g2
     - a21oi_1
     - rise
     - Metal3 1600 um
     - 108.16
     - 103.92
     - 104.39
     - 103.99
     - -0.07
     - +0.38
     - 690.3
     - 692.8
     - 687.2
     - +0.46
     - +0.82
   * - ihp-sg13g2
     - a21oi_1
     - fall
     - Metal2 400 um
     - 33.18
     - 32.69
     - 32.74
     - 32.69
     - -0.01
     - +0.15
     - 179.1
     - 179.3
     - 175.5
     - +2.02
     - +2.14
   * - ihp-sg13g2
     - a21oi_1
     - fall
     - Metal2 1600 um
     - 121.06
     - 114.20
     - 114.97
     - 114.52
     - -0.28
     - +0.39
     - 552.4
     - 555.1
     - 551.0
     - +0.26
     - +0.74
   * - ihp-sg13g2
     - a21oi_1
     - fall
     - Metal3 400 um
     - 30.03
     - 29.53
     - 29.59
     - 29.54
     - -0.02
     - +0.19
     - 166.2
     - 166.4
     - 162.6
     - +2.23
     - +2.38
   * - ihp-sg13g2
     - a21oi_1
     - fall
     - Metal3 1600 um
     - 108.16
     - 101.80
     - 102.53
     - 102.11
     - -0.30
     - +0.42
     - 498.3
     - 500.9
     - 496.8
     - +0.31
     - +0.83
   * - sky130A
     - inv_1
     - rise
     - met1 400 um
     - 36.08
     - 35.52
     - 35.57
     - 35.53
     - -0.03
     - +0.12
     - 285.0
     - 285.4
     - 285.4
     - -0.13
     - +0.00
   * - sky130A
     - inv_1
     - rise
     - met1 1600 um
     - 137.78
     - 129.56
     - 130.60
     - 130.32
     - -0.58
     - +0.22
     - 1071.2
     - 1077.8
     - 1080.2
     - -0.83
     - -0.22
   * - sky130A
     - inv_1
     - rise
     - met2 400 um
     - 33.47
     - 32.94
     - 32.99
     - 32.94
     - -0.02
     - +0.14
     - 265.7
     - 266.0
     - 266.0
     - -0.12
     - +0.02
   * - sky130A
     - inv_1
     - rise
     - met2 1600 um
     - 127.04
     - 119.38
     - 120.36
     - 120.08
     - -0.58
     - +0.23
     - 989.0
     - 995.3
     - 997.4
     - -0.84
     - -0.22
   * - sky130A
     - inv_1
     - fall
     - met1 400 um
     - 36.08
     - 34.66
     - 34.77
     - 34.74
     - -0.24
     - +0.09
     - 128.0
     - 128.3
     - 127.1
     - +0.68
     - +0.94
   * - sky130A
     - inv_1
     - fall
     - met1 1600 um
     - 137.78
     - 114.98
     - 118.65
     - 118.90
     - -3.30
     - -0.21
     - 479.6
     - 488.1
     - 492.6
     - -2.62
     - -0.91
   * - sky130A
     - inv_1
     - fall
     - met2 400 um
     - 33.47
     - 32.11
     - 32.22
     - 32.19
     - -0.25
     - +0.10
     - 119.4
     - 119.7
     - 118.6
     - +0.73
     - +1.00
   * - sky130A
     - inv_1
     - fall
     - met2 1600 um
     - 127.04
     - 105.76
     - 109.22
     - 109.46
     - -3.38
     - -0.22
     - 442.9
     - 450.8
     - 455.0
     - -2.66
     - -0.91
   * - sky130A
     - o21ai_2
     - rise
     - met1 400 um
     - 36.08
     - 35.56
     - 35.62
     - 35.55
     - +0.02
     - +0.19
     - 339.2
     - 339.6
     - 339.3
     - -0.02
     - +0.10
   * - sky130A
     - o21ai_2
     - rise
     - met1 1600 um
     - 137.78
     - 129.70
     - 130.67
     - 130.12
     - -0.33
     - +0.42
     - 1145.4
     - 1151.8
     - 1151.5
     - -0.53
     - +0.03
   * - sky130A
     - o21ai_2
     - rise
     - met2 400 um
     - 33.47
     - 32.98
     - 33.04
     - 32.97
     - +0.02
     - +0.20
     - 319.3
     - 319.7
     - 319.3
     - -0.01
     - +0.12
   * - sky130A
     - o21ai_2
     - rise
     - met2 1600 um
     - 127.04
     - 119.52
     - 120.44
     - 119.92
     - -0.33
     - +0.43
     - 1061.3
     - 1067.3
     - 1066.9
     - -0.53
     - +0.03
   * - sky130A
     - o21ai_2
     - fall
     - met1 400 um
     - 36.08
     - 34.53
     - 34.71
     - 34.55
     - -0.08
     - +0.45
     - 126.1
     - 126.6
     - 125.2
     - +0.74
     - +1.09
   * - sky130A
     - o21ai_2
     - fall
     - met1 1600 um
     - 137.78
     - 110.80
     - 116.01
     - 115.11
     - -3.75
     - +0.78
     - 424.0
     - 434.2
     - 436.3
     - -2.82
     - -0.49
   * - sky130A
     - o21ai_2
     - fall
     - met2 400 um
     - 33.47
     - 31.99
     - 32.17
     - 32.01
     - -0.08
     - +0.48
     - 119.0
     - 119.4
     - 118.0
     - +0.78
     - +1.16
   * - sky130A
     - o21ai_2
     - fall
     - met2 1600 um
     - 127.04
     - 101.93
     - 106.80
     - 105.96
     - -3.81
     - +0.79
     - 393.1
     - 402.6
     - 404.6
     - -2.83
     - -0.48

The main job, ``make models JOBS=4`` on a clean clone of commit e44746b under ``taskset -c 4-7``,
took 16 min 30 s with the stage step of every written cell at the smallest and middle slews (124
sky130A and 128 ihp-sg13g2 cases a corner; buf_1 into met1 1600 um passes its max_capacitance and is
not built). Its first ``signoff sim signoff/KIT.toml stages -D set=full`` found the short-wire
misses of nand2_1 and buf_1 on ihp-sg13g2 (up to 9.8%) and of inv_1 and nand2_1 on sky130A (up to
6.3%), now entries of kits/KIT.cells.toml. With the stage step rerun on commit 181382d, the same
command gave ceff_error_pct 3.81% and 1.59% and stage_delay_error_pct 3.06% and 4.27% on sky130A
and ihp-sg13g2, with 16 and 56 stage delays a corner left out (worst 6.34% and 11.25%). It took
15 min 9 s and 8 min 18 s on three cores each.

6.4 Run times
-------------

That ``.ci/run`` took 42 min 17 s in all. The table gives its phases under ``taskset -c 0,1``. The
sign-off runs its checks side by side and its faults after them, so a bench's time at each corner
is its share of two cores among the other benches.

.. list-table::
   :header-rows: 1

   * - Phase
     - sky130A
     - ihp-sg13g2
   * - build of ``ileff`` and its tests (empty ccache)
     - 400 s for both
     -
   * - 559 unit tests
     - 330 s for both
     -
   * - device step
     - 48 s
     - 5 s
   * - sample characterisation, both corners
     - 428 s
     - 448 s
   * - wire step, 16 Magic runs
     - 19 s
     - 36 s
   * - stage step with OpenSTA, both corners
     - under 1 s
     - under 1 s
   * - wires bench, each corner
     - 24 to 27 s
     - 7 to 9 s
   * - stages bench, each corner
     - 182 to 183 s
     - 151 to 153 s
   * - sign-off checks before the faults
     - 216 s
     - 171 s
   * - planted faults, with their builds through ccache
     - 131 s (``dropped_2ln2``) and 359 s (``total_capacitance``), side by side
     - 65 s (``pi_exchange``)
   * - sign-off in all
     - 579 s
     - 240 s

Against the run on commit 658f6d4 (27 min 8 s, same machine, idle), the stage step and the stages
bench added about 310 s to the sign-off checks of both kits, the ``total_capacitance`` fault about
280 s to the sky130A faults, and the stage tests 73 s to the unit tests. The Debian packages were
installed already, so the run took the check path of ``.ci/run``, not its install path. A run on
commit f3ef03e, before the findings of section 10 of the design review were mended, took 45 min
32 s with the main job on other cores and passed with the same verdicts.

7 Verification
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
   * - R_EFF arithmetic at W = 1 um, 25 C, both device types (the step refitted at 1 um alone,
       not the committed field)
     - a separately written deck, currents by hand
     - 1%
     - DeviceRuns tests
   * - inv_1 delay and slew of both edges at one grid point, written table against seconds
     - a separately written deck, delay at 50% and slew from 20% to 80%
     - 1%
     - SmallCells.*InverterTimingMatchesASecondDeck
   * - capacitance and off-state fields
     - the devices bench's own decks at the midpoint widths and scale factors, T +/- 5 K
     - 5%
     - signoff [[spec]] rows on the devices bench
   * - NMOS swing and I_OFF at W = 1 um, 25 C
     - a separately written deck: two source currents, and a ``.op`` at gmin 1e-15 S
     - 5% and 1%
     - SecondDeck tests
   * - Gate->CapPerWidth at inv_1's widths, 25 C
     - AC input capacitance at 101 biases, integrated over the swing
     - 5%
     - SecondDeck.GateChargeAgainstSmallSignalCapacitance
   * - off current read at the drain instead of the source
     - the step's own tenfold gmin check
     - 1%
     - DeviceDecks.Sky130DrainMeterStopsTheStep
   * - drain junction of inv_1, 25 C
     - the drain charge with Magic's extracted area and perimeter
     - 5%
     - Extraction tests
   * - temperature swing from T +/- 5 K
     - hand calculation on exp(-5700/T)
     - 1%
     - OffState.TemperatureSwingFromThePairAtFiveKelvin
   * - I_EFF to R_EFF
     - hand calculation (6492.13 ohm for 0.1 and 0.3 mA at 1.8 V)
     - 0.01 ohm
     - DeviceFit.EffectiveResistanceByHand
   * - wire resistance and capacitance per length at 1600 um
     - hand calculation from the extract section of the kit's Magic tech file, read by the test
     - 2%
     - the wire step itself; WireStep.LongestWiresAgreeWithTheTechFile
   * - pi models, inv_1 and buf_8 drivers
     - ngspice with the full tree ending in the same pin capacitor
     - 5% or 2 ps
     - signoff [[spec]] rows pi_delay and pi_slew on the wires bench
   * - pi reduction
     - closed forms: one R and C, a pi, a uniform line of 1000 pieces (1/6, 12/25, 5/6)
     - 0.1%
     - WireMoments and WirePi tests
   * - the playback bench's delay and slew measures, 25 um wire under inv_1, both edges
     - the written inv_1 tables at the same slew and total load
     - 2%
     - WireBench.Sg13g2PlaybackPassesAndExchangedPiFails
   * - Ceff of the table driver
     - the lumped capacitor that gives the same driver-pin delay in ngspice as the tree ending in the
       receiver's pin capacitor, by 16 bisection steps
     - 5%
     - signoff [[spec]] row ceff on the stages bench
   * - stage delay of the table driver
     - ngspice, the driver into the tree ending in the receiver's transistors
     - 5% or 2 ps
     - signoff [[spec]] row stage_delay on the stages bench
   * - the bench's reference Ceff, one ihp-sg13g2 1600 um case
     - a sweep of the lumped capacitor in 1 fF steps, crossing by linear interpolation
     - 1%
     - StageBench.SweepAgreesWithTheBisection
   * - charge match, thresholds and derate
     - hand calculation, on a case Liberty with 45 and 55% outputs, 10 to 90 and 30 to 70% slews
       and a derate of 0.5
     - 1e-6 fF
     - StageCeff tests
   * - two-pole wire delay
     - the Elmore delay under a ramp 1000 times slower, the two-pole and single-pole closed forms
     - 1%, and 1e-9 of the swing
     - StageWire tests
   * - OpenSTA's driver delay, inv_1 cases of one corner
     - inv_1's own table at OpenSTA's Ceff
     - 0.02 ps
     - StageSta.DriverDelayIsTheTableAtItsCeff
   * - Liberty lookup off the grid, in the last interval and past each end
     - the bilinear form by hand on a 3 x 3 table whose corners all differ
     - 1e-12
     - LibertyLookup tests
   * - SPEF read by OpenSTA
     - the tree's capacitance plus the Liberty pin capacitance once
     - no warning, equal to the printed digit
     - WireSpef tests
   * - Liberty read by OpenSTA and Yosys
     -
     - no warning
     - signoff check liberty
   * - Yosys maps a comparator on each Liberty written
     -
     - every cell mapped, no warning
     - tests/yosys/run.sh

8 Parts not built yet
=====================

The parts below are planned and stand on signoff/pending. Their rules are fixed here so that the
build follows them.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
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
