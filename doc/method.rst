Method
======

We predict the rise and fall capacitance of each input pin of our twin cells from the indefinite
admittance matrix (IAM) of the cell, built from small-signal tables of the sky130_fd_pr devices and
evaluated all along the input transition. The method follows "Indefinite Admittance Matrix Based
Modelling of PSIJ in Nano-Scale CMOS I/O Drivers" (Section II.A and Section III.A) and "An Inspection
Based Method to Analyse Deterministic Noise in N-port Circuits" (Section II.A). For an inverter the
prediction comes down to the familiar

.. math::

   C_{pin} = C_{gs} + C_{gb} + C_{gd}\,(1 + |A_v|)

but we never form it from one gain. The march adds up the charge that really flows into the pin
while the output follows, lags or overshoots the input.

Device tables
-------------

One ngspice session builds the tables of one device at one process. It loads
``libs.tech/combined/sky130.lib.spice`` once and then reaches every table it holds inside the same
session: W and L by ``alterparam`` and ``reset``, temperature by ``option temp``, the gate values by
``alter`` of five gate sources at a time, and the bulk and drain by ``alter`` and a ``dc`` sweep.
Each gate value has two copies of the device. The first has its drain driven at 0 degrees and its
gate at 90 degrees, the second its bulk, and one ``ac`` run at 1 and 2 MHz gives three columns of
the terminal admittance matrix Y. For the first copy each terminal current is
y = G_d - wC_g + j(wC_d + G_g), and because the models are quasi-static (Y = G + jwC at any
frequency) the two frequencies separate the drain and gate columns. The source column follows
because every row sums to zero. ``wrdata`` writes 15 digits (``numdgt``), and the two copies then
give the same G and C as three singly driven copies to 1e-21 F and 1e-14 S (a block of 20 gate
values of the nfet 0.65/0.15 at tt, every drain and bulk point). The stored tables of that device
agree with the three-copy build to one part in a million of each field's largest value, except the
gate row's conductances, which are zero to within 1e-14 S in both. A ``dc`` sweep of the drain in 0.05 V steps, once for each bulk value,
gives the terminal currents. We keep

* the drain, gate and bulk currents,
* G = Re(Y), the 4 by 4 conductance matrix (gm, gds, gmbs and the junction conductances),
* C = Im(Y)/omega, the 4 by 4 capacitance matrix (intrinsic, overlap and junction parts together).

We take the capacitances from AC rather than from the op's ``cgg``, ``cgso`` and friends because
the two differ by more than 0.5 percent. At Vgs = Vds = 0.9 V a 0.42/0.15 nfet reads 1.1 percent
more from the op than from AC. The difference is the series source and drain resistance of the
model, which moves the inner source node when the gate moves. Our transients see it, so the tables
must too.

Tables are stored in the nfet sense. The source is the terminal at the lower potential (the higher
one for a pfet), so Vds is never negative, and a pfet's voltages and currents are negated. The grid
is

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - Vgs
     - -2.4 to -0.2 V in 0.2 V steps, -0.1 V, 0 to 2.0 V in 0.05 V steps, 2.1 to 2.4 V in 0.1 V
       steps, 2.6 and 2.8 V
   * - Vds
     - 0 to 2.0 V in 0.05 V steps, 2.1 to 2.4 V in 0.1 V steps, 2.6 and 2.8 V
   * - Vbs
     - +0.75 to +0.6 V in 0.05 V steps, +0.6 to -0.6 V in 0.15 V steps, then -0.9 to -2.4 V in
       0.3 V steps

The reach past the rails is set by measured overshoot. At the fastest slew into the lightest load
(0.01 ns, 0.5 fF) uf_mux2i_1's S rising with A0 high couples n27_297 up to 2.40 V, and ngspice
itself gives X2 a drain-source voltage of 2.43 V during the ramp, with its source 0.60 V above the
n-well. With the rails at 1.98 V (the ripple of the next release) the same ramp reaches 2.64 V and
0.61 V. The junction current grows about tenfold every 80 mV of forward bias, so Vbs takes finer
steps there (tests/test_iam.py runs that deck). A point whose op fails, or whose
node voltages differ from their sources by more than 1 uV, is stored as NaN and written to
failures.csv. The interpolator is bilinear in Vgs and Vds and linear in Vbs between the two nearest
planes. It refuses any query outside the grid and any cell that touches a failed point, naming the
point.

The drain current is the one exception. Near and below threshold it grows about exponentially with
Vgs, and a straight line over a 0.05 V step runs above it, by 2.9 percent at Vgs 0.87, Vds 0.93,
Vbs -0.07 V on the 0.42/0.15 nfet. Along Vgs we therefore interpolate its logarithm,
id = id0 (id1/id0)^t, wherever both ends of the Vgs interval have the same sign and neither is
zero, and a straight line across a sign change or a zero (at Vds = 0 the current is a few pA either
way). Along Vds and Vbs it stays linear. The interpolant is exact on the grid and continuous across
every cell edge, because the rule of an interval depends only on its own two grid values. At the
point above the table now reads -0.06 percent, but that is two errors nearly cancelling: the Vgs
part alone is -1.2 percent (at Vbs = 0), and the 0.15 V steps of Vbs still add +1.4 percent.
A log rule along Vbs as well would not stay continuous where a corner falls back, so we left it out.

Each table is cached under build/cache/ by the SHA-256 of the deck that would build it alone, every
file of the combined models and the ngspice version, so a changed kit or simulator never reuses an
old table, and grouping tables into sessions never changes a key. The build makes one session a
geometry and process, which loops over that process's temperatures, so the twins' six geometries
keep six workers busy. The W by L loop (``make geometry``) makes one session a device instead.

W, L and temperature in one session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``alter`` on a device's width gives wrong values, in three ways:

* ngspice keeps the model bin that it chose at parse time. A 0.42/0.15 nfet altered to
  ``w = 0.65`` prints "no model available for w = 6.5e-01" and then runs in the 0.42 um bin. Its
  drain current at Vgs 0.9 V and Vds 1.0 V misses a fresh 0.65 um instance by more than 10 percent.
* The models set ``.option scale=1.0u``, so a width given in metres is scaled a second time.
  ``w = 0.65e-6`` stops the run with "Effective channel width <= 0".
* Even inside one bin the subcircuit's own expressions (``delvto``, ``nrd``, ``nrs``, ``rsh``
  through ``swx_nrds``) keep their parse-time width. pfet_01v8_hvt at 0.64 and 0.94 um share a
  bin, and the altered 0.94 um device misses a fresh one by 0.8 percent at Vgs -0.9 V and Vds
  -1.0 V.

``alterparam`` of a deck parameter followed by ``reset`` re-expands the subcircuits from the parsed
deck, picks the bin again and re-evaluates every expression, without reading the model files again.
The same deck then gives exactly the fresh instance's current. tests/test_tables.py runs all three
cases, and it also builds a small table three ways in one session (0.42 um at 25 and 125 C, then
0.65 um) and checks that each equals a session of its own to 1e-6. So every table uses
``alterparam`` and ``reset`` for W and L, and no instance is ever altered.

Cost of a table
~~~~~~~~~~~~~~~

We measured the old control loop command by command on the nfet 0.65/0.15 at tt and 25 C, with
probe decks that differ only in the loop body (846 drain and bulk points a block, six decks at a time
on the eight-core machine, so the figures compare with each other). Loading the models took 7 to
8.5 s of each deck.

.. list-table::
   :header-rows: 1

   * - loop body, 20 gate values a block
     - CPU a table point
   * - ``op``, ``wrdata`` of 80 named currents, ``ac``, ``wrdata`` of 240 named currents (old)
     - 4.3 ms
   * - ``op`` and ``ac``, no ``wrdata``
     - 0.74 ms
   * - ``op`` and ``ac``, ``.save`` of the vectors we read and ``wrdata ... all``
     - 0.79 ms
   * - ``op`` only
     - 0.26 ms
   * - ``ac`` and ``wrdata ... all`` only
     - 0.39 ms (0.32 ms at five gate values a block, 0.41 ms at one)

``wrdata`` with named vectors cost most of the old loop, because each name is parsed and looked
up again at every call. ``.save`` of exactly the vectors we read and ``wrdata ... all`` write the
same values for a few percent of the loop. Every ``ac`` also solves its own operating point from
scratch (ngspice honours ``noopac`` only for a linear circuit), so the separate ``op`` doubled the
work. The currents now come from one ``dc`` sweep of the drain for each bulk value, whose points
start from their neighbour's solution, and they add about 0.05 ms a point. An operating point takes
as many Newton steps as its slowest device needs, so a block of five gate values costs less a point
than one of twenty. The operating point of the ``ac`` runs is then the floor, and it grows with the
number of devices, so two copies instead of three (with the second frequency) took 37 percent off
the rest: 20 gate values in four blocks took 3.7 s of CPU after loading against 5.9 s with three
copies, in two runs made side by side. doc/results.rst gives the cost that CI measures.

At Vds = 0 the drain and source are at the same voltage, and BSIM4 picks its mode from the sign of
a difference of order 1e-15 V. The split of the capacitance between the drain and source rows
then changed from one build to the next (at Vbs +0.7 V, c_dd read 0.38 fF in one and 0.58 fF in the
other, the rows together up to 4.6 percent of c_gg apart), while the currents, the conductances
and c_gg agreed to 1e-7. The ac runs of that grid line therefore sit at 1 nV, on the side that the
table's orientation (Vds >= 0) already takes, and the session test covers Vds = 0.

The march
---------

Every pin, edge and sensitizing state of a cell marches in one batch, over every slew and load of
the cell's timing index, the nominal point and the unseen points. Only rows that hold a floating
output in their DC solve march apart. We start from a Newton DC solve with the table currents, then
cut the input ramp into 400 steps and march up to the 50 percent crossing (step 200), because
nothing after it reaches a result. At each step

1. every device is oriented by its node voltages, looked up, and stamped into the cell's G and C,
2. the free nodes (output and internal nets) take one linearised backward-Euler step,
   (G_ff + C_ff/dt) dv_f = -i_f - (G_fd + C_fd/dt) dv_d,
3. the charge into the pin is the pin's row of C times the node changes. The pin's own change
   times its coupling to driven nodes (rails, side inputs) is the gate part, its own change times
   its coupling to free nodes is the overlap part, and the free nodes' changes give the Miller part.
   The current that leaves the pin through channels and junctions at the end of the step, times
   dt, is a fourth, conducted part. At a gate it is under 1e-10 fF.

The charge from the start of the input's ramp to its 50 percent crossing, over 0.5 VDD, is the
capacitance. That is the charge that the driving stage must deliver up to its own delay threshold,
the window of a CCS receiver's first capacitance. It is not the specification's reference, which
takes the charge between the slew thresholds. Against that the written values, mostly the falling
ones, run up to 34 percent low (uf_ebufn_2 TE_B falling, -32.91 percent at tt_025C_1v80 and -34.20
percent at ff_n55C_1v80), and values written at it put the late timed paths at tt_025C_1v80 at
+32.34 percent, past their 10 percent bound, so no library meets both rows. The slew-threshold gate
prints that miss, which stands in signoff/pending. The effective gain is the Miller part over the
overlap part. The nominal value is at the fourth slew and fourth load of the base 8 by 8 index, and
rise_capacitance_range and fall_capacitance_range span every slew, load and sensitizing state of the
final index, so every slew up to the pin's max_transition and every load up to the output's
max_capacitance. The written rise_capacitance and fall_capacitance are the upper ends of those
ranges (see Timed paths below).

We used to take the charge between the 20 and 80 percent crossings. A falling input gets most of
its Miller charge after its 50 percent point, once the output rises past the receiver's own
threshold, so that window made falling inputs look heavier than the charge their driver gives
them up to its delay threshold (uf_clkinv_4 A falling 7.94 fF at the nominal point, against
6.51 fF up to the threshold). OpenSTA then ran late on every falling net, up to 21.7 percent on
designs/fanout_tied.v.

The DC solve adds no conductance to ground. ngspice's gmin sits across each device's junctions, so
the table currents already carry it, and a node between two off devices settles where ngspice puts
it. The solve takes its Jacobian from the slopes of the interpolated currents, not from the
tables' own gm and gds. Those are ngspice's slopes at the grid points, and across a grid line they
differ from the slope of the bilinear current that the solve balances. On a stack node held only by
leakage that was enough to make Newton swing 2 to 3 mV about a grid line for 200 iterations
(uf_nor3_1 B with A = C = 0 at 1.64 V). Every iterate is also held between the lowest and highest
driven level, because a DC solution can lie nowhere else and a first guess of VDD/2 on the inner
nodes once walked uf_mux2i_1's output below -0.6 V, off the grid. With the drain current geometric
along Vgs, Newton swung between 0.6 and 0.8 V on uf_mux2i_1's n204_297 (A0 high with A1 = 1 and
S = 0 at a 1.95 V rail), so the solve first converges with the current linear along Vgs and then
refines from there with the table's own rule. The solve converges at every rail from 1.6 to 2.0 V
for every pin state of the six twins.

Cost of the march
-----------------

A march is a few hundred small steps, so its cost is set by how much numpy work a step takes for a
whole batch. We keep that small in six ways.

* The rows of a batch may ramp different pins. In each row the ramped pin trades node numbers with
  the first row's pin, so that one column ramps in every row and the free nodes, the pin's row and
  the blocks that the step reads are common to the batch.
* Fingers drawn alike (one geometry, the same four nodes in the same order) are looked up once and
  stamped with their count, so uf_clkinv_4's ten devices are four lookups and uf_buf_8's 22 are 8.
* A device crosses a grid line every ten steps or so. The march keeps the eight corners of each
  device's cell and reads them again only when the device leaves it.
* The march reads only the table fields that reach the step or the sums (the currents and the G and
  C entries among the pin and the free nodes, 18 to 22 of the 35 for an input pin), in single
  precision as the tables are stored. That rounds a stamp by about 1e-7 of itself. The DC solve
  stays in double precision.
* Stamps are summed straight into the entries that the step reads (G and C among the pin and the
  free nodes, and the pin's coupling to every other driven node in one sum), so no full matrix of
  the cell is built.
* Up to three free nodes the step solves by the adjugate, not by one LAPACK call a row.

``python -m pincap cost`` prints the CPU a condition of the batched march (the caps step's own
batch of uf_clkinv_4 and of uf_nor3_1), of one condition marched alone, and of the reference step's
transient in ngspice for 16 of the same conditions (both edges along the diagonal of the base
index), with their ratio. ngspice is timed in an interactive session between commands, so loading
the models (several seconds) is left out of its figure. The figures are reported, not gated,
because CPU time on a shared machine varies by tens of percent from run to run. tests/test_caps.py
holds the march with the linear current to the caps step's values from before these changes
(tests/cases/caps_bilinear_tt_025C_1v80.json) within 0.1 percent.

Internal nodes and stacks
-------------------------

Every net of the cell that is neither a rail nor an input is a free node of the march: the output,
each node inside a series stack and the output of an inner stage alike. All free nodes take the
same backward-Euler step, so a stack node follows its own devices' currents and capacitances, and
the pin's Miller part collects the charge through every device that the pin's gate touches, each
weighted by the change of the node at the other end.

Take uf_nor3_1 with C falling and A = B = 0. Before the edge X2 and X5 hold n193_297 and n109_297 at
VDD and Y sits at 0 V. As C falls, X4 (the pfet between n109_297 and Y) turns on, and n109_297 first
shares its charge with Y and falls along with C. A node that moves with the pin gives back charge
through the gate's overlap, so the Miller part is negative. At the nominal point the model gives
1.605 fF, of which the Miller part is -0.029 fF, and the transient gives 1.604 fF, with -0.030 fF
between it and the held AC. With C rising the stack node is already low, and up to C's 50 percent
point Y has hardly begun to fall, so the Miller part is -0.127 fF there too (over the 20 to 80
percent window, where Y falls against C, it was +0.206 fF).

uf_buf_8 is two stages in one netlist. Its pin A drives only the first stage (X13 to X16, X18 and
X19), whose output n27_47 is a free node loaded by the gates of the second stage, and X is a free
node loaded by the condition's load. A has no device terminal on X, so its Miller part comes from
n27_47 alone (-0.101 fF of 5.710 fF rising at the nominal point), while the second stage sets how
fast n27_47 can follow.

Where several side states sensitize a pin (uf_a21oi_1 B1 has three), each state marches on its
own. The nominal value is the largest over the states, and the ranges span every slew, load and
state.

uf_mux2i_1's S drives an inner inverter (X0, X6) and both stacks. With A0 high and A1 low S is
positive unate, and with A0 low and A1 high negative unate, so S has one state of each sense and
both are marched. The nominal value is the larger, 3.816 fF rising and 3.243 fF falling, and the
written values are the ranges' upper ends, 4.349 and 3.320 fF.

The same stamps give the small-signal two-port of Eq. (1) and (2) of the IAM paper. The input
admittance is 1/Z1 with the free nodes reduced, and A_v1 is the output's response per volt on the
pin. A test holds both to the paper's inverter formulas at one bias. Note that BSIM4's
transcapacitances are not reciprocal, so the paper's single Cgd is the drain row's cdg in A_v1 and
the gate row's cgd in Z1.

Three-state outputs
-------------------

uf_ebufn_2 drives Z through two stacks, X6 and X10 with X4 and X8 above, X5 and X9 with X1 and X11
below. TE_B high turns off the outer devices, while the inner ones still follow A through n27_47,
so Z stays joined to n392_47 (A low) or n320_309 (A high). Z's capacitance is marched with Z itself
as the pin, TE_B high and every state of A, at the nominal slew and no load, and the written value
is the largest. Most of the difference from the held AC is the conducted part, because the ramp on
Z charges the stack node behind it through the devices that conduct. At the nominal slew the model
gives 2.31 to 2.89 fF, of which 0.86 to 1.23 fF is conducted, while the held AC forces that node
and reads 1.3 to 1.5 fF. The three-state output gate holds the model to the ramp and reports the
held AC beside it. Z is written with capacitance (the larger edge), rise_capacitance,
fall_capacitance and a range for each edge, which spans every state of A at every base slew, as
the input pins' ranges do. The range's upper end also covers the charge from the ramp's start to
Z's 50 percent point over that half swing. While Z is near its starting rail the stack node
still follows it, so an off driver takes more charge up to the threshold than between the slew
thresholds (at tt and 1.5 ns, 3.54 against 3.22 fF rising with A low, and 4.54 against 2.94 fF
falling with A high). That is the charge that an off driver on a bus takes from the one that
drives, up to the moment that sets the delay. The range is 1.29 to 3.54 fF rising and 1.31 to
4.54 fF falling at tt. The march and the ramp both measure the charge up to the threshold, and the
gate holds the model to the ramp for it too, state by state at every slew, and each range end to
the least ramp and the greatest charge of its edge.

Z's tables and its own capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA loads a driver with the Liberty capacitance of every pin on its net, and the driving Z's
own pin is one of them. Our benches put a capacitor outside the cell, and the cell's own devices
already load Z there. A table indexed by that capacitor would count the driver's own Z twice in
OpenSTA (on designs/shared_bus.v this made the rising paths up to 12.9 percent slow). So every
table whose output is Z (A to Z, the enable arcs and the disable arcs) is written with index_2
equal to the bench's capacitor plus the capacitance that OpenSTA adds for the driving Z on that
table's edge. The values are the bench's own, unchanged. The kit's ebufn_2 tables are indexed the
same way (its Z timing index starts at 0.0032537 pF, its 0.0005 pF power index plus the
0.002754 pF on Z).

.. list-table::
   :header-rows: 1

   * - tables
     - shift of index_2 (tt_025C_1v80)
   * - cell_rise, rise_transition (and the disable arc's cell_rise, 0 to Z)
     - upper end of rise_capacitance_range, 3.539 fF
   * - cell_fall, fall_transition (and the disable arc's cell_fall, 1 to Z)
     - upper end of fall_capacitance_range, 4.543 fF

A late (max) analysis in OpenSTA loads every pin with the upper end of its range, so the driving Z
adds exactly the shift and the table is read at the bench's own capacitor, for any number of
drivers on the net. The other drivers on a bus are loaded with their upper ends too, and these
cover the charge that each takes up to the threshold, so the late analysis stays on the safe side
as drivers are added. On shared_bus the worst path (en falling to z rising) was -11.6 percent with
Z written without a range and the tables moved by the nominal values, -8.5 percent with a range
between the slew thresholds only, and it is -6.8 percent now (doc/results.rst). A bus of eight
drivers on 0.5 fF had run 12.4 percent fast in the design review's runs with the range between the
slew thresholds only. An early (min) analysis loads the driving Z with the lower end of its range
and so reads each table 2.25 fF (rise) or 3.23 fF (fall) below the bench's capacitor, which gives a
shorter delay, the safe side for a min analysis. Near the lightest load the early analysis reads
below the first index point, and OpenSTA extrapolates there. The timed-path gate reports both
analyses on the paths through Z.

signoff's arcs check loads Z with index_2 as a capacitor outside the cell, so it simulates every Z
point with the shift added and misses on 14 of its 16 Z items. Those items stand in one row of
signoff/pending whose reason starts with 'tool:'. Three checks of our own stand in for them: a
test that every written Z table holds the bench's values with index_2 moved by exactly the upper
end of its own edge's range (with unequal rise and fall in both orders), one bench run in the last
interval of both axes of A to Z at the index less the shift, and the timed paths through Z.

TE_B moves Z by turning the driver on and off. On the enabling edge (TE_B falling) Z starts
floating, and its charge depends on where Z starts. The model and the reference both hold Z at a
rail until the ramp starts and then release it, each rail in turn, and the written value is the
larger. In the model the held level enters the DC solve only, and in ngspice a switch of 1 ohm
(1e15 ohm open) ties Z to a source until the ramp starts. On the disabling edge Z starts driven.

The enable arcs are measured the same way, with Z held at the other rail until TE_B starts to fall.
Each point takes two runs: A high with Z held low gives cell_rise and rise_transition, and A low
with Z held high gives cell_fall and fall_transition. Each run starts from the DC point with Z
held, so the stack node behind the inner devices has settled. With A high and Z at 0 V,
n320_309 sits at 0.479 V, where the off outer pfets' leakage meets the subthreshold current of X4
and X8. signoff starts its enable runs differently. It solves its DC point with Z free (Z and
n320_309 at 1.34 V), pulls Z low through about 6 kOhm for 1.5 ns and lets it go 1 ns before the
edge, which leaves n320_309 at 0.74 V and still falling. At a 1.117 ns slew and 1.803 fF that
made its rise_transition 161.3 ps against our 153.2 ps, and its own deck gives 154.8 ps once its
pull is on from the DC point. We keep the settled start, because a driver that is enabled onto a
bus held by another driver has had its stack node settle in the same way, and signoff's figure
follows the length of its pull. That item stands in its own 'tool:' row.

signoff does not simulate disable arcs, so that measurement is ours. Z is held at the 50 percent
threshold by a source, as by the driver that takes the bus over, and the delay runs from TE_B's
50 percent crossing until the channel current of the four devices on Z (X1, X11, X4 and X8, their
BSIM4 drain currents summed) falls through 10 percent of its value before the edge. Past that
point the driver has let go, and what is left is the stack node behind X4 and X8 (or X1 and X11)
draining into Z. ngspice gives each device's [id] unsigned, in its own conducting direction, so
the kit's swapped pairs add rather than cancel, and before the edge the sum equals the current
into the holding source. We read the channel current and not the current into the source,
because the source also carries TE_B's coupling, which stops when the ramp ends. Where the ramp's
end fell near the crossing, the source current's delay jumped by 4 to 8 ps between slews 0.5 ps
apart (1 to Z at seven of the nine corners, 35.4 to 31.1 ps at tt between 0.0325 and 0.0330 ns),
and no table point can follow a step. The channel current moves by at most 0.39 ps between such
slews at every corner, over 2,981 slews from 0.01 to 1.5 ns, and crosses its 10 percent level
once. cell_rise is 0 to Z (A low), cell_fall is 1 to Z (A high), and the transitions are the
scalar 0, because Z floats once the driver is off. Nothing loads a held output, so a table is
constant along its load axis, and it is refined along the slews like any other table. At tt the
eight base slews meet the arc bound at every midpoint (worst 1.52 ps against 2 ps, 1 to Z at
0.031 ns). A run steps a two-hundredth of its ramp (0.5 ps to 2.5 ps) and goes on 0.5 ns past
it. Against a tenth of that step the delays stay within 0.013 of the arc bound. A run whose
driver carries under 1 uA before the edge, or still carries more than 10 percent of it at the
end, raises.

The delay is negative at slow slews for 1 to Z (-113.5 ps at 1.5 ns at tt). X6 and X10 are pfets whose
gate is TE_B itself, so their current falls all along the ramp and is down to a tenth before TE_B
reaches 0.9 V. That is when the driver really lets go, so a hand-over that relies on it is free of
contention from this driver. The kit's own 1 to Z tables go negative in the same way.

Two other definitions run beside it, and the timing result keeps both. Our earlier one is the
same run read at half the current (``held_half``). It marks a driver that still carries half its
current, so it is early by construction, 9 to 52 ps before the written one for 0 to Z and 15 to
418 ps before it for 1 to Z over the base slews. The usual characteriser's one (``resistor``) loads Z with a
resistor to the other rail beside the load and times a move of 10 percent of VDD from the driven
level. The driver holds Z low through about 1.4 kohm and high through about 4.5 kohm, so a
resistor that keeps the driven level within 1 percent of its rail at every corner is 1 Mohm
(500 kohm leaves ss_125C 1.00 percent low). The move then takes about ln(1/0.9) R (C + 7 fF), where
the 7 fF is Z with the stack node that it stays joined to, so the delay grows by 106 ps per fF and
in proportion to the resistor. At 10 kohm the driven high level already sits 43 percent below
VDD, and at 100 kohm 1 to Z still goes negative at 1.5 ns (-157 ps at 0.5 fF). It is run at every
slew of the table at the lightest and the nominal load only. It tells more about the test load
than about the driver, and in OpenSTA its 1.4 ns made the disable arc set the arrival of every en
path on designs/shared_bus.v.

The kit does not say how it measured its disable tables, and they are nearly flat along the load
axis. We read them at our outside load plus Z's own 2.754 fF, as for every Z table. At 0.5 fF
outside the cell (``pincap timing`` at tt of issue 9's build, the written and held_half columns;
the kit and resistor columns are from the build of the commit that doc/results.rst names):

.. list-table::
   :header-rows: 1

   * - slew
     - 0 to Z: kit, written, held_half, resistor
     - 1 to Z: kit, written, held_half, resistor
   * - 0.01 ns
     - 46.7, 28.8, 19.6, 798 ps
     - 37.4, 26.3, 11.5, 1163 ps
   * - 0.0856 ns
     - 72.8, 50.6, 37.6, 830 ps
     - 31.8, 18.3, -17.5, 970 ps
   * - 0.358 ns
     - 114.3, 72.0, 50.0, 798 ps
     - 4.6, -10.3, -116.4, 842 ps
   * - 1.5 ns
     - 157.1, 55.5, 3.1, 743 ps
     - -103.7, -113.5, -531.1, 766 ps

The written definition follows the kit's 1 to Z within 15 ps at every slew. Its 0 to Z lies 18 to
102 ps under the kit's, most at slow slews, where the kit's grows and ours falls back. The kit
timing median leaves the disable arcs out, and ``pincap timing`` prints the three definitions at
0.1 ns and 5 fF and their medians against the kit.

References and timing
---------------------

The reference runs are our own ngspice sessions on the same netlists: the transient charge into
the pin from the ramp's start to its 50 percent crossing, held AC along that window (every node forced to its
transient voltage, 1 V AC at 1 MHz on the pin) for the Miller split, small-signal AC at five DC
input levels with the output free, and the DC transfer for the switching threshold.

Delay and slew tables come from direct transients of each arc on our own index (8 slews from 0.01
to 1.5 ns and 8 loads from 0.5 fF to the cell's maximum capacitance, both log-spaced). The maximum
capacitance is ours too, the load at which the slower output transition at the fastest slew reaches
the header's 1.5 ns. Every grid cell is checked at its midpoint against a transient, and where the
table misses 5 percent or 2 ps a slew or load is added, up to four rounds.

Every table entry comes from one transient of one output edge. The run starts from the DC
operating point with the related pin at its level before the edge, ramps the pin, and ngspice
stops it once the output has come within 10 percent of its rail, past both slew thresholds, so
nothing that a measurement reads is cut off. The time step is fixed over the run. It is the
estimated 20 to 80 percent transition of that edge over 20 steps, and a ramp longer than one step
gets at least 8 steps. A run whose edge took fewer than 10 steps, or whose output ended more than
15 percent from its rail, is run again with a finer step or a later stop time.

The estimate of each edge is linear in load and input slew. The secant's runs at the fastest slew
give the transition and the delay against load, and one run at the slowest slew and lightest load
gives the growth with slew. Inside the tt index the estimated transition is at most 1.17 times the
measured one. Against runs with a tenth of the step, at the corners of the index and at the
heaviest load between 0.04 and 0.36 ns, every delay and transition of the tested arcs stays within
0.094 of the arc bound (uf_ebufn_2 TE_B falling at 0.01 ns into 138 fF).

Starting each edge from DC makes it independent of what came before. The two edges of a point used
to share one transient, the second starting from the state that the first left behind. For
uf_nor3_1 A at 0.01 ns and 0.5 fF that cell_rise read 81.8, 83.2 and 84.2 ps after one, two and
four times the usual wait, and from DC it reads 88.9 ps. The node between the A and B pfets
(n193_297) drains slowly once Y is low. It is still at 0.84 V 2 ns after A rose, against 0.52 V at
DC, and the less of it there is to charge again, the faster Y rises.

A session loads a copy of the kit's section for the corner's process that holds its parameter
files, its global models and, verbatim, only the FET subcircuits that the cell instantiates. The
copy prints the same values as the whole section, and ngspice loads it in 0.1 s of CPU instead of
about 8 s.

Each sensitizing side state of an arc gets its own tables and midpoint runs. Where several states
of one sense sensitize an arc, their slowest values are refined as a table of their own: at each
point every state is run once, and each output edge takes its delay and its transition from the
state with the larger delay there. Every state is compared with it at each index point that both ran, in all four tables, and a state that differs
by more than 5 percent or 2 ps is flagged own_group in the timing step's output. States of
opposite sense (uf_mux2i_1 S) are never compared.

The library writes every state as its own group with its `when` and `sdf_cond`, and leaves the
slowest table out. OpenSTA drops a conditional arc whose `when` is false under the constants of
ties and case analysis from its paths (its slew merge still takes it), but it drops a group
without `when` only where a sibling's `when` is true.
With uf_a21oi_1 A1 held low by case analysis and A2 free, no sibling is true, and the group without
`when` (the slowest state, with A1 high) timed B1, 13.7 percent late on designs/fanout_case.v.
With no constants OpenSTA takes the worst of the states, which is the slowest table at every point.
An arc of a pin with one side state gets its `when` too (uf_nor3_1 A has "!B&!C").

At tt uf_a21oi_1's B1 is slowest with A1 = 1 and A2 = 0 at all 80 points of its table, and both
states with A1 = 0 differ from it by more than the bound. With A1 high the nfet X5 joins n199_47 to Y, which a
rising Y must charge as well, so at 0.01 ns into 0.5 fF the rise takes 53 ps against 33 ps with A1
low (7.4 times the bound), and with both A pfets on the rise transition is half as long. OpenSTA
takes every group of an arc whose `when` can hold, so a max-delay analysis sees the slowest state
that can occur and a min-delay analysis the fastest.

Reference conditions
--------------------

The reference runs only what the gates read. Every pin, edge and side state gets the transients
below, and the other analyses run once a pin state or once a cell.

.. list-table::
   :header-rows: 1

   * - analysis
     - conditions
     - read by
   * - transient charge
     - every point on the border of the final index (the first and last slew at every load, the
       first and last load at every slew), the nominal point, the two unseen points, and the
       conditions where the model puts its own least and greatest value
     - written values, unseen points
   * - held AC
     - the nominal and unseen points
     - Miller share
   * - small-signal AC
     - five input levels at the nominal and unseen points
     - small signal
   * - DC transfer
     - the corner's own rail, inverting states only
     - DC threshold
   * - driver-off ramp of uf_ebufn_2 Z
     - every base slew, both states of A, held AC at the nominal slew
     - three-state output

The border is enough because that is where the transients' extremes lie. At tt we ran every point
of the index for all 40 pin, edge and side states of the six twins. Of the 80 least and greatest
values, 46 fell on a corner of the index and 34 elsewhere on its border, none inside it. The
corners alone missed an extreme by up to 0.143 fF, so all four edges are run. The same grid (tt's
index) at ss_n55C_1v80 put two of 80 extremes inside, both uf_ebufn_2 TE_B rising, and the border
came within 0.0011 fF of them. At ff_125C_1v80 none was inside. The model's own extremes are read
from the capacitance step's output, which must have been made on the same index. At tt 2 of the
model's 52 extremes lie inside the index, and 16 sit at another condition than the transients'
own extreme of that pin and edge.

The written-values gate holds each range end to the transient at the model's own condition and to
the least and greatest transient run for that pin and edge. It also fails when any state of the pin
lacks a border point of the index, so a run that is missing cannot pass as a narrower range.

Each cell takes two ngspice sessions, three for uf_ebufn_2: the cell's own runs, the driver-off
ramps and the held AC. Every device of every copy in a deck is evaluated at each time step, so each
deck carries only the copy of the cell that it drives, and the held AC is forced to the net
voltages that the first sessions echo. The decks include the files of the kit's process section
one by one instead of a ``.lib`` line, which ngspice 45 took 7.4 s to load against 0.26 s, with
identical results. A transient steps the ramp in 200 steps, starts it 10 steps after the operating
point and stops at 82 percent of it, past the window's end. Over the index border of the six
twins at tt that stays within 0.13 percent (0.0045 fF) of the charge at 1000 steps.

Liberty
-------

One file is written per cell and corner, and ``python -m pincap merge`` makes one library of a
corner. Units, thresholds and slew derate are read from the kit's tt_025C_1v80 header with
liberty-parser. An input pin's rise_capacitance and fall_capacitance are the upper ends of its
ranges, the load that OpenSTA's late analysis takes, so that a reader without ranges loads a net
the same way. capacitance is the mean of rise and fall, as in the kit's own files. A cell or
corner listed in signoff/pending as not present is not written.

Timed paths
-----------

The timed-path gate maps each design in designs/ onto the merged library with Yosys, times every
input-to-output path with OpenSTA and runs the same mapped netlist of twins in ngspice. A design
is timed once for each of its setups, designs/NAME.SETUP.sdc, which OpenSTA sources after its
defaults (0.1 ns input slew, 5 fF on every output) and which the ngspice benches read too. A setup
may hold only these lines, and any other line fails the gate:

.. list-table::
   :header-rows: 1

   * - line
     - in ngspice
   * - ``set_input_transition NS [all_inputs]`` or ``[get_ports {a b}]``
     - the switching input's straight ramp, NS from 20 to 80 percent
   * - ``set_load FF [all_outputs]`` or ``[get_ports y]``
     - a capacitor on the output
   * - ``set_case_analysis 0|1 [get_ports s]``
     - a DC source, and s takes no other state and never switches

A design without setups is timed at the defaults. Side inputs are held in two ways, as users
constrain them. The NAME_tied designs tie them to 1'b0 and 1'b1 in the netlist, and the NAME_case
designs make the same nets ports and hold them by case analysis, with the unused data input of a
held select left free (spare). Their setups run input slews of 0.05, 0.4, 0.8 and 1.2 ns into
loads of 1 to 500 fF:

.. list-table::
   :header-rows: 1

   * - design
     - what it covers
   * - fanout_tied, fanout_case
     - uf_a21oi_1 B1 into two uf_clkinv_4 and a uf_nor3_1, then uf_buf_8 into 100 or 500 fF
   * - chain_tied, chain_case
     - three six-stage chains through every twin, one for each uf_mux2i_1 input
   * - select_tied, select_case
     - inputs straight into each uf_mux2i_1 pin, and a select that reconverges at a uf_mux2i_1

The gate needs at least 100 gated paths held by ties and 100 held by case analysis. designs/wide_tied.v
adds three wide nets (uf_a21oi_1 into six uf_clkinv_4, uf_nor3_1 into four, uf_clkinv_4 into
sixteen), where up to its threshold each receiver takes less charge than over the whole edge and
OpenSTA's net slew runs fast. After each setup's paths OpenSTA runs ``report_check_types -max_slew
-max_capacitance -violators``, and a setup that breaks the library's max_transition or
max_capacitance fails the gate, because the tables say nothing past them. A side input
that shares no output's fan-in cone with the switching input rests low in ngspice, because it
cannot move that input's paths, and only the others take both levels.

Each edge of a switching input is its own ngspice run from the DC operating point, as in the
timing tables: the input ramps once and the run waits for OpenSTA's latest late arrival from that
input plus three times the slowest slew at a path's end (50 to 1 percent of a single pole is 2.8
slews of 20 to 80 percent), and at least 0.5 ns. A run whose outputs did not come within 1 percent
of their rails goes again with three times the wait, at most twice, and fails after that. The
runs used to rise and fall in one run 4 ns apart. The fall then started from nodes still moving
after the rise (stack nodes, side branches). At tt it was up to 1.65 percent faster than from DC,
and 108 of the 436 paths reported moved by more than 0.05 percent, and the 4 ns held most of the step's CPU time in runs that had long settled.
The designs and corners of the step run side by side in threads, and all their ngspice jobs share
one process pool.

A setup gives every input that it holds by case analysis a transition of 0, since the pin never
moves. OpenSTA 3.1 still runs the delay calculation through a held port's arcs (its
``DcalcPred::searchFrom`` stops at power and disabled constraints but not at constants, fixed
upstream in The-OpenROAD-Project/OpenSTA pull request 401) and merges their output slew into the
pin's, as it does for every arc into a pin. With the held ports at the free inputs' 0.8 ns,
chain_case ran 17.7 percent late, through uf_a21oi_1 A2, uf_mux2i_1 S and uf_ebufn_2 TE_B. No
`when` stops it, because the delay calculation of that version reads none. The gate times each
case-analysis setup a third time with the held ports at the free inputs' largest transition and
reports the difference as the path's case-analysis share, beside the gate.

Each late path's error is split into shares, reported beside the gate. The ranges' share is the
late error less that of the copy without ranges. The share of the tables between points comes
from running every stage of the path alone in ngspice, with a straight ramp at OpenSTA's own input
slew and a capacitor of OpenSTA's net load (less the driving Z's own pin, as the Z tables are
shifted), and adding up OpenSTA's stage delays less those runs. What is left is the written
values' share, the receivers' real charge and the real waveforms against a capacitor and a ramp.
The case-analysis share is described above. A path through a disable arc gets no split.

A select that reconverges switches two inputs of one cell on the same edge (r moves both S and,
through an inverter, A0 of rejoin in select_tied). No single-input arc describes that, so a path
whose every sensitizing state does so is listed beside the gate with the cell, its pins and
OpenSTA's error against ngspice, and is not gated. A path that some single-input state also moves
is gated against the slowest such state. ABC's Liberty mapper cannot use our library, because its
genlib reader needs a two-input gate and none of the six twins is one. Yosys therefore maps generic
logic with `abc -g` onto its own NOR and AOI3 gates, which techmap replaces by uf_nor3_1 (with C
held low), uf_a21oi_1 and uf_clkinv_4 (pincap/yosys_gates.v), and a select onto its NMUX gate,
which becomes uf_mux2i_1. ABC maps no three-state driver, so two designs are timed as they are
written. designs/shared_bus.v has two uf_ebufn_2 on one net, enabled at opposite levels of en, and
designs/enable_path.v has one uf_ebufn_2 driving a uf_clkinv_4. A buffer has no logic to map, so
uf_buf_8 is instantiated, and designs/stack_paths.v instantiates a uf_nor3_1 so that all three
inputs of its stack switch.

Every path is timed late and early. The late analysis (``report_checks -path_delay max``) is
compared with the slowest side state of the path in ngspice, and the early one (``-path_delay
min``) with the fastest. Only the late error is gated, and it must stay within 10 percent. The
early error is printed and written to each design's JSON with its worst path, but it is not gated
yet. Note that OpenSTA takes the upper end of each rise_capacitance_range and
fall_capacitance_range in the late analysis and the lower end in the early one. The written
rise_capacitance and fall_capacitance are those upper ends, so a copy of the library without the
ranges times every late path the same. The gate still times that copy and reports the difference
as the ranges' share of each late path, which is zero while the written values are the upper ends.
The gate judges the library as written.

What a net's receivers weigh in OpenSTA decided what the library writes. We timed every path of
the designs above (308 late paths, 152 held by ties and 112 by case analysis) on candidate
libraries built from the same marches and compared each with the same ngspice runs:

.. list-table::
   :header-rows: 1

   * - input pins' capacitance in OpenSTA's late analysis
     - ties, worst
     - ties beyond 10 %
     - case analysis beyond 10 %
   * - 20 to 80 percent window, range over the index (the library before issue 15)
     - +21.69 %
     - 21
     - 41
   * - 20 to 80 percent window, nominal value without ranges
     - -11.35 %
     - 1
     - 8
   * - 20 to 80 percent window, range over slews to 0.36 ns and loads from the fourth point
     - +18.59 %
     - 20
     - 39
   * - ramp start to 50 percent, nominal value without ranges
     - -9.64 %
     - 0
     - 5
   * - ramp start to 50 percent, range over the index
     - +9.82 %
     - 0
     - 10
   * - the same and `when` on every arc
     - +9.82 %
     - 0
     - 6
   * - the same and the held ports at 0 ns (as built)
     - +9.82 %
     - 0
     - 0

Every row but the last gave the held ports the free inputs' transition.

A single value cannot serve every edge rate, because a receiver's charge up to its threshold
grows with its own input slew while its load is light (uf_clkinv_4 A rising 9.16 fF at 0.086 ns
and 8.2 fF, 10.71 fF at 1.5 ns and 0.5 fF). The range over the whole index is the one set of
conditions that the library's own rules bound (max_transition on the pin, max_capacitance on the
output), so the range means what it says for any design that meets them. Narrower conditions would
need a rule that our own designs break (the 1.2 ns setups and the 1 fF loads), and did not help in
the 20 to 80 percent window either. The worst path as built is fanout_tied fast_heavy, a falling to
y2 falling (+9.82 percent). There the two uf_clkinv_4 on the a21oi_1's output drive 100 fF each and
take about 9.45 fF up to their threshold, against the 10.71 fF upper end. OpenSTA also loads
a net with the driving pin's own capacitance, so every uf_ebufn_2 Z on a net adds its written
capacitance to the load of the one that drives.

In an early analysis OpenSTA takes the smallest slew of all arcs into a pin, and the
three_state_disable arcs of uf_ebufn_2 carry scalar transitions of 0. The cell after a Z is then
timed with a 0 ns input slew. Where one driver turns off as another turns on (en in shared_bus),
the early analysis also takes the disable arc of the driver that turns off, because it is faster
than the enable arc of the other. Such a row names the arc (early_disable_arc), and its early
error compares a driver turning off with the one that turns on.

A three-state net floats while all its drivers are off, so an output behind it has no known level
before an enabling edge. For such an edge the logic finds every net that floats before the edge and
is driven after it, and holds it at the level opposite to its driven one. The testbench holds the
net through a switch of 1 ohm (1e15 ohm open), as the timing step does for its enable arcs, and
releases it as the input's ramp starts. Only the enabling edge is driven in such a testbench. For
example, in enable_path with a low, z is held high until te_b falls, the driver then pulls z low
and y rises (te_b fall to y rise).

The edge that turns a driver off lets its net float and moves no voltage that ngspice could time.
OpenSTA reports the input pins of each path, so we can see which arc it takes through a cell. A
path that OpenSTA times only through a three_state_disable arc (te_b rise to y in enable_path) is
listed beside the gate with that reason and is not gated. Every other path that OpenSTA times must
have an ngspice partner, or the gate fails.

