Characterisation method
=======================

We characterise a cell from the kit's own netlist and the kit's own Liberty conventions.
The Liberty file gives the structure (pins, function, related_pin, when, timing_sense, the index grids) and every convention (units, thresholds, driver waveform, operating conditions, switching_power_split_model).
ngspice gives every number.
`cutab subset --skeleton` strips a kit cell of its numbers, `cutab timing` and `cutab power` fill the tables from our runs, and `cutab merge` joins the cells into one library.

Decks
-----

Each deck is made from the template ``cutab/spice/templates/arc_transient.sp``.
It holds the model section of ``combined/sky130.lib.spice`` as its ``.param`` and ``.include`` lines, ``.temp`` from the corner's operating_conditions, one DC source per pg_pin at its voltage_map value, the cell's subcircuit copied inline from the kit's SPICE library, the instance, the related pin's PWL source, DC sources on the side pins, and one capacitor per output.
A ``.control`` loop alters the input source and the load capacitors for each point, runs ``tran`` and writes one binary raw file per point.
One deck covers one related pin, one input edge and one side state.

The corner name fixes the models.
Its operating_conditions group gives voltage and temperature, and its leading field (tt in tt_025C_1v80) names the ``.lib`` section.
A name that the header does not offer, such as nokit, is refused with the list of corners that it does offer.

Options are ``method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 gmin=1e-15`` (and ``klu`` where the build has it).
The low gmin keeps ngspice's node conductance out of the supply integrals.
Each worker runs ``ngspice -b`` in its own folder under build/runs, whose ``.spiceinit`` sets ``num_threads=1``.

Points
------

The input edge follows normalized_driver_waveform at the point's slew, interpolated between the waveform's own slews, and starts at 50 ps.
The output carries the index value of the load, less the pin's own capacitance where the pin has one.
The stop time is the input edge plus ten times a rough RC estimate of the output stage.
A point is accepted only when the output has come within 0.1% of V_DD of its final rail and the supply current has fallen to 1/1000 of its peak.
Otherwise the point is run again with twice the stop time, at most twice, and then the step fails.
No failed point ever gets a value.

Every measured point is cached in build/cache under the SHA-256 of its single-point deck (the deck's common text, the point's own lines and the content hashes of the model files), so a changed grid or an added point runs only what is new.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay
     - input crossing its input threshold to output crossing its output threshold (50% and 50% in the kit)
   * - Transition
     - time between the slew thresholds of the output edge (20% and 80%), divided by slew_derate_from_library
   * - Supply energy
     - V_DD times the charge drawn from VPWR and VPB from the start of the input edge to the end of the run
   * - Leakage energy
     - the static supply current before the edge up to the output's threshold crossing, and the final one after it
   * - Internal energy, output rise
     - supply less leakage less V_DD times the load charge, plus half C V^2 under the split model
   * - Internal energy, output fall
     - supply less leakage, less half C V^2 under the split model
   * - Short-circuit charge
     - forward channel current of the output stage's rail devices (pull-ups at VPWR while the output falls, pull-downs at VGND while it rises)
   * - Input capacitance
     - charge delivered by the input source over its edge, divided by V_DD

Integrals are SciPy trapezoids on ngspice's own time points.
C is the index value of the load, which is the total capacitance that STA books, so the load terms and the half C V^2 terms always use the same C.

Worked example: inv_8
---------------------

inv_8 at a 1.5 ns input slew and 1.035 pF (the last point of the kit grid) shows the split model at work.
The figures are from ``make lib`` on 2026-12-22 (measurement version 3, ngspice-45).

.. list-table::
   :header-rows: 1

   * - Quantity
     - A falls, Y rises
     - A rises, Y falls
   * - Supply energy
     - 3.3941 pJ
     - -0.0112 pJ
   * - Leakage energy
     - 0.0000 pJ
     - 0.0000 pJ
   * - V_DD times load charge, C V^2 = 1.03547 pF x 1.8^2
     - 3.3549 pJ
     - (not removed)
   * - Half C V^2
     - +1.6775 pJ
     - -1.6775 pJ
   * - Internal energy
     - 1.7166 pJ
     - -1.6886 pJ
   * - Kit table
     - 1.7044 pJ
     - -1.6880 pJ

The rise is 3.3941 - 3.3549 + 1.6775 = 1.7166 pJ and the fall is -0.0112 - 1.6775 = -1.6886 pJ.
STA adds half C V^2 to each transition, so a rise and a fall book 1.7166 - 1.6886 + 3.3549 = 3.383 pJ in all.
A missing half C V^2 would write about 0.04 pJ for the rise, and a doubled one about 3.39 pJ, so the unit test of this calculation catches either.

Short-circuit charge
--------------------

The output stage is the set of transistors reached from the output through source and drain without crossing a rail.
We save the drain current ``[id]`` of its devices that touch a rail, with the voltage of each device's other channel terminal.
BSIM4 in ngspice reports ``[id]`` in whichever direction the channel conducts, so the direction comes from the terminal voltages.
Only conduction from VPWR into a pull-up (or from a pull-down into VGND) counts.
A fast input edge couples the output past its rail through the gate-drain capacitance (inv_8's Y reaches 2.1 V at a 10 ps input rise), and the pull-up then returns that charge to VPWR, which is not crowbar current.

The test by voltage fails in a stack whose inner node has no open path to the output (xor2_1, mux2i_1's S arc, ebufn_2's enable arc).
There the rail device only restores its own node after the gate edge, and that current is counted.
inv_8 and a21oi_2 are not affected (0.01 fJ or less at 10 ps), and the fix comes with those cells.

For inv_8 at the smallest load the short-circuit energy V_DD times Q_sc grows from 0.00 fJ at 10 ps to 22 fJ at 1.5 ns for the rising output (36% of the internal energy there), from the same run as above.
The build report of each cell lists it by slew.

Tables
------

A delay table holds, at each point, the delay of the slowest side state that its when allows, and its transition table holds the transition of that same state.
An internal_power table holds the mean over its side states.
a21oi_2's B1 has three side states (A1 A2 = 00, 01, 10) and A1 and A2 have one each.

Input pins get rise_capacitance and fall_capacitance at the middle slew of the kit grid and its smallest load, averaged over the side states, and capacitance is their mean.

Grids and refinement
--------------------

Each output edge from one related pin (for example Y rising from A) has one grid shared by its delay, transition and power tables.
It starts as the union of the kit indices of those tables, merged within 10 ppm, because the kit prints its timing grids with six digits and its power grids with seven (0.122474 against 0.1224745 ns).
Each table keeps its own index text, so the written grids match the kit's to the digit.

After the grid has run, we check the midpoint of every interval along every grid line and the centre of every grid cell against bilinear interpolation of the tables.
Where a check misses by more than 60% of the bound (5% or 2 ps for delay and transition, 5% or 2 fJ for energy, whichever is larger), the midpoint of the interval that misses most is added.
A midpoint on a grid line blames its own axis, and a cell centre blames the axis whose own midpoints miss more.
At most three points are added per axis, in at most two rounds, and only new points are run.
The timing step writes the refined grid into its tables, and the power step starts again from the kit indices of its still empty tables, so it reaches the same grid from cached runs.

The build report gives each edge's grid, the added points and the worst remaining check as a share of the bound.
In the run of 2026-12-22 the worst remaining share was 1.14 for inv_8's cell_fall (slow input edges at mid loads, where delay against load is strongly concave), 0.94 for a21oi_2's B1 cell_fall, and at most 0.10 for any power table.
So inv_8's fall delay can miss the 5% bound between points by a few percent with three added points per axis.

Three-state outputs
-------------------

ebufn_2 is not characterised yet.
When it is, its disable energy will be measured in a run with the load but without the resistive pull that serves the disable delay, for tables and held-out points alike, because the pull draws current from VPWR until the driver turns off (1.8^2 / 10 kOhm x 100 ps = 32 fJ for a 10 kOhm pull), which depends on the bench and not on the cell.
Z's own capacitance will be taken into the load charge and the half C V^2 terms through the index value, as for every output, so its C V^2 is booked once.
The external load in the deck is the index value less Z's capacitance, which must come from our own measurement with TE_B high, because the skeleton drops the kit's value.
