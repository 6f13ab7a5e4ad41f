Results
=======

Each figure names the run that made it. The sample run is ``make sample JOBS=8`` on an 8-core machine, which runs
``jeweller char --sample signoff/sample.txt --out build/lib --jobs 8`` and wrote the libraries committed under
``libs/``. The signoff run is ``signoff run signoff/jeweller.toml`` on the libraries of that sample run.

Sample run
----------

clkinv_8 and a221oi_1 at ``tt_025C_1v80`` and ``tt_n40C_1v30``, built in one run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - transients run
     - 4,595
   * - CPU time, ngspice and Python together
     - 22.9 CPU-minutes
   * - wall time with 8 workers
     - 7 minutes 6 seconds, with other runs sharing the cores
   * - arcs left out as misses
     - none

The budget is 40 CPU-minutes a corner for six cells. The two cells' share of a corner is about 11 CPU-minutes. The
per-cell counts of transients, refinement passes and final index sizes are in ``libs/CORNER/report.txt``.

Agreement with ngspice
----------------------

signoff's arcs check re-simulates each delay and slew table at one grid point, one point between grid points and at
sharp bends, for every side state. Every item passed. The distance below is from the table to signoff's slowest side
state, which the table must hold.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - table
     - items passed
     - largest distance
   * - clkinv_8
     - tt_025C_1v80
     - delay
     - 4 of 4
     - 1.74 ps, 0.99 %
   * - clkinv_8
     - tt_025C_1v80
     - slew
     - 4 of 4
     - 0.21 ps, 0.51 %
   * - clkinv_8
     - tt_n40C_1v30
     - delay
     - 4 of 4
     - 1.86 ps, 0.20 %
   * - clkinv_8
     - tt_n40C_1v30
     - slew
     - 4 of 4
     - 2.32 ps, 1.30 %
   * - a221oi_1
     - tt_025C_1v80
     - delay
     - 20 of 20
     - 5.58 ps, 2.14 %
   * - a221oi_1
     - tt_025C_1v80
     - slew
     - 20 of 20
     - 3.88 ps, 1.80 %
   * - a221oi_1
     - tt_n40C_1v30
     - delay
     - 20 of 20
     - 28.64 ps, 2.95 %
   * - a221oi_1
     - tt_n40C_1v30
     - slew
     - 20 of 20
     - 22.18 ps, 2.30 %

Median against the kit
----------------------

signoff's reference check compares every delay and slew entry of the project's ``tt_025C_1v80`` tables with the kit's
tables at the same corner. The median error over 2,692 compared entries is 13.0 %, below the 25 % bound for plain
netlists and below the 22 % at which the design review (R10) would move to the kit's extracted layouts. The table
below breaks the same comparison down by cell and table, from signoff's ``reference.tt_025C_1v80.csv``. A negative
error means the project's table is faster than the kit's, as expected from netlists without wiring parasitics.

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - entries
     - median error
   * - clkinv_8
     - cell_rise
     - 143
     - -16.3 %
   * - clkinv_8
     - cell_fall
     - 143
     - -16.9 %
   * - clkinv_8
     - rise_transition
     - 143
     - -18.3 %
   * - clkinv_8
     - fall_transition
     - 143
     - -17.3 %
   * - a221oi_1
     - cell_rise
     - 530
     - -7.6 %
   * - a221oi_1
     - cell_fall
     - 530
     - -16.4 %
   * - a221oi_1
     - rise_transition
     - 530
     - -13.4 %
   * - a221oi_1
     - fall_transition
     - 530
     - -9.4 %

Pin capacitance
---------------

Written capacitance and signoff's charge over swing, from the signoff run. signoff compares them within a factor of
1.35 only, and the project's own capacitance check is not built yet.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - pin
     - written
     - signoff's ngspice range
   * - clkinv_8
     - tt_025C_1v80
     - A
     - 17.95 fF
     - 17.96 to 17.98 fF
   * - clkinv_8
     - tt_n40C_1v30
     - A
     - 15.23 fF
     - 15.23 to 15.25 fF
   * - a221oi_1
     - tt_025C_1v80
     - A1
     - 2.027 fF
     - 1.789 to 2.033 fF
   * - a221oi_1
     - tt_n40C_1v30
     - A1
     - 1.744 fF
     - 1.258 to 1.752 fF

Device fit
----------

``jeweller devfit --device nfet_01v8 --device pfet_01v8 --device pfet_01v8_hvt --temps -40,25,85,125 --w 1 --l 0.15``
at W 1 um and L 0.15 um, process tt.

.. list-table::
   :header-rows: 1

   * - device
     - kappa
     - m
     - abs(V_T) at -40, 25, 85, 125 C
     - inversion supply at 25 C, exponent 1.5 and fitted m
   * - nfet_01v8
     - -0.654 mV/K
     - 1.187
     - 0.794, 0.746, 0.708, 0.686 V
     - 1.006 V, 1.074 V
   * - pfet_01v8
     - -2.073 mV/K
     - 0.730
     - 0.886, 0.743, 0.621, 0.545 V
     - 1.567 V, 2.436 V
   * - pfet_01v8_hvt
     - -1.895 mV/K
     - 0.754
     - 0.991, 0.863, 0.750, 0.679 V
     - 1.616 V, 2.362 V

``jeweller check devfit`` fits at -40, 25 and 85 C and plays back at 125 C against direct runs.

.. list-table::
   :header-rows: 1

   * - device
     - I_D at 125 C, fitted and direct
     - error, bound 10 %
     - V_T change from 25 to 125 C, fitted and direct
     - error, bound 20 %
   * - nfet_01v8
     - 44.87 uA, 45.08 uA
     - -0.5 %
     - -69.08 mV, -59.17 mV
     - +16.7 %
   * - pfet_01v8
     - 13.18 uA, 13.63 uA
     - -3.3 %
     - -212.6 mV, -198.6 mV
     - +7.0 %
   * - pfet_01v8_hvt
     - 11.35 uA, 11.74 uA
     - -3.3 %
     - -192.7 mV, -184.1 mV
     - +4.7 %

The nfet's threshold is not a straight line in temperature, so the line fitted from -40 to 85 C overstates the drop to
125 C by 16.7 %, inside the bound but with little room. With the mobility exponent's sign flipped, the planted fault,
the current errors become +99.6 %, +48.1 % and +49.4 %.

Temperature order at low supply
-------------------------------

``python reports/temperature_order.py --cells sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__a221oi_1 --vdd
1.30,1.45,1.55,1.65,1.75`` runs every arc and side state of both cells at the middle slew and middle load of each
supply's template, at -40, 25, 85 and 125 C, with the project's arc deck. Its output is
``reports/temperature_order.txt``. This run answers the second review's case S3.

.. list-table::
   :header-rows: 1

   * - output edge
     - slowest temperature
   * - rising, every arc of both cells, 1.30 to 1.75 V
     - -40 C
   * - falling, a221oi_1 from A1, A2, B1 and B2, 1.30 to 1.75 V
     - 125 C
   * - falling, a221oi_1 from C1
     - -40 C up to 1.45 V, 125 C from 1.55 V
   * - falling, clkinv_8
     - -40 C up to 1.55 V, 125 C from 1.65 V

Every delay of the run changes monotonically with temperature except clkinv_8's falling output at 1.55 V, which reads
79.3, 79.1, 78.7 and 78.8 ps. There the delay has a shallow minimum between the ends, not a maximum, so the slowest of
the four temperatures is still an end in every row. The templates differ by supply, since each supply takes its
nearest shipped corner.
