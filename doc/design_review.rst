Design review findings
======================

The review of the plan before any design work found eleven faults, listed in the
project's shared design review with the figures the reviewers measured on an ideal-tail first cut. This table
keeps each finding with the test or run of this repository that covers it. A finding whose test is not built
yet says so, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Equal overdrive does not cancel HD3 at a gain of 4.7
     - With both pairs at 0.4 V overdrive and unequal tails the load sees 4.7 times the normalised swing,
       about -39 dBc at tt and -35 dBc at ff_cold against the -40 dBc row.
     - blocks hd3
     - Tails equal at maximum gain. The first cut puts x = 0.51 at ictrl = 100 uA.
     - benches/hd.sp drives each corner for 0.5 Vpp of differential output at maximum gain and prints
       hd3_dbc, which sign-off holds at all five corners on the extracted netlist (worst -50.98 dBc at
       ff_cold). tests/hd.test compares it at tt with the HD3 of a polynomial fitted to the DC transfer.
   * - 2
     - A symmetric control map fixes the minimum gain at 0 dB
     - x(0) = 1 - x(100 uA) gives unity gain at ictrl = 0 when k_in / k_load is matched to the top.
     - blocks min_gain
     - An offset into each tail and a span. The first cut has I_in = 50 uA + 11 ictrl and
       I_load = 11 (200 uA - ictrl), so x(0) = 0.022 and x(100 uA) = 0.51, whose sum is 0.53.
     - tests/controlmap.test takes x at both ends from the mirror ratios of the sizing file, checks that
       x(0) + x(100 uA) is far from 1 and that the tails are equal at the top, and compares x at the top with
       the simulated tail currents. benches/gain.sp prints min_gain_db at ictrl = 0 at all five corners in
       sign-off.
   * - 3
     - Output conductance and body effect take the gain margin
     - At L = 0.45 um the gds sum is a fifth of gm_load, so the square law overstates the gain by
       about 1.8 dB.
     - blocks max_gain
     - Gain from gm and every gds at each device's own bias.
     - doc/vga.rst compares the hand calculation from the operating point with benches/gain.sp at tt.
       luzag characterise writes gds at every bias point with VSB up to 1.2 V (doc/characterise.rst).
       luzag predict is not built yet.
   * - 4
     - The minimum-gain end runs out of load gm and tail headroom
     - With the load tail at most of the sum the load gm compresses and the load VGS leaves the load tail
       0.17 to 0.27 V at ss_hot.
     - blocks min_gain
     - Output common mode set from headroom, VDS minus VDSAT printed for every tail at both ends.
     - benches/op.sp prints tail_load_margin_low_v at every corner, benches/gain.sp min_gain_db at
       ff_cold, and luzag opcheck prints every device.
   * - 5
     - The noise budget assumed NEF = 1
     - The hv NMOS NEF at 10 MHz is about 2.1, and the one-stage core misses the noise row at minimum gain.
     - blocks noise
     - Candidates ranked by worst-corner noise at minimum gain with the tables' NEF.
     - benches/noise.sp prints vn_max_nv over the eleven control points, held by the noise row at all five
       corners on the extracted netlist, where it misses at minimum gain (31.86 nV/rtHz at ss_hot).
       luzag characterise keeps the NEF at 10 MHz at every bias point, 1.97 at tt and 2.56 at ff_cold for
       sg13_hv_nmos at L 0.45 um, VGS 1 V, VDS 1 V, VSB 0 in build/characterise from make characterise.
       tests/noise.test compares the bench at ictrl = 0 and ss_hot with the budget formula, each device
       taken at the NEF of its own .noise run, and at maximum gain and tt with the formula at one NEF. The
       NEF tables and the ranking of candidates are not built yet (luzag characterise and luzag size).
   * - 6
     - The kernel pick would choose a kernel with no core
     - Constant VSigma wins on NDR/ISS, but no candidate core is built from it.
     - blocks the flow
     - Explicit pick rule, and luzag size refuses a kernel it has no core for.
     - ``luzag kernels`` in CI at five corners picks constant ISigma and prints the 11.7 times NDR/ISS it gives
       up (doc/luzag.rst). tests/kernels.test covers the pick (kernels-pick-1 to 3), a kernel that fails the
       headroom with the best NDR/ISS (kernels-headroom-1) and both orders (kernels-order-1 to 3). The refusal in
       luzag size is not built yet.
   * - 7
     - Halving the named control device raises the gain
     - Halving the diode-connected input device of the ictrl mirror doubles x.
     - blocks the flow
     - The control device is the mirror's output device into the input tail, MTC.
     - The fault control_width_halved in signoff/vga.toml halves the finger width of MTC in the sizing file,
       rebuilds both views and must fail spec:max_gain.
   * - 8
     - The graph proof is singular or undefined on zero parameters
     - Most appendix rows have a zero parameter, and an open-output run fails.
     - blocks the flow
     - Relative tolerance of 1e-6 with a floor of 1e-9 in the parameter's unit, each row driven by the first of
       four drives whose parameter is non-zero, a 1e12 ohm shunt on a floating sref, the output current
       direction fixed and never searched, and numbering ties reported.
     - ``make prove`` in CI proves all 134 parsed appendix rows (doc/graphs.rst). tests/graphs.test proves
       (s)(i//i//l) [v1, v1], s+(i//i)+l [v2-v1, v2-v1] and (s//i)(i//l) [v2, v1], and fails them with the
       graphs_b_sign patch, and the last of them with graphs_swap.
   * - 9
     - Mean plus three sigma of HD2 in dB is meaningless
     - HD2 follows the offset, and its dB values spread about 9.6 dB whatever the design.
     - degrades a stretch row
     - The locked row is on the linear figure hd.hd2_pct.
     - benches/hd.sp prints hd2_pct, and sign-off takes the locked hd2_mismatch row over 30 fixed-seed samples
       at tt on the extracted netlist (0.065 %, met). tests/hd2offset.test sets the HD2 that the 3-sigma
       offset of benches/offset.sp predicts beside it. HD2 follows the offset only loosely on this block, and
       the offset overstates it, 0.167 % against 0.098 % on the schematic and 0.158 % against 0.065 %
       after extraction (doc/vga.rst, HD2 and the offset).
   * - 10
     - CI cannot finish with per-finger extraction
     - A first cut with 2 um fingers had 585 devices, and one extracted hd run took 251 s.
     - blocks CI
     - Fingers of 5 to 10 um on tails, mirrors and sources, and a budget from a timed extracted run.
     - Every tail, mirror and source of the first cut has 10 um fingers, and the extracted cell has 200
       transistors. doc/vga.rst gives the time of each extracted bench run (cmfb, the longest, 120 s) and
       of a two-core CI run (9 minutes), and the hd budget drawn from them.
   * - 11
     - Benches without a row never run
     - signoff runs only benches that some row uses, so cmrr, psrr and offset would never run.
     - degrades figures
     - Own stretch rows with no limit.
     - The own stretch row noise_max_gain makes sign-off print vn_maxgain_nv at every corner. benches/offset.sp,
       cmrr.sp and psrr.sp run under own rows with the design's own limits (offset_max_gain, offset_min_gain,
       cmrr, psrr_dm and psrr_cm) and stretch rows that print cmrr_db, psrr_dm_db and psrr_cm_db
       (doc/vga.rst, Offset and rejection).

Second review of the plan
-------------------------

A second reading of the plan and the specification raised findings 12 to 14 without simulation. Each was run on
the first-cut schematic at tt and ss_hot (mos_ss, 85 C), and the figures below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 12 30

   * - #
     - finding
     - what the first cut does
     - state
     - test or run
   * - 12
     - At minimum gain the core clips at a few tens of mV, and nothing sees it
     - Holds. At ictrl = 0 the 50 uA input tail is fully steered at about 37 mV of differential output, so the
       output saturates at 73 mVpp at tt and 82 mVpp at ss_hot. The 103 mVpp input that gives 0.5 Vpp at
       maximum gain gives 44 mVpp and -30 dBc of HD3 at minimum gain. At ictrl = 100 uA HD3 reaches -40 dBc
       only at 1.09 Vpp of output.
     - measured, no row
     - benches/hdrange.sp drives each of the eleven control points for 0.5 Vpp at its own gain and prints
       HD3 and the swing reached at each. The own stretch row hd3_range prints the worst point at tt
       (-10.20 dBc at ictrl = 0, where the output reaches 76 mVpp). No binding row holds HD3 below maximum gain.
   * - 13
     - The common-mode loop can oscillate while every row passes
     - Does not hold for the first cut, whose loop gain is at most 2. A loop broken at the sense gates crosses
       unity at 6.7 MHz with 130 degrees of margin at tt and ictrl = 100 uA, and does not reach unity at
       ictrl = 0. The output common mode moves 0.21 V at tt over the control range, the price of the low gain.
     - fixed
     - benches/cmfb.sp steps 20 uA into each output, ramps vdd down by 0.3 V and reads the common-mode
       transimpedance, at both ends of the control range. The own rows cm_overshoot (at most 20 %) and
       cm_peaking (at most 3 dB) hold it at every corner on the extracted netlist.
   * - 14
     - At ss, 85 C and 3.0 V the PMOS sources leave saturation
     - Does not hold for the first cut, but the margin is thin. At ictrl = 0 MP1 keeps 0.068 V and the load
       tail MTL 0.087 V over VDSAT, and both gain rows hold (13.72 and -8.06 dB). Nothing ran at 3.6 V before.
     - fixed
     - The own rows max_gain_supply, min_gain_supply, supply_current_supply and load_tail_headroom hold the
       gain, the supply current and the load-tail margin at 3.0 and 3.6 V at every corner in sign-off. The
       crossings of slow and cold and fast and hot at 3.0 V stay in the luzag:crossings row.

Review of the noise revision
----------------------------

A review of the plan's section on noise at minimum gain, run on the first cut, raised five findings. The sizing
step (``luzag size``, doc/vga.rst under Sizing) is where each is met.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 12 30

   * - #
     - finding
     - what the sizing step does
     - state
     - test or run
   * - 15
     - The output-noise floor used one NEF, 27 C and -3 dB
     - Each device's Sid comes from the tables at its own current, VDS and VSB at every corner, with the
       corner's temperature, and the minimum gain is solved at the corner where it is highest.
     - built
     - tests/size.test compares each core device's predicted output noise of the reference with its .noise
       contribution at ictrl = 0 and tt (size-reference-noise-MI1 to MP2), all within 3.5 %.
   * - 16
     - The PMOS sources were left out of the floor
     - Every device on an output node counts, the sources with their degeneration and the resistor's noise, and
       every tail, input device and source is held in saturation at ss, 85 C and 3.0 V at both ends of the range.
     - built
     - size-reference-noise-MP1 and MP2 (the fixed and trim sources together) and size-pick-1 and
       size-judge-1 to 3, where a candidate out of saturation or over 5 mA is never picked.
   * - 17
     - Input-pair noise was named as a reason against one stage
     - The ranking is from per-device figures, and the reference's input pair is 5.4 % of its core's output
       noise power in .noise.
     - built
     - size-reference-noise-MI1 and MI2
   * - 18
     - Two variable stages cannot fit 5 mA
     - No candidate of the sizing step has two variable stages.
     - dropped
     - luzag size lists its families, and none has two variable stages.
   * - 19
     - The fixed first stage was credited with dividing all noise
     - The cascade refers the second stage's whole input noise, its load and sources included, through G1 only
       on top of its own gain, so the last stage's output noise is divided by the total gain. The first
       stage's pole sits at its output conductance over its load's cgg and the second input pair's cgg.
     - built
     - size-bandwidth-1 to 3 check the poles' combination against its closed form. On the top candidate's
       schematic the first stage's devices lie within 0.7 % of their .noise contributions
       (size-top-noise-S1I1 to S1L2 in the CI run of a clean clone of commit 43cf6d2).
   * - 20
     - Large inputs at minimum gain clip in both candidates
     - ``luzag size`` runs benches/hdlimit.sp on the kept candidate at the eleven control points and prints
       the largest output at HD3 = -40 dBc at each (doc/vga.rst, Largest output). No binding row holds it, and
       the pick does not rank by it.
     - measured, no row
     - tests/hdlimit.test holds a cubic and a fifth-order stand-in within 1 % of their closed forms. The kept
       candidate reaches 19.8 mVpp at ictrl = 0 and tt, against 25.8 mVpp for the first cut.

Review of the device-form and sizing revision
---------------------------------------------

A review of the plan's device form and sizing model broke the revision with runs on the kit's hv models. The
findings below are met by the tables per finger, the schematic's instances and the sizing model, and findings 22
to 24 by the second sizing attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 12 30

   * - #
     - finding
     - what the project does
     - state
     - test or run
   * - 21
     - Instances of four fingers add more than 4 % of noise at the loads' bias
     - ``luzag netlist`` writes every MOS device as instances of at most two fingers, and the tables are of
       one finger. ``luzag cancel`` and ``luzag kernels`` draw their comparison devices the same way.
     - built
     - netlist-noise-ML1 to netlist-noise-MPT2 of tests/netlist.test put the split schematic's load pair and PMOS sources within
       1.5 % of the same devices in one-finger instances (5 % allowed). The device check of ``luzag size``
       reads every modelled device of the reference within 1.7 % of its simulated drain noise.
   * - 22
     - The fixed output-noise bound lets a noise miss through once the minimum gain is guarded
     - The noise row is held at each corner referred to the input through that corner's own predicted
       minimum gain, at every control point evaluated, with its guard band. A correction pass that lowers
       the minimum gain is kept only if the noise row still holds on the schematic.
     - built
     - size-noise-1 of tests/size.test holds each corner's input noise at its output noise over that corner's
       predicted minimum gain.
       The kept candidate runs at 7.86 nV/rtHz at ss, 85 C and 3.0 V on its schematic, inside the row of 8.
   * - 23
     - The bias allowance decides the lead candidate's supply row
     - The bias, control and common-mode circuits are drawn with each candidate and read from the tables, and
       the supply current is the sum of its own branches and both ports at each corner. The first cut's own
       bias, which the reference keeps, is modelled the same way.
     - built
     - size-reference-idd_max_ma and size-top-idd_max_ma of tests/size.test hold the model's supply current
       within 3 % of the op bench at every corner. The kept candidate's supply is predicted within 0.6 %.
   * - 24
     - The control-map correction is continuous, the mirrors are not
     - Each mirror of the map is drawn in whole fingers of one finger width, a correction is rounded to a
       drawable map before it is simulated, and the offset device has at least 35 fingers of its diode, a
       step of at most 0.24 dB. A pass replaces the kept one only if it holds every row the kept one holds.
     - built
     - size-map-1 and size-map-2 (drawn ratios and the offset step), size-closure-1 to 3 (the pass count at
       its limit and the keeping rule). The kept candidate needed no correction pass.
   * - 25
     - The 100 times speed target moves with the bench's form
     - ``make bench-size`` times the model in serial CPU time against one ngspice process running the gain
       bench in the fixed reference form (merged instances, ``alter`` and no reset, all corners in one
       process), both measured in the same run.
     - built
     - tests/benchsize.test holds the reference form's gains within 0.01 dB of benches/gain.sp at tt and
       ff_cold. The README gives the ratio with its run.


The same review found the hd transient's HD3 within 0.3 dB of a 1024-point reference down to 32 points a cycle
on a differential pair, without testing the settling of a real common-mode loop. The sign-off benches now run
a short form. benches/hd.sp and hdrange.sp take 64 points a cycle over 2 settling and 2 measured cycles, since
on the schematic at every corner the output common mode is 2 to 4 uV off in the second cycle of the tone and
settled in the third. benches/cmfb.sp keeps both ends of the range on a 0.95 us transient. tests/shortform.test
holds each short form against its long form in tests/cases on the schematic at tt and ss_hot, HD3 and HD2
within 0.5 dB and the common-mode figures within 10 % (doc/vga.rst, Sign-off budget).

Review of the third sizing attempt and the second cut
-----------------------------------------------------

A review of the plan's third sizing attempt found that the bandwidth and HD3 models of the sizing step err in
both senses from one family to the next, so a guard borrowed from one candidate is wrong for the next. The
findings of that review that the sizing attempt itself meets are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 12 30

   * - #
     - finding
     - what the project does
     - state
     - test or run
   * - 31
     - The bandwidth and HD3 models err in both senses by family
     - The tables hold cgg with both overlaps, cgd, cdg and the drain-bulk capacitance of every bias point,
       and each stage's pole counts every capacitance on its output at each device's own bias, the next
       input pair at its Miller factor (doc/luzag.rst, Node capacitance). ``luzag predict`` compares the
       bandwidth, the noise and the supply current as well as the gain and HD3 on its generated set, and every
       guard of ``luzag size`` is the model's largest unsafe error over that set, a credit only where every
       sizing errs on the safe side. HD3 is driven from the cascade's gain, and ``luzag predict`` checks the
       two-stage sizing of its worst HD3 error stage by stage. The stages' series themselves are not mended
       yet.
     - built for the bandwidth, noise and guards, open for the HD3 series
     - tests/bandwidth.test holds the node against hand sums and m1p of the kept candidate within 5 % of its
       schematic (4.1 % low), and tests/characterise_second.test each capacitance against an ac run. The run
       of ``luzag predict`` on commit b759828 reads the two-stage bandwidths 3.1 to 9.6 % high (median
       4.7 %) and the one-stage ones within 3.9 %, where the old model read -22.7 to +24.4 % on commit
       fdc3a6f. The run of commit a7da600 holds HD3 within 3 dB on 20 of the 33 sizings whose simulated
       HD3 lies between -70 and -30 dBc, and its stage check reads the second stage of s24 6 dB short of
       its schematic (doc/luzag.rst, Prediction). Its guards are in lib/luzag/guards.tsv, 9.6 % on the
       bandwidth and 14.7 dB on HD3 (doc/vga.rst, Rows and guard bands).
