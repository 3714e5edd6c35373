Results
=======

The figures below come from the flow on uf_clkinv_4, uf_nor3_1, uf_a21oi_1 and uf_buf_8 at
tt_025C_1v80 (process tt, 1.80 V, 25 C). They are from two runs of ``.ci/run`` on fresh clones of
commit d373138, made at the same time with ``taskset``: one held to six of the machine's eight
cores, the other to the remaining two. Every step is deterministic, so both gave the same accuracy
figures, and the times of each are given below.

Pin capacitance
---------------

Each value is at the cell's own nominal condition, the fourth slew and fourth load of its base
index (0.0856 ns, and 3.49 fF for nor3_1, 4.17 fF for a21oi_1, 13.73 fF for buf_8 and 12.15 fF
for clkinv_4). Where several side states sensitize a pin, the written value is the largest, and
the state it came from is given. The range spans every slew, load and state of the final index.
The last two columns are the worst errors of the model at the unseen points (1.62 and 1.71 V,
off-index slew and load) against transient charge, and of its Miller part against the transient
minus the held AC there.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - side state
     - total (fF)
     - gate
     - overlap
     - Miller
     - range (fF)
     - unseen points
     - Miller share
   * - nor3_1 A
     - rise
     - B=0 C=0
     - 1.906
     - 1.217
     - 0.586
     - +0.103
     - 1.813 to 2.209
     - +0.002 fF (+0.10 %)
     - -0.004 fF
   * - nor3_1 A
     - fall
     - B=0 C=0
     - 1.806
     - 1.337
     - 0.426
     - +0.042
     - 1.707 to 2.233
     - +0.001 fF (+0.07 %)
     - +0.002 fF
   * - nor3_1 B
     - rise
     - A=0 C=0
     - 1.963
     - 0.826
     - 0.988
     - +0.149
     - 1.824 to 2.245
     - +0.002 fF (+0.11 %)
     - -0.003 fF
   * - nor3_1 B
     - fall
     - A=0 C=0
     - 1.683
     - 0.755
     - 0.992
     - -0.065
     - 1.571 to 2.228
     - 0.000 fF (0.00 %)
     - +0.001 fF
   * - nor3_1 C
     - rise
     - A=0 B=0
     - 2.031
     - 0.824
     - 1.001
     - +0.206
     - 1.810 to 2.353
     - +0.003 fF (+0.13 %)
     - +0.002 fF
   * - nor3_1 C
     - fall
     - A=0 B=0
     - 1.614
     - 0.764
     - 0.971
     - -0.121
     - 1.559 to 2.252
     - 0.000 fF (+0.01 %)
     - +0.001 fF
   * - a21oi_1 A1
     - rise
     - A2=1 B1=0
     - 1.786
     - 0.775
     - 1.016
     - -0.005
     - 1.689 to 2.214
     - -0.002 fF (-0.13 %)
     - -0.004 fF
   * - a21oi_1 A1
     - fall
     - A2=1 B1=0
     - 1.806
     - 0.959
     - 0.810
     - +0.037
     - 1.722 to 2.238
     - +0.002 fF (+0.09 %)
     - +0.001 fF
   * - a21oi_1 A2
     - rise
     - A1=1 B1=0
     - 1.991
     - 1.214
     - 0.597
     - +0.180
     - 1.866 to 2.176
     - +0.002 fF (+0.11 %)
     - +0.003 fF
   * - a21oi_1 A2
     - fall
     - A1=1 B1=0
     - 1.799
     - 1.340
     - 0.423
     - +0.037
     - 1.725 to 2.129
     - +0.001 fF (+0.05 %)
     - +0.001 fF
   * - a21oi_1 B1
     - rise
     - A1=0 A2=1
     - 2.007
     - 0.828
     - 0.977
     - +0.202
     - 1.812 to 2.354
     - +0.002 fF (+0.11 %)
     - +0.002 fF
   * - a21oi_1 B1
     - fall
     - A1=0 A2=0
     - 1.705
     - 0.762
     - 0.985
     - -0.042
     - 1.569 to 2.262
     - +0.001 fF (+0.03 %)
     - +0.001 fF
   * - buf_8 A
     - rise
     -
     - 5.960
     - 3.762
     - 1.586
     - +0.611
     - 5.404 to 6.832
     - +0.002 fF (+0.04 %)
     - +0.003 fF
   * - buf_8 A
     - fall
     -
     - 5.381
     - 4.042
     - 1.221
     - +0.117
     - 5.214 to 6.778
     - +0.003 fF (+0.06 %)
     - +0.005 fF
   * - clkinv_4 A
     - rise
     -
     - 8.767
     - 5.336
     - 2.795
     - +0.637
     - 8.004 to 9.950
     - +0.010 fF (+0.12 %)
     - +0.010 fF
   * - clkinv_4 A
     - fall
     -
     - 7.939
     - 6.319
     - 1.294
     - +0.326
     - 7.379 to 9.763
     - +0.011 fF (+0.14 %)
     - +0.014 fF

The Miller part is negative where a stack node falls with the pin (nor3_1 B and C falling, see
doc/method.rst), and the transients agree in sign and size: nor3_1 C falling measures 1.614 fF,
of which -0.122 fF lies between the transient and the held AC. The largest values of every range
come with the lightest load, where the output follows the input closely.

Accuracy gates
--------------

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - measured
   * - written values (88 values read back from the merged Liberty)
     - 5 % or 0.2 fF
     - worst +0.053 fF (+0.72 %), clkinv_4 A's fall range at its lower end; on the new cells
       -0.036 fF (-0.66 %, buf_8 A's rise range at its lower end)
   * - unseen points (40 values)
     - 5 % or 0.2 fF
     - worst +0.011 fF (+0.14 %); on the new cells +0.003 fF (+0.13 %)
   * - Miller share (40 values)
     - 5 % or 0.2 fF
     - worst +0.014 fF; on the new cells +0.005 fF
   * - small-signal IAM (150 values, five DC levels at three rails)
     - 5 % or 0.2 fF
     - worst -0.087 fF (-0.84 %), clkinv_4 at its switching point
   * - DC threshold (9 inverting pin states)
     - 5 mV
     - worst -1.89 mV (nor3_1 B, 776.55 against 778.44 mV)
   * - kit capacitance
     - median 25 %
     - median 20.2 % of 16 values, every one below the kit (-16.7 to -26.4 %)
   * - kit timing
     - median 25 %
     - median 9.6 % of 2380 delay and slew entries inside the kit's range
   * - timed paths (54 paths of three designs)
     - worst 10 %
     - worst +9.78 % (inverter_chain a fall to z rise); on the new designs +7.84 %

The kit's capacitances are larger than ours because its netlists carry wiring that our plain twins
lack. The kit capacitance histogram, ours against the kit's rise_capacitance and fall_capacitance
of the same pin:

.. code-block:: text

   -30 to -25 % | ### 3        (a21oi_1 A1 rise, nor3_1 A rise, nor3_1 C fall)
   -25 to -20 % | ##### 5
   -20 to -10 % | ######## 8
   elsewhere    |  0

Side states
-----------

a21oi_1 B1 is sensitized by three states. Its group without `when` holds the slowest values, which
came from A1=1 A2=0 at all 80 points of the table, rising and falling. The two states with A1 low
differ from it by up to 10.3 times the arc bound (rise transition at 0.02 ns and 0.5 fF, 22.6
against 46.3 ps) and have groups of their own. signoff's arcs check passed every group, 88 items in
all for the four cells.

Timed paths
-----------

The gate drives every input with a 0.1 ns ramp and loads every output with 5 fF. Each path is also
timed on a copy of the library without the capacitance ranges, and the share is the difference.

.. list-table::
   :header-rows: 1

   * - design
     - cells
     - paths
     - worst path
     - error
     - without ranges
     - share of the ranges, over all paths
   * - inverter_chain
     - clkinv_4
     - 6
     - a fall to z rise
     - +9.78 %
     - +0.64 %
     - +8.1 to +10.1 points
   * - stack_paths (instantiated)
     - a21oi_1, nor3_1, buf_8, clkinv_4
     - 26
     - e rise to y rise
     - +7.84 %
     - +2.93 %
     - +2.3 to +6.5 points
   * - mapped_logic (mapped by Yosys)
     - a21oi_1, nor3_1 (C held low), buf_8, clkinv_4
     - 22
     - d rise to y rise
     - +7.43 %
     - +2.71 %
     - +2.3 to +6.0 points

Without the ranges every path of the three designs lies within -3.1 to +2.9 % of ngspice. What
is left above that is OpenSTA loading each net with the upper end of rise_capacitance_range and
fall_capacitance_range in a max-delay analysis. On inverter_chain those ends (9.95 and 9.76 fF)
sit well above the nominal 8.8 fF that the paths' own conditions give. On the new designs the
upper ends lie 0.19 to 0.64 fF above the written values on the nor3_1 and a21oi_1 pins, and 0.87
(rise) and 1.40 fF (fall) above them on buf_8 A. The bound is met on every path, with 0.2 points
to spare on inverter_chain and 2.2 on the new designs.

Device tables
-------------

Each table holds 39,150 bias points (58 Vgs by 45 Vds by 15 Vbs). The CI runs build the six
geometries of all six twins: 3.8 to 4.6 ms of CPU a point for an op and an ac of three device
copies, and no point failed.

Run time
--------

Measured wall and CPU time of each part in the two CI runs of commit d373138. The plan's budget is
for all six twins at nine corners, and this slice builds four twins at one corner.

.. list-table::
   :header-rows: 1

   * - part
     - wall, six cores
     - wall, two cores
     - CPU
     - budget (CPU-min, whole library)
   * - tables (6 geometries)
     - 182 s
     - 491 s
     - 963 to 1026 s
     - 15
   * - timing (1818 transients, four cells)
     - 305 s
     - 402 s
     - 611 to 697 s
     - 25
   * - capacitance model
     - 80 s
     - 81 s
     - 81 to 84 s
     - 5
   * - reference runs (3054 analyses)
     - 132 s
     - 133 s
     - 132 s
     - 10
   * - pytest (258 tests)
     - 199 s
     - 211 s
     - 230 to 237 s
     - 5, with gates and paths
   * - gates and timed paths
     - 122 s
     - 233 s
     - 427 to 535 s
     -
   * - signoff run with three faults
     - 60 s
     - 66 s
     - 90 to 92 s
     - 15
   * - all, with the venv and cells
     - 1129 s
     - 1664 s
     -
     - 60 min wall on two cores

The tables and the timing are the largest parts, then the timed paths. Scaled to six twins at nine corners neither
the tables nor the timing would fit, as design review rows C1 and D7 say.
