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
     - differential input, DC coupled, common mode 1.65 V, specified from a source of 25 ohm per side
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
beside it for figures without a row). Every bench drives the inputs from 25 ohm per side, and a source of
higher impedance lowers the bandwidth through the gate capacitance of the input pair. DRC, LVS, PEX and all
four faults pass. The noise row misses at minimum gain, and every other binding row is met at all five corners.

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
2 cycles after 2 cycles of settling at 64 points a cycle. In the run of commit ec28ac5 HD3 at maximum gain is
-50.97 dBc at ff_cold, the worst corner, and -56.24 dBc at ss_hot, so the row holds with 9 dB to spare. The
long form of 8 cycles after 3 at 256 points a cycle gave -50.98 and -56.25 dBc in the run of commit abd33ef.
The compression leaves 0.494 to 0.497 Vpp of output.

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

Offset and rejection
~~~~~~~~~~~~~~~~~~~~

benches/offset.sp reads the differential output at zero input from an operating point at each end of the
control range and refers it to the input through the gain of a 1 Hz ac run. benches/cmrr.sp drives the input
once differentially and once in common mode at 10 MHz, and benches/psrr.sp puts a ripple on vdd at 1 and 10 MHz,
each at both ends of the range. Each prints its figure on a linear scale, in percent of the differential gain,
and in dB for the datasheet. A perfectly matched block gives no differential output for a common-mode input or
a supply ripple, so cmrr and the differential part of psrr mean something only under mismatch, and their rows
take 30 fixed-seed samples at tt. The common-mode part of psrr is a nominal figure held at every corner.

The specification sets no limit on these figures, so each row's limit is the design's own. It comes from the
hd2_mismatch row, which holds the block's even-order products at -50 dBc, and from the PA driver's input,
which the block drives DC coupled.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - reason
   * - offset_max_gain
     - offset_max_gain_mv, mean minus and plus three sigma
     - -14 to 14 mV
     - An input offset vos shifts the block's odd transfer and gives HD2 = 6 HD3 vos / A at input peak A.
       At maximum gain HD3 is -54.3 dBc and A is 51 mV, so each mV gives 0.0226 % of HD2, and 14 mV gives
       the 0.3162 % of hd2_mismatch.
   * - offset_min_gain
     - offset_min_gain_mv, mean minus and plus three sigma
     - -78 to 78 mV
     - The PA driver takes the output offset as its own input offset. 14 mV at the least maximum gain of the
       specification, 12 dB, is 56 mV at the output, and the same output offset through the greatest minimum
       gain, -3 dB, is 78 mV at the input.
   * - cmrr
     - cmrr_pct, the worse end, mean plus three sigma
     - 0.3162 %
     - A common-mode input as large as the differential one becomes a differential error no larger than the
       second harmonic that hd2_mismatch allows.
   * - psrr_dm
     - psrr_dm_pct, the worst end and frequency, mean plus three sigma
     - 0.3162 %
     - The same for a supply ripple as large as the differential input.
   * - psrr_cm
     - psrr_cm_pct, the worst end and frequency, at every corner
     - 100 %
     - The PA driver takes a common-mode ripple on the outputs as common mode and, held to the same 50 dB as
       cmrr, rejects it. At 100 % the ripple on the outputs is no larger than the output that the same ripple
       would give as a differential input, so it ends at least 50 dB below the signal.

The offset rows take the larger of mean plus and minus three sigma, since the offset has either sign. cmrr_db,
psrr_dm_db and psrr_cm_db are stretch rows that print the dB figures without a limit. After R+C extraction
(``bash .ci/run`` on a clean clone of commit ec28ac5):

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - status
   * - offset_max_gain
     - -6.29 to 6.99 mV (sigma 2.21 mV)
     - -14 to 14 mV
     - met
   * - offset_min_gain
     - -55.9 to 64.1 mV (sigma 20.0 mV)
     - -78 to 78 mV
     - met
   * - cmrr
     - 0.094 % (samples from 0.009 to 0.089 %)
     - 0.3162 %
     - met
   * - cmrr_db
     - 61.0 to 80.9 dB over the samples
     - none
     - printed
   * - psrr_dm
     - 0.652 % (samples from 0.072 to 0.868 %)
     - 0.3162 %
     - missed
   * - psrr_dm_db
     - 41.2 to 62.8 dB over the samples
     - none
     - printed
   * - psrr_cm
     - 69.9 % at ss_hot, 39.3 % at ff_cold, 48.5 % at tt
     - 100 %
     - met
   * - psrr_cm_db
     - 3.1 dB at ss_hot to 8.1 dB at ff_cold
     - none
     - printed

The first cut misses psrr_dm, 0.652 % at tt in the CI run of ec28ac5. Like every own row with a limit it is
gated, so sign-off fails the spec item on it, and the miss stands in signoff/pending as vga:spec:psrr_dm with
its figure until the block meets it. Its worst point is minimum gain, where the common-mode part is
largest (48.5 % of the differential gain at tt and 69.9 % at ss_hot at 10 MHz, against 4.7 to 6.1 % at
maximum gain).
The mismatch of the load pair and the PMOS sources turns part of that common-mode ripple into a differential
output, and the differential gain it is held against is smallest there. The PMOS sources are mirrored 40 times
from the gate line pb, whose reference branch lets vdd through the output conductance of MNB, so a ripple moves
their current. The common-mode loop, kept to a low loop gain for its phase margin (Common-mode feedback),
removes only part of it. tests/psrr.test computes this path in closed form from the operating point at
ictrl = 0 and tt, 16.5 % against the bench's 17.9 % at 1 MHz.
The fix is planned on pb in the third attempt of ``luzag size``, whose sources' bias line is to hold vdd out
of the mirror's reference branch.

HD2 and the offset
^^^^^^^^^^^^^^^^^^

Design-review finding 9 took HD2 under mismatch to follow the offset. tests/hd2offset.test checks the slope
above against 6 HD3 vos / A within 10 % for an applied offset of 2 mV of either sign, and sets the HD2 that the
offset predicts beside the hd bench under the same seeds 1 to 30 on the schematic at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - offset at maximum gain, larger of mean plus and minus three sigma
     - 7.39 mV
     - 6.99 mV
   * - HD2 that this offset gives at 0.0226 % per mV
     - 0.167 %
     - 0.158 %
   * - HD2 of the hd bench, mean plus three sigma
     - 0.098 %
     - 0.065 %

The extracted column comes from the offset_max_gain and hd2_mismatch rows of the run above. The offset
overstates HD2 by 1.7 times on the schematic and 2.4 times after extraction. The input-referred offset sums
the offsets of the input pair, the load pair and the PMOS sources, while HD2 depends on where each pair sits on
its own curve, so samples of equal offset differ in HD2. Seed 4 has an offset of 0.03 mV and HD2 of 0.068 %,
seed 13 has 6.2 mV and 0.033 %. An offset row drawn from HD2 through the slope is therefore conservative, and
the hd2_mismatch row remains the one that holds HD2.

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
   * - offset
     - a planted current of 2 uA into outp, and a larger load resistor on outp
     - plus 2 uA over gm and minus 10 mV over the gain at each end, and no figure for a gain below 0.001, open
       outputs, a missing vss port or a missing cell file (tests/offset.test)
   * - cmrr
     - a pair whose imbalance is larger at maximum gain, and one whose negative imbalance is larger at minimum
       gain
     - the worse end either way round in percent and dB, 200 dB for a common-mode gain under the floor of 1e-10
       and 199.83 dB just above it, and no figure for a gain below 0.001 or open outputs (tests/offset.test)
   * - psrr
     - outputs that carry vdd through a 1 kohm and 50 pF high-pass or low-pass, worst at maximum gain and
       10 MHz in one and at minimum gain and 1 MHz in the other
     - each of the twelve figures within 1e-4 of the closed form, the 200 dB floor on both sides, and no figure
       for a gain below 1e-3, an output under a quarter of the gain, an open output or a cell ngspice cannot
       read (tests/psrr.test)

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

The offset, cmrr and psrr benches are compared with hand calculations on the schematic at tt. The kit's
mismatch terms for the hv devices are in sg13g2_moshv_mismatch.lib (threshold 7 mV um for sg13_hv_nmos and
4.5 mV um for sg13_hv_pmos, mobility 0.5 and 0.4 % um, width and length errors of 3 nm), and
sg13g2_moshv_mod_mismatch.lib scales the threshold and mobility terms with the gate area of an instance and
draws the width and length errors once an instance. The process specification (SG13G2_os_process_spec.pdf,
section A.am) describes the matching measurement but gives no values for the hv devices. tests/offset.test sums
each output device's current error from these terms at its operating point, with the current's sensitivity to
3 nm of length and width from one-instance copies at the same bias, and gets an offset sigma of 2.48 mV at
maximum gain and 24.26 mV at minimum gain, against 2.44 and 24.32 mV from 30 samples of the bench (within 35 %,
which 30 samples need). The length error is as large as the threshold term at L = 0.45 um, and a form that
takes the current as 1/L reads 27 % low. The same file computes each of three samples' cmrr from that
sample's own gm, gmb and gds differences and the swings they see. The tail follows 0.83 of the common-mode
input through the body effect, whatever its admittance, so the drain-source swing of the input pair and its gds
mismatch count as much as its gm mismatch. The six figures lie within 18 % of the bench, inside the test's band
of 35 %, and half or twice the hand figure falls outside it. tests/psrr.test computes the common-mode part at
1 MHz and ictrl = 0 in closed form along the path given under Offset and rejection.

Sizing
------

``luzag size`` searches two-stage candidates on the characterisation tables, closes the top one on its
schematic and writes a sizing file for each under ``build/size``. The committed cells/vga.sizes.tcl stays the
first cut until the block is laid out again. The step refuses to run unless ``build/kernels/choice.tsv`` picks
constant ISigma, the one kernel it has cores for (design-review finding 6).

Each candidate is a fixed first stage of gain G1 ahead of one variable stage. A stage is an NMOS input pair
into a diode-connected NMOS load pair with separate tails and PMOS sources carrying half the sum of the tails
into each output, and a common-mode loop drawn as the first cut's around two stacked NMOS diodes. The bias,
the control map and both loops are drawn with the candidate and read from the same tables (doc/luzag.rst,
Drawn bias), so the supply current is the sum of the candidate's own branches and both 100 uA ports at each
corner. Every device is drawn in whole fingers of a width the tables hold.

A stage's figures follow from its devices, each read at its own current, VDS and VSB:

* gain = g1_in / (g1_load + gds_load + gds_in + gds_p), with gds_p divided by 1 + (g1_p + gds_p) R for a
  source degenerated by R,
* input noise = 2 (Sid_in + Sid_load + S_p) / g1_in^2, with S_p = Sid_p / (1 + g1_p R)^2 plus the resistor's
  4 k T / R share,
* one pole a stage, at its output conductance over every capacitance on its output, the diode load's cgg
  less its cdg with its drain junction, the drain junction and cgd of the input pair and both sources, the
  loop's sense gate, and either the 0.3 pF load or the next input pair's cgg with its cgd at the Miller
  factor of the next stage's gain (doc/luzag.rst, Node capacitance),
* HD3 from the gain cell's series of ``luzag cancel``, the stages composed, at 0.5 Vpp differential output,
* headroom as VDS less the overdrive above the constant-current threshold (at least 0.1 V) of every tail,
  input device, source and trim at both ends of the range at ss, 85 C and 3.0 V.

The cascade's input noise is the first stage's plus the second stage's divided by G1 squared (finding 19).
The noise row is held at each corner on that input noise, referred through the corner's own predicted gain at
every control point, never through the -3 dB of the row (finding 22).

Rows and guard bands
~~~~~~~~~~~~~~~~~~~~

The binding rows, their limits and the corners come from a limits file, by default signoff/vga.limits.toml
(``-limits FILE``, doc/luzag.rst, Limits files). Each predicted row is held inside its limit by its guard
band, the model's largest error in the unsafe sense, and by at least 0.5 dB on each gain end. The guards come
from lib/luzag/guards.tsv (``-guards FILE``), a copy of the file that ``luzag predict`` writes from its
generated set (doc/luzag.rst, Guards). The copy now holds the guards of the run of ``luzag predict`` on commit
a7da600, each the model's largest error in its unsafe sense over the 40 sizings and three corners of that run
(doc/luzag.rst, Prediction, Results). The second attempt below ran with constant guards taken on the reference
and the top candidate of the run of commit 43cf6d2.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - guard from the set of a7da600
     - held at
     - guard of the second attempt
     - held at
   * - max_gain
     - at least 12 dB
     - 1.013 dB, s39 at ff_cold
     - 13.013 dB
     - 1.02 dB
     - 13.02 dB
   * - min_gain
     - at most -3 dB
     - 0.5 dB, the least a gain end keeps, over a credit of 0.002 dB
     - -3.5 dB
     - 0.5 dB
     - -3.5 dB
   * - bandwidth
     - at least 250 MHz
     - 9.626 %, s25 at ss_hot
     - 274.1 MHz
     - 0 %
     - 250 MHz
   * - hd3
     - at most -40 dBc
     - 14.701 dB, s16 at tt
     - -54.70 dBc
     - 2.37 dB
     - -42.37 dBc
   * - noise
     - at most 8 nV/rtHz
     - 7.642 %, s39 at ff_cold
     - 7.432 nV/rtHz
     - 3.7 %
     - 7.715 nV/rtHz
   * - supply_current
     - at most 5 mA
     - 0.497 %, s05 at ff_cold
     - 4.975 mA
     - 0 %
     - 5 mA

The control map is solved so that the worst corner reaches the guarded gain ends, 13.02 dB at the top of the
range and -3.5 dB at the bottom in the second attempt. Under the guards of the set of commit b759828, HD3
16.69 dB, the CI run of commit 3334c6e kept g3.25_rppd_l2.0-2.0_t600_i175_s2.90_i45_w100_v1.95-1.97, which
after two correction passes holds five binding rows on its schematic and misses the bandwidth, 242.1 MHz at
ss, 85 C and 3.0 V, which signoff/pending holds under luzag:size.

Search
~~~~~~

The grid holds 162 families, G1 from 2 to 4 in steps of 0.25, PMOS sources plain or rppd-degenerated and
each stage's load at L = 0.45, 1 or 2 um, and 64 points in each family, two values of each variable below.
Its 10368 candidates are each judged at the two ends of the range, and the run prints its progress at every
tenth of the grid.

.. list-table::
   :header-rows: 1

   * - variable
     - grid values
     - refinement step
   * - first stage's tails, each
     - 0.4 and 0.55 mA
     - 50 uA
   * - first stage's input width
     - 70 and 140 um
     - times 1.25
   * - first stage's output common mode
     - 1.85 and 1.95 V
     - 0.05 V
   * - second stage's sum of tails
     - 2.5 and 2.9 mA
     - times 1.08
   * - second stage's input width
     - 25 and 45 um
     - times 1.25
   * - second stage's load width
     - 1.5 and 2.5 times 20 um times its L
     - times 1.15
   * - second stage's output common mode
     - set from headroom at ss, 85 C and 3.0 V
     - 0.05 V

The best candidates of the four best families are then refined on their drawn bias, each variable moved one
step both ways twice, 112 candidates in all. The reference and the best twenty are evaluated at all eleven
control points. A candidate that leaves any device out of saturation at ss, 85 C and 3.0 V, asks a
common-mode loop's trims for less than a quarter or more than 1.75 times their balance current, or draws more
than its guarded supply at any corner is never picked. Among the rest the largest least margin over the
guarded rows and corners wins, each margin taken as a fraction of its guarded limit.

Closure on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The top candidate runs the benches of the binding rows (gain, bw, op, noise and hd) at the five corners and at
ss, 85 C and 3.0 V. Where a gain end misses its row, or the minimum gain lies more than 0.3 dB below its row
while the noise row misses, the model's target for that end moves by the simulated distance, the map is
solved and drawn again and the benches run again, at most three passes, each printed. Each mirror of the map
is drawn in whole fingers of one finger width, and the offset device MTI0 has at least 35 fingers of its
diode MRO, a step of at most 0.24 dB at minimum gain (finding 24). A pass replaces the kept one only if it
holds every binding row the kept one holds. The kept pass then runs cmfb and hdrange, the device
contributions, the device check, the hd bench under 30 fixed-seed mismatch samples at tt and the largest
output at HD3 = -40 dBc. The reference runs every bench once, in a process of its own while the search goes on.

Results
~~~~~~~

Figures from ``luzag size`` on a clean clone of commit 7283318 pinned to 2 cores (``taskset -c 2,3 tclsh
bin/luzag size`` after ``make kernels``). In all 10480 candidates were searched, 10368 on the grid, of which 7050
were feasible, and 112 in refinement.

.. csv-table:: Ranking, each figure the worst of the five corners
   :header: rank, candidate, max gain (dB), min gain (dB), bandwidth (MHz), HD3 (dBc), noise (nV/rtHz), supply (mA), least headroom (V)

   1, "G1 3.5, rppd, loads L 1 and 2 um, sum 2.90 mA", 13.13, -3.60, 255.9, -52.2, 7.59, 4.87, 0.067
   2, "G1 3.25, rppd, loads L 1 and 2 um, sum 2.90 mA", 13.13, -3.60, 255.9, -52.2, 7.59, 4.87, 0.067
   3, "G1 3, rppd, loads L 1 and 2 um, sum 2.69 mA", 13.15, -3.71, 264.0, -49.5, 7.63, 4.68, 0.031
   4, "G1 3.75, rppd, loads L 1 and 2 um, sum 2.90 mA", 13.26, -3.58, 254.3, -59.6, 7.64, 4.87, 0.031
   5, "G1 4, rppd, loads L 1 and 2 um, sum 2.90 mA", 13.07, -3.60, 240.2, -45.1, 7.89, 4.88, 0.031
   21, "reference, one stage", 13.95, -3.50, 374.2, -54.1, 24.00, 3.23, -0.166

The first stage's load is solved for G1 at tt and drawn in whole 5 um fingers, so ranks 1 and 2 draw the same
circuit. The twenty best are all of rppd families. From rank 5 on each candidate misses the guarded noise row
in prediction, some the bandwidth row too, and the reference leaves its load tail out of saturation at ss,
85 C and 3.0 V.

The kept candidate
~~~~~~~~~~~~~~~~~~

The top candidate needed no correction pass, and pass 0 is kept.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - size
   * - S1I1, S1I2
     - first stage's input pair
     - 17 x 10 um / 0.45 um
   * - S1L1, S1L2
     - first stage's load pair
     - 4 x 5 um / 1 um
   * - S1TI, S1TL
     - first stage's input and load tails, 550 uA each
     - 11 x 10 um / 1 um
   * - S1P1, S1P2 with RS1P1, RS1P2
     - first stage's sources, 475 uA each over 1.05 kohm of rppd
     - 19 x 10 um / 1 um
   * - S1PT1, S1PT2
     - first stage's common-mode trims
     - 2 x 10 um / 1 um
   * - MI1, MI2
     - second stage's input pair
     - 4 x 10 um / 0.45 um
   * - ML1, ML2
     - second stage's load pair
     - 23 x 5 um / 2 um
   * - MP1, MP2 with RMP1, RMP2
     - second stage's sources, 1.3 mA each over 386 ohm of rppd
     - 52 x 10 um / 1 um
   * - MPT1, MPT2
     - second stage's common-mode trims
     - 7 x 10 um / 1 um
   * - MNA, MPA, MPF, MRO, MTI0
     - offset of the input tail, 89.6 uA, through a 16-finger PMOS diode at L = 2 um and a 3-finger 2 um diode
     - 1, 16, 2, 3 and 43 fingers
   * - MCD, MTC, MCS
     - control copies, 16 times ictrl into the input tail and half of ictrl out of nl
     - 2, 32 and 1 fingers
   * - MPL, MDL, MTL
     - load tail, 32 times the 87.5 uA of MPL less half of ictrl
     - 28, 2 and 64 fingers

The sum of the tails is 2.89 mA over the whole range, and x = I_in / (I_in + I_load) runs from 0.031 to 0.585.

.. list-table:: Binding rows on the schematic, pass 0
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ss_hot, 3.0 V
     - worst margin
   * - max gain (dB), at least 12
     - 13.50
     - 13.78
     - 13.21
     - 13.53
     - 13.45
     - 13.81
     - 1.21 dB at ff_cold
   * - min gain (dB), at most -3
     - -4.09
     - -3.67
     - -4.50
     - -3.98
     - -4.20
     - -3.81
     - 0.67 dB at ss_hot
   * - bandwidth (MHz), at least 250
     - 331.0
     - 285.3
     - 385.4
     - 328.1
     - 334.0
     - 272.4
     - 8.9 % at ss_hot, 3.0 V
   * - HD3 (dBc), at most -40
     - -49.01
     - -52.17
     - -45.34
     - -49.20
     - -48.80
     - -50.32
     - 5.34 dB at ff_cold
   * - noise (nV/rtHz), at most 8
     - 6.71
     - 7.79
     - 5.51
     - 6.73
     - 6.68
     - 7.86
     - 1.8 % at ss_hot, 3.0 V
   * - supply current (mA), at most 5
     - 4.79
     - 4.75
     - 4.84
     - 4.79
     - 4.80
     - 4.70
     - 3.3 % at ff_cold

The kept candidate meets all six binding rows at every corner and at ss, 85 C and 3.0 V. The noise is worst
at minimum gain, 7.86 nV/rtHz, where at maximum gain it is 4.24 nV/rtHz. The op bench keeps the second
stage's load tail 0.161 V inside saturation at ss, 85 C and 3.0 V and ictrl = 0, its thinnest tail.

The cmfb bench puts the common-mode step's overshoot at 28.0 % and the loop's peaking at 3.52 dB at ss_hot,
and 23.5 % and 3.18 dB at ss, 85 C and 3.0 V, against the own rows cm_overshoot (at most 20 %) and cm_peaking
(at most 3 dB). The sizing step does not hold those rows, and a layout of this candidate would miss them in
sign-off as it stands (Known misses).

Model error
~~~~~~~~~~~

Before any correction, the model's figures against the benches on the schematic, predicted less simulated:

.. list-table::
   :header-rows: 1

   * - row
     - kept candidate, worst of five corners
     - reference, worst of five corners
     - sense
   * - max gain
     - -0.09 dB at ss_hot
     - +0.28 dB at ff_cold
     - the candidate's is safe, the reference's unsafe
   * - min gain
     - +0.08 dB at ss_hot
     - +0.26 dB at ss_hot
     - safe
   * - bandwidth
     - -14.0 % at ff_cold
     - -7.9 % at ff_cold
     - safe
   * - HD3
     - -7.43 dB at sf
     - -3.04 dB at ss_hot
     - unsafe
   * - noise
     - -4.5 % at ff_cold
     - -1.4 % at ff_cold
     - unsafe
   * - supply current
     - +0.6 % at ff_cold
     - +1.9 % at ff_cold
     - safe

Both gain ends are predicted within 0.09 dB on the drawn map, against 0.81 to 1.02 dB of the first attempt's
top candidate, whose map was the first cut's. HD3 is predicted 6.8 to 7.4 dB low on the two-stage candidate,
past its 2.37 dB guard, and the noise 4.5 % low at ff_cold, past its 3.7 % guard. Both are this run's errors
in the unsafe sense, and they are the guards of the next run.

.. list-table:: Output noise of the core devices at ictrl = 0 and tt, kept candidate
   :header-rows: 1

   * - devices
     - predicted (nV/rtHz each)
     - .noise (nV/rtHz each)
     - share of these devices' output noise power in .noise
   * - ML1, ML2
     - 1.834
     - 1.836
     - 48.5 %
   * - S1I1, S1I2
     - 1.086
     - 1.168
     - 19.6 %
   * - MP1, MP2 with MPT1, MPT2
     - 1.085
     - 1.030
     - 15.2 %
   * - MI1, MI2
     - 0.740
     - 0.764
     - 8.4 %
   * - S1L1, S1L2
     - 0.613
     - 0.659
     - 6.2 %
   * - S1P1, S1P2 with S1PT1, S1PT2
     - 0.412
     - 0.377
     - 2.0 %

The second stage's load pair gives half the core's output noise power at minimum gain, where the small x
leaves the input pair 3.1 % of the sum. The shares leave out the rppd resistors and the bias devices, which
give the rest of the 4.19 nV/rtHz at the output.

Largest output
~~~~~~~~~~~~~~

benches/hdlimit.sp finds the differential output at which HD3 reaches -40 dBc at each control point of the
kept candidate at tt (finding 20).

.. list-table::
   :header-rows: 1

   * - ictrl (uA)
     - output (Vpp)
     - input (mVpp)
   * - 0
     - 0.0199
     - 32.6
   * - 10
     - 0.0566
     - 49.2
   * - 20
     - 0.0957
     - 60.3
   * - 30
     - 0.139
     - 70.8
   * - 40
     - 0.187
     - 80.7
   * - 50
     - 0.245
     - 91.7
   * - 60
     - 0.317
     - 104.9
   * - 70
     - 0.416
     - 123.3
   * - 80
     - 0.578
     - 153.9
   * - 90
     - 0.956
     - 228.9
   * - 100
     - 0.807
     - 167.1

At minimum gain the candidate clips at 19.8 mVpp of output, below the first cut's 25.8 mVpp, because the first
stage amplifies the input ahead of the variable stage's small input tail. No binding row holds this figure.

Mismatch
~~~~~~~~

The hd bench under 30 fixed-seed mismatch samples at tt (doc/luzag.rst, Mismatch samples) gives HD2 a mean of
0.201 % and a mean plus three sigma of 0.752 %, from 0.0072 to 0.650 %, against the stretch row hd2_mismatch of
0.3162 %. HD3 has a mean of -48.79 dBc and a mean plus three sigma of -43.42 dBc. The first cut's schematic
gives 0.0982 % on the same statistic. The variable stage's 40 um input pair and its first stage's gain ahead of
it are the likely cause, and the sizing step does not size for the stretch row.

The reference on its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is the first cut with its input-tail offset MTI0 raised so that its minimum gain sits at the
guarded -3.5 dB at its worst corner, and its load pair redrawn in three fingers of 2 um, a width the tables
hold. Its supply current is modelled on the first cut's own bias.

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
     - 13.95
     - 14.35
     - 13.99
     -
   * - max gain (dB), gain bench
     - 13.89
     - 14.06
     - 13.68
     - 14.08
     - 13.75
     - 13.94
   * - min gain (dB), predicted
     - -3.96
     - -4.05
     - -3.50
     - -3.61
     - -4.24
     -
   * - min gain (dB), gain bench
     - -4.04
     - -4.31
     - -3.58
     - -3.74
     - -4.29
     - -5.36
   * - noise (nV/rtHz), noise bench
     - 20.28
     - 23.99
     - 16.03
     - 20.29
     - 20.20
     - 23.89
   * - supply current (mA), predicted
     - 3.15
     - 3.09
     - 3.23
     - 3.14
     - 3.17
     -
   * - supply current (mA), op bench
     - 3.12
     - 3.07
     - 3.17
     - 3.11
     - 3.12
     - 3.03

The bench keeps the reference's load tail 0.071 V inside saturation at ss, 85 C and 3.0 V where the
prediction puts it 0.166 V out, so the reference is never picked. Its core devices lie within 1.8 % of their
.noise contributions at ictrl = 0 and tt.

Device check
~~~~~~~~~~~~

Each modelled device of the reference and the kept candidate is read from the tables at its simulated current,
VDS and VSB at tt and both ends of the range, beside its simulated g1, gds and drain noise (doc/luzag.rst,
Device check). The goals are 3 % on g1, 15 % on gds and 10 % on drain noise.

.. list-table::
   :header-rows: 1

   * - candidate
     - worst g1
     - worst gds
     - worst drain noise
   * - reference
     - MI1, -0.2 % at ictrl = 0
     - MP1, +13.5 % at ictrl = 0
     - MI1, -1.7 % at ictrl = 100 uA
   * - kept candidate
     - MI1, -0.1 % at ictrl = 100 uA
     - MP1, +10.3 % at ictrl = 0
     - MI1, -3.3 % at ictrl = 100 uA

Every modelled device lies within its goals.

Noise row, second recorded attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempt's best candidate ran at 9.84 nV/rtHz at ss_hot and 10.02 at ss, 85 C and 3.0 V on its
schematic (commit 43cf6d2). The second attempt's kept candidate runs at 7.86 nV/rtHz at ss, 85 C and 3.0 V
and 7.79 at ss_hot on its schematic, inside the row of 8, with every other binding row met, and the candidate
kept on the refined VDS grid runs at 7.76 and 7.68 (Run on the refined VDS grid). The row stays in
signoff/pending until the block is laid out on these sizes and signed off after extraction.

Run on the refined VDS grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables of the refined VDS grid (doc/characterise.rst, VDS grid) move the search. ``luzag size`` on a clean
clone of commit e5a4bcf (``taskset -c 0,1``, 408 s) searched 10480 candidates, 7103 of the grid's feasible, and
kept g3.00_rppd_l1.0-2.0_t600_i218.8_s2.90_i45_w115_v1.9-1.97 after 0 correction passes. It differs from the
candidate above in G1 3.00 for 3.50 and a first tail of 600 uA. On its schematic it meets every binding row:

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - margin
   * - max_gain
     - 13.31 dB
     - ff_cold
     - 1.31 dB
   * - min_gain
     - -3.63 dB
     - ss_hot
     - 0.63 dB
   * - bandwidth
     - 270.8 MHz
     - ss, 85 C, 3.0 V
     - 8.3 %
   * - hd3
     - -40.60 dBc
     - ff_cold
     - 0.60 dB
   * - noise
     - 7.757 nV/rtHz
     - ss, 85 C, 3.0 V
     - 3.0 %
   * - supply_current
     - 4.924 mA
     - ff_cold
     - 1.5 %

The model's error before correction, predicted less simulated over the five corners, is -0.05 to -0.06 dB on
the maximum gain, +0.02 to +0.03 dB on the minimum gain, -11.6 to -15.2 % on the bandwidth, -3.9 to -4.5 dB on
HD3, -2.1 to -4.3 % on the noise and +0.3 to +0.4 % on the supply current. HD3 and the noise stay past their
guards of 2.37 dB and 3.7 % at some corner, though the HD3 error is 3 dB less than on the earlier grid. The
device check finds every device inside its goals, the worst gds ML1 at +3.6 % and the reference's MP1 at
+7.9 %. The candidate misses the own rows cm_overshoot, 47.2 %, and cm_peaking, 5.31 dB, at ss_hot, and
hd2_mismatch, 0.795 % as mean plus three sigma of 30 samples at tt. Its largest output at HD3 = -40 dBc runs
from 0.023 Vpp at ictrl = 0 to 0.98 Vpp at 90 uA and 0.64 Vpp at 100 uA.

Budget
~~~~~~

``luzag size`` took 408 s on the refined grid at commit e5a4bcf and 385 s on a clean clone of commit fbd37f9 (``taskset -c 2,3 tclsh bin/luzag size`` after
``make kernels``). The search took 150 s and the kept candidate's benches at every corner a further 87 s, and
the 30 mismatch samples of the hd bench, the largest-output search and the device check took the rest. On
commit 7283318, with the long forms of the hd and cmfb benches, it took 628 s, over the README's limit, of
which the mismatch samples, the largest-output search and the device check took 329 s. The short forms
(Sign-off budget) change the kept candidate's HD3 by at most 0.01 dB, its hd2_mismatch figure from 0.752 to
0.753 % and its common-mode overshoot at ss_hot to 28.2 %.

Known misses
------------

The noise row misses at minimum gain after extraction of the first cut, 31.86 nV/rtHz at ss_hot against 8, and
stands in signoff/pending with that figure. Only 50 uA flows in the input tail at ictrl = 0, where the output
also clips at 76 mVpp. The sizing step's kept candidate meets the row on its schematic (Sizing) and is not laid
out yet. On its schematic the candidate kept on the refined VDS grid misses the own rows cm_overshoot and
cm_peaking at ss_hot, 47.2 % and 5.31 dB, and the stretch row hd2_mismatch, 0.795 %, none of which the sizing
step holds. The dB-linear stretch row misses by 5.6 dB with the affine control map. The differential part of
psrr misses its own limit (Offset and rejection).

Sign-off budget
---------------

Sign-off runs the hd, hdrange and cmfb benches in a short form. benches/hd.sp and hdrange.sp take 64 points a
cycle over 2 settling and 2 measured cycles, where the long form took 256 points over 3 and 8. On the schematic
at every corner and under two mismatch seeds the output common mode is 0.5 to 0.9 mV off in the first cycle of
the tone, 2 to 4 uV off in the second and settled in the third, so HD2 and HD3 are settled from the second
cycle on. At 64 points ``linearize`` alone reads HD3 0.07 dB low against a known polynomial, so it only makes
the grid and a cubic ``interpolate`` fills it. benches/cmfb.sp keeps both ends of the range and its step and
supply events, on a transient of 0.95 us in place of 2.5 us, with each final value the mean of the last 100 ns
before the next event. tests/shortform.test holds each short form against its long form (tests/cases/hd_long.sp,
hdrange_long.sp and cmfb_long.sp) on the schematic at tt and ss_hot. The figures below come from its runs on
the benches of commit fbd37f9:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, long
     - tt, short
     - ss_hot, long
     - ss_hot, short
   * - hd3_dbc
     - -54.2733
     - -54.2772
     - -56.5346
     - -56.5266
   * - hd2_dbc, mismatch seed 1
     - -70.232
     - -70.232
     - -72.793
     - -72.776
   * - hd3_worst_dbc of hdrange
     - -10.1938
     - -10.1874
     - not run
     - not run
   * - cm_settle_ns
     - 77.285
     - 77.285
     - 84.110
     - 84.091
   * - cm_supply_shift_mv
     - 37.376
     - 37.376
     - 91.001
     - 91.001
   * - cm_supply_peak_mv
     - 74.783
     - 74.784
     - 110.12
     - 110.12
   * - cm_supply_settle_ns
     - 114.33
     - 114.26
     - 100.59
     - 100.56

The first cut's common-mode step does not overshoot and its loop does not peak, so cm_overshoot_pct and
cm_peaking_db read 0 in both forms. Where the long form's figure lies below a tenth of its row's limit, the test
compares within a hundredth of the limit, 0.2 points and 0.03 dB, and elsewhere within 10 %.

``bash .ci/run`` on a clean clone of commit ec28ac5, held to two cores with taskset, took 1604 s (26 min 44 s) in all. The
spec check of sign-off took 622 s and the eight faults 86 s. Before the short forms, on a clean clone of commit
f4a6d80 and without the offset, cmrr and psrr benches, the whole run took 2779 s and the spec check 1620 s.
The run times of the extracted benches, as core seconds from each run's deck to its log, were:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - each, ec28ac5
     - in all, ec28ac5
     - in all, f4a6d80
   * - hd
     - 35
     - 5.9 s, 14 s at the longest
     - 207 s
     - 1471 s
   * - cmfb
     - 5
     - 47 s
     - 236 s
     - 536 s
   * - hdrange
     - 1 (tt)
     - 61 s
     - 61 s
     - 439 s
   * - gain
     - 15
     - 12 s
     - 178 s
     - 179 s
   * - noise
     - 5
     - 19 s
     - 95 s
     - 98 s
   * - op and bw
     - 25
     - 2.5 s
     - 62 s
     - 63 s
   * - offset
     - 30 (tt)
     - 3.4 s
     - 103 s
     - not built
   * - cmrr
     - 30 (tt)
     - 3.6 s
     - 108 s
     - not built
   * - psrr
     - 35 (five corners and 30 samples at tt)
     - 4.8 s
     - 168 s
     - not built
   * - all
     - 211
     - 
     - 1218 s
     - 2786 s

The 30 Monte Carlo samples of hd2_mismatch, offset_max_gain, offset_min_gain, cmrr and psrr_dm run at tt, and
every other row at the five corners. hdrange runs at tt only, because no row holds HD3 below maximum gain and
the datasheet prints it as a typical curve.
