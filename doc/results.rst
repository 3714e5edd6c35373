Results
=======

The figures below come from the flow on the six twins at tt_025C_1v80 (process tt, 1.80 V,
25 C). The gates, timed paths, device tables and run times are from the CI runs of commit 3fec888
on fresh clones, one on all eight cores of the machine and one held to two cores with ``taskset``,
which gave the same accuracy figures. The per-pin tables of the next two sections are from commit
cd241b9. The new tables, the geometric drain current and the new timing index moved every nominal
value by at most 0.004 fF and every range end by at most 0.006 fF since then (clkinv_4 A rising,
8.767 to 8.763 fF and 8.004 to 7.998 fF). uf_ebufn_2 is characterised and gated, but it is left
out of the written library (see Three-state output).

Pin capacitance
---------------

Each value is at the cell's own nominal condition, the fourth slew and fourth load of its base
index (0.0856 ns, and 3.49 fF for nor3_1, 4.17 fF for a21oi_1, 4.15 fF for mux2i_1, 5.56 fF for
ebufn_2, 13.73 fF for buf_8 and 12.15 fF for clkinv_4). Where several side states sensitize a pin, the written value is the largest, and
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
   * - clkinv_4 A
     - rise
     - none
     - 8.767
     - 5.336
     - 2.795
     - +0.637
     - 8.004 to 9.950
     - +0.010 fF (+0.12 %)
     - +0.010 fF
   * - clkinv_4 A
     - fall
     - none
     - 7.939
     - 6.319
     - 1.294
     - +0.326
     - 7.379 to 9.763
     - +0.011 fF (+0.14 %)
     - +0.014 fF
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
     - -0.000 fF (-0.00 %)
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
     - +0.000 fF (+0.01 %)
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
   * - mux2i_1 A0
     - rise
     - A1=1 S=0
     - 1.848
     - 0.374
     - 1.428
     - +0.045
     - 1.678 to 2.299
     - +0.002 fF (+0.10 %)
     - +0.002 fF
   * - mux2i_1 A0
     - fall
     - A1=0 S=0
     - 1.659
     - 0.379
     - 1.367
     - -0.087
     - 1.573 to 2.258
     - +0.001 fF (+0.03 %)
     - +0.001 fF
   * - mux2i_1 A1
     - rise
     - A0=1 S=1
     - 1.847
     - 0.374
     - 1.428
     - +0.044
     - 1.681 to 2.299
     - +0.002 fF (+0.10 %)
     - +0.002 fF
   * - mux2i_1 A1
     - fall
     - A0=0 S=1
     - 1.660
     - 0.379
     - 1.367
     - -0.087
     - 1.570 to 2.258
     - +0.001 fF (+0.03 %)
     - +0.001 fF
   * - mux2i_1 S
     - rise
     - A0=0 A1=1
     - 4.167
     - 2.471
     - 1.119
     - +0.577
     - 3.550 to 4.453
     - +0.002 fF (+0.04 %)
     - +0.002 fF
   * - mux2i_1 S
     - fall
     - A0=0 A1=1
     - 3.649
     - 2.689
     - 0.826
     - +0.134
     - 3.398 to 4.395
     - +0.004 fF (+0.12 %)
     - +0.006 fF
   * - ebufn_2 A
     - rise
     - TE_B=0
     - 1.279
     - 0.813
     - 0.346
     - +0.120
     - 1.171 to 1.480
     - +0.001 fF (+0.10 %)
     - +0.001 fF
   * - ebufn_2 A
     - fall
     - TE_B=0
     - 1.162
     - 0.871
     - 0.267
     - +0.023
     - 1.128 to 1.464
     - +0.001 fF (+0.06 %)
     - +0.001 fF
   * - ebufn_2 TE_B
     - rise
     - A=1
     - 3.287
     - 1.920
     - 1.241
     - +0.126
     - 2.965 to 3.433
     - -0.003 fF (-0.10 %)
     - -0.005 fF
   * - ebufn_2 TE_B
     - fall
     - A=1 Z=1
     - 3.081
     - 2.015
     - 1.031
     - +0.034
     - 2.775 to 3.586
     - +0.005 fF (+0.17 %)
     - +0.009 fF
   * - buf_8 A
     - rise
     - none
     - 5.960
     - 3.762
     - 1.586
     - +0.611
     - 5.404 to 6.832
     - +0.002 fF (+0.04 %)
     - +0.003 fF
   * - buf_8 A
     - fall
     - none
     - 5.381
     - 4.042
     - 1.221
     - +0.117
     - 5.214 to 6.778
     - +0.003 fF (+0.06 %)
     - +0.005 fF

The Miller part is negative where a stack node falls with the pin (nor3_1 B and C falling, see
doc/method.rst), and the transients agree in sign and size: nor3_1 C falling measures 1.614 fF,
of which -0.122 fF lies between the transient and the held AC. The largest values of every range
come with the lightest load, where the output follows the input closely. The conducted part of
every input pin is under 1e-10 fF and is left out of the table.

mux2i_1's S is written from the state with A0 low and A1 high, where S is negative unate, on both
edges. With A0 high and A1 low, where S is positive unate, the model gives 4.015 fF rising and
3.640 fF falling at the nominal point, and the transients 4.016 and 3.637 fF.

ebufn_2's TE_B falls with Z floating, so each state is taken from either starting rail of Z, and
the larger is written. At the nominal point:

.. list-table::
   :header-rows: 1

   * - TE_B falling
     - Z starts at 0 V
     - Z starts at 1.8 V
   * - A low: model, transient
     - 3.057, 3.053 fF
     - 3.060, 3.057 fF
   * - A high: model, transient
     - 3.020, 3.017 fF
     - 3.081, 3.079 fF

TE_B rising starts with Z driven and gives 3.192 fF (A low) and 3.287 fF (A high), with the
transients at 3.192 and 3.286 fF.

Three-state output
------------------

Z is ramped with TE_B high in both states of A, at every base slew. At the nominal slew the model
gives 2.311 to 2.889 fF, of which 0.857 to 1.226 fF is conducted into n392_47 or n320_309, and the
ramp gives 2.294 to 2.887 fF. The held AC forces those nodes and reads 1.282 to 1.515 fF, so it
is reported and not gated. Over the eight base slews the model runs from 1.294 fF (A high, rising,
0.01 ns) to 3.224 fF (A high, rising, 1.5 ns), and the ramps from 1.277 to 3.228 fF. The gate holds
all 32 values, worst +0.018 fF. The written capacitance would be 2.889 fF (A high, falling).

.. list-table::
   :header-rows: 1

   * - state
     - model (fF)
     - conducted
     - ramp
     - held AC
   * - A low, Z rising
     - 2.649
     - 1.147
     - 2.645
     - 1.433
   * - A high, Z rising
     - 2.311
     - 0.857
     - 2.294
     - 1.515
   * - A low, Z falling
     - 2.503
     - 1.226
     - 2.499
     - 1.282
   * - A high, Z falling
     - 2.889
     - 1.184
     - 2.887
     - 1.484

uf_ebufn_2 is left out of the written library, and signoff/pending names it with its measured
error. OpenSTA adds the capacitance of every three-state pin on a net to the net's load, the
driving Z's own as well, while our tables already hold the driver's own devices, because they are
measured as signoff simulates them (and as the kit's own tables are indexed). On designs/shared_bus.v,
two uf_ebufn_2 on one net with 5 fF on z, OpenSTA drives 10.78 fF, and its rising paths came out
11.60 to 12.86 percent slower than ngspice (a, b and en rising to z rising). At 7.89 fF, the load
without the driver's own pin, the A to Z table gave 153.1 ps against ngspice's 156.7 ps (cd241b9).
These figures come from a run of 3fec888 with the cell written. In that run signoff's arcs passed
172 of 173 items. The TE_B enable rise_transition at a 1.117 ns slew and 1.803 fF missed, 152 ps
against signoff's 161.3 ps, where our own transient near that point gave 153.2 ps (cd241b9).

The disable arcs are timed into a 1 Mohm resistor to the other rail (doc/method.rst). At the
nominal slew and 0.5 fF, 0 to Z takes 829.5 ps and 1 to Z 970.4 ps, and every entry grows by about
106 ps per fF of load, to 15.5 and 15.7 ns at 137.9 fF. The held figure beside them reads 37.6 and
-17.5 ps at that slew. At the timed-path gate's 0.1 ns and 5 fF the tables give 1370.7 ps (0 to Z)
and 1501.5 ps (1 to Z), and the held figure 38.9 and -22.7 ps (4616867).

In OpenSTA the disable arc of the driver that turns off now sets the arrival on a shared net. On
designs/shared_bus.v at 0.1 ns and 5 fF, en to z arrives at 2.02 to 2.28 ns through the disabling
driver, where the same Liberty with the held figure in the disable tables gives 0.13 to 0.16 ns
through the enable arc of the other driver. The Liberty came from 4616867's timing result, with
uf_ebufn_2's pending row left out for that run only, and the held version was written from a copy
of that result.

Accuracy gates
--------------

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - measured
   * - written values (121 values read back from the merged Liberty)
     - 5 % or 0.2 fF
     - worst +0.050 fF (+0.69 %), clkinv_4 A's fall range at its lower end
   * - three-state output (32 driver-off values of ebufn_2 Z, 8 slews)
     - 5 % or 0.2 fF
     - worst +0.016 fF (+1.28 %), Z rising with A high at 0.01 ns; the held AC is reported beside
       it, 1.3 to 1.5 fF under the ramp
   * - unseen points (80 values)
     - 5 % or 0.2 fF
     - worst +0.008 fF (+0.11 %, clkinv_4 A falling at 1.62 V)
   * - Miller share (80 values)
     - 5 % or 0.2 fF
     - worst -0.016 fF (clkinv_4 A rising at 1.62 V)
   * - small-signal IAM (285 values, five DC levels at three rails)
     - 5 % or 0.2 fF
     - worst -0.087 fF (-0.84 %), clkinv_4 at its switching point at 1.71 V
   * - DC threshold (14 inverting pin states)
     - 5 mV
     - worst +0.58 mV (nor3_1 B), against -1.89 mV before the drain current was interpolated
       geometrically along Vgs
   * - kit capacitance
     - median 25 %
     - median 20.5 % of 22 values of the five written cells, every one below the kit (-13.7 to
       -26.4 %)
   * - kit timing
     - median 25 %
     - median 10.1 % of 3276 delay and slew entries inside the kit's range; disable arcs are not
       compared
   * - timed paths (72 paths of four designs)
     - worst 10 %
     - worst +9.78 % (inverter_chain a fall to z rise); select_paths +3.27 %

uf_ebufn_2's model meets every gate above. Its own Liberty is not written, so its values enter
neither the written-values gate nor the kit medians.

The kit's capacitances are larger than ours because its netlists carry wiring that our plain twins
lack. The kit capacitance histogram of the five written cells, ours against the kit's
rise_capacitance and fall_capacitance of the same pin:

.. code-block:: text

   -30 to -25 % | ### 3        (a21oi_1 A1 rise, nor3_1 A rise, nor3_1 C fall)
   -25 to -20 % | ######### 9
   -20 to -10 % | ########## 10
   elsewhere    |  0

With uf_ebufn_2's four values (A -32.4 and -33.4 %, TE_B -25.5 % rising and -17.9 % falling
against the kit's 1.893, 1.744, 4.410 and 3.755 fF) the median of all six cells would be 20.9 % of
26 values.

Side states
-----------

a21oi_1 B1 is sensitized by three states. Its group without `when` holds the slowest values, which
came from A1=1 A2=0 at all 80 points of the table, rising and falling. The two states with A1 low
differ from it by up to 10.3 times the arc bound (rise transition at 0.02 ns and 0.5 fF, 22.6
against 46.3 ps) and have groups of their own.

mux2i_1's A0 and A1 each have two states. The group without `when` takes its rising values from
the state with the other data pin high and its falling values from the state with it low, at all
64 points, and both states keep their own groups, up to 25.4 times the bound away from it. S has a
group for each state, positive unate with A0 high and A1 low, and negative unate the other way.
signoff's arcs check passed every group, 155 items in all for the five written cells.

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
   * - select_paths (mapped by Yosys)
     - mux2i_1, nor3_1 (C held low)
     - 18
     - s rise to y fall
     - +3.27 %
     - +0.54 %
     - 0.0 to +2.7 points
   * - shared_bus (instantiated)
     - ebufn_2, clkinv_4
     - skipped
     - b rise to z rise, in a run of 3fec888 with ebufn_2 written
     - +12.86 %
     - +12.86 %
     - 0

select_paths times S through both of its states, rising and falling into y and through nor3_1
into q. Without the ranges every path of the four timed designs lies within -3.1 to +2.9 % of
ngspice. What is left above that is OpenSTA loading each net with the upper end of rise_capacitance_range and
fall_capacitance_range in a max-delay analysis. On inverter_chain those ends (9.95 and 9.76 fF)
sit well above the nominal 8.8 fF that the paths' own conditions give. On the new designs the
upper ends lie 0.19 to 0.64 fF above the written values on the nor3_1 and a21oi_1 pins, and 0.87
(rise) and 1.40 fF (fall) above them on buf_8 A. The bound is met on every timed path, with 0.2 points
to spare on inverter_chain, 2.2 on stack_paths and mapped_logic, and 6.7 on select_paths.

Device tables
-------------

Each table holds 50,760 bias points (60 Vgs by 47 Vds by 18 Vbs). The CI runs build the six
geometries of the six twins at tt and 25 C in six sessions, and no point failed. The temperature
loop was also run at ss for uf_clkinv_4's three geometries at -55, 25 and 125 C (nine tables in
three sessions, with an earlier form of the deck that had three copies a gate value), and no point
failed there either.

``make geometry`` builds the W by L loop, tables of each device at W 0.42 and 2.0 um by L 0.15 and
0.5 um at tt and 25 C, in one session a device. Its report compares a table scaled by W with a
fresh table of the other width, over the biases the twins work in (Vgs 0 to 1.8 V, Vds 0.05 to
1.8 V, Vbs -1.8 to 0 V) at every point where the fresh value is at least a thousandth of its
largest. The figures below scale 0.42 um up to 2.0 um, from the run at commit b5c1b07 (the deck
since then differs only in how the same model files are included, and builds bit-identical tables).

.. list-table::
   :header-rows: 1

   * - device, L
     - id, median (95th percentile)
     - gm
     - cgg
     - cdd
   * - nfet_01v8, 0.15 um
     - 20.0 % (57 %)
     - 14.5 % (64 %)
     - 1.5 % (7.0 %)
     - 0.2 % (4.0 %)
   * - nfet_01v8, 0.5 um
     - 5.1 % (28 %)
     - 6.6 % (39 %)
     - 0.8 % (8.3 %)
     - 0.3 % (5.4 %)
   * - pfet_01v8, 0.15 um
     - 5.4 % (55 %)
     - 6.0 % (61 %)
     - 3.6 % (15 %)
     - 14.1 % (24 %)
   * - pfet_01v8, 0.5 um
     - 63 % (372 %)
     - 35 % (431 %)
     - 5.8 % (30 %)
     - 0.3 % (28 %)
   * - pfet_01v8_hvt, 0.15 um
     - 4.4 % (53 %)
     - 5.4 % (61 %)
     - 1.4 % (9.5 %)
     - 0.1 % (9.8 %)
   * - pfet_01v8_hvt, 0.5 um
     - 67 % (341 %)
     - 41 % (398 %)
     - 6.1 % (18 %)
     - 0.8 % (19 %)

The two widths fall in different model bins, and the threshold voltage and the subcircuit's own
width terms move with W, so the currents miss by tens of percent near and below threshold. The
capacitances scale better, within a few percent at the median, but their 95th percentiles reach 4
to 30 percent. A table therefore cannot stand in for another width, and later twins with other
geometries (hdll) need tables of their own.

Run time
--------

Measured wall and CPU time of each part in the CI runs of commit 3fec888 on fresh clones, one on
all eight cores and one held to two cores with ``taskset`` (run one after the other), beside the
two runs of commit cd241b9 before this work, which shared the machine six cores to two. CPU time
on this machine grows with the load on it: one table took 17.5 s of CPU alone and 29 s in CI.

.. list-table::
   :header-rows: 1

   * - part
     - before (cd241b9): wall, six cores / two cores, CPU
     - 3fec888, eight cores: wall, CPU
     - 3fec888, two cores: wall, CPU
   * - tables (6 geometries, 50,760 points each)
     - 319 s / 828 s, 1621 to 1699 s
     - 37 s, 179 s
     - 106 s, 203 s
   * - timing (six cells)
     - 598 s / 754 s, 1145 to 1342 s
     - 56 s, 121 s
     - 82 s, 115 s
   * - capacitance model
     - 230 s / 244 s, 236 to 244 s
     - 23 s, 20 s
     - 24 s, 21 s
   * - reference runs
     - 363 s / 335 s, 325 to 364 s
     - 21 s, 61 s
     - 29 s, 54 s
   * - pytest
     - 319 s / 315 s, 345 to 358 s
     - 98 s, 99 s
     - 96 s, 97 s
   * - gates and timed paths
     - 160 s / 348 s, 643 to 670 s
     - 55 s, 180 s
     - 98 s, 161 s
   * - cost step
     - not run
     - 5 s, 5 s
     - 4 s, 4 s
   * - signoff run with five faults
     - 127 s / 217 s, 288 to 312 s
     - 72 s, 227 s
     - 120 s, 202 s
   * - all, with the venv, cells and Liberty
     - 2178 s / 3110 s
     - 419 s
     - 613 s

The tables cost 9 times less CPU than before, the timing 10 times, the capacitance model 12 times
and the reference runs 6 times less. doc/method.rst gives where the time went in each, and the changes are listed
in doc/plan_changes.rst under "Cost of the whole library".

The projection below multiplies each part at tt by the corners that it will run: nine for the
tables (54 tables in 18 sessions), timing, capacitance model, reference runs and gates, three for
the timed paths, and one for pytest and the cost step. The signoff run adds about 6 s of wall time a
corner for its arcs, logic and rebuilt checks, and its faults run once. A part that make runs one
cell at a time (timing, capacitance model) or one corner at a time keeps its measured wall time
per call.

.. list-table::
   :header-rows: 1

   * - part
     - CPU at nine corners
     - plan's budget (CPU-min)
     - wall, eight cores
     - wall, two cores
   * - tables
     - 1611 s (26.9 min)
     - 15
     - about 270 s
     - about 914 s
   * - timing
     - 1089 s (18.2 min)
     - 25
     - 504 s
     - 738 s
   * - capacitance model
     - 180 s (3.0 min)
     - 5
     - 207 s
     - 216 s
   * - reference runs
     - 549 s (9.2 min)
     - 10
     - 189 s
     - 261 s
   * - gates, timed paths and pytest
     - 783 s (13.1 min)
     - 5
     - 413 s
     - 534 s
   * - signoff run and cost step
     - about 360 s (6 min)
     - 15
     - 125 s
     - 204 s
   * - venv, cells and Liberty
     - about 100 s
     - 2
     - 52 s
     - 54 s
   * - all
     - about 4670 s (78 min)
     -
     - about 1760 s (29 min)
     - about 2920 s (49 min)

So the whole library at nine corners projects to 29 minutes on eight cores and 49 minutes on two,
inside the specification's 60 minutes. The tables miss their budget by 80 percent, and the gates,
paths and pytest by 160 percent, mostly the timed paths at three corners. Both stand against the
plan's budget table rather than the specification, and the tables stand in signoff/pending. On
eight cores about half of the wall time is the timing, capacitance model and gates running one
cell or one corner at a time, which a run of those calls side by side would shorten.

The cost step (``python -m pincap cost``) marches the caps step's own batch of uf_clkinv_4 and
uf_nor3_1 and runs the reference step's transient for 16 conditions of pin A in ngspice, after the
models load. Over three runs (the two CI runs above and one on the build of commit c41a65c):

.. list-table::
   :header-rows: 1

   * - pin
     - batched march, a condition
     - one condition alone
     - ngspice, a transient
     - ngspice over batched march
   * - uf_clkinv_4 A (222 conditions)
     - 2.67 to 2.93 ms
     - 184 to 210 ms
     - 18.8 to 31.9 ms
     - 6.6 to 10.9
   * - uf_nor3_1 A (498 conditions)
     - 2.58 to 3.32 ms
     - 160 to 255 ms
     - 16.3 to 25.0 ms
     - 5.1 to 8.4

The batched march was 36 ms a condition before, against about 50 ms for the transient. The
reference transients got cheaper in the same work (one copy of the cell a deck, a shorter stop), so
the ratio stays under the 10 asked for, and signoff/pending lists it.

