Results
=======

The figures below come from the flow on uf_clkinv_4 at tt_025C_1v80 (process tt, 1.80 V, 25 C).
The accuracy figures are from ``make test`` on commit a997c7d and later, and are the same in every
run because every step is deterministic. The times are from CI (``.ci/run``) on a fresh clone of
commit 3dd4f23, pinned to two cores with ``taskset -c 0,1``.

Pin capacitance
---------------

At the nominal condition (0.0856 ns input slew, 12.15 fF load) the model gives

.. list-table::
   :header-rows: 1

   * - pin A
     - total
     - gate (Cgs + Cgb)
     - overlap (Cgd)
     - Miller
     - transient
     - held AC
     - measured Miller
   * - rise
     - 8.767 fF
     - 5.336 fF
     - 2.795 fF
     - 0.637 fF
     - 8.761 fF
     - 8.129 fF
     - 0.632 fF
   * - fall
     - 7.939 fF
     - 6.319 fF
     - 1.294 fF
     - 0.326 fF
     - 7.933 fF
     - 7.619 fF
     - 0.314 fF

The written ranges over the 9 by 12 index are 8.004 to 9.950 fF (rise) and 7.379 to 9.763 fF
(fall). The largest values come with the lightest load, where the output follows the input closely
and the Miller part grows.

Accuracy gates
--------------

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - measured
   * - written values (11 values read back from the merged Liberty)
     - 5 % or 0.2 fF
     - worst +0.053 fF (+0.72 %), the fall range's lower end
   * - unseen points (VDD 1.62 and 1.71 V, off-index slew and load, both edges)
     - 5 % or 0.2 fF
     - worst +0.011 fF (+0.14 %)
   * - Miller share (same points, transient minus held AC)
     - 5 % or 0.2 fF
     - worst +0.014 fF (0.089 against 0.075 fF)
   * - small-signal IAM (five DC levels at each of three rails)
     - 5 % or 0.2 fF
     - worst -0.087 fF (-0.84 %), at the switching point with the 1.71 V rail
   * - DC threshold
     - 5 mV
     - 838.09 mV against 838.13 mV from ngspice
   * - kit capacitance
     - median 25 %
     - median 18.2 % of 2 values (rise -19.6 %, fall -16.7 %)
   * - kit timing
     - median 25 %
     - median 9.6 % of 396 delay and slew entries inside the kit's range
   * - timed paths (inverter_chain, 0.1 ns input, 5 fF outputs)
     - worst 10 %
     - worst +9.78 % (a fall to z rise, 156.5 ps against 142.6 ps)

The timed paths come close to their bound for a reason we understand. OpenSTA loads each net with
the upper end of rise_capacitance_range and fall_capacitance_range in a max-delay analysis, and our
ranges reach 9.95 fF where the paths' own conditions give about 8.8 fF. With the range lines taken
out of a scratch copy of the library, the same six paths come within -3.1 % to +0.6 % of ngspice.

The kit's values are larger than ours because its netlists carry wiring that our plain twins lack.
The delays and slews of our timing tables meet signoff's 5 % or 2 ps at every grid midpoint after
one refinement round (8 of 49 midpoints of the base 8 by 8 index missed, the worst by 2.08 ps
against 2.21 ps allowed afterwards).

Device tables
-------------

Each table holds 39,150 bias points (58 Vgs by 45 Vds by 15 Vbs). The three tables at tt took
287 CPU-s in the CI run, which is 2.4 ms of CPU a point for an op and an ac of three device copies.
No point failed.

Run time
--------

Measured wall and CPU time of each part in the two-core CI run, against the plan's budget. The
budget is for all six twins at nine corners, and the slice builds one twin at one corner.

.. list-table::
   :header-rows: 1

   * - part
     - wall
     - CPU
     - budget (CPU-min, whole library)
   * - tables (3 geometries at tt)
     - 158 s
     - 287 s
     - 15
   * - timing (233 transients)
     - 45 s
     - 64 s
     - 25
   * - capacitance model
     - 4 s
     - 4 s
     - 5
   * - reference runs (349 analyses)
     - 11 s
     - 10 s
     - 10
   * - pytest (212 tests)
     - 119 s
     - 137 s
     - 5, with gates and paths
   * - gates and timed paths
     - 20 s
     - 19 s
     -
   * - signoff run with three faults
     - 48 s
     - 71 s
     - 15
   * - all, with the venv and cells
     - 435 s
     -
     - 60 min wall on two cores

The slice fits easily. Scaled to six twins at nine corners, the tables and timing would not: see
rows C1 and C2 of doc/design_review.rst.
