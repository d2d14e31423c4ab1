luzag
=====

luzag is the sizing tool of the project, a Tcl program ``bin/luzag`` with one file a step in ``lib/luzag``.
Each step reads the files of the step before it and writes its own results under ``build/``.

.. list-table:: Commands
   :header-rows: 1

   * - command
     - reads
     - writes
     - document
   * - ``luzag characterise``
     - kit models
     - build/characterise/DEVICE/finger_Wum/CORNER.tsv
     - doc/characterise.rst
   * - ``luzag graphs``
     - tests/fixtures/appendix_a.tsv
     - build/graphs/abcd.tsv, numbering.tsv
     - doc/graphs.rst
   * - ``luzag prove``
     - build/graphs/abcd.tsv, the fixture
     - build/graphs/proof.tsv
     - doc/graphs.rst
   * - ``luzag cancel``
     - the characterisation tables, cells/vga.spice
     - build/cancel/report.tsv
     - this document
   * - ``luzag kernels``
     - the characterisation tables
     - build/kernels/ndr.tsv, choice.tsv, second.tsv
     - this document
   * - ``luzag size``
     - the characterisation tables, build/kernels/choice.tsv, cells/vga.sizes.tcl
     - build/size/ranking.tsv, NAME.sizes.tcl, the bench figures of the reference and the top candidate
     - doc/vga.rst
   * - ``luzag netlist``
     - cells/vga.sizes.tcl
     - cells/vga.spice
     - doc/vga.rst
   * - ``luzag opcheck``
     - cells/vga.spice
     - build/opcheck/
     - doc/vga.rst

Distortion and noise of two-VCCS circuits
-----------------------------------------

``luzag cancel`` predicts HD2, HD3 and the input noise density at 10 MHz of two circuits from the
characterisation tables, following chapters 5 to 7 of Transconductance Based CMOS Circuits, and compares them
with ngspice. The circuits are an NMOS differential pair with a current-source tail, the {VDelta, ISigma}
class of section 6.6.1, and the gain cell of the vga, an input pair into a diode-connected load pair with
separate tails.

Each VCCS is one device read from the tables at its own VGS, VDS and VSB, never from the square law. Along VGS
the tool joins the table rows by straight lines. Between VDS and VSB grid points it reads the four nearest at
the same overdrive above their own threshold, taken as the VGS where ID reaches 100 nA times W/L, and weighs
them bilinearly. Near threshold the body effect moves the current at fixed VGS by far more than a straight line
between VSB grid points gives. Currents, g1, g2, g3 and Sid scale with the device's width over the table's
10 um. A bias past the grid is refused. A device of the vga is placed at the VGS where the table device,
scaled to its width, carries the device's own current. Its fingers of 10 um carry less current near threshold
than the table's fingers of 2 um at the same VGS, 0.568 against 0.858 mA for the input pair's 200 um at its
operating point (case cancel-finger-1 of tests/cancel.test).

The pair's series follows from ia(va) + ib(va - vDelta) = 0, solved order by order for va with each VCCS at its
own g1, g2 and g3. With VCCSb m copies of VCCSa it reduces to table 6-13, and at m = 1 to equation 6.47 with no
second-order term. HD2 and HD3 of the differential current follow from equations 6.38 and 6.39. The gain cell's
output is the load pair's inverse series (equation 6.37) applied to minus the input pair's differential
current. The noise of each pair is equation 7.4, the differential noise current of the pair with a shorted
input, and both pairs' currents meet at the output, so the gain cell's input noise is their sum over the
square of the input pair's transconductance.

A peak input that swings any device past the table rows is refused with the device and the VGS it would reach.

Second simulation
^^^^^^^^^^^^^^^^^

The comparison pair is sg13_hv_nmos at L = 0.45 um. VCCSa is 10 um in 5 fingers, the table's device, and
VCCSb is m copies of it in one instance of 10 m um and 5 m fingers. Each bulk is tied to the common source and
each drain is held 1.0 V above it by a VCVS, so each device stays at VDS = 1.0 V and VSB = 0 whatever the signal
and is the single-voltage VCCS of chapter 6. Body effect and output conductance, which the class formulas leave
out, are kept out of the comparison this way. VGS is 1.0 V, the ideal tail carries (1 + m) times the table's ID
there, and the input is 0.1 V peak differential at 10 MHz.

The transient runs at 256 points a period for 3 settling and 8 measured cycles, and HD2 and HD3 are single bins
of the discrete Fourier transform of the differential drain current over the measured cycles. The .noise run of
the same deck at tt and m = 2 refers the differential drain current noise to the input.

For the gain cell ``luzag opcheck`` gives each device's bias in the vga schematic at tt and ictrl = 100 uA.
The prediction at the input of ``benches/hd.sp`` is set beside that bench's figures on the schematic at tt. Its
noise is compared with a .noise run of the four devices alone at the same currents, with ideal tails and
noiseless resistors that hold the outputs, once in their own fingers and once in the table's 2 um fingers.

.. list-table:: Tolerances
   :header-rows: 1

   * - comparison
     - tolerance
   * - HD2 of the pair at m = 2, predicted against the FFT
     - 2 dB
   * - HD3 of the pair at m = 1 and m = 2, predicted against the FFT
     - 2 dB
   * - HD2 of the FFT at m = 1 below HD2 at m = 2
     - at least 30 dB
   * - input noise, predicted against .noise
     - 10 %
   * - gain cell HD2 and HD3 against the hd bench
     - none, the difference is written down

Results
^^^^^^^

Figures from ``luzag cancel`` on a clean clone of commit e0525b7, after ``make characterise``.

.. list-table:: The pair at 0.1 V peak differential input, HD in dBc
   :header-rows: 1

   * - corner
     - m
     - HD2 predicted
     - HD2 FFT
     - HD3 predicted
     - HD3 FFT
   * - tt
     - 1
     - none, cancelled
     - -208.99
     - -55.89
     - -55.77
   * - tt
     - 2
     - -35.72
     - -35.62
     - -55.89
     - -55.80
   * - ss_hot
     - 1
     - none, cancelled
     - -210.43
     - -53.22
     - -53.10
   * - ss_hot
     - 2
     - -33.80
     - -33.71
     - -53.65
     - -53.56
   * - ff_cold
     - 1
     - none, cancelled
     - -208.80
     - -60.53
     - -60.41
   * - ff_cold
     - 2
     - -39.29
     - -39.17
     - -59.83
     - -59.72

HD2 of the FFT falls by 173.4 dB from m = 2 to m = 1 at tt, 176.7 dB at ss_hot and 169.6 dB at ff_cold. At m = 1
what is left is the numerical floor of the transient. Every predicted HD2 and HD3 lies within 0.12 dB of the FFT.
The worst predicted HD3 at m = 1 is -53.22 dBc at ss_hot.

.. list-table:: Input noise at 10 MHz and tt
   :header-rows: 1

   * - circuit
     - predicted (nV/rtHz)
     - .noise (nV/rtHz)
     - difference
   * - pair at m = 2
     - 6.418
     - 6.498
     - -1.2 %
   * - gain cell, own fingers
     - 2.515
     - 2.899
     - -13.3 %, a listed miss
   * - gain cell, 2 um fingers
     - 2.515
     - 2.994
     - -16.0 %, a listed miss

The gain cell's noise misses by more than 10 % in both drawings. The tables hold one device of 10 um and scale
its Sid with the width, but the input pair is one instance of 200 um, and one instance of 200 um in 100 fingers
of 2 um carries 1.63 times the drain noise at 10 MHz of twenty table instances at the same bias (case
cancel-instance-1). No table of one width can give that, and the sizing step needs the tables at the fingers
and instance sizes it draws. Both misses stand in tests/misses.txt.

.. list-table:: The gain cell at maximum gain and tt against benches/hd.sp on the schematic
   :header-rows: 1

   * - figure
     - predicted
     - hd bench
   * - HD2 (dBc)
     - none, cancelled
     - -170.81
   * - HD3 (dBc)
     - -49.12
     - -54.26
   * - output (Vpp)
     - 0.6780
     - 0.4961

The prediction leaves out the output conductances of every device on the outputs, the PMOS sources and the
common-mode loop. It puts the gain 37 % high and HD3 5.1 dB high, and how much of each difference comes from
which omission was not traced. The difference is written down here and is not a failure of the step.

Faults
^^^^^^

Two patches in tests/faults are applied to copies of the tool by tests/cancel.test and by the faults check of
sign-off, where ``luzag cancel -cell 0 -strict 1`` must fail and print a miss of HD2 at m = 2 at tt.
cancel_g2_sign gives the g2 terms of the second-order step of the class formula the opposite sign, which puts
the predicted HD2 at m = 2 high. cancel_hd_swap takes HD2 from the third-order coefficient and HD3 from
the second-order one. Each patch, applied to the tool of commit e0525b7 and run on the tables of ``make characterise``,
missed HD2 at m = 2 at all three corners, by 9.5 dB at tt under cancel_g2_sign.

Budget
^^^^^^

``luzag cancel`` must end within 2 minutes on 2 cores. It took 3.57 s on a clean clone of commit e0525b7
pinned to 2 cores (``taskset -c 4,5 tclsh bin/luzag cancel``, a pool of one worker, after
``make characterise``), for 6 transients, 3 .noise runs, the operating point and the hd bench.

Kernel comparison
-----------------

``luzag kernels`` builds the four V-I kernels of section 8.4 of Transconductance Based CMOS Circuits from two
matched sg13_hv_nmos of the tables, 10 um in 5 fingers at L = 0.45 um, compares them at all five corners and
picks one for the sizing step by the plan's rule.

.. list-table:: Kernels
   :header-rows: 1

   * - kernel
     - class
     - input, output
     - devices
   * - constant_vsigma
     - {VP, VSigma}
     - VP, IDelta
     - gates driven with +v and -v, sources at ground, each at half the total current
   * - constant_vdelta
     - {VP, VDelta}
     - VP, IDelta
     - both gates on VP, VCCSb's source offset so that VCCSa carries 3/4 of the total current
   * - constant_isigma
     - {VDelta, ISigma}
     - VDelta, IDelta / 2
     - the pair on a tail of the total current
   * - constant_idelta
     - {VSigma, IDelta}
     - VSigma, the one current
     - VCCSa stacked on a diode-connected VCCSb, both at the total current

Every kernel draws 200 uA from the supply and takes 0.1 V peak at its input. Each device has its bulk tied to
its source and, except the diode, its drain 1.0 V above it. A device is placed in the table at the VGS where it
carries its current. The output series follows table 8-2: the sum and difference of the two devices'
coefficients for the first two kernels, the class formula of ``luzag cancel`` for constant ISigma, and for the
stack the inverse of the sum of both devices' inverse series, with the diode's g1 raised by its gds. The output
noise current is the sum of both devices' Sid for the first two, a quarter of the pair's differential noise for
constant ISigma, and (gb^2 Sa + ga^2 Sb) / (ga + gb)^2 for the stack.

NDR/ISS is equation 8.6 written with the output noise current density S in place of 4 k T NEF Gm,
NDR/ISS = (Gm VIP3)^2 / (2 S ISS), with VIP3 = 2 (|c1 / c3|)^(1/2) from equation 8.4. It is per ampere of supply
current in a bandwidth of 1 Hz.

The headroom of a kernel is the voltage it needs as V-I converter with its output at a load, and as I-V
converter with its devices diode-connected as a load, each with 0.3 V for every current source or load and
0.25 V for the peak output swing of one side. The saturation voltage of a device is taken as 2 ID / g1.

Pick
^^^^

The rule of the plan is applied in this order.

#. Its Gm is set by a bias current, so a control current can move it.
#. It rejects the input common mode.
#. It fits the 3.3 V supply both as V-I and as I-V converter at every corner.
#. Among those, the best worst-corner NDR/ISS wins.

The first two are facts of the kernel's topology, held by the tool with their reasons. The headroom and the
NDR/ISS are worked out from the tables. Kernels are visited in the order of table 8-3 and corners in the
order of the specification table, so the order of the records and of their corners moves no pick. The pick and
a reason for every other kernel go to ``build/kernels/choice.tsv``, and ``luzag size`` refuses a kernel for which
it has no core (design-review finding 6).

Results
^^^^^^^

Figures from ``luzag kernels`` on a clean clone of commit 12e7fb4, after ``make characterise``.

.. csv-table:: The four kernels at 200 uA and 0.1 V peak input
   :header: corner, kernel, Gm (mS), HD3 (dBc), noise (nV/rtHz), VIP3 (V), NDR/ISS (1/A), headroom V-I / I-V (V)

   tt, constant_vsigma, 1.5129, -56.37, 4.015, 2.566, 1.021e+21, 0.814 / 1.389
   tt, constant_vdelta, 0.4112, -46.88, 14.59, 1.486, 2.594e+19, 0.873 / 1.449
   tt, constant_isigma, 0.3782, -45.64, 8.029, 1.383, 7.42e+19, 1.954 / 1.689
   tt, constant_idelta, 0.5384, -67.21, 7.42, 4.788, 1.041e+21, 2.826 / 2.449
   ss_hot, constant_vsigma, 1.2702, -60.25, 4.724, 3.209, 1.154e+21, 0.865 / 1.469
   ss_hot, constant_vdelta, 0.3471, -49.51, 17.06, 1.728, 2.565e+19, 0.935 / 1.540
   ss_hot, constant_isigma, 0.3176, -48.57, 9.448, 1.638, 7.515e+19, 2.084 / 1.769
   ss_hot, constant_idelta, 0.4545, -70.40, 8.669, 5.756, 1.102e+21, 3.095 / 2.648
   ff_cold, constant_vsigma, 1.9065, -49.37, 3.243, 1.715, 6.992e+20, 0.760 / 1.301
   ff_cold, constant_vdelta, 0.5024, -43.44, 12.14, 1.219, 2.522e+19, 0.809 / 1.348
   ff_cold, constant_isigma, 0.4766, -41.93, 6.485, 1.118, 7.425e+19, 1.811 / 1.601
   ff_cold, constant_idelta, 0.6663, -62.17, 6.09, 3.582, 8.649e+20, 2.535 / 2.231
   sf, constant_vsigma, 1.4951, -55.32, 4.061, 2.415, 8.84e+20, 0.818 / 1.427
   sf, constant_vdelta, 0.4003, -47.13, 14.97, 1.508, 2.537e+19, 0.879 / 1.487
   sf, constant_isigma, 0.3738, -45.94, 8.122, 1.408, 7.513e+19, 1.995 / 1.727
   sf, constant_idelta, 0.5289, -67.00, 7.539, 4.73, 9.841e+20, 2.910 / 2.527
   fs, constant_vsigma, 1.5324, -57.17, 3.966, 2.686, 1.147e+21, 0.811 / 1.352
   fs, constant_vdelta, 0.4173, -46.83, 14.38, 1.482, 2.654e+19, 0.869 / 1.410
   fs, constant_isigma, 0.3831, -45.38, 7.932, 1.363, 7.38e+19, 1.913 / 1.652
   fs, constant_idelta, 0.5462, -67.37, 7.317, 4.834, 1.091e+21, 2.743 / 2.372

The pick is constant_isigma, with a worst-corner NDR/ISS of 7.38e19 /A at fs. It gives up 11.7 times the
worst-corner NDR/ISS of the best kernel overall, constant_idelta with 8.65e20 /A at ff_cold. Constant VSigma
reaches 6.99e20 /A at ff_cold, 9.5 times the pick, which is within the 2.6 to 18.6 times that the review of
the first plan found. All four kernels fit the headroom, the stack needing 3.095 V as V-I converter at ss_hot.

.. list-table:: Kernels passed over
   :header-rows: 1

   * - kernel
     - reason
   * - constant_vsigma
     - its Gm is not set by a bias current, since the input common mode on both gates sets the current
   * - constant_vdelta
     - its Gm is not set by a bias current, since the gate voltage and the offset VDelta set both currents
   * - constant_idelta
     - its Gm is not set by a bias current, since the DC level of the input across the stack sets its one
       current

Each kernel was also run in ngspice at tt from the same devices, with a coherent transient at 10 MHz (256
points a period, 3 settling and 8 measured cycles) and a .noise run of the output current referred to the
input.

.. list-table:: Tables against ngspice at tt
   :header-rows: 1

   * - kernel
     - HD3 tables (dBc)
     - HD3 FFT (dBc)
     - noise tables (nV/rtHz)
     - noise .noise (nV/rtHz)
   * - constant_vsigma
     - -56.37
     - -56.85
     - 4.015
     - 4.011
   * - constant_vdelta
     - -46.88
     - -46.38
     - 14.59
     - 14.58
   * - constant_isigma
     - -45.64
     - -45.41
     - 8.029
     - 8.021
   * - constant_idelta
     - -67.21
     - -67.57
     - 7.42
     - 7.42

Every HD3 lies within 0.5 dB and every noise figure within 0.1 % of ngspice, against tolerances of 2 dB and
10 %. tests/kernels.test runs the same comparison on its own tables, and case kernels-headroom-1 gives the pick
a kernel that fails the headroom with the best NDR/ISS (tests/cases/kernels_headroom.tsv), which is passed over.

``luzag kernels`` must end within 3 minutes on 2 cores. It took 2.08 s on a clean clone of commit 12e7fb4 pinned
to 2 cores (``taskset -c 4,5 tclsh bin/luzag kernels``, a pool of one worker, after ``make characterise``).
