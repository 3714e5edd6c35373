Results
=======

The library is built at the specification's nine corners (tt, ss and ff at 1.80 V and -55, 25 and
125 C). Six are written, and three stand in signoff/pending with the figure each misses. The
corner figures below are from the CI run of commit 5a419ab on a fresh clone. The sections after
Corners give the figures at tt_025C_1v80 (process tt, 1.80 V, 25 C) from the earlier CI runs that
each names. The gates, timed paths, three-state figures and signoff items there are from the CI
run of commit c4fb229 on a fresh clone, and the run times from the CI runs named under Run time.
The per-pin tables of the next two sections are from commit cd241b9. The new tables, the
geometric drain current and the new timing index moved every nominal value by at most 0.004 fF
and every range end by at most 0.006 fF since then (clkinv_4 A rising, 8.767 to 8.763 fF and
8.004 to 7.998 fF). All six twins are written, uf_ebufn_2 since commit 30f6443.

Corners
-------

Every step runs at every corner: device tables, timing, the capacitance model, the reference
runs, Liberty and every gate. The models are qualified from -40 to 125 C, so every figure at the
three -55 C corners is an extrapolation, which their gate reports and their libraries' comment
say. The kit ships Liberty at 1.80 V for tt at 25 and 100 C only, so each corner's capacitances
are compared with the kit's table of the same process nearest in temperature, then voltage, and
the kit timing median is gated at tt_025C_1v80 alone.

.. list-table::
   :header-rows: 1

   * - corner
     - kit table compared
     - kit capacitance median
     - unseen points, worst
     - timed paths, worst late
     - written
   * - tt_025C_1v80
     - tt_025C_1v80
     - 22.6 %
     - +0.016 fF (+0.19 %)
     - +9.82 % (CI)
     - yes
   * - ss_025C_1v80
     - ss_n40C_1v76
     - 22.4 %
     - +0.016 fF (+0.20 %)
     - -10.29 % (by hand)
     - no, timed paths
   * - ff_025C_1v80
     - ff_n40C_1v76
     - 16.7 %
     - +0.036 fF (+0.54 %)
     - +8.75 % (by hand)
     - yes
   * - tt_n55C_1v80
     - tt_025C_1v80
     - 25.6 %
     - +0.015 fF (+0.19 %)
     - not run
     - no, kit median
   * - ss_n55C_1v80
     - ss_n40C_1v76
     - 24.3 %
     - +0.018 fF (+0.23 %)
     - -9.10 % (by hand, wide_tied not judged)
     - yes
   * - ff_n55C_1v80
     - ff_n40C_1v76
     - 21.0 %
     - +0.026 fF (+0.41 %)
     - +13.43 % (by hand)
     - no, timed paths
   * - tt_125C_1v80
     - tt_100C_1v80
     - 19.3 %
     - +0.022 fF (+0.24 %)
     - -7.20 % (by hand)
     - yes
   * - ss_125C_1v80
     - ss_100C_1v60
     - 21.3 %
     - +0.018 fF (+0.21 %)
     - -9.19 % (CI)
     - yes
   * - ff_125C_1v80
     - ff_100C_1v95
     - 15.6 %
     - +0.046 fF (+0.62 %)
     - -6.82 % (by hand)
     - yes

CI gates the timed paths at tt_025C_1v80 and ss_125C_1v80, and would at ff_n55C_1v80 once it is
written. The runs marked by hand are ``python -m pincap paths`` on the build of the working tree that
became commit 05f0f9a, with the same libraries and benches as 5a419ab. ss_025C_1v80 and ss_n55C_1v80 could not judge wide_tied,
whose slow setup drives its stack's output past max_transition there (1.57 and 1.62 ns against
1.5 ns). The kit medians of the three corners left out are printed by CI and not gated.

The two timed-path misses pull in opposite directions. At ff_n55C_1v80 OpenSTA's late analysis
loads each receiver with the upper end of its range, and uf_clkinv_4 A rise tops out at 11.03 fF
(1.5 ns slew, 0.5 fF load), where the receivers of fanout_case's weak a21oi_1 draw 9.50 fF
(0.525 ns, 100 fF). At ss_025C_1v80 a falling uf_clkinv_4 input takes most of its Miller charge
after its 50 percent crossing, which the written charge leaves out, so the mux2i_1 that drives it
is slower in ngspice than in OpenSTA. Narrowing the ranges helps the first and hurts the second.
With OpenSTA alone against the same ngspice runs, loads from the second index point gave
+12.53 percent at ff_n55C_1v80, and slews up to 0.358 ns passed there only by taking
select_tied[fast_heavy] to -9.97 percent at ss_125C_1v80, while no longer bounding the pin. The
ranges keep their full span, and the corners that miss are left out.

Each corner's pins, written or as they would be written, and its gates:

.. include:: corner_tables.rst

Pin capacitance
---------------

Each input pin's capacitance is the charge from the start of its ramp to its 50 percent crossing,
over 0.5 VDD. This is not the specification's reference, the charge between the slew thresholds. The
written values, mostly the falling ones, miss that by up to 34 percent, and written at it the late
timed paths at tt_025C_1v80 miss their 10 percent bound (+32.34 percent), so no library meets both
rows (see Accuracy gates). The nominal value is at the cell's own nominal condition, the fourth slew
and fourth load of its base index (0.0856 ns, and 3.49 fF for nor3_1, 4.17 fF for a21oi_1, 4.15 fF
for mux2i_1, 5.56 fF for ebufn_2, 13.73 fF for buf_8 and 12.15 fF for clkinv_4). Where several side
states sensitize a pin, the nominal value is the largest, and the state it came from is given. The
range spans every slew, load and state of the final index, and its upper end is the written
rise_capacitance or fall_capacitance. Every upper end lies at the slowest slew (1.5 ns), all but
mux2i_1 S falling (69.7 fF) at the lightest load. The last two columns are the worst errors of the
model at the unseen points (1.62 and 1.71 V, off-index slew and load) against transient charge, and
of its Miller part against the transient minus the held AC there. The table is from the build of
commit 41bdeec (issue 15) on this machine.

.. include:: pin_table.rst

Up to the 50 percent point a falling input has taken little of its Miller charge, because the
output starts to rise only once the input has passed the cell's own threshold, so every falling
range is narrow (clkinv_4 A 6.122 to 6.656 fF). A rising input with a light load and a slow slew
takes its output all the way down before its own 50 percent point, and its range is wide
(clkinv_4 A 7.384 to 10.714 fF). Between the 20 and 80 percent crossings, the window of earlier
issues, clkinv_4 A was 7.939 fF falling and 8.767 fF rising at the nominal point. nor3_1 C falling
measures 1.604 fF in the transient, of which -0.030 fF lies between the transient and the held AC,
against the model's 1.605 and -0.029 fF. The conducted part of every input pin is under 1e-10 fF
and is left out of the table.

Against the kit's tables the written values (the upper ends) run 22.6 percent under the kit's
median (26 values, bound 25 percent). The kit's cells are extracted from layout and ours are plain
netlists. The nominal values would be 25.7 percent under, and the 20 to 80 percent window's
nominal values were 20.9 percent under.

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

The disable arcs are written from the run that holds Z at 0.9 V, at the moment the channel current
of the devices on Z falls through a tenth of its value (issue 9's build; the current into the
holding source jumped between nearby slews where TE_B's ramp ended, doc/method.rst). At the
timed-path gate's 0.1 ns and 5 fF, 0 to Z takes 52.2 ps and 1 to Z 16.5 ps. The current into the
source read at half its value gives 38.9 and -22.7 ps, and a 1 Mohm resistor to the other rail
gives 1369.3 and 1500.1 ps. Over the points of our index inside the kit's, the medians are:

.. list-table::
   :header-rows: 1

   * - definition
     - 0 to Z (cell_rise)
     - 1 to Z (cell_fall)
   * - kit
     - 82.3 ps
     - 31.1 ps
   * - written, a tenth of the channel current
     - 53.0 ps
     - 12.7 ps
   * - half the current into the source
     - 33.8 ps
     - -33.7 ps
   * - 1 Mohm resistor, 10 percent move (lightest and nominal load only)
     - 943.1 ps
     - 1124.4 ps

doc/method.rst gives the values slew by slew. The written tables follow the kit's 1 to Z within
15 ps at every base slew and lie 18 to 102 ps under its 0 to Z.

Accuracy gates
--------------

The capacitance gates hold the written values and the model to our own transients' charge up to
the input's 50 percent crossing. The slew-threshold row holds the written values to the
specification's reference, the same transients' charge between the 20 and 80 percent crossings. It
fails at every corner and stands in signoff/pending as the one accuracy gate listed there, because
no library meets it together with the timed paths. The figures are at tt_025C_1v80, from the gates
step of issue 29's build, the slew-threshold row at every corner included.

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - measured
   * - written values (143 values read back from the merged Liberty), against the charge up to
       the 50 percent crossing
     - 5 % or 0.2 fF
     - worst +0.050 fF (+0.69 %), clkinv_4 A's fall range at its lower end
   * - slew-threshold charge (130 written values against the charge between the slew
       thresholds), failing and listed in signoff/pending
     - 5 % or 0.2 fF
     - FAIL, 60 of 130 miss. The written clkinv_4 A fall_capacitance is 6.656 fF against
       9.796 fF at its own 1.5 ns and 0.5 fF (-32.05 %) and 9.803 fF at 1.5 ns and 1.45 fF
       (-32.10 %, the worst in fF). The worst in percent is ebufn_2 TE_B falling, 2.413 against
       3.597 fF (-32.91 %). The other eight corners miss 37 to 74 values, at worst -34.20 %
       (ebufn_2 TE_B falling at ff_n55C_1v80).
   * - three-state output (32 driver-off values of ebufn_2 Z at 8 slews, 32 more up to Z's
       threshold, and the 7 written values of Z)
     - 5 % or 0.2 fF
     - worst +0.040 fF (+1.52 %), Z falling with A high at 0.01 ns, up to the threshold; the held
       AC is reported beside it, 1.3 to 1.5 fF under the ramp
   * - unseen points (80 values), against the charge up to the 50 percent crossing
     - 5 % or 0.2 fF
     - worst +0.008 fF (+0.11 %, clkinv_4 A falling at 1.62 V)
   * - Miller share (80 values), against the charge up to the 50 percent crossing less the held AC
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

Every path is timed late (against the slowest side state in ngspice) and early (against the
fastest), and the late one is gated. The figures are from the paths step on the build of commit
bf0767d (issue 15), 412 gated paths in 381 s on eight workers, stage runs included. Designs
without setups run a 0.1 ns ramp into 5 fF.

.. list-table::
   :header-rows: 1

   * - design
     - held by
     - setups
     - gated paths
     - late worst
     - early worst (not gated)
   * - chain_case
     - case analysis
     - 6
     - 36
     - +7.51 % ([slower_light] a1 rise to y1 rise)
     - -25.44 %
   * - chain_tied
     - ties
     - 6
     - 36
     - +2.55 % ([slower_light] a1 fall to y1 fall)
     - -16.73 %
   * - enable_path
     - none
     - 1
     - 4, and 2 listed
     - +6.03 % (te_b fall to y fall)
     - -32.39 %
   * - fanout_case
     - case analysis
     - 5
     - 40
     - +9.82 % ([fast_heavy] a fall to y2 fall)
     - -21.01 %
   * - fanout_tied
     - ties
     - 5
     - 40
     - +9.82 % ([fast_heavy] a fall to y2 fall)
     - -24.52 %
   * - inverter_chain
     - none
     - 1
     - 6
     - -3.82 % (a fall to y rise)
     - -13.63 %
   * - mapped_logic
     - ties
     - 1
     - 22
     - +2.84 % (c rise to q rise)
     - -8.87 %
   * - select_case
     - case analysis
     - 6
     - 36, and 12 listed
     - +7.55 % ([fast_heavy] s fall to y2 fall)
     - -27.68 %
   * - select_paths
     - ties
     - 1
     - 18
     - +1.92 % (s fall to y rise)
     - -3.26 %
   * - select_tied
     - ties
     - 6
     - 36, and 12 listed
     - -9.10 % ([fast_heavy] d0 rise to y0 rise)
     - -19.34 %
   * - shared_bus
     - none
     - 1
     - 8
     - -6.84 % (en fall to z rise)
     - -82.23 %
   * - stack_paths
     - none
     - 1
     - 26
     - +2.84 % (c rise to q rise)
     - -9.09 %
   * - wide_tied
     - ties
     - 2
     - 104
     - -5.54 % ([fast] a rise to y[0] rise)
     - -24.18 %

The tied and case-analysis designs against the library before this issue (the build of 9d95bea,
the same ngspice runs):

.. list-table::
   :header-rows: 1

   * - how OpenSTA was set up
     - paths
     - before: mean, beyond 10 %, worst
     - after: mean, beyond 10 %, worst
   * - side inputs tied in the netlist
     - 152
     - 5.39 %, 21, +21.69 % (fanout_tied[fast_light] a rise to y0 rise)
     - 2.74 %, 0, +9.82 % (fanout_tied[fast_heavy] a fall to y2 fall)
   * - side inputs held by set_case_analysis
     - 112
     - 9.66 %, 41, +32.57 % (fanout_case[fast_light] a rise to y0 rise)
     - 3.47 %, 0, +9.82 % (fanout_case[fast_heavy] a fall to y2 fall)
   * - ties, and the library without its capacitance ranges
     - 152
     - 2.52 %, 1, -11.35 % (fanout_tied[fast_light] a fall to y2 fall)
     - 2.74 %, 0, +9.82 % (the same as with them)

The 152 tied paths are those of the before column. wide_tied (104 more tied paths, added after the
design review) runs -5.54 percent at worst, where uf_a21oi_1 A1 rising drives six uf_clkinv_4 at
0.1 ns. The ties count includes the older designs that Yosys maps with nor3_1's C tied low. Before this
issue the case-analysis setups held their ports at the free inputs' transition, and the library
had a group without `when` for each pin with several states. After it, the written values are the
ranges' upper ends, so taking the ranges out changes no late path.

Each pin's range, before (20 to 80 percent window) and after (ramp start to 50 percent), in fF,
with its width over its lower end:

.. list-table::
   :header-rows: 1

   * - pin
     - rise before
     - rise after
     - fall before
     - fall after
   * - clkinv_4 A
     - 7.998 to 9.949 (24 %)
     - 7.384 to 10.714 (45 %)
     - 7.377 to 9.763 (32 %)
     - 6.122 to 6.656 (9 %)
   * - nor3_1 A
     - 1.813 to 2.209 (22 %)
     - 1.789 to 2.110 (18 %)
     - 1.707 to 2.232 (31 %)
     - 1.569 to 1.663 (6 %)
   * - nor3_1 B
     - 1.821 to 2.244 (23 %)
     - 1.638 to 2.171 (33 %)
     - 1.571 to 2.227 (42 %)
     - 1.524 to 1.654 (9 %)
   * - nor3_1 C
     - 1.809 to 2.353 (30 %)
     - 1.516 to 2.328 (54 %)
     - 1.559 to 2.252 (44 %)
     - 1.515 to 1.636 (8 %)
   * - a21oi_1 A1
     - 1.688 to 2.213 (31 %)
     - 1.743 to 2.106 (21 %)
     - 1.722 to 2.237 (30 %)
     - 1.493 to 1.657 (11 %)
   * - a21oi_1 A2
     - 1.865 to 2.176 (17 %)
     - 1.748 to 2.118 (21 %)
     - 1.725 to 2.128 (23 %)
     - 1.585 to 1.658 (5 %)
   * - a21oi_1 B1
     - 1.812 to 2.353 (30 %)
     - 1.504 to 2.350 (56 %)
     - 1.569 to 2.262 (44 %)
     - 1.514 to 1.650 (9 %)
   * - mux2i_1 A0
     - 1.676 to 2.299 (37 %)
     - 1.500 to 2.213 (48 %)
     - 1.572 to 2.258 (44 %)
     - 1.428 to 1.646 (15 %)
   * - mux2i_1 A1
     - 1.679 to 2.299 (37 %)
     - 1.497 to 2.213 (48 %)
     - 1.570 to 2.258 (44 %)
     - 1.427 to 1.646 (15 %)
   * - mux2i_1 S
     - 3.549 to 4.452 (25 %)
     - 3.333 to 4.349 (30 %)
     - 3.398 to 4.394 (29 %)
     - 3.127 to 3.320 (6 %)
   * - ebufn_2 A
     - 1.171 to 1.480 (26 %)
     - 1.177 to 1.352 (15 %)
     - 1.128 to 1.464 (30 %)
     - 1.040 to 1.076 (3 %)
   * - ebufn_2 TE_B
     - 2.964 to 3.432 (16 %)
     - 3.104 to 3.815 (23 %)
     - 2.775 to 3.585 (29 %)
     - 2.252 to 2.413 (7 %)
   * - buf_8 A
     - 5.404 to 6.832 (26 %)
     - 5.471 to 6.358 (16 %)
     - 5.214 to 6.778 (30 %)
     - 4.805 to 4.960 (3 %)

Split by share (doc/method.rst), the tables between points take -2.42 to +0.01 points of any path
(mapped_logic c rise to p fall at the low end), so OpenSTA reads our tables where our own stage runs
put them. The input pins' written values carry the rest, from -9.06 to +10.69 points on the
tied and case-analysis paths (fanout_tied fast_heavy a fall to y2 fall at the top, where two uf_clkinv_4
drive 100 fF each and take about 9.45 fF up to their threshold against the 10.71 fF written). On
the three-state nets the ranges of Z add up to +9.84 points (shared_bus en rise to z rise) and the
written values' share reaches -16.32 points on the hand-over of design review T2 (shared_bus en
fall to z rise), where the paths still meet the bound.

The case-analysis share (each path's late error with the held ports at the free inputs' largest
transition, less its error as gated) reaches +13.2 points on chain_case. That is OpenSTA 3.1
merging the held pins' arc slews into their outputs, which the gate's setups avoid by giving the
held ports a transition of 0 (doc/method.rst).

The 24 paths from r to y3 in select_tied and select_case are listed beside the gate, because r
switches S and A0 of rejoin on the same edge. OpenSTA's late error on them runs from +0.08 to
+23.4 percent (r rise to y3 rise at 0.05 ns into 1 fF).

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
the ratio stayed under the 10 asked for, and signoff/pending listed it. The march has got cheaper
since. The cost step of the CI run of d6f23dd gave 25.2 for uf_clkinv_4 A and 20.6 for uf_nor3_1 A
(0.92 and 0.76 ms a condition batched), and that of 5a419ab 19.5 and 17.3 (0.67 and 0.65 ms against
13.1 and 11.2 ms), so the row is gone from signoff/pending.


With the widened timed paths of issue 15 (412 paths, each stage of each run alone again in ngspice,
and two more faults), CI ran on fresh clones of commit ed83fa8, first on all eight cores and then
held to two cores with ``taskset``, one after the other. Both ended green with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - part
     - ed83fa8, eight cores: wall, CPU
     - ed83fa8, two cores: wall, CPU
   * - tables
     - 25 s, 128 s
     - 53 s, 101 s
   * - reference runs
     - 14 s, 44 s
     - 17 s, 32 s
   * - pytest
     - 74 s, 75 s
     - 69 s, 70 s
   * - gates
     - 12 s, 12 s
     - 12 s, 12 s
   * - timed paths
     - 353 s, 1042 s
     - 736 s, 1189 s
   * - signoff run with eight faults
     - 81 s, 350 s
     - 196 s, 344 s
   * - all, with the venv, cells and Liberty
     - 663 s
     - 1185 s

The timed paths now take half of CI's wall time on eight cores and 62 percent on two. Nine corners
of the other steps and timed paths at three corners (issue 9) would need the paths step to be
cheaper first.

With the nine corners of issue 9 (every step at every corner, four make jobs building them, and
the timed paths at tt_025C_1v80 and ss_125C_1v80 from DC with waits taken from OpenSTA), CI ran
on fresh clones of commit 8744e8f, first on all eight cores and then held to two cores with
``taskset``, one after the other. Both ended green with SIGNOFF OPEN. The build's parts run side
by side, so their CPU is given from each step's own ngspice figures. The CI run of 5a419ab (the
same steps, before single jobs went to the shared pool) took 786 s on eight cores.

.. list-table::
   :header-rows: 1

   * - part
     - 8744e8f, eight cores: wall, CPU
     - 8744e8f, two cores: wall, CPU
   * - tables (54, 50,760 points each), timing, capacitance model, reference runs and Liberty at
       nine corners
     - 335 s, 2275 s (ngspice: tables 797 s, timing 789 s, reference 394 s)
     - 1090 s, 2177 s (ngspice: tables 913 s, timing 643 s, reference 331 s)
   * - pytest (547 tests, the overshoot march at every corner among them)
     - 108 s, 110 s
     - 92 s, 93 s
   * - gates at nine corners
     - 17 s, 76 s
     - 51 s, 89 s
   * - timed paths at two corners (824 paths)
     - 184 s, 1435 s
     - 713 s, 1421 s
   * - cost step
     - 2 s, 2 s
     - 2 s, 2 s
   * - signoff run with eight faults
     - 172 s, 728 s
     - 267 s, 471 s
   * - all, with the venv and cells
     - 843 s
     - 2243 s

In those runs the build of the nine corners took half of the two-core time and the timed paths a
third. CI of commit 116981a, on fresh clones with an empty HOME, took 1465 s on eight cores and
3999 and 4146 s (66.7 and 69.1 minutes) in two runs held to two cores, over the specification's
60 minutes, so the two-core figure stands in signoff/pending beside the tables budget. The 54
device tables took 797, 913 and 1130 s of CPU in the three runs above (0.27 to 0.48 ms a point),
against the plan's 15 CPU-minutes, so that row stays in signoff/pending too.
