Device characterisation
=======================

``luzag characterise`` writes the small-signal, distortion and noise tables of the two 3.3 V devices that the
sizing steps read, following chapters 3 and 6 and section 7.2 of Transconductance Based CMOS Circuits. Each
table holds one device at one corner over the whole bias grid.

Design
------

One ngspice run covers one device at one corner and one gate length. Its deck holds the device alone, with
the source at ground and ideal sources on the gate, drain and bulk, and a control script that steps the
drain and bulk sources through the grid. At each drain and bulk bias the script first runs a single-frequency
``.noise`` analysis at every table row, then a DC sweep of the gate from 0 V in steps of 5 mV that saves the
drain current and the model's gds and cgg. The tool reads the sweep files and the noise file, forms the
derivatives and writes the table.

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
   * - W
     - 10 um in 5 fingers of 2 um
   * - VDS
     - 0.3, 0.6, 1.0, 1.5, 2.0 V
   * - VSB
     - 0, 0.4, 0.8, 1.2 V
   * - VGS
     - rows every 25 mV from 25 mV to 3.3 V - VSB less two sweep steps, from the first row where the
       channel current rules

Near VGS = 0 junction and gate-induced leakage can make ID fall as VGS rises. There g1 is not positive and
the NEF has no meaning, so the rows of each sweep start above the last row with g1 <= 0. This cuts only
PMOS rows, at most those up to 0.6 V of VGS at ff_cold, L 2 um, VDS 2 V and VSB 1.2 V. The PMOS tables hold
8084 rows at ff_cold and 8530 at ss_hot against 8560 for every NMOS table.

The grid reaches VSB = 1.2 V because the load pair of the core sits near 0.9 V, so the sizing step
interpolates there rather than extrapolates (design-review finding 3). The PMOS is driven with every voltage
reversed, and its table holds the magnitudes of VGS, VDS, VSB and ID, so both tables read alike.

Tables
------

``build/characterise/DEVICE/CORNER.tsv`` is tab-separated with one header row.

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
     - gate capacitance of the model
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
finding 5). At short L the hv NMOS is near 2 in strong inversion, and its NEF falls to about n/2 in weak
inversion, where shot noise takes over.

``build/characterise/DEVICE/worst.tsv`` holds, at each bias point, the least g1 and the greatest NEF over the
corners that were run, each with its corner, at the bias points that every corner's table holds. Corners are compared in the order of the specification table,
so the pick and any tie go the same way whatever order the corners were named or finished in.

Plots
-----

``build/characterise/plots/DEVICE-g.svg`` draws g1, g2 and g3 against VGS for each L at tt, and
``DEVICE-nef.svg`` draws the NEF against ID. Both are at the grid's VDS nearest 1 V and its least VSB. The
data behind each curve is beside the plot as ``DEVICE-lL.dat``.

Limits
------

A bias or size past a limit is refused before any deck is written.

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

Each run has its own folder ``build/characterise/run/DEVICE-CORNER-lL`` with the kit's ``.spiceinit``, the
deck, ``output.log``, the sweep files and ``noise.txt``. The runs go through a worker pool of the machine's
cores less one, at least one (``-workers`` sets the count). A run that exits with an error, reports an
ngspice error, or leaves a sweep or noise file that is missing, short, garbled or holds a NaN is an error
naming its folder. The tables of the devices being characterised are removed before the runs start and are
written only once every run has been read, so a failed characterisation leaves no table.

Second simulations
------------------

``tests/characterise_second.test`` compares one bias point per device with simulations of their own decks,
which share only the corner and run procedures with the tool. g3 is compared with the HD3 of a transient FFT of the device alone with a small gate tone,
HD3 = g3 v^2 / (4 g1), within 1 dB. g1 is compared with the model's own gm from an operating point within 1 %.
The NEF is compared with a value worked out in the test from a separate ``.noise`` run that senses the drain
noise across a noiseless resistor, at ss_hot, within 3 %.

Budget
------

The full characterisation is 40 runs. Its time on two cores is given in the README with the run that
measured it.
