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

One ngspice deck covers one device geometry, process, temperature and a chunk of about twenty gate
values. It loads ``libs.tech/combined/sky130.lib.spice`` once and loops over the drain and bulk
sources with ``alter``. Each gate value has three copies of the device, one for each excited
terminal (drain, gate, bulk), so a single ``ac`` run at 1 MHz gives three columns of the terminal
admittance matrix Y, and the source column follows because every row sums to zero. The ``op``
before it gives the terminal currents. We keep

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

Each table is cached under build/cache/ by the SHA-256 of its deck text, every file of the
combined models and the ngspice version, so a changed kit or simulator never reuses an old table.

The march
---------

For one pin, edge and side state, every slew and load of the cell's timing index march together as
one batch. We start from a Newton DC solve with the table currents, then cut the input ramp into 400
steps. At each step

1. every device is oriented by its node voltages, looked up, and stamped into the cell's G and C,
2. the free nodes (output and internal nets) take one linearised backward-Euler step,
   (G_ff + C_ff/dt) dv_f = -i_f - (G_fd + C_fd/dt) dv_d,
3. the charge into the pin is the pin's row of C times the node changes. The pin's own change
   times its coupling to driven nodes (rails, side inputs) is the gate part, its own change times
   its coupling to free nodes is the overlap part, and the free nodes' changes give the Miller part.
   The current that leaves the pin through channels and junctions at the end of the step, times
   dt, is a fourth, conducted part. At a gate it is under 1e-10 fF.

The charge between the input's 20 and 80 percent crossings, over 0.6 VDD, is the capacitance. The
effective gain is the Miller part over the overlap part. The nominal value is at the fourth slew
and fourth load of the base 8 by 8 index, and rise_capacitance_range and fall_capacitance_range
span every slew, load and sensitizing state of the final index. Where several side states sensitize
a pin, the written value is the largest.

The DC solve adds no conductance to ground. ngspice's gmin sits across each device's junctions, so
the table currents already carry it, and a node between two off devices settles where ngspice puts
it. The solve takes its Jacobian from the slopes of the interpolated currents, not from the
tables' own gm and gds. Those are ngspice's slopes at the grid points, and across a grid line they
differ from the slope of the bilinear current that the solve balances. On a stack node held only by
leakage that was enough to make Newton swing 2 to 3 mV about a grid line for 200 iterations
(uf_nor3_1 B with A = C = 0 at 1.64 V). Every iterate is also held between the lowest and highest
driven level, because a DC solution can lie nowhere else and a first guess of VDD/2 on the inner
nodes once walked uf_mux2i_1's output below -0.6 V, off the grid. The solve converges at every rail
from 1.6 to 2.0 V for every pin state of the six twins.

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
1.614 fF, of which the Miller part is -0.121 fF, and the transient gives 1.614 fF, with -0.122 fF
between it and the held AC. With C rising the stack node is already low, Y falls against C, and the
Miller part is +0.206 fF.

uf_buf_8 is two stages in one netlist. Its pin A drives only the first stage (X13 to X16, X18 and
X19), whose output n27_47 is a free node loaded by the gates of the second stage, and X is a free
node loaded by the condition's load. A has no device terminal on X, so its Miller part comes from
n27_47 alone (0.611 fF of 5.960 fF rising at the nominal point), while the second stage sets how
fast n27_47 can follow.

Where several side states sensitize a pin (uf_a21oi_1 B1 has three), each state marches on its
own. The written capacitance is the largest nominal value over the states, and the ranges span
every slew, load and state.

uf_mux2i_1's S drives an inner inverter (X0, X6) and both stacks. With A0 high and A1 low S is
positive unate, and with A0 low and A1 high negative unate, so S has one state of each sense and
both are marched. The written value is the larger, 4.167 fF rising and 3.649 fF falling at the
nominal point.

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
held AC beside it.

TE_B moves Z by turning the driver on and off. On the enabling edge (TE_B falling) Z starts
floating, and its charge depends on where Z starts. The model and the reference both hold Z at a
rail until the ramp starts and then release it, each rail in turn, and the written value is the
larger. In the model the held level enters the DC solve only, and in ngspice a switch of 1 ohm
(1e15 ohm open) ties Z to a source until the ramp starts. On the disabling edge Z starts driven.

The enable arcs are measured the same way, with Z held at the other rail until TE_B starts to fall,
as signoff simulates them. Each point takes two runs: A high with Z held low gives cell_rise and
rise_transition, and A low with Z held high gives cell_fall and fall_transition.

signoff does not simulate disable arcs, so that measurement is ours. Z is held at the 50 percent
threshold by a source, as by a driver that contends with it, and the delay runs from TE_B's
50 percent crossing until the driver's current into that source falls for the last time through
half its value before the edge. cell_rise is 0 to Z (A low), cell_fall is 1 to Z (A high), and the
transitions are the scalar 0, because Z floats instead of moving. Nothing loads a held output, so a
table is constant along its load axis. At the nominal slew 0 to Z takes 37.6 ps and 1 to Z
-17.5 ps. The second is negative because X6 and X10 halve their current before TE_B reaches
0.9 V. A 10 percent crossing was tried first, and it falls where n320_309 drains through X4 and X8,
on a shoulder that moved it by 5 ps between neighbouring slews. The kit timing median leaves the
disable arcs out, because the kit does not state how it measured its own.

References and timing
---------------------

The reference runs are our own ngspice sessions on the same netlists: the transient charge into
the pin between the slew thresholds, held AC along that transient (every node forced to its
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
state with the larger delay there. That table fills the Liberty group without `when`. Every state
is compared with it at each index point that both ran, in all four tables, and a state that differs
by more than 5 percent or 2 ps gets a group of its own with its `when` and `sdf_cond`. States of
opposite sense (uf_mux2i_1 S) are never compared, and each keeps its own `when` group.

At tt uf_a21oi_1's B1 is slowest with A1 = 1 and A2 = 0 at all 80 points of its table, and both
states with A1 = 0 get their own groups. With A1 high the nfet X5 joins n199_47 to Y, which a
rising Y must charge as well, so at 0.01 ns into 0.5 fF the rise takes 53 ps against 33 ps with A1
low (7.4 times the bound), and with both A pfets on the rise transition is half as long. OpenSTA
takes every group of an arc, so a max-delay analysis sees the slowest state and a min-delay
analysis the fastest.

Liberty
-------

One file is written per cell and corner, and ``python -m pincap merge`` makes one library of a
corner. Units, thresholds and slew derate are read from the kit's tt_025C_1v80 header with
liberty-parser. capacitance is the mean of rise and fall, as in the kit's own files. A cell or
corner listed in signoff/pending as not present is not written.

Timed paths
-----------

The timed-path gate maps each design in designs/ onto the merged library with Yosys, times every
input-to-output path with OpenSTA (0.1 ns input slew, 5 fF on every output) and runs the same
mapped netlist of twins in ngspice, taking the slowest side state of each path. ABC's Liberty
mapper cannot use our library, because its genlib reader needs a two-input gate and none of the six
twins is one. Yosys therefore maps generic logic with `abc -g` onto its own NOR and AOI3 gates,
which techmap replaces by uf_nor3_1 (with C held low), uf_a21oi_1 and uf_clkinv_4
(pincap/yosys_gates.v), and a select onto its NMUX gate, which becomes uf_mux2i_1. ABC maps no
three-state driver, so designs/select_paths.v instantiates two uf_ebufn_2 on one net, enabled at
opposite levels of en. A buffer has no logic to map, so uf_buf_8 is instantiated, and
designs/stack_paths.v instantiates a uf_nor3_1 so that all three inputs of its stack switch.
OpenSTA loads a net with the upper end of rise_capacitance_range or fall_capacitance_range in a
max-delay analysis, so the gate also times each design on a scratch copy of the library without
the ranges and reports what the ranges add to each path. The gate judges the library as written.

