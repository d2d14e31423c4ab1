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
     - build/size/ranking.tsv, NAME.sizes.tcl, the bench figures of the reference and the top candidate,
       NAME_devices.tsv of the device check
     - doc/vga.rst
   * - ``luzag predict``
     - the characterisation tables, build/kernels/choice.tsv, cells/vga.sizes.tcl
     - build/predict/report.tsv, predicted.tsv, simulated.tsv, sizings.tsv, sN.sizes.tcl
     - this document
   * - ``luzag bench-size``
     - the characterisation tables, cells/vga.sizes.tcl
     - build/benchsize/report.tsv
     - this document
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

Each VCCS is one device read from the table of its own finger width at its own VGS, VDS and VSB, never from
the square law. Along VGS the tool joins the table rows by straight lines. Between VDS and VSB grid points it
reads the four nearest at the same overdrive above their own threshold, taken as the VGS where ID reaches 100 nA
times W/L of one finger, and weighs them bilinearly. Near threshold the body effect moves the current at fixed
VGS by far more than a straight line between VSB grid points gives. Currents, g1, g2, g3 and Sid scale with the
finger count, since a table holds one finger. A bias past the grid is refused. A device of the vga is placed at
the VGS where the table device, scaled to its fingers, carries the device's own current. The finger width
matters: 200 um in fingers of 10 um carries less current near threshold than in fingers of 2 um at the same
VGS, 0.568 against 0.858 mA for the input pair at its operating point (case cancel-finger-1 of
tests/cancel.test).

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

The comparison pair is sg13_hv_nmos at L = 0.45 um in fingers of 2 um. VCCSa is five fingers and VCCSb 5 m
fingers, each drawn as the schematic draws a device, in instances of at most two fingers. Each bulk is tied to
the common source and each drain is held 1.0 V above it by a VCVS, so each device stays at VDS = 1.0 V and
VSB = 0 whatever the signal and is the single-voltage VCCS of chapter 6. Body effect and output conductance,
which the class formulas leave out, are kept out of the comparison this way. VGS is 1.0 V, the ideal tail
carries (1 + m) times the current of VCCSa there, and the input is 0.1 V peak differential at 10 MHz.

The transient runs at 256 points a period for 3 settling and 8 measured cycles, and HD2 and HD3 are single bins
of the discrete Fourier transform of the differential drain current over the measured cycles. The .noise run of
the same deck at tt and m = 2 refers the differential drain current noise to the input.

For the gain cell ``luzag opcheck`` gives each device's bias in the vga schematic at tt and ictrl = 100 uA.
The prediction at the input of ``benches/hd.sp`` is set beside that bench's figures on the schematic at tt. Its
noise is compared with a .noise run of the four devices alone at the same currents, with ideal tails and
noiseless resistors that hold the outputs, in instances of at most two fingers. The first cut's load pair has
fingers of 3 um, which no table holds, so each device is predicted in the characterised finger width nearest
its own (the load pair in 2 um) at its own total width, and the .noise run is made once in the drawn fingers
and once in those.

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

Figures from ``luzag cancel`` on a clean clone of commit 43cf6d2 pinned to 2 cores, after ``make characterise``.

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
     - -252.24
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
     - -252.53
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
     - -196.04
     - -60.53
     - -60.41
   * - ff_cold
     - 2
     - -39.29
     - -39.17
     - -59.83
     - -59.72

HD2 of the FFT falls by 216.6 dB from m = 2 to m = 1 at tt, 218.8 dB at ss_hot and 156.9 dB at ff_cold. At m = 1
what is left is the numerical floor of the transient. Every predicted HD2 and HD3 lies within 0.12 dB of the FFT.
The worst predicted HD3 at m = 1 is -53.22 dBc at ss_hot.

.. list-table:: Input noise at 10 MHz and tt
   :header-rows: 1

   * - circuit
     - predicted (nV/rtHz)
     - .noise (nV/rtHz)
     - difference
   * - pair at m = 2
     - 6.222
     - 6.265
     - -0.7 %
   * - gain cell, drawn fingers
     - 2.637
     - 2.654
     - -0.7 %
   * - gain cell, fingers of the tables
     - 2.637
     - 2.648
     - -0.4 %

The gain cell's noise now lies within 1 % of .noise in both drawings. Each device is read from a table of one
finger in its own finger width, and the .noise runs draw it in instances of at most two fingers as the
schematic does, so tables and simulation hold the same device. The drain noise per finger grows with the
finger count of its instance, and one instance of 200 um in 100 fingers of 2 um carries 1.63 times the drain
noise at 10 MHz of twenty instances of 10 um in five fingers at the same bias (case cancel-instance-1). The
earlier tables of one five-finger device scaled by width could not follow that. The first cut's load fingers of
3 um are read in the nearest characterised width, 2 um, and the run in the drawn fingers differs from the run
in 2 um fingers by 0.2 %.

.. list-table:: The gain cell at maximum gain and tt against benches/hd.sp on the schematic
   :header-rows: 1

   * - figure
     - predicted
     - hd bench
   * - HD2 (dBc)
     - none, cancelled
     - -148.28
   * - HD3 (dBc)
     - -50.92
     - -54.28
   * - output (Vpp)
     - 0.6059
     - 0.4961

The prediction leaves out the output conductances of every device on the outputs, the PMOS sources and the
common-mode loop. It puts the gain 22 % high and HD3 3.4 dB high, and how much of each difference comes from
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

``luzag cancel`` must end within 2 minutes on 2 cores. It took 14.4 s on a clean clone of commit 43cf6d2
pinned to 2 cores (``tclsh bin/luzag cancel``, a pool of one worker, after ``make characterise``), for 6
transients, 3 .noise runs, the operating point and the hd bench.

Kernel comparison
-----------------

``luzag kernels`` builds the four V-I kernels of section 8.4 of Transconductance Based CMOS Circuits from two
matched sg13_hv_nmos of 10 um in five fingers of 2 um at L = 0.45 um, read from the table of the 2 um finger,
compares them at all five corners and picks one for the sizing step by the plan's rule.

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
order of the specification table, so the order of the records and of their corners moves no pick. Each need
is held against its own corner's supply. The pick and every rule each kernel fails go to
``build/kernels/choice.tsv``, and ``luzag size`` refuses a kernel for which it has no core (design-review
finding 6). ``luzag size`` finds the kernel and status columns by the header.

.. list-table:: Columns of choice.tsv
   :header-rows: 1

   * - column
     - holds
   * - kernel, class, status
     - the kernel, its class in table 8-3, and picked or passed over
   * - worst_ndr_iss_per_a, worst_corner
     - its least NDR/ISS over the corners and the corner where it lies
   * - given_up
     - for the pick, how many times less NDR/ISS it has than the best kernel overall
   * - reasons
     - every rule the kernel fails, in the order of the rule, joined by semicolons, or - for the pick
   * - bias_rule, common_mode_rule, headroom_rule, ndr_iss_rule
     - pass or fail on each rule. ndr_iss_rule fails where the kernel's worst-corner NDR/ISS is below the
       pick's, or equal to it and later in table 8-3.
   * - headroom_margin_v
     - the least of the corner's supply less the need, over every corner and both converters, negative
       where the kernel does not fit

The printed lines give one "passed over" line for each rule a kernel fails. tests/kernels.test holds a kernel
that fails two rules and lists both in order, one that passes every rule and loses on NDR/ISS, a tie, and the
headroom just inside and just past 3.3 V as each converter.

Results
^^^^^^^

Figures from ``make kernels`` on a clean clone of commit 43cf6d2 pinned to 2 cores, which ran ``luzag
characterise`` first.

.. csv-table:: The four kernels at 200 uA and 0.1 V peak input
   :header: corner, kernel, Gm (mS), HD3 (dBc), noise (nV/rtHz), VIP3 (V), NDR/ISS (1/A), headroom V-I / I-V (V)

   tt, constant_vsigma, 1.5129, -56.37, 3.903, 2.566, 1.08e+21, 0.814 / 1.389
   tt, constant_vdelta, 0.4112, -46.88, 14.18, 1.486, 2.745e+19, 0.873 / 1.449
   tt, constant_isigma, 0.3782, -45.64, 7.805, 1.383, 7.852e+19, 1.954 / 1.689
   tt, constant_idelta, 0.5384, -67.21, 7.196, 4.788, 1.107e+21, 2.826 / 2.449
   ss_hot, constant_vsigma, 1.2702, -60.25, 4.599, 3.209, 1.217e+21, 0.865 / 1.469
   ss_hot, constant_vdelta, 0.3471, -49.51, 16.61, 1.728, 2.706e+19, 0.935 / 1.540
   ss_hot, constant_isigma, 0.3176, -48.57, 9.199, 1.638, 7.928e+19, 2.084 / 1.769
   ss_hot, constant_idelta, 0.4545, -70.40, 8.42, 5.756, 1.168e+21, 3.095 / 2.648
   ff_cold, constant_vsigma, 1.9065, -49.37, 3.145, 1.715, 7.436e+20, 0.760 / 1.301
   ff_cold, constant_vdelta, 0.5024, -43.44, 11.77, 1.219, 2.681e+19, 0.809 / 1.348
   ff_cold, constant_isigma, 0.4766, -41.93, 6.289, 1.118, 7.896e+19, 1.811 / 1.601
   ff_cold, constant_idelta, 0.6663, -62.17, 5.894, 3.582, 9.235e+20, 2.535 / 2.231
   sf, constant_vsigma, 1.4951, -55.32, 3.95, 2.415, 9.344e+20, 0.818 / 1.427
   sf, constant_vdelta, 0.4003, -47.13, 14.56, 1.508, 2.682e+19, 0.879 / 1.487
   sf, constant_isigma, 0.3738, -45.94, 7.9, 1.408, 7.941e+19, 1.995 / 1.727
   sf, constant_idelta, 0.5289, -67.00, 7.317, 4.73, 1.045e+21, 2.910 / 2.527
   fs, constant_vsigma, 1.5324, -57.17, 3.853, 2.686, 1.215e+21, 0.811 / 1.352
   fs, constant_vdelta, 0.4173, -46.83, 13.97, 1.482, 2.812e+19, 0.869 / 1.410
   fs, constant_isigma, 0.3831, -45.38, 7.706, 1.363, 7.819e+19, 1.913 / 1.652
   fs, constant_idelta, 0.5462, -67.37, 7.091, 4.834, 1.162e+21, 2.743 / 2.372

The pick is constant_isigma, with a worst-corner NDR/ISS of 7.82e19 /A at fs. It gives up 11.8 times the
worst-corner NDR/ISS of the best kernel overall, constant_idelta with 9.24e20 /A at ff_cold. Constant VSigma
reaches 7.44e20 /A at ff_cold, 9.5 times the pick, which is within the 2.6 to 18.6 times that the review of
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

Each kernel was also run in ngspice at tt from the same devices, drawn in 2 um fingers in instances of at
most two fingers as the schematic draws a device, with a coherent transient at 10 MHz (256 points a period, 3
settling and 8 measured cycles) and a .noise run of the output current referred to the input.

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
     - 3.903
     - 3.922
   * - constant_vdelta
     - -46.88
     - -46.38
     - 14.18
     - 14.25
   * - constant_isigma
     - -45.64
     - -45.41
     - 7.805
     - 7.842
   * - constant_idelta
     - -67.21
     - -67.57
     - 7.196
     - 7.241

Every HD3 lies within 0.5 dB and every noise figure within 0.6 % of ngspice, against tolerances of 2 dB and
10 %. tests/kernels.test runs the same comparison on its own tables, and case kernels-headroom-1 gives the pick
a kernel that fails the headroom with the best NDR/ISS (tests/cases/kernels_headroom.tsv), which is passed over.

``luzag kernels`` must end within 3 minutes on 2 cores. It took 2.08 s on a clean clone of commit 12e7fb4 pinned
to 2 cores (``taskset -c 4,5 tclsh bin/luzag kernels``, a pool of one worker, after ``make characterise``).

The sizing model
----------------

``luzag size`` predicts the binding rows of each candidate from the characterisation tables through a model of
its stages, and ``luzag bench-size`` times that model against ngspice. The search, its candidates and their
figures on the schematic are in doc/vga.rst. Here are the reader of the tables, the stage model, the drawn
bias, the finger widths the step draws, the speed benchmark, the device check and the mismatch samples.

Table index
^^^^^^^^^^^

``lib/luzag/tables.tcl`` indexes each table once, and a corner's index serves every read of the search.
``luzag::size::context`` loads one corner's tables of both devices at the three finger widths, 2, 5 and 10 um.

.. list-table::
   :header-rows: 1

   * - procedure
     - answer
   * - ``luzag::tables::load folder corner fingers``
     - indexes the tables of sg13_hv_nmos and sg13_hv_pmos at that corner and those finger widths, each once,
       and names the corner's tables for every later read
   * - ``luzag::tables::device tables kind finger length fingers current vds vsb``
     - VGS, g1, gds, Sid, cgg, g2, g3 and the threshold of a device of that many fingers, the
       derivatives of VGS in VSB and in VDS, and cgd, cdg and cjd
   * - ``luzag::tables::tailed tables kind finger length fingers current gate drain diode source``
     - the same for a device whose source sits on a tail, followed by its source voltage and the VDS read
   * - ``luzag::tables::vds_range tables kind finger length``
     - the ends of the VDS grid

Each group of rows of one finger width, L, VDS and VSB is kept in the order of VGS. A row holds VGS, the log
of ID, and every other quantity per ampere of ID, since those ratios move little between two rows where g1 and
Sid themselves change fast in weak inversion. The four capacitances are kept per finger. gds is kept as the log of gds per ampere,
since near the edge of saturation it falls steeply between VDS grid points and a straight line in gds read it
too large in the device check of S1P1. Where leakage near VGS = 0 makes ID fall as VGS rises, the group starts
above the last such row. Each group also keeps its threshold, the VGS where ID reaches 100 nA times W/L of one
finger, and for each step of 0.1 in the log of ID the row a read starts from. The steps are counted by the same
division the read makes, since a running sum of 0.1 drifts by 3e-14 over 39 steps and left a read at the top
row without a hint.

tests/tables.test holds the index on small tables under tests/cases: levels that fall exactly on a hint step at
the bottom and at the top, a group of exactly two rows straddling the threshold current and a group of one,
and gds rising and falling between rows, each with a case just past it. Each case fails on a copy of
``tables.tcl`` with the change it is written against: the bottom comparison of the hint made strict, the top
bound of the hint loop made strict, the two-row group refused, and the gds ends of the interpolation swapped.
Making the bottom comparison strict alone changes the hints but, by reasoning on the code, no read beyond its
last bit, since the read's forward loop moves a low hint up. The one difference is a read exactly at a row that
lies exactly on a step, where the low hint gives v0 + 1 (v1 - v0) in place of v1. The test catches that change
in the hint list itself, and no test shows a read that differs.

A device is read at its current per finger, the device's current over its finger count. In each of the four
groups at the corners of the VDS and VSB grid cell around its bias, the two rows around that current are
joined by a straight line in the log of ID. The four readings are weighted bilinearly by the device's place
in the cell, and the quantities per ampere are multiplied by the device's current and the capacitances by its
finger count.

A device of an input pair or a load pair sits on a tail, so its source voltage is an unknown. Inside one grid
cell the shares of the way across VDS and VSB are straight lines in the source voltage, so the bilinear VGS is
a quadratic in it, and source voltage plus VGS equal to the gate voltage is solved in closed form. Another
cell is read only where the answer leaves the cell, at most six cells, and the search starts from the last
source voltage of the same device. A diode above the top of the VDS grid, 2.0 V, is read at the top, since in
saturation VDS moves its current through gds alone.

A finger width that is not loaded, a current per finger outside a group's rows, a VDS or VSB outside the grid
and a source voltage that settles in no cell are refused with the device and the bias.

Stage model
^^^^^^^^^^^

``luzag::size::stage`` gives one stage's gain, output conductance, node capacitance, input-referred noise,
third-order series and the headroom of its tails, input pair and sources at one corner and one
x = I_in / (I_in + I_load). A fixed stage does not move with x and its sources carry half the sum at a fixed
VSD, so the last fixed stage and source device of each corner and supply are kept between reads.
``luzag::size::forget`` clears them with the kept source voltages.

The control map and the first stage's load are solved by secant steps (``luzag::size::secant``, at most 20
steps kept between two bounds).

.. list-table::
   :header-rows: 1

   * - procedure
     - solves
     - in
     - tolerance
   * - ``solve_x``
     - the x at which the cascade's gain at one corner meets a target, x from 0.002 to 0.95
     - log(x / (1 - x)), in which the gain in dB is nearly a straight line
     - 1e-4 dB, refused past 1e-3 dB
   * - ``solve_worst``
     - the x at which the worst corner meets the target, least gain for the top of the range and greatest for
       the bottom, by ``solve_x`` at tt with the target moved by the worst corner's distance from tt, twice
     - as ``solve_x``
     - as ``solve_x``
   * - ``first_load``
     - the first stage's load width for its gain G1 at tt, from one 2 um finger to the input width
     - the log of the width
     - 1e-3 dB

The bandwidth of a chain of one or two real poles is in closed form, where
(1 + f^2 / p1^2)(1 + f^2 / p2^2) = 2 is a quadratic in f^2. A longer chain is halved 60 times between zero and
the lowest pole.

Node capacitance
^^^^^^^^^^^^^^^^

Each stage has one pole, its output conductance over the capacitance of its output node in the differential
half circuit, where the tails, the gate lines pb and pcm, the loop's own nodes and both supplies are at signal
ground. Every device's capacitance comes from the tables at its own current, VDS and VSB (doc/characterise.rst,
Tables), so it follows the bias from one candidate and corner to the next.

.. list-table::
   :header-rows: 1

   * - device on the node
     - counted
   * - diode load
     - cgg - cdg + cjd, since gate and drain are one node and the drain's share of the gate charge comes off
       the gate's, 38 % of cgg for a 10 um NMOS finger at L = 1 um and VGS = VDS = 1 V
   * - input pair, fixed source, trim source
     - cgd + cjd each
   * - sense device of the stage's common-mode loop
     - cgg, its source and drain being common to both sides, one 10 um finger of L = 1 um at 12.5 uA in a
       drawn loop and the first cut's 2 um of L = 2 um at 25 uA in the one-stage form
   * - next stage's input pair
     - cgg + A cgd, A being the next stage's gain, so that cgd carries its Miller factor 1 + A
   * - block output
     - the 0.3 pF load of each output

The rppd of a degenerated source sits between vdd and the source's own source terminal, so it is on no output
node, and its own capacitance to vss, about 1 fF, loads only that terminal, whose pole lies above 100 GHz.
``luzag::size::stage_capacitance`` sums a stage's own devices and ``luzag::size::node_capacitance`` adds the
load or the next input pair. tests/bandwidth.test holds both against hand sums of devices whose every
capacitance differs, with the next stage's gain at both ends of the control range.

tests/bandwidth.test sums one node device by device, the first stage's output m1p of the kept candidate of
``luzag size`` (g3.00_rppd_l1.0-2.0_t600_i218.8_s2.90_i45_w115_v1.9-1.97, its sizing file in tests/cases) at
maximum gain and tt. Each device's capacitances are the op's at the schematic's own bias, summed over its
instances with the overlaps added as the tables add them, and counted by the rules above. The schematic's
figure is the imaginary part of the node's admittance at 1 MHz under a differential ac current into m1p and
m1n, with the input at rest.

.. list-table::
   :header-rows: 1

   * - device on m1p
     - counted as
     - fF
   * - S1L1, 6 fingers of 5 um at L = 1 um
     - diode load
     - 68.87
   * - S1I2, 22 fingers of 10 um at L = 0.45 um
     - input pair's drain
     - 96.31
   * - S1P1, 21 fingers of 10 um at L = 1 um
     - fixed source's drain
     - 66.18
   * - S1PT1, 2 fingers of 10 um
     - trim source's drain
     - 6.09
   * - S1C3, one finger of 10 um at L = 1 um
     - loop's sense gate
     - 32.45
   * - MI1, 4 fingers of 10 um at L = 0.45 um
     - next input pair at the second stage's gain of 1.534
     - 93.56
   * - hand sum
     -
     - 363.47
   * - schematic
     -
     - 379.02

The hand sum lies 4.1 % below the schematic, inside the 5 % that bandwidth-kept-1 holds it to.

For the diode, the full sum cgg - cgd - cdg + cdd of a node that holds both gate and drain differs from the
table's form by cdd - cgd - cjd, 0.3 % of the node for two 10 um fingers at L = 1 um and 1 V.
tests/characterise_second.test ties two fingers of each width as a diode at L = 0.45 um and VGS = 1 V at tt
and drives the node at 1 MHz. The table's form reads the 5 um fingers within 0.2 %, the 2 um fingers 7.5 %
low and the 10 um fingers 10.2 % high, both listed misses. The op's capacitances leave out a gate-bulk fringe
of about 0.13 fF a finger, and the node of the wide fingers falls below the op's sum as a gate resistance in
series with cgg would make it fall, which the tables do not hold.

Drawn bias
^^^^^^^^^^

The bias, control and common-mode circuits are drawn with each candidate (``luzag::size::block_rows``), and
the model reads their mirrors from the same tables. ``luzag::size::mirror`` gives the current of a mirror's
output finger over its reference's. The output sits at its own VDS with the reference diode's gate voltage,
plus the drop across a degeneration where it has one, and two Newton steps on the table's VGS give its
current. A drain above the VDS grid is read at the top and moved on by gds / g1 there.

.. list-table::
   :header-rows: 1

   * - branch from vdd
     - drawn as
     - modelled current
   * - iref, ictrl
     - the two 100 uA ports
     - as driven
   * - pb
     - MNB from MREF into the PMOS diode MPB, degenerated as the sources are
     - 50 uA times the MNB mirror at vdd less the diode's VSG
   * - pa, offset feed, steered reference
     - MNA into the 16-finger diode MPA at L = 2 um, MPF into the offset diode MRO, MPL into nl
     - each PMOS mirror at its own drain, scaled by the MNA mirror
   * - tails of a fixed stage
     - fingers of MREF's 10 um at its bias unit
     - the finger ratio times the mirror at the tail node of the nominal cascade
   * - tails of the variable stage
     - MTI0 from MRO, MTC from MCD, MTL from MDL
     - offset, control and load copies at the tail nodes, ``luzag::size::map_currents``
   * - each stage's loop and common-mode reference
     - one finger at the bias unit each
     - 50 uA each

The supply current at each corner is the sum of these branches at the end of the range that draws more, so
no allowance is added. The reference keeps the first cut's bias, where MNA carries 100 uA, MPL doubles it into
nl and the load tail is eleven times what MCS leaves in MDL, and ``luzag::size::first_cut_branches`` models
those branches the same way. An error in the MNA copy comes back eleven times in the load tail, and a model
that took the first cut's mirrors at their ratios put its supply 12 % below the op bench.

Drawn finger widths
^^^^^^^^^^^^^^^^^^^

The step draws each modelled device only in a finger width the tables hold, in whole fingers, so the model
reads the finger it draws.

.. list-table::
   :header-rows: 1

   * - devices
     - finger width
   * - input pairs, PMOS sources, tails
     - 10 um
   * - load pairs
     - 2 um below 10 um of width, 5 um from 10 um
   * - common-mode reference diodes, the offset diode MRO and the offset device MTI0
     - 2 um
   * - bias mirrors, map mirrors and common-mode loops
     - 10 um

The reference's load pair of 6 um is redrawn from the first cut's two fingers of 3 um into three of 2 um, and
its offset device MTI0 is one finger of the width its offset needs.

Speed benchmark
^^^^^^^^^^^^^^^

``make bench-size`` (``lib/luzag/benchsize.tcl``) times the model in serial CPU time against one ngspice
process running the same candidates' gain bench.

.. list-table::
   :header-rows: 1

   * - side
     - what is timed
   * - model
     - the reference and the two-stage candidate of G1 3, rppd sources, load L 1 um and a sum of 2.4 mA, each
       built, its control map solved and drawn, its references, bias and trims settled as ``luzag size`` keeps
       a candidate, and every row predicted at the five corners, eleven control points and the headroom
       corner, cold each time, as the mean of 40 runs. Indexing the tables is left out and printed,
       since a search does it once.
   * - ngspice
     - one process running both candidates' gain bench in the reference form, merged instances, ``alter`` of
       the control current and no reset, all five corners and the same control points

The model's time is the Tcl process's own user and system ticks, and a figure of fewer than 100 ticks is
refused. The ngspice time is the user and system time of its process. ``build/benchsize/report.tsv`` also holds
both candidates' predicted and simulated gain ends, as a sign that both sides ran the same candidates.

Figures from ``tclsh bin/luzag bench-size`` on clean clones pinned to one core, after ``make characterise``.
Commit 43cf6d2 timed the candidate of the first attempt, commit e5a4bcf the grid form of the second attempt
(the map drawn, nothing else settled) on the refined VDS grid, and commit f7ff1ea the form that ``luzag size``
keeps, with drawn references, bias and trims.

.. list-table:: CPU time of the benchmark
   :header-rows: 1

   * - figure
     - 43cf6d2
     - e5a4bcf
     - f7ff1ea
   * - indexing the tables, once
     - 9.92 s
     - not kept
     - 11.44 s
   * - model, both candidates
     - 35.25 ms
     - 50.50 ms
     - 286.25 ms
   * - ngspice, both candidates
     - 4.149 s
     - 5.571 s
     - 6.132 s
   * - ratio, goal at least 100
     - 117.7
     - 110.3
     - 21.4

The drawn bias costs the model more than it costs ngspice. Each control point of the kept form solves the
mirrors of the bias, the map and both common-mode loops from the tables, where the grid form reads the tails
as ideal, and the settling repeats the evaluation at both ends. The goal of 100 is missed in that form, and
the miss stands in signoff/pending under luzag:size.

Device check
^^^^^^^^^^^^

``lib/luzag/check.tcl`` reads every modelled device of the reference and of the top candidate from the tables
at the bias its schematic gives it, at tt and at both ends of the control range, and writes the rows to
``build/size/NAME_devices.tsv``. The trim sources lie outside the model and are not checked.

For each device the op check gives ids, gm and gds summed over its instances, and its VDS and VSB. The check
adds an AC current source from drain to source of each device and drives one at a time to measure the
transfer from that device's drain current to the differential output at 10 MHz. The drain noise is the
.noise output power of the device's instances over the square of that transfer. The table reading at the
simulated current, VDS and VSB gives g1, gds and Sid, a diode above the VDS grid being read at its top as the
model reads it.

.. list-table:: Goals, table against simulation
   :header-rows: 1

   * - quantity
     - goal
   * - g1
     - 3 %
   * - gds
     - 15 %
   * - drain noise
     - 10 %

The check reports the worst device of each quantity, a missing reading counting as the worst. Case
check-hand-1 of tests/size.test holds the transfer of ML1 of the reference at tt and ictrl = 0 within 3 % of
1 / (gm + gds of ML1 and gds of MI2, MP1 and MPT1) from the operating point, 699.4 against 699.5 ohm in the CI
run of commit 43cf6d2.

Results
^^^^^^^

Figures from ``luzag size`` on a clean clone of commit e5a4bcf pinned to 2 cores, on the tables of the refined
VDS grid. The kept candidate is g3.00_rppd_l1.0-2.0_t600_i218.8_s2.90_i45_w115_v1.9-1.97.

.. list-table:: Worst device of each quantity at tt
   :header-rows: 1

   * - candidate
     - quantity
     - device
     - ictrl (uA)
     - table against simulation
   * - reference
     - g1
     - MI1
     - 0
     - -0.2 %
   * - reference
     - gds
     - MP1
     - 100
     - +7.9 %
   * - reference
     - drain noise
     - MI1
     - 100
     - -1.7 %
   * - kept candidate
     - g1
     - MI1
     - 100
     - -0.1 %
   * - kept candidate
     - gds
     - ML1
     - 100
     - +3.6 %
   * - kept candidate
     - drain noise
     - MI1
     - 100
     - -3.3 %

Every device lies within its goals. The first attempt's top candidate read its first-stage sources S1P1 and
S1P2 with gds 16.2 % high, at a VDS of 0.70 V inside the grid cell from 0.6 to 1.0 V where gds still falls
steeply. On the refined grid the kept candidate's S1P1 reads +2.5 % and the reference's MP1, which read
+13.5 % at ictrl = 0 on the earlier grid in the run of commit 7283318, reads +3.9 % there and +7.9 % at
100 uA. The worst gds error of the check is now that 7.9 % of the reference's MP1.

With the map drawn and modelled, the check no longer separates a large gain error from the tables. Both gain
ends of the kept candidate lie within 0.09 dB of the gain bench, and its HD3, predicted 6.8 to 7.4 dB low while
every device's g1 lies within 0.1 %, is an error of the distortion model rather than of the tables. doc/vga.rst
gives the figures of both candidates.

Limits files
------------

``lib/luzag/limits.tcl`` reads a limits file such as signoff/vga.limits.toml, so that a step can take its
corners and rows from the file in place of its own copy. The file holds ``kind`` and ``kit`` at the top, then
``[[corner]]`` and ``[[spec]]`` tables of the keys below. Values are double-quoted strings, integers, reals,
true or false, and a ``#`` outside a string starts a comment.

.. list-table:: Keys
   :header-rows: 1

   * - table
     - key
     - value
     - when absent
   * - corner
     - name, process
     - string
     - an error
   * - corner
     - vdd, temp
     - number
     - an error
   * - corner
     - res, cap
     - string
     - typ
   * - spec
     - name, figure
     - string, the figure a bench and a quantity joined by one dot
     - an error
   * - spec
     - min or max
     - number, exactly one of the two
     - an error
   * - spec
     - unit, about, cell, statistic
     - string
     - empty
   * - spec
     - stretch
     - true or false
     - false
   * - spec
     - samples
     - integer of zero or more
     - 0

Any other line, key, header or value is an error that names the file and line, as is a key given twice in
one table, a name given to two corners or two rows, or a file without a corner or a row.

.. list-table:: Procedures
   :header-rows: 1

   * - procedure
     - answer
   * - ``luzag::limits::read PATH``
     - a dict of ``kind``, ``kit``, ``corners`` by name with process, vdd, temp, res and cap, and ``rows`` by
       name with figure, bench, quantity, sense, limit, unit, stretch, samples and statistic, each in file
       order
   * - ``luzag::limits::binding LIMITS KNOWN``
     - the rows other than stretch rows by the quantity that ``KNOWN`` maps their figure to, each with row,
       sense, limit and unit
   * - ``luzag::limits::stretch LIMITS``
     - the names of the stretch rows
   * - ``luzag::limits::check_corners LIMITS``
     - the corner names, once the kit is one luzag runs on and each corner stands in luzag's corner table
       with the same process, vdd and temp and with its passive corner for both res and cap

``binding`` refuses a row whose figure ``KNOWN`` lacks and two rows on one figure, since a tool would
otherwise size without a row it was given. Stretch rows are left to signoff, and a caller prints their names
to say it does not size for them.

Mismatch samples
----------------

``lib/luzag/mismatch.tcl`` runs one bench of a candidate under fixed-seed mismatch, for the hd2_mismatch row of
signoff/vga.limits.toml. The deck is the bench as ``luzag::size::bench_deck`` gives it at 3.3 V, with the
corner's MOS, resistor and capacitor sections in their ``_mismatch`` form and ``.option seed=N`` in place of seed
1. These sections include the kit's ``*_mod_mismatch.lib`` files, whose subcircuits draw the threshold,
mobility, width and length deviations of each instance while its ``mm_ok`` is 1, the default, so no parameter
needs setting. A netlist that sets ``mm_ok`` to another value is refused. The sign-off header switches the same
sections and draws the same devices for the same seed.

ngspice draws the same devices for the same seed, also after the reset of the hd bench. It skips
``.option seed=0`` and then draws from the clock, so a seed is a whole number of at least 1, and a run folder
refuses a deck without such a seed.

.. list-table::
   :header-rows: 1

   * - procedure
     - gives
   * - ``deck kit bench corner netlist seed``
     - the deck and the names the bench prints
   * - ``run kit bench netlist folder workers ?seeds? ?corner?``
     - the printed figures of each seed, by default seeds 1 to 30 at tt, each run in ``FOLDER/seedN`` through
       ``luzag::pool::run``
   * - ``collect folder seeds names``
     - the reading step of ``run`` on its run folders
   * - ``statistic values``
     - count, mean, sample standard deviation (n - 1), mean plus three of them, least and greatest value

A failed run, a seed without its folder and a missing figure are errors naming the seed. Fewer than two values
or one that is not a finite number is an error of the statistic.

One hd run on cells/vga.spice at tt under mismatch takes 4.1 to 4.4 s of CPU time, one thread pinned to one
core over five runs at commit 5a18737. The statistic of that schematic is in doc/vga.rst.

Prediction
----------

``luzag predict ?-count N? ?-seed S? ?-corners LIST? ?-out FOLDER?`` measures how well the sizing model
predicts ngspice on sizings that nobody chose. It draws N sizings (default 40, seed 1) across the design space
of ``luzag size``, predicts each from the tables, simulates each schematic and compares the two. From the same
comparison it takes the guard band of each binding row of ``luzag size``. The specification's goal on the gain
and the project's own goals on the bandwidth, the noise and HD3 are that at least 90 % of the sizings pass
(Comparison). The shares are scores and gate nothing. The command fails only when it cannot run, for
instance without tables, with a bench that prints no control points, or with a binding row that no sizing gave
a figure for.

Draw
^^^^

``lib/luzag/predict.tcl`` steps its own 64-bit linear congruential generator from the seed, so the draw
depends on the seed and the count only. A quarter of the draws are one-stage sizings in the first cut's form
and the rest two-stage sizings built by ``luzag size``'s own ``two_stage``. Every range is drawn uniformly.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - maximum gain target
     - 6 to 18 dB
   * - minimum gain target
     - -6 to 0 dB
   * - one stage: input pair, load L, map ratio k, output common mode
     - 100 to 300 um in 10 um fingers, 0.45, 1 or 2 um, 8 to 14, 2.0 to 2.5 V
   * - two stages: G1, sources, load L of each stage
     - 2 to 4, plain or rppd, 0.45, 1 or 2 um
   * - two stages: first tail, first input, first output common mode
     - 0.3 to 0.6 mA, 50 to 150 um, 1.8 to 2.0 V
   * - two stages: second sum, second input, second load, second output common mode
     - 2.0 to 3.0 mA, 20 to 50 um, 1 to 3 times 20 um times its L, 1.8 to 2.2 V

Finger widths follow the rules of ``luzag size`` (input pairs in 10 um fingers, loads in 2 um fingers below
10 um of width and in 5 um fingers above), so they are not drawn on their own. Each sizing's map is solved
for its drawn gain ends at the worst of the corners compared. A sizing is kept only if every modelled device
has VDS at least VDSAT at both ends of the range at tt, and, where its bias is drawn, only if each loop asks its
trims for 0.25 to 1.75 times their balance current at both ends at tt, the share that ``luzag size`` allows.
The model reads a trim that would carry less than nothing at a microampere, so a sizing outside that share
is one it does not describe. A draw that cannot be built, is out of saturation or has a loop out of hold is
counted and printed, and the next draw takes its place. A kept sizing is never dropped or redrawn.

Comparison
^^^^^^^^^^

For each sizing and each corner the tool takes the gain at the eleven control points from the cascade at each
point, and the bandwidth at maximum gain, the worse input noise density at 10 MHz of the two ends of the range
and the supply current, the greater of both ends, from ``luzag::size::predict``, the model of ``luzag size``. HD3 at
maximum gain at 0.5 Vpp of output comes from the same call at tt, its input the output peak over the
cascade's gain (``luzag::size::output_hd3``). It writes the schematic and runs the benches
through ``luzag::size::bench_deck`` in the worker pool.

.. list-table::
   :header-rows: 1

   * - bench
     - corners
     - figure
     - ictrl_ua in the tables
   * - hd
     - tt
     - hd3_dbc
     - 100
   * - gain, with a line that prints the gain of each control point as gain_N
     - each corner given
     - gain_0 to gain_100
     - 0 to 100
   * - bw
     - each corner given
     - bw_mhz
     - 100
   * - noise, at 0 and 100 uA
     - each corner given
     - vn_max_nv, the worse of the two
     - 0-100, the whole range
   * - op
     - each corner given
     - idd_max_ma
     - 0-100, the whole range

The gain and op benches step ictrl with ``alter`` on the control source and no reset, in place of
``alterparam`` and a reset at each point, as benches/noise.sp does. Each analysis solves its own operating
point, so the figures stay those of the bench's own form, which case predict-alter-1 runs beside them, and a
gain run takes half the time. The noise bench runs at both ends of the range alone, since at its eleven
points the noise runs took 1055 s of the 1951 s that all runs took in a run of commit fdc3a6f on two cores,
more than the whole budget.
The model puts the worst point of the noise row at 0 uA, where the gain is least (case predict-noise-4), and
case predict-noise-1 holds both ends of the shortened run to the full bench's figures there. The pool starts the hd transients first, then the runs of noise, gain, op and bw,
the longest first, so that the short ones fill the end.

predicted.tsv and simulated.tsv hold one figure a line. The table reader refuses a control point that is
neither a number nor 0-100 and a value that is neither a number nor '-'. The comparison refuses a figure that
was not asked for and makes every figure asked for a row of report.tsv. A run that fails, an output without a
figure and a figure the model cannot give (for instance a source voltage outside the table's range) are failed
rows, which count against the share and are printed apart from the misses.

.. list-table::
   :header-rows: 1

   * - quantity
     - error
     - a sizing passes where
   * - gain
     - predicted less simulated, dB
     - every control point at every corner is within 1 dB
   * - bandwidth
     - predicted over simulated less 1, %
     - every corner is within 5 %
   * - noise
     - predicted over simulated less 1, %
     - every corner is within 5 %
   * - supply current
     - predicted over simulated less 1, %
     - no goal
   * - HD3
     - predicted less simulated, dB
     - within 3 dB, held only where the simulated HD3 lies between -70 and -30 dBc, the range of the thesis's
       comparison; a sizing outside it counts in no share

The tolerances are inclusive. The command prints the share of passing sizings of each quantity with a goal,
and for every quantity the median and the worst error by absolute value, each with its sign, sizing, corner and
control point. It then
prints every sizing that misses a quantity with its rows, and every sizing with a failed row with its reasons.

Stage check
^^^^^^^^^^^

After the comparison the tool runs the hd bench once more on the two-stage sizing of the worst HD3 error at
tt, reading the first stage's output m1p, m1n and the input from the same transient
(``luzag::predict::stage_deck``). Each signal's third harmonic is taken with its sign against its fundamental,
-s3 / s1 of the sine bins, which for y = c1 x + c3 x^3 and a sine x of peak A is c3 A^2 / (4 c1), positive for
a stage that expands and negative for one that compresses. The input is a pure sine, so the figure at m1 is
the first stage's own, driven from the source, and the output's figure less it is the second stage's, driven
by the first stage's own swing. The model's figure of each stage is its series' c3 / c1 at the peak that the
schematic gives that stage, and the cascade's is their sum (``luzag::predict::stage_check``). The command
prints the three and writes them to ``build/predict/stages.tsv``. A run that gives no figure is printed with
its reason and writes no file, and the comparison stands.

Case predict-stages-1 holds the signed figure of the cascade within 0.2 dB of the hd bench's own HD3, which
takes both sine and cosine bins, and predict-stages-2 holds the cascade to the sum of its stages.

Guards
^^^^^^

Each binding row of ``luzag size`` takes its guard from one compared figure over every sizing and corner of the
set. The sense of each row is that of the limits file (``-limits FILE``, by default signoff/vga.limits.toml).

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - unsafe error
   * - max_gain_db
     - gain at 100 uA
     - predicted above simulated, dB
   * - min_gain_db
     - gain at 0 uA
     - predicted below simulated, dB
   * - bw_mhz
     - bandwidth
     - predicted above simulated, % of simulated
   * - hd3_dbc
     - HD3 at tt
     - predicted below simulated, dB
   * - vn_max_nv
     - noise over the whole range
     - predicted below simulated, % of simulated
   * - idd_max_ma
     - supply current
     - predicted below simulated, % of simulated

The guard is the greatest unsafe error, with its sign. Where every sizing errs on the safe side it is
negative, a credit of the least safe error, and one sizing on the unsafe side removes the credit. A tie goes
to the sizing and corner first in sort order. A row without a single figure has no guard and the command
fails. The command prints each guard with its sizing and corner and writes them to
``build/predict/guards.tsv``, whose first line names the generator, the seed, the count and the corners.

.. list-table:: guards.tsv after its first line
   :header-rows: 1

   * - column
     - holds
   * - row
     - the quantity of the binding row
   * - guard
     - the guard, negative for a credit
   * - unit
     - dB or %
   * - sizing, corner
     - where the guard comes from
   * - figures, missing
     - the compared rows with an error and those without one

``luzag size`` reads its guards from a committed copy, lib/luzag/guards.tsv (``-guards FILE``). A missing
file, a first line without ``#``, another header, a line of other fields, a row named twice or unknown, a
unit other than dB or %, a guard that is not a number, a guard in % of -100 or less, a guard whose unit does
not match its row and a binding row without a guard are errors. Each gain end keeps at least 0.5 dB whatever
the file says. The committed copy holds the guards of the run under Results. tests/size.test holds its cases
to the second attempt's constant guards, a case file of its own, so that a new set moves none of them.

Results
^^^^^^^

Figures from ``tclsh bin/luzag predict`` on commit a7da600 (``taskset -c 0-4``, five workers, after
``make characterise`` with the capacitance columns), seed 1, 40 sizings at tt, ss_hot and ff_cold. The run of
commit b759828 drew the same sizings and gave the same figures but HD3, before the model drove its HD3 from
the cascade's gain. 52 draws gave
the 40 sizings, 32 of two stages and 8 of one. Seven draws were out of saturation at tt, three had a loop out of
hold at tt and two could not be built because they read outside the tables.

.. list-table::
   :header-rows: 1

   * - figure
     - this run
     - goal, or the thesis (section 8.5.2 and the conclusions of chapter 8)
   * - gain within 1 dB
     - 38 of 40 sizings, 95.0 %
     - 90 %
   * - gain error, 1316 figures
     - median +0.03 dB, worst +1.01 dB (s39 ff_cold 100 uA), 1258 within 0.5 dB
     - within 1 to 2 dB for gain and noise
   * - bandwidth within 5 %
     - 20 of 40 sizings, 50.0 %
     - 90 %
   * - bandwidth error, 118 figures
     - median +4.17 %, worst +9.63 % (s25 ss_hot), two stages +3.06 to +9.63 %, one stage -3.93 to +2.69 %
     -
   * - noise within 5 %
     - 34 of 40 sizings, 85.0 %
     - 90 %
   * - noise error, 118 figures
     - median -1.85 %, worst -7.64 % (s39 ff_cold)
     - within 1 to 2 dB for gain and noise
   * - supply error, 118 figures
     - median +0.40 %, worst +1.16 % (s19 ss_hot)
     -
   * - HD3 within 3 dB where the simulated HD3 lies between -70 and -30 dBc
     - 20 of 33 sizings, 60.6 %, two stages 19 of 24, one stage 1 of 9
     - 90 %
   * - HD3 error at maximum gain, 40 figures
     - median +1.80 dB, worst +17.52 dB (s39 tt), before the gain drove it median +2.42 dB and worst
       -16.69 dB (s16 tt)
     - usually within 6 dB for HD3 between -30 and -70 dBc
   * - HD3 error where the simulated HD3 lies between -70 and -30 dBc
     - 26 of 33 within 6 dB, before the gain drove it 23 of 33
     -

The own goals of the bandwidth, the noise and HD3 are missed, and the luzag:predict row of signoff/pending
holds them. Every two-stage
bandwidth is read high, by 4.7 % at the median, and no one-stage bandwidth is read more than 3.9 % off. The hand
sum of m1p under Node capacitance lies 4.1 % under its schematic, the second simulations of doc/characterise.rst
read a diode of 2 um fingers 7.5 % low and cdg of 10 um fingers up to 20 % low against an ac run, and
the two poles of a cascade are coupled through the second input pair's cgd, which one pole a stage leaves out.
The two largest errors, s25 (+9.63 %) and s06 (+8.58 %), both at ss_hot, have devices the model puts out of
saturation there (s25 by 0.033 V), which the draw judges at tt alone. The one-stage sizings hold their noise
within 7.6 % and the two-stage ones within 5.1 %, every error on the low side.

Two sizings have rows that could not be compared, counted apart from the misses. s36 asks a 2 um load for
1.2 mA in four fingers at ss_hot, past the table's top row at VSB 1.2 V, and s39's one-stage load at ss_hot and
90 uA needs a source voltage above the table's VSB range. The VSB grid stops at 1.2 V because a drain at 2.0 V
above it then reaches the 3.3 V rating between drain and bulk. A grid point past it would hold only the lower
VDS points, and it would not fit the characterisation's budget, which this run's tables already use to within
15 s (README, Budget).

The series of a stage holds its input pair and its load pair alone, so its first term reads the gain above
the cascade's, which holds the output conductances as well, and the input it set for 0.25 V of output peak
was too small. Driving HD3 from the cascade's gain moved the median error from -1.73 to +0.81 dB and the
two-stage sizings within 3 dB to 19 of 24. Eight of the nine one-stage sizings still miss, predicted 3.9 dB
low at the median and out to -14.7 and +17.5 dB, where the square-law terms of near-equal tails cancel and
the terms the model leaves out set HD3.

The stage check of this run is on s24, two stages with G1 2.36, rppd sources and loads of L 2 and 0.45 um:

.. list-table::
   :header-rows: 1

   * - stage
     - predicted
     - simulated
     - difference
   * - first, driven from the source
     - -56.36 dBc, compressing
     - -57.67 dBc, compressing
     - +1.32 dB
   * - second, driven by the first stage's swing
     - -55.34 dBc, expanding
     - -49.39 dBc, expanding
     - -5.95 dB
   * - cascade
     - -74.52 dBc, expanding
     - -53.62 dBc, expanding
     - -20.90 dB

The two stages are of opposite sense, so their HD3 cancel in part, and in the model they cancel almost
whole. The first stage is read within 1.3 dB. The second stage, a variable stage at maximum gain with its
load tail carrying less than its input tail, expands 6 dB more on the schematic than its series says, and
that error alone sets the cascade's. The nonlinearity the second stage lacks is not found yet, and the next
step of the HD3 model starts there.

The guards of this run, which lib/luzag/guards.tsv holds:

.. list-table::
   :header-rows: 1

   * - row
     - guard
     - from
   * - max_gain_db
     - +1.013 dB
     - s39 at ff_cold
   * - min_gain_db
     - -0.002 dB, a credit, which the least gain guard of 0.5 dB overrides
     - s05 at ff_cold
   * - bw_mhz
     - +9.626 %
     - s25 at ss_hot
   * - hd3_dbc
     - +14.701 dB
     - s16 at tt
   * - vn_max_nv
     - +7.642 %
     - s39 at ff_cold
   * - idd_max_ma
     - +0.497 %
     - s05 at ff_cold

The first run of ``luzag predict``, on commit b3019f9 before the bandwidth, noise and supply were compared,
held the gain within 1 dB on 39 of 40 sizings with a median error of +0.05 dB and a worst of +1.06 dB, and
took 398 s on two cores.

``tests/predict.test`` holds the comparison on stand-in pairs of tables (a gain 0.99 dB passing and 1.01 dB
missing, a bandwidth and a noise 4.99 % passing and 5.01 % missing, each on either side, and a simulated
figure of 0 as a failed row), the worst and the median in both orders of unequal errors, a garbled and a
missing gain output, a bandwidth output without bw_mhz and a noise output without vn_max_nv as failed rows,
the guards of a hand-worked set of two sizings at two corners in both orders of its rows, with errors on one
side and on both and rows of either sense, a tie, a row without figures, and a guards file written and read
back, the same draw from the same seed and another from another seed, the saturation rule just past 0 V, the
gain and op figures of the stepped runs against the benches' own form, and the report's gain at one one-stage
sizing at 50 uA against gm_in / (gm_load + the output conductances) from its operating point.
``tests/guards.test`` holds the reader of the guards file in ``luzag size``.
