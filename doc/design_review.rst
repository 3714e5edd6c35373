Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each row gives the failing case they showed, how bad it was, what the plan does about it, and
the test or run that covers it now. A row whose part is not built yet says so, and its case stands in
signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At the fastest slew into the lightest load the output overshoots both rails (clkinv_4 reaches
       2.23 V and -0.35 V at tt), and an inner node of mux2i_1 reaches 2.31 V. A grid that ends at
       2.0 V and Vbs +0.2 V stops the march.
     - high
     - The tables run Vds 0 to 2.4 V (oriented), Vgs -2.4 to 2.4 V and Vbs +0.6 to -2.4 V, in
       0.05 V steps inside the rails.
     - ``test_fastest_slew_into_lightest_load_stays_on_the_grid`` (clkinv_4, tt). The other cells
       and corners are not built yet (signoff/pending).
   * - R2
     - The kit writes half its devices with drain and source swapped (clkinv_4 X2 is ``VGND A Y``),
       so a table indexed by the netlist's terminals is off the grid at the first step.
     - high
     - Each device's source is picked from the node voltages at every step, and the stamps are
       mapped back to the netlist's terminals.
     - ``test_mirror_pair_gives_equal_stamps`` (X2 and X3, also with Y below ground) and the
       overshooting march of R1.
   * - R3
     - A deck of 1,350 instances took 60 to 70 s to parse, and the planned table jobs needed far
       more than the CI budget.
     - high
     - Three copies of one device for each of about 20 gate values a deck (60 instances), the
       twins' geometries only, plots destroyed after each point, values read with ``wrdata``.
     - The measured table time in doc/results.rst.
   * - R4
     - ebufn_2's Z reads about 2.6 fF with the driver off and 27 fF with it on, and no gate compared
       Z, so the driver-on fault passed.
     - high
     - A three-state output gate compares the driver-off model of Z with the driver-off ramp and
       held AC.
     - Not built yet: ebufn_2 stands in signoff/pending with its fault.
   * - R5
     - Swapping rise and fall on mux2i_1 S in the Liberty writer stays inside signoff's factor of
       1.35 and barely moves the kit median.
     - high
     - The written-values gate reads the merged Liberty back and compares every capacitance and both
       ends of every range with transients at the same condition.
     - The written-values gate runs on clkinv_4 now. mux2i_1 and its fault are not built yet
       (signoff/pending).
   * - R6
     - The budget undercounted single marches, one-deck timing jobs, midpoint misses and the
       sign-off run.
     - high
     - Batched marches (every condition of a pin state in one array), one ngspice session a cell and
       corner, midpoint runs in every build, a budget in CPU-minutes.
     - CI's measured time against the budget in doc/results.rst.
   * - R7
     - The op read-out of the intrinsic and overlap capacitances of a 0.42/0.15 nfet was 1.9 percent
       under AC Im(Y)/omega at 1 MHz.
     - medium
     - We measured 1.1 percent at Vgs = Vds = 0.9 V, over the 0.5 percent limit, so every table
       takes its whole terminal admittance matrix from AC runs at 1 MHz.
     - ``test_op_capacitances_miss_the_ac_ones`` and the off-grid comparisons with a fresh one-device
       AC run in tests/test_tables.py.
   * - R8
     - Near the switching point a21oi_1 A1's small-signal capacitance moves by 0.06 fF per mV, so a
       DC solve a few mV off ngspice fails the small-signal gate for a reason that is not the IAM.
     - medium
     - The small-signal gate builds the IAM at ngspice's own operating point, and a separate gate
       holds the model's switching threshold within 5 mV of ngspice's.
     - The small-signal and DC-threshold gates on clkinv_4 at tt.

Second review
-------------

A second reading of the plan, without simulation, raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - a21oi_1's B1 arc (B1 falls, Y rises) is sensitized by three side states. With A1 = A2 = 0 both
       A pfets conduct in parallel, so the edge is faster than with one of them on. A table that
       holds only the slowest state is wrong for the others, and OpenSTA's hold analysis then uses
       a minimum delay that is too long.
     - medium
     - The timing step keeps each sensitizing state's tables. Every state whose delay or slew
       differs from the slowest by more than the arc bound gets its own ``when`` group, and the
       direct comparison runs in every state.
     - Not built yet: a21oi_1 stands in signoff/pending, with this rule in its row.
