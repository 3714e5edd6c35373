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

