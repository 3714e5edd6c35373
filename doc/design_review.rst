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
     - ``test_fastest_slew_into_lightest_load_stays_on_the_grid`` (clkinv_4, nor3_1, a21oi_1 and
       buf_8, every pin state, tt). mux2i_1, ebufn_2 and the other corners are not built yet
       (signoff/pending).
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
     - ``split_states`` in the timing step and the tests beside it (a state just past and just
       inside the bound, the 2 ps floor, a state slower than the slowest), the Liberty writer's
       ``test_slowest_state_fills_the_group_without_when``, and signoff's arcs check on the
       written groups of a21oi_1 B1 at tt.

Review of the changes to the plan
---------------------------------

The first slice changed the plan in the places that doc/plan_changes.rst lists. One fresh reviewer
read only the specification, the plan and that list, and ran short decks at tt and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At about 20 gate values a deck, every table set loads the models three or four times. The
       reviewer projected 37 to 48 CPU-minutes for all twin geometries at nine corners (plus the W
       by L loop), against 15 budgeted. At tt our CI run spent 287 CPU-s on three geometries.
     - medium
     - Not changed yet, since only tt is built. Before the other corners land, a table set loads
       once and reaches new gate values by ``alter`` on the gate sources, and the budget row is
       restated from a measurement.
     - The per-step times that the Makefile prints in every CI run (doc/results.rst).
   * - C2
     - The reference step cannot know which conditions the model's range ends fall on, so it runs
       every condition of the index. At nine corners and 19 pin states that is over 20,000
       transients, more than the reference budget. A model whose extreme lies at another condition
       than the transient's would also pass a gate that only checks the model's own extremes.
     - medium
     - The written-values gate now also holds each range end to the least and greatest transient
       of that pin and edge. The full sweep stayed until issue 8, which runs the index border
       instead (row F-sound below and "Review of the cost changes").
     - ``test_written_range_must_reach_the_transients_extremes`` (the extreme first and last),
       ``test_transients_extremes_away_from_the_models_are_found``
   * - C3
     - The nominal load moved from 4.9 fF to 12.15 fF for clkinv_4, which lowers its transient
       capacitance by 5.2 percent (rise) and 3.7 percent (fall). The plan's 21.7 percent kit margin
       was taken at the old point.
     - low
     - The kit figures are re-measured at each cell's own nominal by the kit capacitance gate and
       given in doc/results.rst.
     - The kit capacitance gate at tt.
   * - C4
     - BSIM4 is not drain and source symmetric at Vds = 0 (Cgd 0.311 fF against Cgs 0.270 fF at Vgs
       1.8 V for a 0.42/0.15 nfet), so a tie broken differently from ngspice would disagree with it.
     - low
     - Already handled: a device is swapped only when its drain is strictly on the wrong side, so a
       tie keeps the netlist's labels, as ngspice does. The mirror-pair test runs at Vds away from 0.
     - ``test_mirror_pair_gives_equal_stamps``.

The reviewer found sound: 1 MHz is quasi-static at every bias tried (C at 1 kHz, 1 MHz and 100 MHz
agree), three excited copies fix the fourth column, the 0.3 V Vbs planes miss capacitance entries by
at most 0.002 fF, the Miller-factor and mux2i_1 S faults stay catchable at the new nominal, and the
35 percent points never fall on a refinement point. Corners other than tt, an op that converges
while its ac fails, and the ebufn_2 Z trajectory on the coarse planes were not checked.

Review of the second slice's changes
------------------------------------

The second slice (uf_nor3_1, uf_a21oi_1 and uf_buf_8 at tt) changed the plan in the places that the
second table of doc/plan_changes.rst lists. One fresh reviewer read only the specification, the plan
and that list, and ran short decks at tt and 25 C (and a few at ss, ff, -55 C and 125 C). The rows
below give what was shown and what the slice did about it. The fixes of D1, D3 and D8 are in the
plan changes as they now stand.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - uf_mux2i_1's A0 arc with S low is slowest with A1 high at the nominal point (cell_rise 86.4
       against 68.1 ps) but slowest with A1 low elsewhere (cell_fall 24.7 against 18.3 ps at 0.01 ns
       and 0.5 fF). A rule that puts one state in the group without `when` and marks the arc missed
       when another is slower would drop the whole cell.
     - high
     - The group without `when` holds a table of the states' slowest values, refined like any arc,
       each output edge taking its delay and transition from the state with the larger delay at that
       point. Each state is run once a point.
     - ``test_slowest_of_takes_each_edge_from_its_own_slowest_state`` (both orders),
       ``test_envelope_runs_each_state_once_a_point_and_takes_the_slowest`` and signoff's arcs check
       on a21oi_1 B1. uf_mux2i_1 is not built yet (signoff/pending).
   * - D2
     - uf_mux2i_1 S is positive unate in one side state and negative unate in the other, so a
       comparison of their tables would compare different input edges, and a group without `when`
       would state a sense that is false for one of them.
     - medium
     - None needed: states are grouped by sense, so S's two states are never compared, and each is
       written with its own `when` and sense.
     - ``test_lone_state_keeps_its_own_when_only_where_it_has_one``. uf_mux2i_1 is not built yet.
   * - D3
     - Yosys can map onto the twins after all: ``abc -g NOR,AOI3,NMUX`` and a techmap put a 4-bit
       compare and mux onto nor3_1, a21oi_1, mux2i_1 and clkinv_4 with ``check -assert`` clean.
       Instantiated designs skip the mapping that the specification asks for.
     - medium
     - The mapping step runs ``abc -g`` over the internal gates that the library's cells can stand
       for and techmaps them onto the twins (pincap/yosys_gates.v). designs/mapped_logic.v is mapped
       so. NMUX joins when uf_mux2i_1 is written.
     - ``test_yosys_maps_logic_onto_the_twins`` (every input vector against the source),
       ``test_logic_that_no_cell_can_take_fails`` and the timed-path gate on mapped_logic.
   * - D4
     - OpenSTA loads a net with the upper end of each capacitance range in a max-delay analysis.
       clkinv_4 A spans 8.0 to 9.95 fF rising, which adds about 8.5 percent to a path through it and
       leaves little of the 10 percent bound for the tables.
     - medium
     - None to the bound, which is the specification's. The timed-path gate now also times every
       design without the ranges and reports each path's share from them, so a path that misses
       shows its cause.
     - ``test_range_share_by_hand`` and the share column of the timed-path results in
       doc/results.rst.
   * - D5
     - With TE_B high ngspice leaves ebufn_2's floating Z at 0.448 V (A low) and 1.345 V (A high)
       at tt, so an enable edge that starts there has no 50 percent crossing, while signoff wants an
       enabled output to start at the other rail.
     - medium
     - Not built yet: the TE_B arcs come with uf_ebufn_2, and Z must be held at the other rail until
       the TE_B edge. The row of uf_ebufn_2 in signoff/pending says so.
     - The ebufn_2 timing step and signoff's arcs check, when built.
   * - D6
     - A Z model from X1, X4, X8 and X11 alone misses the enable devices that one conducting data
       device joins to Z: the driver-off charge drops from 2.645 to 2.319 fF (A low, rising) with
       X5, X6, X9 and X10 removed, past the 0.2 fF bound.
     - medium
     - Not built yet: the Z model stamps every device of the cell in its driver-off DC state, as the
       march already does for input pins. The row of uf_ebufn_2 in signoff/pending says so.
     - The three-state output gate, when built.
   * - D7
     - The plan's budget for all six twins at nine corners does not close: tables alone come to 38
       to 74 CPU-minutes against 15, and the whole to 58 to 76 minutes on two cores.
     - high
     - Not changed in this slice, which builds one corner. The cost issue that follows measures all
       six twins and brings the tables and timing inside the budget before the corners land.
     - CI's measured times in doc/results.rst.
   * - D8
     - The 1e-12 S from every node to ground is not ngspice's gmin, which sits across each junction
       and is already in the table currents. At ss and -55 C it moved ebufn_2's floating Z from
       0.451 to 0.367 V and an inner node from 1.800 to 1.448 V against ngspice's operating point.
     - low
     - The DC solve adds no conductance to ground. At tt no written value moved by more than
       0.003 fF.
     - ``test_dc_solve_converges_at_every_rail_for_every_pin_state`` and the DC-threshold gate. ss
       and -55 C are not built yet.

The reviewer found sound: the DC clamp argument (no DC solution lies outside the driven levels,
floating three-state output included, while the march's overshoot stays outside the clamp),
a21oi_1 B1's slowest state in all four tables, our own maximum load and the kit median at the new
nominal points (21.1 against 21.2 percent), OpenSTA's use of the range ends, the Vbs grid, and the
35 percent unseen points. Not checked: Newton's convergence in our own code, float32 storage of
leakage currents, the AC-derived capacitances against the op values, transient lengths at the
1.5 ns and largest-load corner of the index, the three_state_disable delay, and the time that
signoff and its faults take.

Review of the third slice's changes
-----------------------------------

The third slice (uf_mux2i_1 and uf_ebufn_2 at tt) changed the plan in the places that the third
table of doc/plan_changes.rst lists. One fresh reviewer read the specification, the plan and those
changes, with the two cells' netlists, and ran short ngspice decks of their own at all nine corners.
The rows below give what was shown and what the slice did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A table job in the as-built shape costs 2.15 ms a point for op and ac alone and more with
       the read-out, so the wider grid (58,368 points a table as first built) at six geometries and
       nine corners lands far above the 15 CPU-minute budget of the table step.
     - high
     - The reach was cut back to what the reviewer's runs need (Vds and Vgs to 2.8 V, Vgs down to
       -2.4 V, Vbs to +0.75 V), 50,760 points a table, 30 percent above the second slice's grid.
       The budget itself is issue 8's, with the temperature and W, L loops.
     - the run times and the nine-corner projection in doc/results.rst, and the signoff/pending
       row pincap-cost:tables_budget
   * - E2
     - The three_state_disable delays are far from the kit's (0 to Z: 19.6 to 3.1 ps against 46.7 to
       157 ps, median -55 percent), the kit median leaves them out, and no second simulation would
       catch a swapped cell_rise and cell_fall.
     - medium
     - The definition stays ours, because the kit does not state its own and signoff does not
       simulate the arc. A hand-written ngspice deck checks both edges at one slew to 0.3 ps, and
       the two edges differ there by 55 ps, so a swap fails. The kit timing gate names the arcs it
       leaves out.
     - ``test_disable_delay_against_a_deck_by_hand``, the kit timing gate's figure
   * - E3
     - Z's capacitance with the driver off depends on the slew (1.2 to 1.5 fF at 0.01 ns, 2.887 fF
       at the nominal 0.0856 ns, 3.228 fF at 1.5 ns), and only the nominal slew was modelled and
       measured.
     - medium
     - The model and the driver-off ramp now run at every base slew, in every state and on both
       edges, and the three-state output gate holds each of them. The written value stays the
       largest at the nominal slew, as for an input pin's capacitance.
     - the three-state output gate, ``test_three_state_output_state_by_state``
   * - E4
     - The plan change's "0.79 V forward" at 1.98 V does not reproduce. With VPWR and VPB at 1.98 V
       X2's source rises 0.614 V above the n-well, and 0.689 V with VPB held at 1.8 V.
     - low
     - Corrected to 0.61 V with both at 1.98 V. The reviewer's ramps at all nine corners, with 1.8
       and 1.98 V rails, stay within Vds 2.64 V, Vgs -0.59 to 2.54 V and Vbs -2.08 to +0.63 V, so
       the grid ends at 2.8 V and +0.75 V.
     - ``test_select_overshoot_is_ngspice_own_and_on_the_grid``, and the overshoot test on every
       twin

The reviewer found sound: one half-current crossing in every disable run over 2 edges, 15 slews and
9 corners, smooth in slew; holding Z at either rail before an enabling edge, where the larger value
comes from the rail that A already drives Z to, so both rails are needed; the conducted part, which
cannot move an input pin's value or the Miller share gate because every input pin meets only gates;
and Yosys's NMUX, which maps onto uf_mux2i_1 with A on A0 and B on A1. They noted that a linear
step past +0.6 V over-reads the junction current (4.6 times at 0.62 V with 0.15 V steps, about
0.02 fF on S by their estimate), which the 0.05 V steps there now narrow. Not checked: our march,
DC solve and tables, overshoot away from the first index point, the enable arcs' values, OpenSTA's
reading of the scalar 0 transitions, timed paths through uf_ebufn_2, and ripple on VPWR apart from
the wells beyond one case.

Review of the cost changes
--------------------------

Issue 8 changed the plan in the places that the table "Cost of the whole library" of
doc/plan_changes.rst lists. One fresh reviewer read the specification, the plan and those changes,
and ran short ngspice decks of their own. The rows below give what was shown and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ``reset`` drops ``option temp``. At ss, an nfet at -55 C altered by ``alterparam`` and
       ``reset`` ran its next op at 27 C (1.0756e-7 A against 9.057e-9 A fresh at -55 C), with no
       message.
     - high
     - Already so in the build: every table sets ``option temp`` after its ``reset`` and its gate
       sources after that, and the session test crosses a ``reset`` after a 125 C table.
     - ``test_one_session_equals_fresh_sessions_for_each_table``
   * - F2
     - ``ac lin 2 1e6 2e6`` gives one frequency in ngspice 45, and a reader that takes rows in
       pairs would mix neighbouring Vds points into C.
     - high
     - Already so: the table runs ``ac oct 1 1e6 2e6``, and the parser checks that the rows
       alternate between 1 and 2 MHz and that their count is exact.
     - ``test_second_frequency_must_be_twice_the_first``,
       ``test_missing_ac_row_or_garbled_or_missing_file_fails``
   * - F3
     - A ``stop when`` stays set into the next transient, which then stops at its first point.
     - medium
     - Already so: each timing run ends with ``delete all``, and a run whose output ended away
       from its rail, or whose edge took too few steps, is run again or fails.
     - tests/test_timing.py (the alternating-edge session and the settled check)
   * - F4
     - The cache key hashed only the files under the combined models, while the process sections
       include the corners' pm3 and mismatch files of libs.ref by relative paths.
     - medium
     - The model digest now follows every include to its end (315 files).
     - ``test_model_digest_follows_nested_includes``
   * - F5
     - With no separate op, a dc sweep that fails at a point ends short, and an ac run whose op
       fails writes nothing, so requirement 1's record of every failed point is lost.
     - medium
     - A short or missing block fails the table build loudly with its folder, as an op failure
       did before (ngspice's abort lines were already fatal). A node that misses its source by
       more than 1 uV is still recorded per point as NaN in failures.csv. No point has failed in
       any table built so far (6 at tt, 9 at ss, 12 of the W by L loop), so a point-by-point
       retry was not built.
     - ``test_node_just_past_the_tolerance_fails_the_point``,
       ``test_bulk_node_off_its_source_fails_every_gate_value``
   * - F6
     - Requirement 1 names ``sky130.lib.spice``, ``alter`` and ``op``, and bilinear interpolation,
       and the build departs from each letter. The reviewer measured the geometric rule against
       the linear one at 0.005 V steps on the 0.42/0.15 nfet: worst 5 to 7 percent against 23 to
       34 percent at 25 C, 9.5 to 12.7 against 46 to 65 percent at -55 C.
     - medium
     - The departures are written in doc/plan_changes.rst with their measured reasons: the
       section's own files are included (bit-identical tables, 7 s less a session), every ``ac``
       solves its own op, and only the drain current along Vgs is geometric.
     - the interpolation tests of tests/test_interp.py, the off-grid table tests
   * - F7
     - The march stops at step 320 of 400, and the DC transfer runs only at the corner's rail.
     - low
     - Nothing read is lost. The small-signal gate builds its IAM at ngspice's own operating
       points, not from the march, and the DC threshold gate reads only the corner's rail, as
       before.
     - the small-signal and DC threshold gates

The reviewer found sound: the index border for the reference, measured with their own 8 by 8 index
for clkinv_4 and buf_8 at tt 25 C, ss -55 C and ff 125 C, both edges; the table cost, about 14 s a
table in their emulated loop; one edge a timing run, 15 to 20 ms an edge against 97 ms for a fixed
3 ns run; the stop at 90 percent of the rail for buf_8 at 1.5 ns at every process and temperature;
the one-by-one model loading, whose sections for tt, ss and ff have the same structure; and
``alterparam`` with ``reset`` at one temperature. Not checked: our code, the 1 nV line and the march
batching, which they judged by reasoning only, and the reference budget.

Review of the three-state driver in the library
-----------------------------------------------

Issue 14 changed the plan in the places that the table "Three-state driver in the library" of
doc/plan_changes.rst lists. One fresh reviewer read only the specification, the plan and that
change, and worked buses of one to eight uf_ebufn_2 drivers, hand-overs and early analysis in
ngspice and OpenSTA on the built tt library. The other corners were emulated, because only tt is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A bus of N drivers on 0.5 fF, A slew 0.01 ns, the others off with A high, with Z's range
       between the slew thresholds only (upper ends 3.219 and 2.940 fF). At tt the late analysis
       ran 12.4 percent fast for N = 8 falling, and at ss_n55C (emulated) 20.0 percent for N = 8
       rising. An off driver drains its stack node into Z until the 50 percent point, so a ramp
       from 0 to 50 percent takes up to 3.54 fF rising and 4.55 fF falling.
     - high
     - The march and the driver-off ramp also integrate from the ramp's start to its 50 percent
       crossing, and the upper end of Z's range, and so the shift, takes the larger of the two
       charges (3.539 and 4.543 fF at tt). The reviewer's emulation of that fix gave +2.8 to
       +5.5 percent at tt and +2.6 to +4.8 percent at ss_n55C for N = 2, 4 and 8. shared_bus went
       from -8.5 to -6.8 percent at its worst.
     - the three-state output gate (model against ramp up to the threshold, the range's upper end
       against the greatest charge), ``test_driver_off_range_reaches_the_charge_up_to_the_threshold``,
       the linear 2 fF case of ``test_driver_off_output_of_a_linear_three_state_cell``; a bus of
       more drivers is not yet a design of the timed-path gate (issue 15 widens the designs)
   * - T2
     - shared_bus, en falling with a = 1 and b = 0: the new driver turns on one inverter delay
       before the old one turns off. At tt the late analysis runs 12.3 percent fast at 0.1 ns and
       0 fF on z and 19.1 percent at 1.5 ns (with the range between the slew thresholds only), and
       at the gate's 0.1 ns and 5 fF 10.4 to 13.0 percent fast at ss_025C, tt_n55C and ss_n55C
       (emulated).
     - high
     - None in the library: no arc of one cell holds the contention of two, and the enable arc
       rightly starts from a bus that the other driver has let go. The gate times shared_bus at
       0.1 ns and 5 fF only, where it is -6.8 percent at tt. Hand-overs over more slews and loads,
       a break-before-make design beside this one, and a check that each disable arrives before
       the other driver's enable are open, and the closing note of issue 14 names them.
     - shared_bus in the timed-path gate at tt; the other slews and loads are not covered yet
   * - T3
     - With 10 fF more on en_n, OpenSTA's late path for en falling to z rising runs through the
       second driver's disable arc (107.0 ps against 128.3 ps in ngspice), and the reviewer expected
       the gate to list it beside the gate instead of judging it.
     - medium
     - None needed. A path is listed beside the gate only when ngspice times no voltage for it, and
       a hand-over moves z, so such a path is gated whichever arc OpenSTA takes, and its miss
       (contention, T2) fails the gate.
     - ``test_disable_arc_path_with_an_ngspice_partner_is_gated``
   * - T4
     - One driver at tt, 0.01 ns and 0.5 fF outside: the early analysis reads Z's tables at
       1.79 fF, under the first index point (3.72 fF then), and gives 39.6 ps and a 3.2 ps slew
       against 58.6 and 23.9 ps in ngspice; at 0 fF the slew extrapolates below 0.
     - low
     - Not done. The early analysis is on the fast side, which is the safe side for a min
       analysis, and it is reported, not gated. The reviewer's fix, an early copy of each library
       with Z's index moved by the lower end and read with ``read_liberty -min``, read 58.58 and
       23.93 ps with no warning, and is left for when the early analysis is gated.
     - the early figures of the timed-path gate

The reviewer found sound: the shift itself (every Z table's index_2 less 0.5 fF is exactly the
upper end of its edge's range, and a single driver's late readings are within 0.3 percent of
ngspice at 18 points); the written Z values against their own driver-off ramps; the disable
definition, whose let-go time left the old driver's rail current at or below 7 percent of its
held-output current at tt, ss_n55C and ff_125C when the next driver was enabled then; and OpenSTA
never taking the disable arcs' zero transitions in a late analysis. Not checked: written libraries
at other corners, other floating-bus histories than the settled stack node, enable_path in
ngspice, and Yosys. They noted that OpenSTA 3.1's report_checks kept an old arrival after set_load
changed in one session, while report_dcalc updated, so each load of a test takes its own session.

Review of timed paths beyond our own designs
--------------------------------------------

Issue 15 changed the plan in the places that the table "Timed paths beyond our own designs" of
doc/plan_changes.rst lists. One fresh reviewer read only the specification, the plan and that
change, and worked fan-outs, chains, held inputs, two inputs at once and SDF in ngspice and
OpenSTA on the built tt library.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15-1
     - uf_a21oi_1 A1 rising at 0.1 ns into six uf_clkinv_4 with 2 fF each. The driver's delay is
       right (268.9 against 267.9 ps), but up to its threshold the receivers take less charge than
       over the whole edge, so OpenSTA's net slew is 299 against 439 ps, the receivers 71.2 against
       92.3 ps, and the path -5.6 percent. Five other fan-outs of 4 to 16 gave -4.0 to -5.4 percent.
       The 20 to 80 percent window put the same driver +18 percent.
     - medium
     - None in the library. Every such path is within the bound, and no single window serves both
       the driver's delay and its net's slew. designs/wide_tied.v holds the reviewer's three nets
       (six, four and sixteen receivers) at 0.1 and 0.4 ns into 2 fF.
     - designs/wide_tied.v in the timed-path gate
   * - R15-2
     - Early analysis loads every net with the lower ends of the ranges and is not gated.
       uf_a21oi_1 into six uf_clkinv_4 on a rising net ran -24.3 percent, uf_clkinv_4 into sixteen
       -17.9 percent.
     - high
     - None in this issue, as for T4. The early figure is printed by the gate (chain_case -25.4
       percent).
     - not covered yet; the paths step prints the early worst of every design
   * - R15-3
     - uf_ebufn_2 A to Z with TE_B held low, 1 fF outside, 0.1 ns. Late analysis is right (94.3
       against 95.0 ps), early analysis reads Z's tables 2.25 fF under their zero and runs -23.3
       percent.
     - high
     - None in this issue. It is T4's early-analysis fault, unchanged by this issue.
     - not covered yet
   * - R15-4
     - uf_a21oi_1 with A1 and A2 on one input, B1 low, 5 fF. Y rising is 174.0 against 123.7 ps
       late (+41 percent).
     - medium
     - None. The issue asks for such paths to be reported beside the gate with their reason, and
       the gate lists each with the cell, its pins and OpenSTA's error.
     - the together rows of the paths step (24 paths on select_tied and select_case)
   * - R15-5
     - A setup may load an output above its max_capacitance (uf_nor3_1 at 500 fF, +76 percent
       falling), and OpenSTA reports the violation but the gate does not read it.
     - medium
     - The gate runs ``report_check_types -max_slew -max_capacitance -violators`` after every
       setup's paths and fails a setup that breaks a rule. Every load of our setups lies under the
       driving cell's max_capacitance (buf_8 up to 500 fF against 1138 fF, clkinv_4 100 fF against
       855 fF, mux2i_1 20 fF against 69.7 fF, nor3_1 5 fF against 46.6 fF).
     - the design-rule section of the OpenSTA report, and its tests in tests/test_paths.py
   * - R15-6
     - uf_a21oi_1 with A2 and B1 held by case analysis at 0 ns: the Y slew still comes from arcs
       whose `when` is false (0.3037 against 0.2893 ns without them, +0.7 ps on the next stage).
     - low
     - The plan's text now says that OpenSTA drops such arcs from its paths, while its slew merge
       still takes them.
     - doc/plan_changes.rst, doc/method.rst
   * - R15-7
     - With no group without `when`, an SDF that uses CONDELSE for the default arc draws OpenSTA
       warning 191 on read_sdf. OpenSTA's own write_sdf and read_sdf round trip is clean.
     - low
     - None. The project writes no SDF yet, and an SDF written from this library has no CONDELSE.
     - not covered yet

Nine corners
------------

The changes of issue 9 (every step at nine corners, the kit-corner choice, the timed-path benches,
the three-state disable definition and the corners left out) were reviewed on the requirements and
the changed plan alone. The reviewer's pin capacitance is the charge between the 20 and 80 percent
crossings, which is the plan's first window and not the one built, so its figures for single pins
differ from ours by design.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 14

   * - row
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R9-1
     - The kit capacitance median fails at the cold corners: tt_n55C_1v80 against the kit's
       tt_025C_1v80 at 25.68 percent and ss_n55C_1v80 against ss_n40C_1v76 at 26.12 percent (the
       reviewer's window). Our charge falls 8 to 10 percent from 25 to -55 C, and the kit's tables
       move only -8 to +8 percent over its corners.
     - high
     - With the built window tt_n55C_1v80 is 25.6 percent and misses, ss_n55C_1v80 is 24.3
       percent and passes. tt_n55C_1v80 is left out of the library by its pending row with that
       median, its models are still gated, and CI prints its kit median, not gated. The plan's
       text no longer says that the bound holds at every corner. No bound is widened.
     - the gates at every corner, and the pending row
   * - R9-2
     - uf_clkinv_4 A rise at ff_n55C_1v80 is 9.52 fF at 1.5 ns and 0.5 fF between the 20 and 80
       percent crossings, against the 11.03 fF that the plan quotes, and leaving the corner out
       stops the written-values gate that would catch a wrong written value.
     - high
     - The 11.03 fF is the charge up to the 50 percent crossing, which our own transient gives
       within 1.33 percent at that corner. A corner left out now has the values that it would be
       written with (liberty.pin_values, the writer's own function) gated against the transients,
       as the written library is at the other corners.
     - tests/test_gates.py (a corner left out gates its models and would-be written values)
   * - R9-3
     - Timed paths run at tt_025C_1v80 and ss_125C_1v80 only once ff_n55C_1v80 is left out, and
       the plan's own mechanism predicts worse figures at the unchecked corners.
     - medium
     - The timed paths were run once by hand at five of the other six corners (all but
       tt_n55C_1v80, which is left out for its kit median). ss_025C_1v80 misses (-10.29 percent,
       select_tied[fast_heavy] d0 rise to y0 rise) and is left out by its pending row. ff_025C_1v80
       (+8.75 percent), tt_125C_1v80 (-7.20) and ff_125C_1v80 (-6.82) pass. At ss_n55C_1v80 the
       other designs pass (-9.10 percent) and wide_tied's slow setup breaks max_transition, as at
       ss_025C_1v80, so its paths were not judged there. CI times the three corners that the issue
       names, and ff_n55C_1v80 says why it is not run.
     - the paths step, run by hand at the six other corners
   * - R9-4
     - The CI budget: about 1,660 CPU seconds of timed paths at two corners, with the plan's
       timing figure, is at least 55.7 minutes on two cores.
     - high
     - The budget table is replaced by measured CI runs on eight cores and held to two cores
       (doc/results.rst, Run time).
     - the CI run on two cores
   * - R9-5
     - The corners' gates run side by side and could lose each other's entries in one
       gates.json.
     - medium
     - None needed. The corners run in worker processes that return their gates, and only the
       parent writes gates.json, once, after every corner has returned or failed.
     - tests/test_gates.py (corners that cannot run fail each by name)
   * - R9-6
     - An arc left out by a pincap-arc row drops its paths from the gate without a word.
     - medium
     - None needed. The paths step raises when OpenSTA has no path that the logic moves
       (path_rows, "misses"), so a dropped arc fails the gate. No arc is left out at present.
     - tests/test_paths.py (path rows with a path missing)
   * - R9-7
     - 1.95 and 1.65 V are not equally far from 1.80 V in floating point, so the tie-break is
       never reached.
     - low
     - None needed. The voltages are compared in hundredths of a volt, as the kit's names write
       them, and the test runs the tie in both orders.
     - tests/test_gates.py (tie goes to the higher voltage)

Slew-threshold charge
---------------------

The gate of issue 29 was reviewed by one fresh reviewer on the requirements, the plan and the
change alone.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 14

   * - row
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R29-1
     - The listed gate keeps CI green against the accuracy-gate rule, and its one row could hide a
       new miss.
     - high
     - Kept until the owners choose. The written-values gate still fails CI on any drift.
     - tests/test_gates.py (listed miss)
