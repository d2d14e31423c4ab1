Device characterisation
=======================

``luzag characterise`` writes the small-signal, capacitance, distortion and noise tables of the two 3.3 V
devices that the sizing steps read, following chapters 3 and 6 and section 7.2 of Transconductance Based CMOS
Circuits. Each table holds one finger of one width of one device at one corner over the whole bias grid.

Design
------

One ngspice run covers one device at one corner, one gate length and one finger width. Its deck holds a single
finger of the device alone (ng = 1, W the finger width), with the source at ground and ideal sources on the
gate, drain and bulk, and a control script that steps the drain and bulk sources through the grid. At each drain
and bulk bias the script first runs a single-frequency ``.noise`` analysis at every table row, then a DC sweep
of the gate from 0 V in steps of 5 mV that saves the drain current and the model's gds. The tool reads
the sweep files and the noise file, forms the derivatives and writes the table.

The capacitances come from a twin of the finger, one instance of two fingers of the same width (ng = 2).
Two fingers share one drain, whose junction is 53 % of a lone finger's (1.43 against 2.69 fF for a 10 um NMOS
finger at L = 1 um and VDS = 1 V), and the schematic draws every device as instances of two fingers. After the
finger's sweeps the control script writes the twin as a circuit of its own (``twin.cir``), sources it and
sweeps it at the same drain and bulk biases in steps of 25 mV, one point a table row, saving its cgg, cgsol,
cgdol, cgd, cdg, cjd and cbd. The tool writes them per finger. Held apart from the finger, the twin adds
nothing to the noise runs. The tool reads each run as it ends while the next one runs, which wins back the
time of the twin's sweeps on two cores (README, Budget).

.. list-table:: Grid
   :header-rows: 1

   * - quantity
     - values
   * - device
     - sg13_hv_nmos, sg13_hv_pmos
   * - corner
     - tt, ss_hot, ff_cold, sf, fs (MOS, resistor and capacitor sections and the corner's temperature)
   * - L
     - 0.45, 0.6, 1.0, 2.0 um
   * - finger width
     - 2, 5 and 10 um, one finger (ng = 1) a run
   * - VDS
     - 0.3, 0.45, 0.6, 0.8, 1.0, 1.5, 2.0 V
   * - VSB
     - 0, 0.4, 0.8, 1.2 V
   * - VGS
     - rows every 25 mV from 25 mV to 3.3 V - VSB less two sweep steps, from the first row where the
       channel current rules

Near VGS = 0 junction and gate-induced leakage can make ID fall as VGS rises. There g1 is not positive and
the NEF has no meaning, so the rows of each sweep start above the last row with g1 <= 0. This cuts only
PMOS rows, at most those up to 0.6 V of VGS at ff_cold, L 2 um, VDS 2 V and VSB 1.2 V, at every finger width.
The PMOS tables hold from 11440 rows (ff_cold, 5 and 10 um fingers) to 11954 (ss_hot) against 11984 for every
NMOS table.

The grid reaches VSB = 1.2 V because the load pair of the core sits near 0.9 V, so the sizing step
interpolates there rather than extrapolates (design-review finding 3). The PMOS is driven with every voltage
reversed, and its table holds the magnitudes of VGS, VDS, VSB and ID, so both tables read alike.

VDS grid
~~~~~~~~

The VDS grid is closest just above saturation, where the sources and load tails of the two-stage block sit.
There gds falls steeply with VDS, and the table reader takes it between two grid points on a straight line in
its log (``lib/luzag/tables.tcl``), which reads it high wherever that fall bends. The device check of a sizing
candidate (G1 3, rppd sources, load L 1 um) read its first-stage sources S1P1 and S1P2 with gds 16.2 % high. An
``.op`` of one 10 um finger of sg13_hv_pmos at that bias, L = 1 um, tt, VGS 1.2814 V and VSB 0.5156 V
(25.6 uA), gives

.. list-table:: gds of the first-stage source against VDS
   :header-rows: 1

   * - VDS (V)
     - 0.60
     - 0.65
     - 0.70
     - 0.75
     - 1.0
   * - gds (uS)
     - 0.928
     - 0.746
     - 0.624
     - 0.539
     - 0.344

gds falls 2.7 times across the cell from 0.6 to 1.0 V of the earlier grid of 0.3, 0.6, 1.0, 1.5 and 2.0 V. The
grid points at 0.45 and 0.8 V halve the two cells above 0.3 V. A row at a point that both grids hold is the
same to the last digit in the tables of both, so the change moves only the reads between grid points.

``tests/gds.test`` reads gds at two points between grid points, the PMOS source above and a 50 uA NMOS tail
finger 39 mV above its saturation voltage of 0.336 V (VGS less the constant-current threshold), in the middle
of the cell from 0.3 to 0.45 V where gds falls threefold. The readings of tests/gds.test on the tables of commit e5a4bcf, with the
same test on tables of the earlier grid, are

.. list-table:: gds read from the tables against an .op of one 10 um finger at L = 1 um and tt
   :header-rows: 1

   * - device
     - bias
     - .op
     - earlier grid
     - this grid
   * - sg13_hv_pmos
     - VGS 1.2814 V, VDS 0.70 V, VSB 0.5156 V, 25.6 uA
     - 0.6245 uS
     - 0.7255 uS (+16.2 %)
     - 0.6662 uS (+6.7 %)
   * - sg13_hv_nmos
     - VGS 0.9408 V, VDS 0.375 V, VSB 0, 50.0 uA
     - 12.89 uS
     - 16.74 uS (+29.9 %)
     - 14.39 uS (+11.7 %)

Both readings of this grid still lie outside the limit of the test, so both cases fail and stand in
tests/misses.txt. A trial run of the same test on a grid with 0.375, 0.525 and 0.7 V added read both points
within 2.9 %, and its full characterisation took 249 s on two cores.

Device form
-----------

A table describes one finger (ng = 1) of 2, 5 or 10 um. Its currents, conductances, capacitance and noise
are those of that one finger, and a reader multiplies them by the finger count of a device drawn in fingers of
that width. The NEF and gm/ID need no scaling.

The "Device form" section of the architecture gives three reasons. At one total width and bias the kit model
carries less current in wide fingers than in narrow ones and gives less gm/ID at one current, so a table of
one finger width misreads the others. The drain noise of each finger rises with the finger count of its
instance (design-review finding 21), so a table of a many-finger instance misreads an instance of another
count. And the extracted netlist that sign-off simulates holds every finger as its own device of ng = 1,
which is the device each run simulates. A schematic instance of more than one finger therefore has somewhat
more drain noise than the tables give for its fingers.

The finger-width effect in the tables themselves is below, read from the tt tables of ``taskset -c 2,3 make
characterise`` on a clean clone of commit 248c98f, at L = 0.45 um and VDS = 1 V. Currents are compared at one
VGS. gm/ID and Sid are compared at one current per um of width, interpolated along VGS in log ID between
table rows, with Sid of the 2 um finger taken five times.

.. list-table:: One finger of 10 um against five fingers of 2 um
   :header-rows: 1

   * - quantity
     - bias
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - ID, 10 um over five times 2 um
     - VGS 0.6 V, VSB 0
     - 0.630
     - 0.905
   * - ID, 10 um over five times 2 um
     - VGS 1.0 V, VSB 0
     - 0.817
     - 0.929
   * - ID, 10 um over five times 2 um
     - VGS 2.0 V, VSB 0
     - 1.002
     - 0.939
   * - gm/ID (1/V), 10 um and 2 um
     - 0.5 uA/um, VSB 0.8 V
     - 21.37 and 23.49 (-9.0 %)
     - 13.13 and 13.48 (-2.6 %)
   * - gm/ID (1/V), 10 um and 2 um
     - 2.5 uA/um, VSB 0
     - 12.58 and 13.69 (-8.1 %)
     - 7.00 and 7.19 (-2.6 %)
   * - gm/ID (1/V), 10 um and 2 um
     - 2.5 uA/um, VSB 0.8 V
     - 12.83 and 14.33 (-10.5 %)
     - 6.95 and 7.16 (-2.9 %)
   * - Sid, 10 um against five times 2 um
     - 2.5 uA/um, VSB 0
     - -12.0 %
     - -1.1 %

The 5 um finger lies between the two, with an NMOS gm/ID of 13.30 at 2.5 uA/um and VSB 0.8 V. The NMOS gap
closes in strong inversion, where the two currents meet near VGS = 2 V, while the 10 um PMOS finger carries 5.6
to 9.5 % less current than five 2 um fingers from VGS = 0.6 V to 3.0 V.

Tables
------

``build/characterise/DEVICE/finger_Wum/CORNER.tsv`` is tab-separated with one header row, W being the
finger width written by ``%g`` (``finger_2um``, ``finger_5um``, ``finger_10um``). Every value is that of the one
finger the run simulated, except the four capacitances, which are the twin's divided by its two fingers.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - l_um
     - um
     - drawn gate length
   * - vgs_v, vds_v, vsb_v
     - V
     - bias of the row
   * - id_a
     - A
     - drain current
   * - g1_s
     - A/V
     - dID/dVGS
   * - g2_a_v2
     - A/V^2
     - (1/2) d2ID/dVGS2
   * - g3_a_v3
     - A/V^3
     - (1/6) d3ID/dVGS3
   * - gds_s
     - A/V
     - output conductance of the model
   * - cgg_f
     - F
     - gate capacitance, the model's cgg with both overlaps cgsol and cgdol
   * - cgd_f
     - F
     - gate-drain capacitance, the model's cgd with the overlap cgdol
   * - cdg_f
     - F
     - the drain's share of the gate charge, the model's cdg with the overlap cgdol
   * - cjd_f
     - F
     - drain-bulk capacitance, the junction cjd with the channel's cbd
   * - sid_a2_hz
     - A^2/Hz
     - drain current noise density at 10 MHz
   * - nef
     -
     - Sid / (4 k T g1) with T of the corner

The derivatives are central differences on the 5 mV sweep,

* g1 = (I[+1] - I[-1]) / 2h
* g2 = (I[+1] - 2 I[0] + I[-1]) / 2h^2
* g3 = (I[+2] - 2 I[+1] + 2 I[-1] - I[-2]) / 12h^3

with h = 5 mV. The sweeps run with ``reltol=1e-9`` and the sweep files carry 12 digits. At
``reltol=1e-6`` the internal nodes of the model settle only to about 1 uV, and at 2 mA that shows as single
points of the current off by a few nA, which the third difference turns into spikes of 1.5 mA/V^3 on a
g3 of 0.13 mA/V^3 (sg13_hv_nmos, L 0.45 um, VDS 1 V, near VGS = 2.1 V at tt).

The noise runs sense the drain current through the drain source with a 1 ohm CCVS, so the output noise
voltage is the drain current noise. The NEF is kept as simulated at 10 MHz and never set to 1 (design-review
finding 5). At L = 0.45 um and VDS = 1 V the hv NMOS reads 1.6 to 1.9 at VGS = 1 V and above 4 at 2 V, and
its NEF falls to about 0.7, near n/2, in weak inversion, where shot noise takes over (tt tables of the run
named under Device form).

``worst.tsv`` beside the corner tables of each finger width holds, at each bias point, the least g1 and the
greatest NEF over the corners that were run, each with its corner, at the bias points that every corner's
table holds. Corners are compared in the order of the specification table, so the pick and any tie go the
same way whatever order the corners were named or finished in.

.. list-table:: Procedures for the readers
   :header-rows: 1

   * - procedure
     - returns
   * - ``luzag::characterise::finger_widths``
     - the characterised finger widths in um, ``2 5 10``
   * - ``luzag::characterise::table_path folder model corner finger``
     - the table of one finger of that width under ``folder``, or ``worst.tsv`` for the corner ``worst``
   * - ``luzag::characterise::read_table path``
     - the rows of a table, each a dict keyed by the column names

``table_path`` matches the finger width by value, so 10, 10.0 and 1e1 all give ``finger_10um``. A width that is
not in the list is refused with an error that names the widths there are, and so are a width that is not a
number, an unknown device and an unknown corner. A width in the list whose table was not written, as after a
run with fewer ``-fingers``, fails in ``read_table`` as a missing table. ``read_table`` also refuses a table
whose header differs, a row of the wrong field count and a value that is not a finite number.

Plots
-----

Each finger width has its own plots at tt. ``build/characterise/plots/DEVICE-finger_Wum-g.svg`` draws g1, g2
and g3 against VGS for each L, and ``DEVICE-finger_Wum-nef.svg`` draws the NEF against ID. Both are at the
grid's VDS nearest 1 V and its least VSB. The data behind each curve is beside the plot as
``DEVICE-finger_Wum-lL.dat``.

Limits
------

A bias or size past a limit is refused before any deck is written and before any earlier table is removed.
The list of finger widths (``-fingers``) must not be empty or name a width twice, 10 and 1e1 counting as one
width.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - source
   * - shortest gate, sg13_hv_nmos
     - 0.45 um
     - layout rule Gat.a3
   * - shortest gate, sg13_hv_pmos
     - 0.40 um
     - layout rule Gat.a4
   * - longest gate
     - 10 um
     - longest test structure of the process specification, sections 2.4 and 2.5
   * - narrowest finger
     - 0.3 um
     - narrowest test structure of the process specification
   * - VDS
     - above 0 V
     -
   * - VSB
     - at least 0 V
     - the source junction is never forward biased
   * - VDS + VSB and VGS + VSB
     - at most 3.3 V
     - rating of process specification sections 2.4 and 2.5, held between each terminal and the bulk

Runs and failures
-----------------

Each run has its own folder ``build/characterise/run/DEVICE-CORNER-lL-fingerW`` with the kit's ``.spiceinit``,
the deck, ``output.log``, the sweep files, the capacitance files ``caps-N.txt`` and ``noise.txt``. The runs go through a worker pool of the machine's
cores less one, at least one (``-workers`` sets the count). The cores are those the process may run on, counted
by nproc with OMP_NUM_THREADS left out of its environment, since nproc caps its count at that variable and the
Makefile sets it to 1 for ngspice. Until commit a92fbbe every pool run from make had one worker for that reason.
A run that exits with an error, reports an ngspice
error, or leaves a sweep, capacitance or noise file that is missing, short, garbled or holds a NaN is an
error naming its folder. A table written before the capacitance columns fails ``read_table`` with an error
that names the missing columns. The tables of the devices being characterised are removed before the runs start and are written only
once every run has been read, so a failed characterisation leaves no table.

Second simulations
------------------

``tests/characterise_second.test`` compares one bias point per device and finger width with simulations of their
own decks, which share only the corner and run procedures with the tool. Each simulates one finger of that width
(ng = 1) against the table of that width. g3 is compared with the HD3 of a transient FFT of the device alone
with a small gate tone, HD3 = g3 v^2 / (4 g1), within 1 dB. g1 is compared with the model's own gm from an
operating point within 1 %. The NEF is compared with a value worked out in the test from a separate ``.noise``
run that senses the drain noise across a noiseless resistor, at ss_hot, within 3 %.

The four capacitances are compared with the imaginary parts of the terminal currents of an ac run at 1 MHz on
two fingers alone (ng = 2), each divided by 2 pi f and the two fingers. A gate drive gives cgg_f from the gate
current and cdg_f from the drain current, and a drain drive gives cgd_f from the gate current and cjd_f from
the bulk current. cgg_f, cgd_f and cdg_f must agree within 4 % and cjd_f within 2 %. The model's capacitances
leave out a gate-bulk fringe of about 0.13 fF a finger, so cgg_f reads 3.5 % low at 2 um NMOS fingers. The
drain current of the gate drive exceeds cdg_f by 8.5 % at 5 um and 25 % at 10 um NMOS fingers and by 11 % at
10 um PMOS fingers, an excess that grows with finger width. Those three cases are listed misses.

``tests/gds.test`` compares gds read through ``luzag::size::table_device``, as the sizing model reads a device,
with the model's gds from one ``.op`` of a 10 um finger drawn as the runs draw it, within 5 %, at the two
points under VDS grid. Like ``tests/size.test`` it writes its own tables with the tool's grid, here at L = 1 um
and tt for both devices and every finger width, so it needs no earlier ``luzag characterise``, and a case
fails when they cannot be written. A missing table and one with a garbled or zero gds fail the read.

Budget
------

The full characterisation is 120 runs, two devices at five corners, four lengths and three finger widths, each
run stepping 28 drain and bulk biases. Its time on two cores is given in the README with the run that measured it.
