Results
=======

The figures below come from the flow on the six twins at tt_025C_1v80 (process tt, 1.80 V,
25 C). The gates, timed paths, three-state figures and signoff items are from the CI run of commit
c4fb229 on a fresh clone, and the run times from the CI runs named under Run time. The per-pin
tables of the next two sections are from commit cd241b9. The new tables, the geometric drain
current and the new timing index moved every nominal value by at most 0.004 fF and every range end
by at most 0.006 fF since then (clkinv_4 A rising, 8.767 to 8.763 fF and 8.004 to 7.998 fF).
All six twins are written, uf_ebufn_2 since this issue's commit 30f6443.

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

Z is written with rise_capacitance 2.646 fF, fall_capacitance 2.884 fF (capacitance, the larger,
2.884 fF), rise_capacitance_range 1.293 to 3.539 fF and fall_capacitance_range 1.308 to 4.543 fF.
The ranges span both states of A at every base slew, and their upper ends are the charge up to
Z's threshold at 1.5 ns (A low rising, A high falling), which tops the charge between the slew
thresholds there (3.228 and 2.949 fF in the ramps). The gate holds the model to the ramps up to the
threshold as well, 32 values, worst +0.040 fF (+1.52 %, Z falling with A high at 0.01 ns), and all
seven written values, worst +0.016 fF at the lower end of the rise range (1.293 against 1.277 fF).

Every table of Z is indexed by the net capacitance, the bench's capacitor plus the upper end of
Z's range on the table's edge (3.539 fF on cell_rise and rise_transition, 4.543 fF on cell_fall and
fall_transition), as doc/method.rst explains. The shift test holds every written Z table to the
bench's values with exactly that shift. One bench run in the last interval of both axes of A to Z
(1.040 ns, 107.46 fF outside the cell) gives cell_rise 1029.7 ps and cell_fall 728.5 ps against the
table's 1026.0 ps (-0.36 %) and 722.4 ps (-0.83 %), and transitions of 1173.7 and 396.2 ps against
1174.2 and 397.1 ps.

signoff's arcs check simulates Z points with index_2 as a capacitor outside the cell. With the
index not moved (the build of commit fc32dcc with uf_ebufn_2's pending row taken out for that run)
it passed 172 of 173 items. The TE_B
enable rise_transition at a 1.117 ns slew and 1.803 fF missed, 152 ps against 161.3 ps, and our
transient at that point gives 153.2 ps. signoff's deck solves its DC point with Z free (Z and
n320_309 at 1.34 V), pulls Z to 0 V through about 6 kOhm from 0.46 to 1.93 ns and releases it about
1 ns before the edge, which leaves the stack node n320_309 at 0.74 V. Ours starts from the DC point
with Z held at 0 V, where n320_309 sits at 0.479 V. signoff's own deck with its pull on from the DC
point gives 154.8 ps, and releasing its pull at the edge instead of 1 ns before moves that by
0.1 ps. So the difference is the stack node's start, and we keep the settled one (doc/method.rst).
That item stands in its own 'tool:' row of signoff/pending.

With the index moved, 159 of 173 items pass. The 14 that miss all end at Z, and signoff ran each
with the shift added to its capacitor:

.. list-table::
   :header-rows: 1

   * - item (uf_ebufn_2/tt_025C_1v80/...)
     - table
     - signoff
     - error
   * - delay/A-Z/fall
     - 253.5 ps
     - 269.7 ps
     - -6.0 %
   * - slew/A-Z/fall
     - 40.04 ps
     - 54.39 ps
     - -26.4 %
   * - delay/A-Z/fall/between
     - 460.3 ps
     - 485.6 ps
     - -5.2 %
   * - slew/A-Z/fall/between
     - 69.61 ps
     - 83.03 ps
     - -16.2 %
   * - slew/A-Z/rise
     - 683.1 ps
     - 722.4 ps
     - -5.4 %
   * - delay/A-Z/rise/between
     - 154.1 ps
     - 185.2 ps
     - -16.8 %
   * - slew/A-Z/rise/between
     - 63.59 ps
     - 101.2 ps
     - -37.2 %
   * - delay/TE_B-Z~neg/fall
     - 119.5 ps
     - 136.7 ps
     - -12.5 %
   * - slew/TE_B-Z~neg/fall
     - 13.46 ps
     - 31.52 ps
     - -57.3 %
   * - slew/TE_B-Z~neg/fall/between
     - 175.9 ps
     - 191.1 ps
     - -7.9 %
   * - delay/TE_B-Z~neg/rise
     - 249.9 ps
     - 276.4 ps
     - -9.6 %
   * - slew/TE_B-Z~neg/rise
     - 316.9 ps
     - 355.4 ps
     - -10.8 %
   * - delay/TE_B-Z~neg/rise/between
     - 249.5 ps
     - 342.6 ps
     - -27.2 %
   * - slew/TE_B-Z~neg/rise/between
     - 152 ps
     - 205.6 ps
     - -26.1 %

The other two Z items (the A to Z rise delay at 65.3 fF and the TE_B enable fall delay between
points at 49.3 fF) pass, because their loads are heavy enough that the shift stays inside the
bound. All 14 stand in one 'tool:' row.

The disable arcs are written from the run that holds Z at 0.9 V, at the moment the driver's
current falls through a tenth of its value. At the timed-path gate's 0.1 ns and 5 fF, 0 to Z takes
53.4 ps and 1 to Z 22.0 ps. The same run read at half the current gives 38.9 and -22.7 ps, and a
1 Mohm resistor to the other rail gives 1369.3 and 1500.1 ps. Over the points of our index inside
the kit's, the medians are:

.. list-table::
   :header-rows: 1

   * - definition
     - 0 to Z (cell_rise)
     - 1 to Z (cell_fall)
   * - kit
     - 58.2 ps
     - 37.0 ps
   * - written, a tenth of the current
     - 40.1 ps
     - 30.0 ps
   * - half the current
     - 28.2 ps
     - -0.4 ps
   * - 1 Mohm resistor, 10 percent move (lightest and nominal load only)
     - 943.7 ps
     - 1137.9 ps

doc/method.rst gives the values slew by slew. The written tables follow the kit's 1 to Z within
10 ps at every slew and lie 17 to 101 ps under its 0 to Z.

Accuracy gates
--------------

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - measured
   * - written values (143 values read back from the merged Liberty)
     - 5 % or 0.2 fF
     - worst +0.050 fF (+0.69 %), clkinv_4 A's fall range at its lower end
   * - three-state output (32 driver-off values of ebufn_2 Z at 8 slews, 32 more up to Z's
       threshold, and the 7 written values of Z)
     - 5 % or 0.2 fF
     - worst +0.040 fF (+1.52 %), Z falling with A high at 0.01 ns, up to the threshold; the held
       AC is reported beside it, 1.3 to 1.5 fF under the ramp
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
     - median 20.9 % of 26 values of the six cells, every one below the kit (-13.7 to -33.4 %)
   * - kit timing
     - median 25 %
     - median 10.9 % of 3724 delay and slew entries inside the kit's range, Z's tables at the same
       capacitor outside the cell; disable arcs are compared on their own
   * - timed paths (84 paths of six designs, late analysis)
     - worst 10 %
     - worst +9.78 % (inverter_chain a fall to z rise); shared_bus -6.81 %, enable_path +6.18 %

The kit's capacitances are larger than ours because its netlists carry wiring that our plain twins
lack. The kit capacitance histogram of the six cells, ours against the kit's rise_capacitance and
fall_capacitance of the same pin:

.. code-block:: text

   -40 to -30 % | ## 2         (ebufn_2 A rise and fall, -32.5 and -33.4 %)
   -30 to -25 % | #### 4
   -25 to -20 % | ######### 9
   -20 to -10 % | ########### 11
   elsewhere    |  0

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
signoff's arcs check passed every group of the five cells without a three-state output, and
159 of 173 items in all (see Three-state output for the 14 of uf_ebufn_2).

Timed paths
-----------

The gate drives every input with a 0.1 ns ramp and loads every output with 5 fF. Every path is
timed late (against the slowest side state in ngspice) and early (against the fastest), and the
late one is gated. Each path is also timed late on a copy of the library without the capacitance
ranges.

.. list-table::
   :header-rows: 1

   * - design
     - cells
     - paths
     - late worst
     - late without ranges
     - early worst (not gated)
   * - inverter_chain
     - clkinv_4
     - 6
     - +9.78 % (a fall to z rise)
     - -3.10 %
     - -7.67 % (a rise to y fall)
   * - stack_paths (instantiated)
     - a21oi_1, nor3_1, buf_8, clkinv_4
     - 26
     - +7.84 % (e rise to y rise)
     - +2.92 %
     - -8.09 % (b fall to y rise)
   * - mapped_logic (mapped by Yosys)
     - a21oi_1, nor3_1 (C held low), buf_8, clkinv_4
     - 22
     - +7.42 % (d rise to y rise)
     - +2.70 %
     - -7.86 % (a fall to y rise)
   * - select_paths (mapped by Yosys)
     - mux2i_1, nor3_1 (C held low)
     - 18
     - +3.27 % (s rise to y fall)
     - -1.91 %
     - -2.88 % (a rise to q rise)
   * - shared_bus (instantiated)
     - ebufn_2, clkinv_4
     - 8
     - -6.81 % (en fall to z rise)
     - -16.38 %
     - -82.23 % (en rise to z fall, through a disable arc)
   * - enable_path (instantiated)
     - ebufn_2, clkinv_4
     - 4, and 2 listed
     - +6.18 % (te_b fall to y rise)
     - -7.85 %
     - -29.73 % (te_b fall to y fall)

Without the ranges the four designs without a three-state net lie within -3.1 to +2.9 % of
ngspice. What is left above that is OpenSTA loading each net with the upper end of
rise_capacitance_range and fall_capacitance_range in a late analysis. On inverter_chain those ends
(9.95 and 9.76 fF) sit well above the nominal 8.8 fF that the paths' own conditions give. On the
three-state nets the ranges bring the paths closer, because the upper end of Z's range also stands
for the charge that a disabled uf_ebufn_2 takes before Z reaches its threshold (doc/method.rst).
The bound is met on every late path, with 0.2 points to spare on inverter_chain.

The paths through Z, in ps (OpenSTA against ngspice):

.. list-table::
   :header-rows: 1

   * - path
     - late
     - error
     - early
     - error
   * - shared_bus a rise to z rise
     - 158.44 / 156.72
     - +1.10 %
     - 120.99 / 138.98
     - -12.95 %
   * - shared_bus a fall to z fall
     - 159.61 / 157.60
     - +1.28 %
     - 136.22 / 148.29
     - -8.14 %
   * - shared_bus en rise to z rise
     - 141.55 / 142.54
     - -0.69 %
     - 53.39 / 142.54
     - -62.54 %
   * - shared_bus en rise to z fall
     - 125.20 / 123.58
     - +1.31 %
     - 21.96 / 123.58
     - -82.23 %
   * - shared_bus en fall to z rise
     - 137.10 / 147.12
     - -6.81 %
     - 78.08 / 147.12
     - -46.93 %
   * - shared_bus en fall to z fall
     - 123.69 / 123.83
     - -0.11 %
     - 78.61 / 123.83
     - -36.52 %
   * - enable_path a rise to y fall
     - 212.74 / 208.99
     - +1.80 %
     - 151.52 / 208.99
     - -27.50 %
   * - enable_path a fall to y rise
     - 194.37 / 184.54
     - +5.32 %
     - 154.18 / 184.54
     - -16.45 %
   * - enable_path te_b fall to y rise (z held high until the edge)
     - 158.41 / 149.19
     - +6.18 %
     - 119.67 / 149.19
     - -19.79 %
   * - enable_path te_b fall to y fall (z held low until the edge)
     - 190.90 / 186.62
     - +2.29 %
     - 131.15 / 186.62
     - -29.73 %

The b paths of shared_bus equal the a paths within 0.03 points. enable_path's te_b rise to y rise
and y fall are listed beside the gate and not gated. OpenSTA times them only through the disable
arc (96.1 and 56.0 ps late), and the edge that turns the driver off moves no voltage that ngspice
could time.

The worst late path, shared_bus en fall to z rise, is a hand-over in which the first driver turns
on while the second, behind the inverter, is still on. Runs of that design's deck with its drivers
changed split the 10.0 ps between OpenSTA and ngspice. With the second driver turned off 1 ns
before the edge and z held at 0 V by a switch until it, the path takes 133.0 ps, 4.1 ps under
OpenSTA's 137.1 ps. Letting z float for that 1 ns instead
gives 139.4 ps, because the second driver's disabling edge kicks z to -0.077 V. The design's own
overlap, both drivers on while en_n follows en, brings it to 147.1 ps. No arc of a single cell
holds either effect.

The early analysis is far from ngspice, and always on the fast side, which is the safe side for a
min analysis. Three things make it fast. On shared_bus OpenSTA takes the disable arc of the driver
that turns off, which ends when that driver lets go (22 to 78 ps) and not when z crosses its
threshold. The disable arcs' transitions are the scalar 0 and OpenSTA keeps the smallest slew into
a pin, so the cell after a Z is timed with a 0 ns input: on enable_path a rise to y fall, removing
the disable arcs (set_disable_timing) moved the early delay from 154.2 to 175.8 ps in a run with
the range between the slew thresholds only. And the driving Z is loaded with the lower end of its
range, 2.25 fF (rise) and 3.23 fF (fall) under the shift, and the receiver's input with the lower
end of its own.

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

With uf_ebufn_2 written (its disable arcs refined along 12 slews, the enable_path design and the
sixth fault, which times every design again on a patched copy), CI ran on fresh clones of commit
c4fb229 on all eight cores and of commit 1d3ae9e (the same code with two readers merged) held to
two cores with ``taskset``, one after the other. Earlier runs of this issue's work took 287 s
(a264794, eight cores) and 468 s (755bce0, two cores), so the wall time varies by a fifth from run
to run.

.. list-table::
   :header-rows: 1

   * - part
     - c4fb229, eight cores: wall, CPU
     - 1d3ae9e, two cores: wall, CPU
   * - tables
     - 25 s, 123 s
     - 37 s, 70 s
   * - timing (six cells)
     - 56 s, 106 s
     - 39 s, 53 s
   * - capacitance model
     - 15 s, 14 s
     - 8 s, 6 s
   * - reference runs
     - 13 s, 40 s
     - 15 s, 29 s
   * - pytest (431 tests)
     - 64 s, 65 s
     - 56 s, 57 s
   * - gates and timed paths (84 paths)
     - 25 s, 91 s
     - 51 s, 86 s
   * - signoff run with six faults
     - 64 s, 357 s
     - 149 s, 263 s
   * - all, with the venv, cells, Liberty and cost step
     - 306 s
     - 392 s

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

