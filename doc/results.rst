Results
=======

Each figure names the run that made it. The sample run is ``make sample``, which runs ``jeweller char --sample
signoff/sample.txt --out build/lib``. The committed libraries of ``tt_025C_1v80`` come from ``jeweller char --cells
cells/hd6.txt --cells cells/mapping.txt --corner tt_025C_1v80 --out libs --jobs 4``, those of ``tt_100C_1v80`` from
``jeweller holdout --corner tt_100C_1v80 --jobs 4``, and those of the four 1.30 V temperatures from the run over the
four temperatures below. The signoff run is ``signoff run signoff/jeweller.toml`` on the sample's libraries and the
committed ones, and it ended SIGNOFF PASS. ``signoff/pending`` still holds the project's own rows, so no release is
cut.

Cost of characterisation
------------------------

``python bench/char_baseline.py --jobs 6`` characterises the five combinational cells at ``tt_n40C_1v30`` with an
empty cache, and then clkinv_8 alone at the same corner with one point a deck, also with an empty cache. Each point
is two transients.

.. list-table::
   :header-rows: 1

   * - run
     - transients
     - CPU-minutes
     - CPU-seconds a transient
   * - five cells, 100 points a deck
     - 13,760
     - 40.4
     - 0.176
   * - clkinv_8, one point a deck
     - 512
     - 39.3
     - 4.603

The batched decks cost 26.2 times less CPU time a transient than one point a deck. The five cells took 40.4
CPU-minutes, past the budget of 40 CPU-minutes a corner for all six cells, with ebufn_2 still to come. The run shared
the machine with another job on two of its eight cores. The CI sample below ran 154 arc decks, and at the 8 s that one
model load took in a separate run, their loads come to about 20.5 of its 41.3 CPU-minutes. The grid is run one load
column at a time so that each window can be estimated from the column below it, and each column's batch pays its own
loads.

``python bench/char_temperatures.py --jobs 5`` characterises the eight cells over the four temperatures of 1.30 V
three ways, each from an empty cache of its own and refining as the committed run does. The first run shares each
deck among the four temperatures. The second builds each temperature in a run of its own. The third runs clkinv_8
alone at ``tt_n40C_1v30`` with one point a deck, and its cost is multiplied by four.

.. list-table::
   :header-rows: 1

   * - run
     - transients
     - CPU-minutes
     - CPU-minutes a temperature
   * - eight cells, four temperatures a deck
     - 100,360
     - 164.4
     - 41.1
   * - eight cells, one temperature a deck
     - 74,706
     - 215.2
     - 53.8
   * - clkinv_8 alone, one point a deck, times four
     - 512
     - 187.4
     - 46.8

Shared decks cost 24 % less than one temperature a deck, although they run more transients. The index refined over
every temperature holds more points, and each point runs at all four. The shared run is still past the budget of 30
CPU-minutes a temperature (pending ``budget:char-temperature``). clkinv_8 alone at one point a deck costs more than
the eight cells in shared decks. The bench ran beside other work on the other cores of the machine. The CI sample's own
cost is given below.

That bench ran on commit 711580e, whose time step followed each point's window and whose grid ran one load column at
a time. The table below follows the four-temperature run through the changes since, each from an empty cache with
refinement as the committed run does. The first row is the committed command on commit ca615b1, whose disable delay
is the driver's release. The second is ``python bench/char_temperatures.py --runs shared --netlist plain --jobs 8``
on commit ca658b3 with the windows and wanted points of ca615b1 put back by a wrapper outside the project and the
disable transients not shared, so that only the time step set by the point itself is new. The third is the same bench
on commit 3088eab, the whole change: every window from the point, every grid point in one round, and the disable
transients shared across loads. The fourth is the committed command on the extracted netlists at 3088eab. The fifth
is the committed command with power on commit 571fcc6, which stopped in its input-pin stage after every arc, energy
and leakage deck had run, and the leakage and input-pin decks of the eight cells at the four temperatures run alone on
commit 1af40a1 from an empty cache. The first two shared the machine with up to sixteen other ngspice runs, the third
with up to seven.

.. list-table::
   :header-rows: 1

   * - run
     - netlists
     - decks
     - transients
     - CPU-minutes
     - a temperature
   * - committed command, ca615b1
     - plain
     - not counted
     - 97,824
     - 155.3
     - 38.8
   * - step from the point alone, old windows
     - plain
     - 243
     - 94,832
     - 167.3
     - 41.8
   * - step and window from the point, shared disable transients
     - plain
     - 146
     - 90,600
     - 119.1
     - 29.8
   * - the same, committed command, 3088eab
     - extracted
     - not counted
     - about 90,000
     - 148.4
     - 37.1
   * - the same with power, 571fcc6 and 1af40a1
     - extracted
     - not counted
     - not counted
     - 179.0
     - 44.8

A step set by the point alone is finer than one set from a window that had grown to the measured span, by a factor
of 2 to 3 for the multi-stage cells at small loads, and cost 12 CPU-minutes more. A window of the ramp and four
expected spans lets every point of a grid run in one round, so that 146 decks carry the points where 243 did, and
model loads fell from 43.9 to 23.2 CPU-minutes. On plain netlists the run meets the budget of 30 CPU-minutes a
temperature. The extracted netlists carry each device's junction areas and the wiring capacitors, and the same run
takes 37.1 CPU-minutes a temperature on them, past the budget (pending ``budget:char-temperature``).

Power adds 30.6 CPU-minutes to the extracted run, 20.6 %, past the budget of 15 % (pending ``budget:power``). Of
these, 26.2 come from the arc decks and 4.4 from the leakage and input-pin decks together. The arc decks gain the
floating disable transients and the centres that the energy bound adds, while the energy and static measures ride on
transients that timing runs anyway. The run did not split the 26.2 between the two.

The split of the third run, by the stage that asked for each deck and by cell, with model loads at each cell's own
load time measured by a deck that loads the models and runs one operating point:

.. list-table::
   :header-rows: 1

   * - stage and kind
     - decks
     - transients
     - CPU-minutes
     - of which model loads
   * - centres, combinational
     - 64
     - 43,968
     - 50.1
     - 10.2
   * - template grid, combinational
     - 33
     - 24,304
     - 37.1
     - 5.3
   * - refined grid, combinational
     - 27
     - 16,744
     - 18.3
     - 4.3
   * - reruns of short windows, every stage
     - 7
     - 2,968
     - 6.0
     - 1.1
   * - three-state enable and disable, every stage
     - 11
     - 2,552
     - 5.9
     - 1.5
   * - sign rule's precise reruns
     - 4
     - 64
     - 0.7
     - 0.5

.. list-table::
   :header-rows: 1

   * - cell
     - decks
     - transients
     - CPU-minutes
   * - fa_1
     - 36
     - 24,600
     - 47.0
   * - a221oi_1
     - 34
     - 24,792
     - 23.9
   * - mux2i_2
     - 19
     - 13,112
     - 16.9
   * - o2bb2a_1
     - 23
     - 15,864
     - 15.0
   * - ebufn_2
     - 16
     - 4,016
     - 8.0
   * - clkinv_8
     - 5
     - 2,352
     - 3.2
   * - nand2_1
     - 9
     - 4,576
     - 3.1
   * - buf_1
     - 4
     - 1,288
     - 1.0

What is left is the transients themselves, four fifths of the run, and fa_1 alone takes two fifths. At
``tt_n40C_1v30`` its delay plus two and a half transitions is 2.8 times the span expected from its template index at
the median entry, against 1.0 to 2.3 times for the other cells, so its steps are finer against its edges than theirs.

The disable deck gave up its two delay transients a point against the test resistor. ebufn_2 alone at
``tt_025C_1v80``, from an empty cache with refinement, spent 2.41 CPU-minutes in disable decks on commit 711580e,
2.51 on ca615b1, whose refinement gave the flat-in-load disable tables more loads, and 0.93 on ca658b3, where the
points of one slew share their transients.

Continuous integration
----------------------

``bash .ci/run`` on a clean clone of commit 78f775a, limited to two cores by ``taskset -c 0,1``, with an empty HOME
and a read-only copy of the shared folder beside it. That commit's sample is clkinv_8 at ``tt_025C_1v80`` and the
eight cells at ``tt_n40C_1v30`` on the committed index of 1.30 V. Its signoff corners are ``tt_025C_1v80``,
``tt_100C_1v80`` and the four temperatures of 1.30 V. The tests run beside the sample.

.. list-table::
   :header-rows: 1

   * - step
     - figure
   * - tests
     - 610 passed and 2 strict xfails in 414 s, beside the sample
   * - sample, ``--jobs 2``
     - 11,411 points, 46.5 CPU-minutes
   * - the project's own checks
     - misses (7 corner folders), capacitance (46 figures), disable (32), devfit (6), paths (12 path delays, and the
       slowest corner of 4 netlists), mapping (6 corners) and slope (116 differences) passed
   * - signoff, with its three faults
     - SIGNOFF PASS, every item passed, faults 3 of 3 caught in 389 s
   * - whole run
     - 2,747 s

Agreement with ngspice
----------------------

signoff's arcs check re-simulates each delay and slew table at one grid point, one point between grid points and at
sharp bends, for every side state. In ``signoff run signoff/jeweller.toml`` on the sample's libraries and the committed
ones, every one of 1,476 items passed, 126 of them pin capacitances. signoff does not simulate three_state_disable
tables, which ``jeweller check disable`` covers. The distance below is from the table to signoff's slowest side state,
which the table must hold, and the largest at each corner is named with its cell.

.. list-table::
   :header-rows: 1

   * - corner
     - delay items passed
     - largest delay distance
     - slew items passed
     - largest slew distance
   * - tt_025C_1v80
     - 112 of 112
     - 8.73 ps, 3.53 % (fa_1)
     - 112 of 112
     - 1.11 ps, 3.80 % (ebufn_2)
   * - tt_100C_1v80
     - 112 of 112
     - 8.37 ps, 3.71 % (fa_1)
     - 112 of 112
     - 22.77 ps, 2.79 % (a221oi_1)
   * - tt_n40C_1v30
     - 112 of 112
     - 44.18 ps, 3.53 % (fa_1)
     - 112 of 112
     - 3.44 ps, 3.18 % (clkinv_8)
   * - tt_025C_1v30
     - 112 of 112
     - 32.36 ps, 3.49 % (fa_1)
     - 112 of 112
     - 20.03 ps, 5.23 % (ebufn_2)
   * - tt_085C_1v30
     - 112 of 112
     - 31.90 ps, 3.55 % (mux2i_2)
     - 112 of 112
     - 12.82 ps, 3.37 % (a221oi_1)
   * - tt_125C_1v30
     - 115 of 115
     - 14.04 ps, 3.94 % (a221oi_1)
     - 115 of 115
     - 9.75 ps, 4.27 % (a221oi_1)

Median against the kit
----------------------

signoff's reference check compares the delay and slew entries of the project's tables with the kit's tables at the
two shipped corners, in the signoff run above. The median error is 14.8 % over 8,500 entries at ``tt_025C_1v80`` and
15.3 % over 8,228 entries at ``tt_100C_1v80``, below the 25 % bound for plain netlists and below the 22 % at which
the design review (R10) would move to the kit's extracted layouts. The table breaks the ``tt_025C_1v80`` comparison
down by cell and table, as signed medians from signoff's ``reference.tt_025C_1v80.csv``. A negative error means the
project's table is faster than the kit's, as expected from netlists without wiring parasitics.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - clkinv_8
     - 572
     - -16.3 %
     - -16.9 %
     - -18.3 %
     - -17.3 %
   * - a221oi_1
     - 2120
     - -7.6 %
     - -16.4 %
     - -13.4 %
     - -9.4 %
   * - mux2i_2
     - 1516
     - -21.9 %
     - -18.8 %
     - -21.4 %
     - -13.9 %
   * - fa_1
     - 1824
     - -17.4 %
     - -23.6 %
     - -1.8 %
     - -17.4 %
   * - o2bb2a_1
     - 876
     - -23.0 %
     - -23.1 %
     - -1.3 %
     - -19.3 %
   * - ebufn_2
     - 392
     - -6.3 %
     - -7.3 %
     - +5.9 %
     - -0.0 %
   * - buf_1
     - 288
     - -16.5 %
     - -7.6 %
     - -2.8 %
     - -16.1 %
   * - nand2_1
     - 912
     - +10.3 %
     - -4.1 %
     - +3.9 %
     - +0.3 %

Holdout
-------

``jeweller holdout --corner tt_025C_1v80 --jobs 4`` and ``jeweller holdout --corner tt_100C_1v80 --jobs 4``
characterise the eight cells of ``cells/hd6.txt`` and ``cells/mapping.txt`` at each shipped corner on the kit's own
grid, without reading its tables, and compare the entries on the kit's index. Each corner is its own template. The
histograms are ``reports/holdout_tt_025C_1v80.txt`` and ``reports/holdout_tt_100C_1v80.txt``, with a PNG beside each.
The libraries of ``tt_100C_1v80`` are committed from its holdout run. The medians per arc class, where a negative
error means the project's table is faster than the kit's:

.. list-table::
   :header-rows: 1

   * - arc class
     - entries at each corner
     - tt_025C_1v80
     - tt_100C_1v80
   * - combinational cell_rise
     - 1,323
     - -16.2 %
     - -17.5 %
   * - combinational cell_fall
     - 1,323
     - -19.8 %
     - -20.5 %
   * - combinational rise_transition
     - 1,323
     - -9.7 %
     - -10.7 %
   * - combinational fall_transition
     - 1,323
     - -14.3 %
     - -14.3 %
   * - three_state_enable cell_rise
     - 49
     - -3.1 %
     - -5.8 %
   * - three_state_enable cell_fall
     - 49
     - -10.7 %
     - -12.6 %
   * - three_state_enable rise_transition
     - 49
     - +6.0 %
     - +2.6 %
   * - three_state_enable fall_transition
     - 49
     - -0.6 %
     - +0.2 %
   * - three_state_disable cell_rise
     - 49
     - +25,153.9 %
     - +23,032.8 %
   * - three_state_disable cell_fall
     - 49
     - +45,037.4 %
     - +43,531.4 %

The kit writes the disable group's rise_transition and fall_transition of ebufn_2 as scalar tables of 0, so they
have no entries to compare. The disable delays are 230 to 450 times the kit's, because the delay to 10 % of the swing
against the 10 MΩ test resistor follows the resistor and the load (design review S11, pending
``method:disable-delay``). The combinational and enable classes lie between -21 % and +6 %, the project being faster
as expected from netlists without wiring parasitics.

Six combinational cell_fall entries at ``tt_025C_1v80`` and two at ``tt_100C_1v80`` lie below -100 %. They sit at the
largest slew and the smallest loads of clkinv_8, a221oi_1 C1 and nand2_1, where the project's output crosses its
threshold before the slow input does and the delay is negative, while the kit's is positive. Fourteen disable
cell_fall entries at ``tt_025C_1v80`` also lie below -100 %, because the kit's own disable delay is negative there,
-2.2 to -104 ps at enable slews of 0.65 and 1.5 ns.

Pin capacitance
---------------

``jeweller check capacitance --lib build/lib/tt_025C_1v80 --lib build/lib/tt_n40C_1v30 --lib libs/tt_025C_1v80 --lib
libs/tt_100C_1v80``, after ``make sample``, compares each written rise and fall capacitance with a second simulation
at another slew and load, within 1 % of the pin's own value. All 134 figures of 67 pins passed, the largest error
being -0.26 % (o2bb2a_1 B1 fall at ``tt_n40C_1v30``). The full output is ``reports/capacitance_check.txt``. signoff's
own comparison is within a factor of 1.35. ebufn_2's Z is measured with its driver off.

.. list-table::
   :header-rows: 1

   * - corner
     - ebufn_2 pin
     - written rise, fall
     - direct rise, fall
   * - tt_025C_1v80
     - TE_B
     - 3.235 fF, 3.266 fF
     - 3.234 fF, 3.266 fF
   * - tt_n40C_1v30
     - TE_B
     - 2.699 fF, 2.720 fF
     - 2.700 fF, 2.721 fF
   * - tt_n40C_1v30
     - Z, driver off
     - 2.350 fF, 2.307 fF
     - 2.354 fF, 2.312 fF

Timed paths
-----------

``jeweller check paths`` with the same four ``--lib`` folders times a chain of the eight written cells with OpenSTA
and simulates the same chain in ngspice, one chain for each input edge, each stage at the side state slowest at its
slew and load. ebufn_2 is a stage on its data arc with TE_B tied to 0. The bound is 10 % of the ngspice delay.

.. list-table::
   :header-rows: 1

   * - corner
     - input
     - OpenSTA
     - ngspice
     - error
   * - tt_025C_1v80
     - rise
     - 961.93 ps
     - 915.97 ps
     - +5.02 %
   * - tt_025C_1v80
     - fall
     - 683.06 ps
     - 662.95 ps
     - +3.03 %
   * - tt_100C_1v80
     - rise
     - 949.49 ps
     - 909.29 ps
     - +4.42 %
   * - tt_100C_1v80
     - fall
     - 681.85 ps
     - 657.08 ps
     - +3.77 %
   * - tt_n40C_1v30
     - rise
     - 3201.89 ps
     - 2993.93 ps
     - +6.95 %
   * - tt_n40C_1v30
     - fall
     - 1937.14 ps
     - 1934.52 ps
     - +0.14 %

``jeweller check mapping`` with the same folders maps ``synth/mapping.v`` with Yosys onto the written cells of each
corner, with fa_1 and ebufn_2 instantiated by name, and OpenSTA links and times the result with no warning. The
longest path is the disable arc from f to t, 14.20 ns at ``tt_025C_1v80``, 14.53 ns at ``tt_100C_1v80`` and 12.45 ns
at ``tt_n40C_1v30``, which follows the disable delay's test resistor (design review S11).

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

The four temperatures of 1.30 V
-------------------------------

``jeweller char --cells cells/hd6.txt --cells cells/mapping.txt --vdd 1.30 --temps -40,25,85,125 --refine --out
libs --jobs 8`` on commit 1af40a1 wrote the four committed 1.30 V folders and the shared index in
``libs/index/ss_n40C_1v28/extracted/`` in one run, on the extracted netlists and with power. Its decks had been run
by two earlier runs of the same command on commits 571fcc6 and 74ddbe9, and it took the rest from their cache. The
first of those ran every arc, energy and leakage deck from an empty cache in 174.6 CPU-minutes, 43.7 a temperature,
before its input-pin stage stopped it, which 74ddbe9 mended.

``make sample`` on the committed index then rebuilt ``tt_n40C_1v30`` in 57.3 CPU-minutes from an empty cache, and
every one of the 22,512 numbers of its nine libraries equals the committed one within 1e-6, the last printed digit.
The point's own time step and the index's side states make the two runs one (design review S12 and P5), and
``[[rebuilt]]`` holds them to 1 % in CI.

Every arc was written at every temperature except ebufn_2's disable arc, which is left out at all four and listed in
``signoff/pending``. Its rise_transition lies 6.3 to 9.5 % from its direct run at enable slews of 0.19 and 0.33 ns,
where the release of the pull-up bends in the slew.

The report of each corner gives the slowest of the four temperatures for each delay table at the middle entry and
at the four corner entries. The table below copies it from ``libs/tt_125C_1v30/report.txt``. Each cell gives the
middle entry, then the entries at (smallest slew, smallest load), (smallest slew, largest load), (largest slew,
smallest load) and (largest slew, largest load).

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - cell_rise slowest at
     - cell_fall slowest at
   * - clkinv_8
     - A-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - a221oi_1
     - A1-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - 125 C; 125, 125, -40, -40
   * - a221oi_1
     - A2-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - 125 C; 125, 125, -40, -40
   * - a221oi_1
     - B1-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - 125 C; 125, 125, -40, -40
   * - a221oi_1
     - B2-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - a221oi_1
     - C1-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - mux2i_2
     - A0-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - mux2i_2
     - A1-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - mux2i_2
     - S-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - mux2i_2
     - S-Y positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - A-COUT positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - B-COUT positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - CIN-COUT positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - A-SUM negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - A-SUM positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - B-SUM negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - B-SUM positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - CIN-SUM negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - fa_1
     - CIN-SUM positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - o2bb2a_1
     - A1_N-X negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - o2bb2a_1
     - A2_N-X negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - o2bb2a_1
     - B1-X positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - o2bb2a_1
     - B2-X positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - ebufn_2
     - A-Z positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - ebufn_2
     - TE_B-Z negative_unate three_state_enable
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - buf_1
     - A-X positive_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; -40, -40, -40, -40
   * - nand2_1
     - A-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40
   * - nand2_1
     - B-Y negative_unate
     - -40 C; -40, -40, -40, -40
     - -40 C; 125, 125, -40, -40


At 1.30 V the cold corner is slow for most entries. Every rising output is slowest at -40 C at all five entries. The
falling outputs of the single-stage inverting cells, clkinv_8, a221oi_1, mux2i_2 from its negative-unate inputs and
nand2_1, pulled down by ``nfet_01v8``, are slowest at 125 C at the smallest slew, and at the middle entry too for
a221oi_1's A1, A2 and B1, while at the largest slew -40 C is slowest again. No middle temperature was slowest at any
of these entries. ebufn_2's disable arc is left out at every temperature, so the report does not compare it.

Sign rule
---------

The committed 1.30 V libraries and index were written again with the sign rule by ``jeweller char --cells
cells/hd6.txt --cells cells/mapping.txt --vdd 1.30 --temps -40,25,85,125 --refine --out libs --jobs 3``, on the cache
of the earlier run. It simulated 500 points in 3.9 CPU-minutes, the precise reruns and the points of one new centre.
The rule found 11 centres whose interpolated difference from -40 to 125 C had the other sign from the simulated one.
One lay outside the band of the direct runs and joined the index. The rest were flat.

.. list-table::
   :header-rows: 1

   * - cell
     - arc and table
     - interpolated (ps)
     - simulated (ps)
     - band (ps)
     - verdict
   * - a221oi_1
     - B1-Y cell_fall at (0.4268, 0.005766)
     - -0.029
     - +1.251
     - 1.242
     - outside, added to the index
   * - a221oi_1
     - C1-Y cell_fall at (0.1875, 0.008016)
     - -0.035
     - +0.138
     - 0.489
     - flat
   * - a221oi_1
     - B1-Y cell_fall at (0.3252, 0.002216)
     - -0.135
     - +0.298
     - 0.961
     - flat
   * - nand2_1
     - A-Y cell_fall at (0.4268, 0.01168)
     - -1.040
     - +0.477
     - 1.514
     - flat
   * - nand2_1
     - B-Y cell_fall at (0.1154, 0.001616)
     - -0.008
     - +0.110
     - 0.152
     - flat
   * - ebufn_2
     - TE_B-Z three_state_disable cell_fall, six centres
     - +7.5 to +74.8
     - -0.5 to -22.0
     - 23.1 to 72.1
     - flat

Only a221oi_1's index changed. Its libraries at the three committed temperatures were rewritten by that run, and those
of ``tt_n40C_1v30`` by ``make sample JOBS=3`` on the new index. The disable arc's bands are wide because its delay is
timed against the 10 MOhm test resistor (pending ``method:disable-delay``).

Temperature slope at 1.30 V
---------------------------

``jeweller check slope --lib libs/tt_n40C_1v30 --lib libs/tt_025C_1v30 --lib libs/tt_085C_1v30 --lib
libs/tt_125C_1v30`` compared 116 differences, every delay table of the eight cells at two points, with direct runs.
Every one had the sign of the direct runs, and none was flat. The table gives the difference from -40 to 125 C at the
middle entry, written and direct. A negative difference means that -40 C is slow.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - cell_rise, written and direct (ps)
     - cell_fall, written and direct (ps)
   * - clkinv_8
     - A-Y negative_unate
     - -158.7, -159.2
     - -36.0, -36.4
   * - a221oi_1
     - A1-Y negative_unate
     - -529.4, -529.4
     - +10.3, +10.3
   * - a221oi_1
     - A2-Y negative_unate
     - -592.2, -592.2
     - -17.1, -17.1
   * - a221oi_1
     - B1-Y negative_unate
     - -506.5, -506.6
     - -3.9, -3.9
   * - a221oi_1
     - B2-Y negative_unate
     - -468.8, -468.9
     - +5.0, +5.0
   * - a221oi_1
     - C1-Y negative_unate
     - -510.2, -510.1
     - -27.1, -27.2
   * - mux2i_2
     - A0-Y negative_unate
     - -311.8, -312.1
     - -24.6, -25.0
   * - mux2i_2
     - A1-Y negative_unate
     - -312.1, -312.3
     - -24.6, -25.0
   * - mux2i_2
     - S-Y negative_unate
     - -349.3, -349.3
     - -35.8, -35.8
   * - mux2i_2
     - S-Y positive_unate
     - -255.9, -255.8
     - -199.6, -199.6
   * - fa_1
     - A-COUT positive_unate
     - -111.3, -111.2
     - -461.4, -461.6
   * - fa_1
     - B-COUT positive_unate
     - -133.1, -133.2
     - -448.8, -449.5
   * - fa_1
     - CIN-COUT positive_unate
     - -150.5, -150.7
     - -461.6, -461.9
   * - fa_1
     - A-SUM negative_unate
     - -556.3, -556.3
     - -261.9, -261.9
   * - fa_1
     - A-SUM positive_unate
     - -108.6, -108.6
     - -598.6, -598.7
   * - fa_1
     - B-SUM negative_unate
     - -563.0, -562.8
     - -292.8, -292.7
   * - fa_1
     - B-SUM positive_unate
     - -106.7, -106.7
     - -562.2, -562.6
   * - fa_1
     - CIN-SUM negative_unate
     - -523.4, -523.5
     - -283.7, -283.7
   * - fa_1
     - CIN-SUM positive_unate
     - -125.0, -125.3
     - -562.2, -562.1
   * - o2bb2a_1
     - A1_N-X negative_unate
     - -209.3, -209.3
     - -86.8, -86.8
   * - o2bb2a_1
     - A2_N-X negative_unate
     - -195.8, -195.7
     - -86.6, -86.6
   * - o2bb2a_1
     - B1-X positive_unate
     - -141.8, -141.7
     - -371.3, -371.8
   * - o2bb2a_1
     - B2-X positive_unate
     - -153.7, -153.7
     - -383.3, -383.4
   * - ebufn_2
     - A-Z positive_unate
     - -201.8, -202.4
     - -158.8, -159.2
   * - ebufn_2
     - TE_B-Z positive_unate three_state_disable
     - -956.2, -956.2
     - +254.3, +254.3
   * - ebufn_2
     - TE_B-Z negative_unate three_state_enable
     - -340.0, -340.1
     - -213.4, -213.3
   * - buf_1
     - A-X positive_unate
     - -147.1, -147.1
     - -211.8, -212.0
   * - nand2_1
     - A-Y negative_unate
     - -183.4, -183.5
     - -11.5, -11.7
   * - nand2_1
     - B-Y negative_unate
     - -193.2, -193.2
     - -17.6, -17.4

Every rising output is slow at -40 C. Among the falling outputs, a221oi_1 from A1 and B2 is slow at 125 C at the
middle entry, and ebufn_2's disable arc too. The disable delay follows the test resistor and is not a figure of the
driver. All other falling outputs are slow at -40 C at the middle entry, several by only a few picoseconds.

Flip supply
-----------

``jeweller devfit --cells cells/hd6.txt --temps -40,25,85,125`` fitted the two devices of the six cells, and
``jeweller flip --cells cells/hd6.txt --jobs 3`` swept 1.30 to 1.80 V in 50 mV steps on the header of
``ss_n40C_1v28``, each arc at the middle slew and load of its index there, 0.2236 ns and 3.4 to 18.5 fF. Its output is
``reports/flip.txt``, with ``reports/flip_clkinv_8.png``. Five of the 50 delay tables change sign in the range. In
every one the change goes from cold slow below to hot slow above.

.. list-table::
   :header-rows: 1

   * - cell
     - arc and table
     - flip (V)
     - driving device
     - devfit's prediction (V)
     - flip minus prediction (mV)
   * - clkinv_8
     - A-Y cell_fall
     - 1.790
     - nfet_01v8
     - 1.009
     - +781
   * - a221oi_1
     - C1-Y cell_fall
     - 1.717
     - nfet_01v8
     - 1.009
     - +708
   * - fa_1
     - CIN-SUM positive_unate cell_rise
     - 1.755
     - pfet_01v8_hvt
     - 1.619
     - +136
   * - o2bb2a_1
     - A1_N-X cell_fall
     - 1.782
     - nfet_01v8
     - 1.009
     - +773
   * - o2bb2a_1
     - A2_N-X cell_fall
     - 1.716
     - nfet_01v8
     - 1.009
     - +707

The falling outputs of a221oi_1 from A1, A2, B1 and B2, and of mux2i_2 from A0, A1 and S negative-unate, are hot slow
over the whole range. Every other table is cold slow over the whole range. The slope check's middle entries lie on
the refined index at other slews and loads, so some signs there differ, such as mux2i_2's A0-Y cell_fall. The
first-order model places the nfet's inversion 0.7 to 0.8 V below the cells' falling flips, and the hvt pfet's 136 mV
below the one rising flip. The prediction is compared and not gated. It comes from one device at V_DS = 50 mV, while
a cell's output edge is driven through a stack from the full supply.

The slowest temperature is an end of the range at every supply up to 1.75 V. Near the flip a middle temperature can be
slowest, because there the delay is nearly flat in temperature. o2bb2a_1's A1_N-X cell_fall is slowest at 25 C at
1.78 and 1.79 V, by 0.2 to 0.4 ps, and fa_1's CIN-SUM negative-unate cell_fall at 25 C at 1.80 V.

.. list-table::
   :header-rows: 1

   * - supply (V)
     - tables slowest at -40 C
     - at 25 C
     - at 85 C
     - at 125 C
   * - 1.30 to 1.70
     - 43
     - 0
     - 0
     - 7
   * - 1.75
     - 41
     - 0
     - 0
     - 9
   * - 1.80
     - 37
     - 1
     - 0
     - 12

``reports/temperature_order.txt`` placed clkinv_8's falling crossing between 1.55 and 1.65 V, with the slew and load
of each supply's own template. Held at one slew and load, the crossing lies at 1.790 V. A direct run of
``tests/test_flip.py`` at the hundredths at least 10 mV on either side of it gives opposite signs in that order.

``python bench/flip.py --jobs 3`` ran the same sweep from an empty cache in 17.6 CPU-minutes, within the budget of 20.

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
