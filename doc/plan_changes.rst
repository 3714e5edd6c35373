Changes to the plan
===================

The first slice (uf_clkinv_4 at tt_025C_1v80) changed the plan in the places below, and the second
slice (uf_nor3_1, uf_a21oi_1 and uf_buf_8 at tt_025C_1v80) in the rows after them. Everything else
is built as the plan describes.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - device table contents
     - BSIM4 op values (id, gm, gds, gmbs, vth, vdsat, the transcapacitances, cgso, cgdo, cgbo,
       capbd, capbs), with capacitances from four-terminal AC runs only where the op misses AC by
       more than 0.5 percent
     - Every point holds the terminal currents and the whole 4 by 4 terminal admittance matrix from
       one AC run at 1 MHz (G = Re Y, C = Im Y / omega). The op read-out missed AC by 1.1 percent
       at the first bias we tried (the model's series source resistance moves the inner source), so
       the AC path is the only one. vth and vdsat are not kept, because nothing reads them.
   * - table decks
     - a few dozen instances, alter and op
     - Three copies of the device per gate value (one for each excited terminal), about 20 gate
       values a deck, so 60 instances. Each bias point runs op then ac, and values are read with
       wrdata.
   * - Vbs grid
     - +0.6 to -2.4 V
     - +0.6 to -0.6 V in 0.15 V steps, then -0.9 to -2.4 V in 0.3 V steps.
   * - maximum load of the index
     - the cell's maximum capacitance
     - Our own maximum capacitance: the load at which the slower output transition at the fastest
       index slew reaches the header's default_max_transition (1.5 ns). For clkinv_4 at tt it is
       855.4 fF, so the nominal condition is 0.0856 ns and 12.15 fF.
   * - flow order
     - caps reads tables and cells
     - caps and reference also read the timing step's index, because the ranges span the final
       index and the nominal point is on the base index. The order is cells, tables, timing, then
       caps and reference.
   * - unseen points
     - a slew and a load between index points at VDD 1.62 and 1.71 V
     - 35 percent of the way between the third and fourth (1.62 V) and the fifth and sixth
       (1.71 V) base index points. A midpoint could join the index when the timing step refines it.
   * - three-state output gate
     - model of Z against the driver-off ramp and held AC
     - The gate is written and tested on made-up data. It runs on no cell yet, because ebufn_2 is
       not characterised.

Second slice
------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - DC solve
     - Newton on the free nodes with the table currents and 1e-12 S from every node to ground
     - Newton takes its Jacobian from the slopes of the interpolated currents, not from the tables'
       own gm and gds, every iterate is held between the lowest and highest driven level, and no
       conductance to ground is added. The
       tables' slopes are ngspice's at the grid points and differ from the slope of the bilinear
       current across a grid line, so Newton cycled on a stack node held only by leakage (uf_nor3_1
       B at 1.64 V, uf_a21oi_1 A2 at 1.82 V, uf_mux2i_1 A1 at 1.652 V, each swinging 2 to 3 mV about
       a grid line for 200 iterations). A first guess of VDD/2 on every inner node also walked
       uf_mux2i_1's output to -0.6 V, off the grid, above 1.8 V. No DC solution lies outside the
       driven levels, because every channel and junction carries current from the higher node to
       the lower one. The 1e-12 S to ground was not ngspice's gmin, which sits across each junction
       and is already in the table currents. It moved a floating node by up to 0.35 V at ss and
       -55 C (design review D8), while at tt it moved no written value by more than 0.003 fF.
   * - side states in Liberty
     - the slowest state unless `when` splits them
     - Where several states of one sense sensitize an arc, their slowest values are a table of their
       own, refined like any arc. At each point every state is run once, and each output edge takes
       its delay and its transition from the state with the larger delay there. That table fills
       the group without `when`. Every state is compared with it at each index point that both ran,
       in all four tables, and a state that differs by more than the arc bound gets its own `when`
       group. A single slowest state, as first built, would have dropped uf_mux2i_1, whose A0 arc has
       a different slowest state rising and falling (design review D1). States of opposite sense
       (uf_mux2i_1 S) are never compared, and each keeps its own `when` group.
   * - timed-path designs
     - Yosys maps a small design onto the written library
     - ABC's Liberty mapper maps nothing onto our twins, because its genlib reader needs a two-input
       gate ("cannot detect the AND2, NAND2, OR2, and NOR2 gate") and none of the six twins is one.
       Yosys therefore maps generic logic with `abc -g` onto its own NOR and AOI3 gates, and techmap
       puts uf_nor3_1 (with C held low), uf_a21oi_1 and uf_clkinv_4 in their place (design review
       D3). designs/mapped_logic.v is mapped that way. designs/stack_paths.v instantiates its
       stages, because a mapped three-input nor becomes two-input ones and every input of the
       three-high stack must switch on some path.
   * - capacitance ranges on timed paths
     - the path delay from OpenSTA against ngspice
     - The gate also times every design on a scratch copy of the library without
       rise_capacitance_range and fall_capacitance_range, and reports how much of each path's error
       the ranges make. OpenSTA loads a net with the upper end of each range in a max-delay
       analysis. The gate still judges the library as written.
   * - device tables in CI
     - the twins' geometries
     - Every geometry of all six twins is built at each built corner, whichever cells the run
       characterises, so that a test can solve any twin there.


Third slice
-----------

uf_mux2i_1 and uf_ebufn_2 at tt_025C_1v80 changed the plan in these rows.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - bias grid reach
     - Vds 0 to 2.4 V, Vgs -2.4 to 2.4 V, Vbs +0.6 to -2.4 V
     - Vds 0 to 2.8 V and Vgs -2.4 to 2.8 V, with 0.2 V steps past 2.4 V, and Vbs +0.75 to -2.4 V,
       with 0.05 V steps past +0.6 V (50,760 points a table). At the first index point (0.01 ns,
       0.5 fF) uf_mux2i_1's S rising with A0 high pushes n27_297 to 2.40 V, and ngspice itself gives
       X2 a drain-source voltage of 2.43 V during the ramp and 2.55 V after it, with its source
       0.60 V above the n-well. With the rails and wells at 1.98 V (the next release's ripple of
       VDD/10) ngspice gives 2.64 V during the ramp, 2.76 V after it and 0.61 V forward on the
       junction. The march stopped at 2.4012 V, so the overshoot is the device's own and the grid had
       to reach further. The march covers the ramp only, and over every pin and state of both cells
       at all nine corners, with 1.8 and 1.98 V rails, the ramp stays within Vds 2.64 V, Vgs -0.59
       to 2.54 V and Vbs -2.08 to +0.63 V (design review E4).
   * - charge into a pin
     - the pin's row of C times the node changes (gate, overlap and Miller parts)
     - The march also sums the current that leaves the pin through channels and junctions, as a
       fourth part. At a gate it is under 1e-10 fF. At uf_ebufn_2's Z with the driver off it is
       0.86 to 1.23 fF of 2.3 to 2.9 fF, because Z charges n392_47 (A low) or n320_309 (A high)
       through the driver devices that still conduct. The held AC forces those nodes and reads
       1.3 to 1.5 fF, so it is reported beside the three-state output gate and not gated.
   * - floating output at an enabling edge
     - not stated
     - A pin that turns a driver on (TE_B falling) starts with the output floating. The model and
       the reference both hold the output at a rail until the ramp starts and then release it (in
       ngspice by a switch of 1 ohm on, 1e15 ohm off), each rail in turn, and the written value is
       the larger. The enable arcs hold the output at the other rail in the same way.
   * - three_state_disable arcs
     - listed in Liberty, no measurement named
     - signoff does not simulate disable arcs, so the measurement is ours. The output is held at
       the threshold by a source, and the delay runs from the input's 50 percent crossing until the
       driver's current into that source first falls through 10 percent of its value before the
       edge (the last such crossing at first, which jumped between two slews at ff and -55 C). cell_rise is 0 to Z (the output driven low before), cell_fall is 1 to Z,
       and the transitions are the scalar 0 because the output floats. The same run read at half
       the current (our earlier definition) and a 1 Mohm resistor to the other rail timed to a
       10 percent move are kept in the timing result as reported figures. The kit timing median
       leaves the disable arcs out, because the kit does not state how it measured its own, and
       they are compared with the kit on their own.
   * - enable arcs in timing
     - TE_B to Z three_state_enable
     - Each point is two runs, one for each output edge: A high with Z held low, then A low with Z
       held high, each until TE_B starts to fall. The output edge alone is measured, because the
       disabling edge after it leaves Z floating where it is.
   * - Yosys gates
     - NOR and AOI3 through `abc -g`
     - NMUX is added and techmapped onto uf_mux2i_1 (Y = !(S ? B : A)). Three-state drivers are
       instantiated, because ABC maps none.
   * - three-state output in timed paths
     - uf_ebufn_2 in the written library, its paths within 10 percent
     - uf_ebufn_2 is left out of the written library at tt_025C_1v80 and stands in signoff/pending
       with its measured error. OpenSTA adds the capacitance of every three-state pin on a net to
       that net's load, the driving Z's own as well, while the tables already hold the driver's own
       devices, because they are measured as signoff simulates them (the load at the index is the
       capacitor outside the cell, as in the kit's own tables). designs/shared_bus.v puts two
       uf_ebufn_2 on one net. With 5 fF on z, OpenSTA drives 10.78 fF (5 fF and 2.889 fF twice), and
       its rising paths come out 11.7 to 12.9 percent slower than ngspice. At 7.89 fF, without the
       driver's own pin, the table gives 153.1 ps against ngspice's 156.7 ps. The tables cannot move
       to OpenSTA's reading without failing signoff's arcs, whose misses cannot stand on the
       pending list, and the Z capacitance is one that the specification asks for. The cell's model
       still meets every gate, and the timed-path gate skips shared_bus while the cell is out.

Cost of the whole library
-------------------------

Issue 8 brought the steps toward the budget of the plan before the other eight corners land. These
rows change the plan's device tables and job control.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - table jobs
     - one control script a job loads the models once for its process, and a job covers one
       process, one temperature and one device
     - One ngspice session covers one geometry at one process and loops over that process's
       temperatures with ``option temp``, so the models are loaded once for every temperature. The
       W by L loop makes one session a device, which loops over W and L as well. Each table keeps
       its own cache key, the hash of the deck that would build it alone.
   * - W and L
     - never altered, each geometry its own instance
     - Reached by ``alterparam`` of a deck parameter and ``reset``, which re-expands the
       subcircuits from the parsed deck, picks the bin again and re-evaluates the subcircuit's own
       expressions. A test shows it equal to a fresh instance, and shows that ``alter`` of an
       instance's width is not: it keeps the parse's bin across bins, is scaled twice in metres,
       and misses by 0.8 percent even inside one bin (pfet_01v8_hvt 0.64 to 0.94 um).
   * - table decks
     - a few dozen instances, alter and op, the cheapest read-out a measurement shows
     - Two copies a gate value and five gate values a block (ten instances). The first copy has
       its drain driven at 0 degrees and its gate at 90 degrees, the second its bulk, and one ac
       run at 1 and 2 MHz separates the three columns of Y. The currents come from a dc sweep of
       the drain for each bulk value, so there is no separate op. Values are read with ``.save``
       of exactly the vectors used and ``wrdata ... all`` at 15 digits. Named ``wrdata`` had cost
       most of the old loop.
   * - Vds = 0 grid line
     - an op and an ac run at the grid value
     - The ac runs of that line sit at 1 nV on the oriented side, because BSIM4 otherwise takes its
       mode from the sign of a 1e-15 V difference and the drain and source rows moved between builds.
   * - W by L loop
     - at tt and 25 C for each device, in the table step
     - Built by ``make geometry``, outside CI, with a report of how far a table scaled by W
       misses a fresh one. The session test of CI runs the loop itself on a small grid.
   * - job control
     - a step maps its jobs over a process pool
     - The pool prints one line a finished job with its count, and the reference step runs once a
       corner for all cells instead of once a cell.
   * - model loading
     - ``.lib`` of the combined models in every deck
     - Every deck includes the files of the kit's process section one by one (``kit.models_text``).
       ngspice 45 took 7.4 s to load the ``.lib`` line and 0.26 s for the same files, and the
       tables built both ways are bit-identical.
   * - reference conditions
     - a transient at every index condition of every pin state (design review C2)
     - The border of the final index, the nominal and unseen points and the model's own least and
       greatest conditions. At tt all 80 transient extremes of the six twins lay on the border,
       and the written-values gate also holds each range to the least and greatest transient run
       and fails when a border point is missing. The DC transfer runs only at the corner's rail.
   * - reference decks
     - one session a cell and corner
     - Two sessions a cell (three for uf_ebufn_2), each holding only the copy of the cell it drives,
       so the held copy is no longer stepped with every transient.
   * - interpolation of the drain current
     - bilinear in Vgs and Vds, linear in Vbs, for every field
     - The drain current is interpolated geometrically along Vgs, id0 (id1/id0)^t, wherever both
       ends of the interval have the same sign and neither is zero, and linearly across a sign
       change or a zero. Every other field, and the current along Vds and Vbs, stays linear. At Vgs
       0.87, Vds 0.93, Vbs -0.07 V the nfet table went from +2.9 to -0.06 percent of a fresh op.
   * - march batches
     - 342 batched marches, one a pin, edge and state
     - One batch a cell (every pin, edge, state and unseen point), alike parallel fingers looked up
       once, and the march stopped at step 320 of 400, after the last step any result reads. A
       committed case holds the old march's values on today's tables, and the new one keeps them to
       0.1 percent. ``python -m pincap cost`` prints the march's CPU a condition beside ngspice's for
       the same conditions.
   * - timing transients
     - one ngspice session a cell and corner sweeps slews and loads by alter, a point's two output
       edges in one transient
     - Each output edge is its own run from the DC operating point, with a fixed step of about a
       sixteenth of that edge's estimated 20 to 80 percent transition, stopped by ngspice once the
       output is within 10 percent of its rail. The estimate is linear in load and slew, fitted to
       the secant's runs. The second edge of a shared run had depended on how long the first was
       left to settle (uf_nor3_1 A cell_rise 81.8 to 84.2 ps, against 88.9 ps from DC).
   * - timing model loading
     - the combined models
     - A session loads the process section's parameter files and global models and only the FET
       subcircuits that the cell instantiates, copied verbatim at run time, and a test shows the
       same printed values as the whole section.

Three-state driver in the library
---------------------------------

Issue 14 put uf_ebufn_2 into the written library at tt_025C_1v80. These rows replace the row on
three-state output in timed paths above.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - Z's timing index
     - index_2 is the bench's capacitor plus the capacitance written for Z on that edge
     - The shift is the upper end of Z's own range on that table's edge (3.539 fF rise, 4.543 fF
       fall at tt), not the nominal value.
       OpenSTA loads a driver with every pin on its net, the driving Z's own included, and takes
       the upper end of each range in a late analysis, so the table is read at the bench's own
       capacitor for any number of drivers. The kit's ebufn_2 timing tables are indexed the same
       way (0.0005 pF plus its 0.002754 pF Z). signoff's arcs check loads Z with index_2 as an
       outside capacitor and stands in a 'tool:' row for its Z items.
   * - Z's capacitance
     - capacitance with the driver off, the larger prediction
     - capacitance (the larger edge), rise_capacitance, fall_capacitance and a range for each edge
       over every state of A and every base slew. The upper end also covers the charge from the
       ramp's start to Z's threshold, which an off driver takes from a bus up to the moment that
       sets the delay (design review T1). The march and the driver-off ramp measure it too, and the
       three-state output gate holds it, every written value and both range ends to the ramps of
       the same edge.
   * - enable arc start
     - Z held at the other rail until the edge, as signoff simulates it
     - Held by a 1 ohm switch from the DC point, so the stack node behind the inner devices starts
       settled (n320_309 at 0.479 V with A high). signoff pulls Z from a free DC point for 1.5 ns
       and leaves n320_309 at 0.74 V, and its one item that misses on that (TE_B enable
       rise_transition at 1.117 ns) stands in its own 'tool:' row.
   * - kit timing gate
     - our tables against the kit's at the same index
     - Z's tables are compared at the same capacitor outside the cell: the kit's Z index less the
       kit's Z capacitance against our bench's capacitor.
   * - timed paths
     - late analysis against the slowest side state
     - Early analysis beside it, against the fastest side state, printed and not gated. A net that
       floats before an enabling edge is held at the other level until the edge, so enable paths
       of a single driver are timed (designs/enable_path.v). A path that OpenSTA times only through
       a disable arc is listed beside the gate with its reason.
   * - built files and pin states
     - each step's module names its own output paths
     - One low module (pincap/built.py) holds the paths of built files, and the choice of pin
       states lives in conditions.py, so no module of the package imports another in a circle. A
       test reads the package's imports and fails on any cycle.

Timed paths beyond our own designs
----------------------------------

Issue 15 widened the timed-path gate to designs that a user would bring, and changed what the
library writes for input pins. These rows replace the rows above on the capacitance window and on
side states without `when`.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - capacitance of an input pin
     - the charge between the input's 20 and 80 percent crossings, over 0.6 VDD
     - The charge from the start of the input's ramp to its 50 percent crossing, over 0.5 VDD, in
       the march and in the transient alike. This is the charge that the driving stage delivers up
       to its own delay threshold, the window of a CCS receiver's first capacitance. A falling input
       gets most of its Miller charge after that point, so in the 20 to 80 percent window the
       falling ranges' upper ends, which OpenSTA's late analysis loads, were 28 to 49 percent above
       the charge up to the threshold (uf_clkinv_4 A fall 9.76 against 6.66 fF, and 7.94 against
       6.51 fF at the nominal point). Three-state outputs keep the slew window and the range over
       both windows.
   * - capacitance ranges
     - least and greatest over every slew, load and sensitizing state of the index
     - Unchanged in their conditions (every slew up to the pin's max_transition, every load of the
       index up to the output's max_capacitance, every sensitizing state), now of the new window.
       Ranges over fewer slews or loads were tried and rejected, because they would need design
       rules (max_transition, min_capacitance) that our own 1.2 ns and 1 fF setups break. The
       written rise_capacitance and fall_capacitance are the ranges' upper ends, the load of
       OpenSTA's late analysis.
   * - side states in the library
     - the slowest state fills each pin's group without `when`, other states keep their own
     - Every side state is its own timing group with `when` and `sdf_cond`, and no group goes
       without. OpenSTA drops a conditional arc whose `when` is false under the constants from its
       paths (its slew merge still takes it), and a default arc only when a sibling's `when` is true, so with a side input held by case analysis
       and another free the default arc (an impossible state) set the delay. With no constants
       OpenSTA takes the worst of the states, which the envelope was.
   * - designs and setups
     - designs/*.v at one input slew (0.1 ns) and one load (5 fF)
     - Each design may have setups, designs/NAME.SETUP.sdc, holding set_input_transition, set_load
       and set_case_analysis lines that OpenSTA sources and the ngspice benches read. Side inputs
       are held by ties in the netlist (NAME_tied) or by case analysis on ports (NAME_case), with
       input slews of 0.05 to 1.2 ns and loads of 1 to 500 fF. The gate needs at least 100 paths of
       each kind.
   * - held inputs
     - -
     - A setup gives every input that case analysis holds a transition of 0, because the pin never
       moves. OpenSTA 3.1 still runs the delay calculation through a held pin's arcs and merges
       their output slew into the pin's (DcalcPred::searchFrom lacks the constant check, fixed
       upstream by OpenSTA pull request 401), so a held port at the free inputs' 0.8 ns made
       chain_case 17.7 percent slow. The gate reports what that transition would add to each
       path as the case-analysis share.
   * - two inputs at once
     - -
     - A path whose every sensitizing state switches two inputs of one cell on the same edge (a
       select that reconverges at a mux2i_1) is listed beside the gate with the cell and the
       error, because no single-input arc describes it.
   * - design rules
     - -
     - OpenSTA's report_check_types runs after each setup's paths, and a setup whose slews or loads
       pass the library's max_transition or max_capacitance fails the gate (design review R15-5).
   * - error of a path
     - one late error a path, and the ranges' share
     - Also the share of the tables between points (each stage run alone in ngspice at OpenSTA's
       slew and load) and the written values' share (what is left), printed beside the gate.

Nine corners
------------

Issue 9 built the other eight corners. These rows change the plan's gates, timed paths and job
control.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - plan
     - as built, and why
   * - kit capacitance at every corner
     - the kit's table of the same cell, at each corner where the kit ships one
     - Every corner is compared with the kit's table of the same process that is nearest in
       temperature, then in voltage, and the report names it (ss_025C_1v80 against
       ss_n40C_1v76, ff_125C_1v80 against ff_100C_1v95, tt_n55C_1v80 against tt_025C_1v80). A tie
       in voltage goes to the higher one, as at ff_125C_1v80, where 1.95 and 1.65 V lie equally
       far from 1.80 V. The 25 percent median is gated at every corner, because capacitance
       moves little with temperature and supply, and it misses at tt_n55C_1v80 (25.6 percent),
       which is left out. The kit timing median is gated only at tt_025C_1v80, the one corner
       that the kit ships as ours.
   * - end of a timing run
     - the run stops once the output is near its rail
     - The run stops once the output is near its rail and the related pin is past its threshold.
       At ff and -55 C, uf_clkinv_4 on the slowest ramp into the lightest load pulls Y to its rail
       before A reaches 0.9 V, so the delay is negative (-84 ps) and the old stop ended the run
       before the trigger.
   * - timed-path benches
     - one run a stimulus, the input rising and then falling, 4 ns apart
     - Each edge is its own run from the DC operating point, as in the timing tables. After the
       edge the run waits for OpenSTA's latest late arrival from that input plus three times the
       slowest slew at a path's end, at least 0.5 ns, and a run whose outputs did not settle goes
       again with three times the wait, at most twice. The second edge of the old runs inherited
       the slow nodes of the first (stack nodes and side branches), which made fall paths at tt up
       to 1.65 percent faster than from DC (108 of the 436 paths reported moved by more than 0.05
       percent). The step's CPU time at tt fell from 1183 s (CI run of
       d6f23dd) to 831 s.
   * - job control of the timed paths
     - a process pool a step
     - The designs and corners of the step run side by side in threads, and every ngspice job
       of theirs, a single one too, goes to one process pool, whose workers are spawned. A single
       job once ran in its calling thread, so the stage runs of the 26 design threads (13 designs
       at two corners) could start up to six ngspice processes each beside the pool's workers. The paths step at tt took 144 s
       on six workers with both changes, against 402 s on eight in the CI run of d6f23dd.
   * - build of the nine corners
     - make, one step after another
     - make test builds the corners with four make jobs, each with its own ngspice workers, and
       the gates of the corners run side by side.
   * - a corner or arc that misses
     - a pending row NAME:liberty:CELL/CORNER/present leaves a cell out
     - NAME:liberty:CORNER/present leaves a whole corner out, and the corner has no [[corner]] in
       signoff/pincap.toml. Its models and the values that it would be written with are still
       gated, its kit capacitance median is printed and not gated, and the timed paths say that
       they did not run and why. A missed arc is left out of its cell by a row
       pincap-arc:CELL/CORNER/ARC, which the lib step requires for every arc that misses and
       rejects for one that does not.
   * - three-state disable delay
     - the current into the source that holds Z falls for the last time through 10 percent
     - The summed channel current of the devices on Z falls through 10 percent of its value before
       the edge. The current into the source also carries TE_B's coupling, which stops when the
       ramp ends. Where that fell near the crossing, the delay jumped by 4 to 8 ps between slews
       0.5 ps apart (1 to Z at seven of the nine corners), which no table point can follow, and
       the arc missed its bound at tt_n55C_1v80 and ff_n55C_1v80 (first crossing: at four corners).
       The channel current moves by at most 0.39 ps between such slews at every corner, over
       2,981 slews from 0.01 to 1.5 ns.
   * - corners written
     - all nine
     - Six. tt_n55C_1v80 misses the kit capacitance median (25.6 percent), ff_n55C_1v80 the timed
       paths (+13.43 percent, fanout_case[fast_heavy] a fall to y0 fall) and ss_025C_1v80 the
       timed paths run once by hand there (-10.29 percent, select_tied[fast_heavy] d0 rise to y0
       rise), so the three stand in signoff/pending with those figures. At ff_n55C_1v80 OpenSTA's late analysis loads each
       receiver with the upper end of its range (uf_clkinv_4 A rise 11.03 fF at 1.5 ns and
       0.5 fF), where that path's receivers draw 9.50 fF (0.525 ns, 100 fF). Narrower spans were
       tried with OpenSTA alone against the same ngspice runs. Loads from the second index point
       still gave +12.53 percent, and slews up to 0.358 ns passed only by taking select_tied's
       falling path to -9.97 percent at ss_125C_1v80 while no longer bounding the pin, so the
       ranges keep their full span.
