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
