Changes to the plan
===================

The first slice (uf_clkinv_4 at tt_025C_1v80) changed the plan in the places below. Everything else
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
