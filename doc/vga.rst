vga
===

Design
------

``vga`` is a differential variable-gain amplifier on the IHP SG13G2 3.3 V devices. Its gain is the ratio of
the transconductance of an NMOS input pair to that of a diode-connected NMOS load pair, and the ratio is set by
steering a constant sum of tail current between the two pairs. It drives the input of a PA driver and is
specified by signoff/vga.limits.toml.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - input
     - differential input, DC coupled, common mode 1.65 V
   * - outp, outn
     - output
     - differential output, 0.3 pF load on each
   * - ictrl
     - input
     - gain-control current, 0 to 100 uA into the pin, gain rises with ictrl
   * - iref
     - input
     - bias reference current, 100 uA into the pin
   * - vdd
     - supply
     - 3.3 V
   * - vss
     - supply
     - ground and substrate

Circuit
-------

All sizes live in cells/vga.sizes.tcl. ``tclsh bin/luzag netlist cells/vga.sizes.tcl cells/vga.spice`` writes
the schematic, and layout/vga.tcl reads the same file, so one change reaches both views. Tails, mirrors and
PMOS sources use 10 um fingers at L = 1 um.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - size
   * - MI1, MI2
     - input pair, drains to outn and outp, tail node tin
     - 20 x 10 um / 0.45 um each
   * - ML1, ML2
     - diode-connected load pair, tail node tld
     - 2 x 3 um / 0.45 um each
   * - MP1, MP2
     - PMOS sources, fixed part, gate pb
     - 20 x 10 um / 1 um each
   * - MPT1, MPT2
     - PMOS sources, common-mode trim, gate pcm
     - 2 x 10 um / 1 um each
   * - MREF, MTI0
     - iref diode and the fixed offset into the input tail
     - 2 and 1 fingers
   * - MCD, MTC
     - ictrl diode and the control device into the input tail
     - 2 and 22 fingers
   * - MNA, MPA, MPL, MCS, MDL
     - load-tail reference, 200 uA less ictrl, into the diode MDL
     - 2, 2, 4, 2 and 4 fingers
   * - MTL
     - load tail, 11 times MDL
     - 44 fingers
   * - MNB, MPB
     - bias of the fixed PMOS sources
     - 1 finger each
   * - MNT, MC1 to MC4, MPD, MPX
     - common-mode feedback pair, its tail and its PMOS diodes
     - 2 um / 2 um sense devices
   * - MPV, MV1, MV2
     - common-mode reference, two stacked NMOS diodes fed with 50 uA
     - 5 um / 1 um diodes

The schematic writes each MOS device as instances of at most two fingers, X<device>_1, X<device>_2 and so on,
never with m=. A device of an odd finger count ends in one instance of one finger, so MI1 is ten instances of
2 x 10 um and a device of three fingers is one instance of two and one of one. The kit's drain noise per finger
grows with the finger count of its instance, and four fingers add 7 to 12 % of noise power at the bias of the
loads and sources where two add at most 3.9 % (design-review finding 21). A resistor row stays one instance.
``luzag opcheck`` reports each device once, with ids, gm, gmb and gds summed over its instances.
``luzag::netlist::subckt`` writes two other forms of the same sizes.

.. list-table::
   :header-rows: 1

   * - form
     - instances of one MOS device
     - used by
   * - split
     - at most two fingers each, X<device>_1, X<device>_2 and so on
     - cells/vga.spice, which the benches and LVS read
   * - merged
     - one of all its fingers, X<device>
     - the reference form of the sizing model's speed comparison
   * - finger
     - one a finger, X<device>_1 and so on, as extraction sees the layout
     - the noise comparison of tests/netlist.test

At ictrl = 0 and tt the .noise output power of the split form lies above the finger form's by 1.15 % for
the load pair, 1.44 % for the PMOS sources and 1.38 % for their trim devices.

Bias and control
~~~~~~~~~~~~~~~~

iref sets every bias current through the diode MREF. The input tail is the sum of a fixed offset and the
mirrored control current, and the load tail is eleven times a diode current of 200 uA less ictrl, so the sum
of the two tails stays at 2.25 mA over the whole range:

.. list-table::
   :header-rows: 1

   * - ictrl
     - I_in
     - I_load
     - x = I_in / (I_in + I_load)
   * - 0
     - 50 uA
     - 2.2 mA
     - 0.022
   * - 100 uA
     - 1.15 mA
     - 1.1 mA
     - 0.51

x(0) + x(100 uA) is 0.53, not 1, which is the offset and span that design-review finding 2 asks for. The tails
are equal at maximum gain, where the hd3 row applies, so the load sees the same normalised swing as the input
pair and the square-law third-order terms cancel (Transconductance Based CMOS Circuits, section 8.3).

The map is affine in ictrl, and 10 log(x / (1 - x)) is far from a straight line over 0.022 to 0.51. The dB-linear
stretch row therefore misses, and a pseudo-exponential control stage is left to the sizing step.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

The PMOS sources have a fixed part of 1.0 mA per side, mirrored from iref, and a trim part driven by the
common-mode loop. The sense pair MC3 and MC4 compares the output common mode with the reference vcmr of two
stacked diodes against MC1 and MC2, whose drain current flows through the PMOS diode MPD that sets the trim
devices. A rise of the output common mode takes tail current from MC1 and MC2, so the trim current falls. The
sense devices run at a large overdrive, which keeps the loop gain low and its crossover below the pole at pcm.

Hand calculation
----------------

The differential half circuit loads each output with the load device's gm and the output conductances of the
input device, the load device and the PMOS sources, so

    gain = gm_in / (gm_load + gds_in + gds_load + gds_p)

The load pair's sources sit on a common-mode node, so its body transconductance drops out of the differential
gain. With the operating point of the schematic at tt (``luzag opcheck`` and the ngspice operating-point values
of each device):

.. list-table::
   :header-rows: 1

   * - figure
     - ictrl = 100 uA
     - ictrl = 0
   * - I_D of MI1
     - 568 uA
     - 25 uA
   * - gm_in
     - 6.95 mS
     - 0.677 mS
   * - gm_load
     - 1.19 mS
     - 1.34 mS
   * - gds_in
     - 0.181 mS
     - 0.017 mS
   * - gds_load
     - 0.046 mS
     - 0.057 mS
   * - gds_p (MP1 and MPT1)
     - 0.014 mS
     - 0.022 mS
   * - gain, hand
     - 4.86, 13.73 dB
     - 0.471, -6.53 dB
   * - gain, benches/gain.sp
     - 13.74 dB
     - -6.54 dB

The output conductances take 1.6 dB off gm_in / gm_load at maximum gain, and gds_in alone, at L = 0.45 um,
is 15% of gm_load. At maximum gain the pole of each output is G_out / (2 pi C_out) with G_out = 1.43 mS. The
schematic bandwidth of 448 MHz at tt then puts C_out at 0.51 pF, the 0.3 pF load and 0.21 pF of device
capacitance.

Schematic figures
~~~~~~~~~~~~~~~~~

``signoff sim signoff/vga.toml BENCH --schematic`` for the gain, bw and op benches on the sources of commit
1dcff90 gives, at the five corners of the specification:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - max_gain_db
     - at least 12
     - 13.74
     - 13.89
     - 13.53
     - 13.93
     - 13.60
   * - min_gain_db
     - at most -3
     - -6.54
     - -6.91
     - -5.96
     - -6.24
     - -6.79
   * - bw_mhz
     - at least 250
     - 448
     - 386
     - 524
     - 434
     - 460
   * - idd_max_ma
     - at most 5
     - 3.10
     - 3.06
     - 3.16
     - 3.10
     - 3.11
   * - tail_load_margin_low_v
     - own, at least 0
     - 0.212
     - 0.141
     - 0.285
     - 0.211
     - 0.208

Layout
------

layout/vga.tcl draws the cell in Magic from the kit's PCells, reading every size, finger count and net from
cells/vga.sizes.tcl, and writes build/gds/vga.gds. The cell is 74.2 um by 136.3 um, 10122 um2.

.. list-table::
   :header-rows: 1

   * - group
     - arrangement
   * - MI1, MI2 and MP1, MP2
     - two rows of ABBA in two-finger units, the second row mirrored, a dummy at each end
   * - ML1, ML2 and MPT1, MPT2
     - ABBA in single fingers, a dummy at each end
   * - MC1 to MC4
     - MC1 MC3 MC4 MC2, so both pairs share one centroid, a dummy at each end
   * - mirrors and tails
     - one block a device, MTL split over two rows

Every device row has its own tie strip, substrate ties to vss under the NMOS rows and NWell ties to vdd under
the PMOS rows, and a closed P+ guard ring with Metal1 round the whole cell is tied to vss. Gates and the
source and drain nets of each row run on Metal3 tracks over the row and join Metal2 columns in a channel on the
right. outp and outn never run side by side, and no input gate track lies beside the output it drives. Ports
are labelled on Metal2 at the top edge (outp, outn, inp, inn, vdd) and the bottom edge (ictrl, iref, vss).
The vdd and vss columns are 4 um wide, the load tail 2.4 um and the input tail 2 um.

Results
-------

Figures after R+C extraction come from ``bash .ci/run`` on a clean clone of commit abd33ef, whose
``signoff run signoff/vga.toml`` ended SIGNOFF OPEN (build/signoff/vga/spec/values.csv, and the run logs
beside it for figures without a row). DRC, LVS, PEX and all four faults pass. The noise row misses at minimum
gain, and every other binding row is met at all five corners.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - max_gain_db
     - at least 12
     - 13.70
     - 13.84
     - 13.49
     - 13.89
     - 13.56
   * - min_gain_db
     - at most -3
     - -6.55
     - -6.97
     - -5.95
     - -6.26
     - -6.79
   * - bw_mhz
     - at least 250
     - 403
     - 345
     - 475
     - 390
     - 414
   * - idd_max_ma
     - at most 5
     - 3.10
     - 3.06
     - 3.15
     - 3.09
     - 3.10
   * - hd3_dbc
     - at most -40
     - -54.15
     - -56.25
     - -50.98
     - -54.45
     - -53.88
   * - vn_max_nv
     - at most 8
     - 26.76
     - 31.86
     - 20.88
     - 26.76
     - 26.68
   * - vn_maxgain_nv (own, no limit)
     -
     - 3.21
     - 3.71
     - 2.68
     - 3.24
     - 3.18
   * - hd2_dbc
     -
     - -81.3
     - -76.6
     - -84.3
     - -80.6
     - -81.7
   * - db_linear_error_db (stretch)
     - at most 1
     - 6.44
     - 6.60
     - 6.21
     - 6.43
     - 6.46
   * - tail_load_margin_low_v
     - own, at least 0
     - 0.208
     - 0.136
     - 0.281
     - 0.206
     - 0.205
   * - tail_load_margin_high_v
     -
     - 0.429
     - 0.368
     - 0.488
     - 0.445
     - 0.409
   * - tail_in_margin_high_v
     -
     - 0.505
     - 0.430
     - 0.580
     - 0.474
     - 0.536
   * - vocm_low_v
     -
     - 2.43
     - 2.61
     - 2.25
     - 2.49
     - 2.36
   * - vocm_high_v
     -
     - 2.23
     - 2.36
     - 2.09
     - 2.30
     - 2.15

The own rows at 3.0 and 3.6 V all hold. The least margin of the load tail is 0.076 V at ss_hot and 3.0 V, the
lowest maximum gain 13.46 dB and the highest minimum gain -5.95 dB, both at ff_cold and 3.6 V. The
common-mode step settles without overshoot and the common-mode transimpedance has no peaking at any corner.

The schematic gives the gains within 0.06 dB at every corner, and a bandwidth 41 to 49 MHz higher (448 MHz
at tt, 386 MHz at ss_hot). The extracted wiring adds about 110 fF on each output, 0.95 pF over the whole cell.

The tail margins of benches/op.sp come from one-finger copies of each tail outside the block, driven to the
tail's own gate and drain voltages, because an extracted netlist renumbers the block's devices. On the
schematic at tt and ictrl = 0 the copy of MTL reads 0.2118 V and ``luzag opcheck`` reads 0.2118 V on MTL itself.

Distortion
~~~~~~~~~~

The first cut takes the cancellation route of design-review finding 1. At ictrl = 100 uA the input tail
carries 1.15 mA and the load tail 1.1 mA, so x = 0.51 and the load pair sees nearly the normalised swing of
the input pair, as in the linear gain cell of Transconductance Based CMOS Circuits, section 8.3. The load
overdrive is not raised for it. benches/hd.sp sets the input from the small-signal gain at 10 MHz for
0.5 Vpp of differential output, about 103 mVpp of input, and reads the harmonics from one DFT bin each over
8 cycles after 3 cycles of settling. HD3 at maximum gain is -50.98 dBc at ff_cold, the worst corner, and
-56.25 dBc at ss_hot, so the row holds with 9 dB to spare. The compression leaves 0.494 to 0.497 Vpp of
output.

HD2 of the nominal layout is -76.6 to -84.3 dBc, set by the asymmetry of the wiring. Under mismatch, 30
fixed-seed samples at tt give a mean of 0.022 % and a 3-sigma figure of 0.065 %, which meets the
hd2_mismatch stretch row of 0.3162 %. The same 30 samples on the schematic give 0.236 %
(``signoff sim signoff/vga.toml hd --schematic``). The schematic figure is pessimistic. The kit's
mismatch models (sg13g2_moshv_mod_mismatch.lib) scale the threshold and mobility terms with the gate area
but draw the length and width errors of 3 nm once for each instance, whatever its ng. A 20-finger instance
therefore moves all its gates together, while the extracted netlist has one instance a finger and averages
twenty draws. The 0.236 % was taken on the schematic of one instance a device. The schematic of two-finger
instances, under the same seeds 1 to 30 at tt, gives the figures below (commit 5a18737). ``signoff sim
signoff/vga.toml hd --schematic --corner tt`` and ``luzag::mismatch::run`` give the same value for every seed.

.. list-table:: hd bench under mismatch on the schematic at tt, 30 samples
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean plus 3 sigma
     - least
     - greatest
   * - hd2_pct (%)
     - 0.0327
     - 0.0218
     - 0.0982
     - 0.0008
     - 0.0857
   * - hd3_dbc (dBc)
     - -54.27
     - 0.63
     - -52.39
     - -55.39
     - -52.36

Each two-finger instance still moves both its gates together, so schematic Monte Carlo stays a bound until the
schematic has one instance a finger.

Below maximum gain the input tail is smaller than the load tail and the cancellation is lost. benches/hdrange.sp
drives each control point for 0.5 Vpp at its own gain. At tt on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - ictrl / uA
     - 0
     - 10
     - 20
     - 30
     - 40
     - 50
     - 60
     - 70
     - 80
     - 90
     - 100
   * - hd3_dbc
     - -10.2
     - -14.7
     - -21.2
     - -27.4
     - -32.6
     - -36.9
     - -40.6
     - -43.9
     - -47.2
     - -50.5
     - -54.2
   * - out_vpp / V
     - 0.076
     - 0.233
     - 0.356
     - 0.424
     - 0.456
     - 0.472
     - 0.482
     - 0.487
     - 0.491
     - 0.494
     - 0.496

Below 60 uA the output does not reach 0.5 Vpp, and at ictrl = 0 it clips at 76 mVpp. No binding row holds HD3
there, and the own stretch row hd3_range prints the worst point at tt.

Noise
~~~~~

benches/noise.sp runs .noise at 10 MHz at each of the eleven control points and refers the differential
output noise to the input through the gain of an ac run at the same point. The 25 ohm source resistors are
noiseless in the bench, so the figure is the block's own, and they would add 0.91 nV/rtHz in power. The worst
point is ictrl = 0 at every corner, 31.86 nV/rtHz at ss_hot, about four times the row. At maximum gain the
noise is 2.68 to 3.71 nV/rtHz.

At ictrl = 0 and ss_hot each device on an output adds 4kT NEF gm of drain current noise, and the NEF of each
device from a .noise run of that device alone at its own bias gives the following shares:

.. list-table::
   :header-rows: 1

   * - device
     - gm
     - NEF
     - share of the output noise power
   * - ML1, ML2
     - 1.148 mS
     - 3.94
     - 49 %
   * - MP1, MP2
     - 2.942 mS
     - 1.36
     - 44 %
   * - MI1, MI2
     - 0.573 mS
     - 0.67
     - 4 %
   * - MPT1, MPT2
     - 0.277 mS
     - 1.09
     - 3 %

The sum, 2 4kT (NEF_in gm_in + NEF_load gm_load + NEF_p gm_p + NEF_pt gm_pt) / gm_in^2, gives 33.30 nV/rtHz
against 33.30 nV/rtHz from the bench on the schematic. The input pair in weak inversion is a small part. The
row needs more gm in the input pair at minimum gain, or less noise current on the output node, which is the
work of the sizing step (Noise at minimum gain in the plan). The extracted netlist gives 4.6 % less noise at
ictrl = 0 and tt than the schematic of one instance a device (26.76 against 28.04 nV/rtHz). The schematic of
two-finger instances gives 26.78 nV/rtHz and the same cell in one-finger instances 26.62, so the difference
was the finger count of the wide instances.

Benches against known answers
-----------------------------

tests/benches.test runs each bench with a stand-in cell in place of the schematic, whose answer is known in
closed form, and compares what the bench prints:

.. list-table::
   :header-rows: 1

   * - bench
     - stand-in
     - expected
   * - gain
     - gain in dB of -6 + 20 u plus a cubic term, rising at one end or the other
     - end gains exactly, and the worst distance from the straight line as a separate least-squares fit in Tcl
       computes it
   * - bw
     - one pole at 300 MHz from 1768.4 ohm and the bench's 0.3 pF
     - 300 MHz within 1 %, and an error where the response never falls by 3 dB
   * - op
     - a supply draw that falls or rises with ictrl
     - the greater end, 1.1 mA or 1.2 mA
   * - cmfb
     - a second-order low-pass of damping 0.5 at one end of the range and 0.818 at the other, either way round
     - 16.30 % overshoot and 1.249 dB of peaking
   * - hd
     - a differential output of a1 v + a2 v^2 + a3 v^3, once with HD2 and once with HD3 the larger
     - HD2 and HD3 within 0.02 dB of the closed form at the bench's own input, -40.08 and -50.18 dBc in
       one case, and an error where the cell has no gain to set the tone by
   * - hdrange
     - x - k x^3 with k rising or falling with ictrl
     - the worse end, -37.73 dBc and 0.475 Vpp, either way round
   * - noise
     - a gain of 2 g R into two noisy 1 kohm loads, g rising or falling with ictrl
     - 2.879 nV/rtHz at g = 1 mS and 1.439 at 2 mS within 1 %, the worse end as vn_max_nv either way round,
       and an error for a cell without gain or without its vss port

The same file compares the load-tail copy of benches/op.sp on the schematic with ``luzag opcheck`` on MTL
itself, within 5 mV.

Two figures are also compared with a second method on the schematic at tt. tests/hd.test fits a polynomial
of degree 7 to the DC transfer at ictrl = 100 uA over twice the hd bench's input and takes its harmonics at
that input, -54.36 dBc against -54.26 dBc from the bench (within 2 dB). Half or twice the input moves the
polynomial's HD3 by 12 dB, and the bench's HD2 lies far below it, so a factor of 2 in amplitude or a swapped
harmonic would show. tests/noise.test takes the plan's formula 2 4kT NEF (1 + gm_load / gm_in + gm_p / gm_in)
/ gm_in at ictrl = 100 uA, with the gm of the operating point and NEF = 1.24 of MI1 from a .noise run of that
device alone, 3.19 nV/rtHz against 3.44 from the bench (within 20 %). The single NEF reads low because the
load's own NEF is near 3. The same file holds the per-device sum at ictrl = 0 and ss_hot given under Noise.

Sizing
------

``luzag size`` ranks the candidates of the plan (Noise at minimum gain) on the characterisation tables and
writes a sizing file for each under ``build/size``. The committed cells/vga.sizes.tcl stays the first cut
until the block is laid out again. The step refuses to run unless ``build/kernels/choice.tsv`` picks
constant ISigma, the one kernel it has cores for (design-review finding 6).

Each stage is an NMOS input pair into a diode-connected NMOS load pair with separate tails and PMOS sources
carrying half the sum of the tails into each output. Every modelled device is drawn in one of the tables'
finger widths, the pairs, sources and tails in 10 um and the loads in 2 um below 10 um of width and 5 um above,
and is read from the table of that width at its own current, VDS and VSB (doc/luzag.rst, The sizing model).
A stage's figures follow from them:

* gain = g1_in / (g1_load + gds_load + gds_in + gds_p), with gds_p divided by 1 + (g1_p + gds_p) R for a
  source degenerated by R,
* input noise = 2 (Sid_in + Sid_load + S_p) / g1_in^2, with S_p = Sid_p / (1 + g1_p R)^2 plus the resistor's
  4 k T / R share,
* one pole a stage, at its output conductance over the load's cgg and a quarter of the input pair's and
  source's cgg, plus 0.3 pF at the last output and the next input pair's cgg between stages,
* HD3 from the gain cell's series of ``luzag cancel``, the stages composed, at 0.5 Vpp differential output,
* supply current as the tails plus 0.85 mA for the variable stage's bias, control and common-mode loop and
  0.3 mA more for a fixed stage,
* headroom as VDS less the overdrive above the constant-current threshold (at least 0.1 V) of every tail,
  input device and source at both ends of the range at ss, 85 C and 3.0 V.

The cascade's input noise is the first stage's plus the second stage's divided by G1 squared, so the last
stage's load and source noise is referred through the whole gain (finding 19). The control map is affine in
ictrl with a constant sum of tails, and x_min and x_max are solved so that the worst corner reaches 12.6 dB
at the top and -3.4 dB at the bottom.

The candidates are the one-stage reference, the first cut with its input-tail offset raised so that its
minimum gain is -3.4 dB at its worst corner, and a fixed first stage of gain G1 = 2, 3 or 4 with equal tails of
0.4 mA ahead of one variable stage, with plain or rppd-degenerated sources and the load at L = 0.45 or 1 um.
Each of the twelve families is searched on a grid of two sums of tails and two load widths, and the best
candidate overall is refined twice in each of its sum, load width, first tail and input width by a factor of
1.15. A candidate that leaves any device out of saturation at ss, 85 C and 3.0 V, or draws over 5 mA at any
corner, is never picked. Among the rest the largest least margin over the binding rows and corners wins,
each margin taken as a fraction of its row.

Ranking
~~~~~~~

Figures from ``luzag size`` on a clean clone of commit 43cf6d2 pinned to 2 cores (after ``make kernels``), each
the worst of the five corners.

.. csv-table::
   :header: rank, candidate, max gain (dB), min gain (dB), bandwidth (MHz), HD3 (dBc), noise (nV/rtHz), supply (mA), least headroom (V)

   1, "G1 3, rppd, load L 1 um, sum 2.76 mA", 12.60 ff_cold, -3.40 ss_hot, 300.8 ss_hot, -41.6 ff_cold, 9.49 ss_hot, 4.83 tt, 0.019
   2, "G1 3, plain, load L 1 um, sum 2.40 mA", 12.60 ff_cold, -3.40 ss_hot, 406.4 ss_hot, -51.1 ff_cold, 11.81 ss_hot, 4.35 tt, 0.069
   3, "G1 3, rppd, load L 0.45 um, sum 1.60 mA", 12.60 ff_cold, -3.40 ss_hot, 315.5 ss_hot, -48.8 ff_cold, 12.50 ss_hot, 3.55 tt, 0.066
   4, "G1 3, plain, load L 0.45 um, sum 1.60 mA", 12.60 ff_cold, -3.40 ss_hot, 430.4 ss_hot, -48.7 ff_cold, 13.79 ss_hot, 3.55 tt, 0.069
   5, "G1 2, plain, load L 1 um, sum 2.40 mA", 12.60 ff_cold, -3.40 ss_hot, 373.6 ss_hot, -35.2 ff_cold, 12.13 ss_hot, 4.35 tt, 0.069
   6, "G1 2, rppd, load L 1 um, sum 2.40 mA", 12.60 ff_cold, -3.40 ss_hot, 279.6 ss_hot, -35.0 ff_cold, 10.69 ss_hot, 4.35 tt, 0.050
   7, "G1 2, rppd, load L 0.45 um, sum 2.40 mA", 12.60 ff_cold, -3.40 ss_hot, 305.1 ss_hot, -34.9 ff_cold, 12.91 ss_hot, 4.35 tt, 0.041
   8, "G1 2, plain, load L 0.45 um, sum 1.60 mA", 12.60 ff_cold, -3.40 ss_hot, 357.8 ss_hot, -52.7 fs, 18.84 ss_hot, 3.55 tt, 0.069
   9, "reference, one stage", 13.96 ff_cold, -3.40 ff_cold, 358.0 ss_hot, -54.1 ff_cold, 23.57 ss_hot, 3.12 tt, -0.166
   10, "G1 4, plain, load L 1 um", 12.60 ff_cold, -3.40 ss_hot, 372.7 ss_hot, -30.2 ff_cold, 11.57 ss_hot, 4.35 tt, -0.207
   11, "G1 4, rppd, load L 1 um", 12.60 ff_cold, -3.40 ss_hot, 261.5 ss_hot, -30.2 ff_cold, 10.08 ss_hot, 4.35 tt, -0.207
   12, "G1 4, plain, load L 0.45 um", 12.60 ff_cold, -3.40 sf, 393.9 ss_hot, -28.7 ff_cold, 14.03 ss_hot, 4.35 tt, -0.207
   13, "G1 4, rppd, load L 0.45 um", 12.60 ff_cold, -3.40 sf, 270.1 ss_hot, -28.6 ff_cold, 12.59 ss_hot, 4.35 tt, -0.207

Ranks 9 to 13 are out of saturation at ss, 85 C and 3.0 V at ictrl = 0, the first stage's load tail for G1 = 4
and the reference's load tail. With G1 = 2 the predicted HD3 misses the row. No candidate reaches the noise row
in prediction. The best, G1 = 3 with rppd sources and the load at L = 1 um, is predicted at 9.49 nV/rtHz at
ss_hot at ictrl = 0, with 4.83 mA at tt. The search is the first attempt's, run on the tables of one finger.

The reference on its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference's sizing file netlists as a whole block, and the same run of commit 43cf6d2 put it on the
project's benches at the five corners and at ss, 85 C and 3.0 V. Its load pair is drawn in three fingers of
2 um where the first cut has two of 3 um, a width the tables hold.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ss_hot, 3.0 V
   * - max gain (dB), predicted
     - 14.15
     - 14.31
     - 13.96
     - 14.35
     - 13.99
     -
   * - max gain (dB), gain bench
     - 13.90
     - 14.06
     - 13.68
     - 14.09
     - 13.75
     - 13.94
   * - min gain (dB), predicted
     - -3.86
     - -3.95
     - -3.40
     - -3.51
     - -4.14
     -
   * - min gain (dB), gain bench
     - -3.94
     - -4.20
     - -3.48
     - -3.63
     - -4.18
     - -5.25
   * - bandwidth (MHz), bw bench
     - 456.2
     - 391.1
     - 537.5
     - 441.6
     - 468.8
     - 390.5
   * - HD3 (dBc), hd bench
     - -55.07
     - -57.53
     - -51.73
     - -55.40
     - -54.79
     - -55.58
   * - noise at ictrl = 0 (nV/rtHz), noise bench
     - 20.04
     - 23.70
     - 15.86
     - 20.05
     - 19.97
     - 23.61
   * - supply current (mA), op bench
     - 3.12
     - 3.07
     - 3.17
     - 3.11
     - 3.12
     - 3.03
   * - load-tail margin at ictrl = 0 (V), op bench
     - 0.182
     - 0.116
     - 0.256
     - 0.181
     - 0.179
     - 0.070

Both gain ends are predicted within 0.28 dB at every corner, against 0.68 to 1.86 dB on the tables of one
finger width of the first attempt. The bench finds the load tail 0.070 V inside saturation at ss, 85 C and
3.0 V where the prediction puts it 0.166 V out.

.. list-table:: Output noise of the core devices at ictrl = 0 and tt
   :header-rows: 1

   * - devices
     - predicted (nV/rtHz each)
     - .noise (nV/rtHz each)
     - share of the core's output noise power in .noise
   * - ML1, ML2
     - 6.552
     - 6.593
     - 53.6 %
   * - MP1, MP2 with MPT1, MPT2
     - 5.737
     - 5.724
     - 40.4 %
   * - MI1, MI2
     - 2.215
     - 2.201
     - 6.0 %

Every device lies within 0.6 % of its .noise contribution, against 15 %. The .noise figures are of the schematic
in two-finger instances, summed over each device's instances.

The top candidate on its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top candidate's sizing file draws the whole block. A first stage of 40 um input pairs in 10 um fingers and
4 um loads in 2 um fingers at L = 0.45 um on tails of 9 fingers, 0.45 mA each, feeds the variable stage through
m1p and m1n. The variable stage has 40 um input pairs, 55 um loads in 5 um fingers at L = 1 um and a sum of
2.76 mA, steered by the first cut's map with an offset of 121 uA and a span of 15 times ictrl. The PMOS sources
of both stages drop 0.5 V across rppd resistors, the pb diode and the common-mode references included, so each
carries its share by width. Their whole fingers are rounded down, so that the trim sources of each common-mode
loop always carry current. Rounded to the nearest, the first stage's fixed sources carried 437 uA against its
450 uA tails, and its loop lost hold of m1p. An operating point of that drawing at tt put m1p at 2.39 V against
a 1.87 V reference, and the device check found the second stage's input pair at a VSB of 1.45 V, past the
tables. Each stage has a common-mode loop
drawn as the first cut's, around two stacked NMOS diodes in 2 um fingers sized from the tables for 1.85 V and
2.0 V at tt. The same run as the reference put it on the benches.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ss_hot, 3.0 V
   * - max gain (dB), predicted
     - 13.00
     - 13.25
     - 12.60
     - 13.13
     - 12.88
     -
   * - max gain (dB), gain bench
     - 12.11
     - 12.44
     - 11.58
     - 12.23
     - 12.01
     - 12.31
   * - min gain (dB), predicted
     - -3.91
     - -3.40
     - -4.62
     - -3.69
     - -4.11
     -
   * - min gain (dB), gain bench
     - -4.12
     - -3.56
     - -4.96
     - -3.92
     - -4.29
     - -3.90
   * - bandwidth (MHz), bw bench
     - 422.4
     - 352.9
     - 502.3
     - 413.8
     - 429.3
     - 305.3
   * - HD3 (dBc), hd bench
     - -52.66
     - -55.65
     - -50.56
     - -52.37
     - -53.11
     - -52.08
   * - noise at ictrl = 0 (nV/rtHz), noise bench
     - 8.58
     - 9.84
     - 7.29
     - 8.59
     - 8.55
     - 10.02
   * - supply current (mA), op bench
     - 4.61
     - 4.58
     - 4.64
     - 4.60
     - 4.61
     - 4.52
   * - load-tail margin at ictrl = 0 (V), op bench
     - 0.207
     - 0.223
     - 0.184
     - 0.223
     - 0.191
     - 0.211

On its schematic the candidate misses the maximum-gain row at ff_cold (11.58 dB against 12) and the noise row at
tt, ss_hot, sf and fs (8.55 to 10.02 nV/rtHz against 8). It meets the minimum gain, the bandwidth, the HD3 and
the supply rows at every corner and at ss, 85 C and 3.0 V. The minimum gain is predicted within 0.34 dB. The
maximum gain is predicted 0.81 to 1.02 dB high, a miss of the 1 dB tolerance at ff_cold, against 1.14 to
3.20 dB on the tables of one finger width of the first attempt. Every modelled device lies within its g1 goal
of the device check, and the control map of the schematic steers x to 0.562 at ictrl = 100 uA and tt (the
op check's currents of MI1 and ML1) where the model solved 0.591. The map's mirrors are drawn in fingers of the first cut, which the
model does not hold, and re-sizing the map from simulated gain ends is the next issue's work.

``build/size/headroom.tsv`` holds VDS less VDSAT of every device of the model, the tails, input pairs and
sources of each stage, at both ends of the range at ss, 85 C and 3.0 V. For the top candidate the thinnest is
the first stage's load tail at 0.019 V and the second stage's sources at 0.065 V, and the op bench reads the
second stage's load tail 0.211 V inside saturation there at ictrl = 0.

.. list-table:: Output noise of the devices at ictrl = 0 and tt (nV/rtHz each)
   :header-rows: 1

   * - devices
     - predicted
     - .noise
     - difference
     - share of these devices' output noise power in .noise
   * - ML1, ML2
     - 2.065
     - 2.087
     - -1.1 %
     - 36.6 %
   * - S1I1, S1I2
     - 1.849
     - 1.836
     - +0.7 %
     - 28.3 %
   * - S1L1, S1L2
     - 1.534
     - 1.523
     - +0.7 %
     - 19.5 %
   * - MP1, MP2 with MPT1, MPT2
     - 0.747
     - 0.896
     - -16.6 %, a listed miss
     - 6.9 %
   * - MI1, MI2
     - 0.860
     - 0.856
     - +0.4 %
     - 6.2 %
   * - S1P1, S1P2 with S1PT1, S1PT2
     - 0.538
     - 0.590
     - -8.9 %
     - 3.0 %

The shares leave out the rppd resistors and the bias and common-mode devices. The trim sources are not
degenerated, where the model degenerates the whole side current, which puts the second stage's sources 16.6 %
low, and the device check finds MP1 alone within 0.6 % of its drain noise.

Device check
~~~~~~~~~~~~

Each modelled device of the reference and the top candidate is read from the tables at its simulated current,
VDS and VSB at tt and both ends of the range, beside its simulated g1, gds and drain noise (doc/luzag.rst, The
sizing model). The goals are 3 % on g1, 15 % on gds and 10 % on drain noise. The same run of commit 43cf6d2
gave these worst devices.

.. list-table::
   :header-rows: 1

   * - candidate
     - worst g1
     - worst gds
     - worst drain noise
   * - reference
     - MI1, -0.2 % at ictrl = 0
     - MP1, +13.3 % at ictrl = 0
     - MI1, -1.7 % at ictrl = 100 uA
   * - top
     - MI1, -0.5 % at ictrl = 100 uA
     - S1P1 and S1P2, +16.2 % at both ends
     - MI1, -3.5 % at ictrl = 100 uA

Only the gds of the first stage's sources lies outside its goal. S1P1 sits at VDS 0.70 V, between the grid
points 0.6 and 1.0 V where gds still falls steeply, and it stands in tests/misses.txt with both figures. The
tables therefore account for none of the gain-end and noise errors above, which come from the circuit model
(the control map and the undegenerated trim sources).

Noise row, first recorded attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No candidate reaches the noise row. On the tables of one finger width and one instance width the best, G1 = 3
with rppd sources and the load at L = 1 um, was predicted at 10.14 nV/rtHz at ss_hot and ictrl = 0 and ran at
11.42 on its schematic there, with 4.79 mA (commit fe0beb2). The same search on the tables of one finger keeps
the same family at the top, predicted at 9.49 nV/rtHz at ss_hot, and it runs at 9.84 there and 10.02 at ss,
85 C and 3.0 V, with 4.64 mA at most (commit 43cf6d2). The reference is predicted at 23.57 nV/rtHz and runs at
23.70. The row stays in signoff/pending with this figure. The second attempt widens the search.

Budget
~~~~~~

``luzag size`` must end within 10 minutes on 2 cores. It took 417 s on a clean clone of commit 43cf6d2 pinned
to 2 cores (``taskset -c 2,3 tclsh bin/luzag size`` after ``make kernels``, a pool of one worker), the search and
ranking of 13 candidates, 37 ngspice runs each of the reference and the top candidate and the device check's
four runs each included.

Known misses
------------

The noise row misses at minimum gain after extraction, 31.86 nV/rtHz at ss_hot against 8, and stands in
signoff/pending with that figure. Only 50 uA flows in the input tail at ictrl = 0, where the output also clips
at 76 mVpp. Both follow from the small x(0) that the minimum-gain row needs with a single stage, and they are
the main work of the sizing step. The dB-linear stretch row misses by 5.6 dB with the affine control map.

Sign-off budget
---------------

``bash .ci/run`` on a clean clone of commit abd33ef, held to two cores with taskset, took 1738 s in all. The
tests took 7 s and the build of the schematic and layout 10 s. Of sign-off, the spec check took 1640 s and
the four faults 87 s. The run times of the extracted benches in that run were:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - each
     - in all
   * - hd
     - 35 (five corners and 30 Monte Carlo samples at tt)
     - 42 s on average, 106 s at the longest
     - 1461 s
   * - cmfb
     - 5
     - 114 s
     - 568 s
   * - hdrange
     - 1 (tt)
     - 446 s
     - 446 s
   * - gain
     - 15
     - 12 s
     - 183 s
   * - noise
     - 5
     - 20 s
     - 101 s
   * - op and bw
     - 25
     - 3 s
     - 64 s

The hd bench runs 11 cycles of 256 steps on a netlist of 200 transistors, one a finger with the dummies, and
2283 resistors. The 30 Monte Carlo samples of the hd2_mismatch row are already part of this run, so CI ends
in 29 minutes on two cores against the limit of 60. hdrange is the longest single run, and it runs at tt only
because eleven transients at each of five corners would add about 30 minutes of core time.
