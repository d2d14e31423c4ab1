Design review findings
======================

The plan of the block was reviewed before any design work. The review found eleven faults, listed in the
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
     - Not built yet. The hd bench comes with the next issue, so vga:spec:hd3 stays pending.
   * - 2
     - A symmetric control map fixes the minimum gain at 0 dB
     - x(0) = 1 - x(100 uA) gives unity gain at ictrl = 0 when k_in / k_load is matched to the top.
     - blocks min_gain
     - An offset into each tail and a span. The first cut has I_in = 50 uA + 11 ictrl and
       I_load = 11 (200 uA - ictrl), so x(0) = 0.022 and x(100 uA) = 0.51, whose sum is 0.53.
     - benches/gain.sp prints min_gain_db at ictrl = 0 at all five corners in sign-off. The control map
       itself has no unit test yet.
   * - 3
     - Output conductance and body effect take the gain margin
     - At L = 0.45 um the gds sum is a fifth of gm_load, so the square law overstates the gain by
       about 1.8 dB.
     - blocks max_gain
     - Gain from gm and every gds at each device's own bias.
     - doc/vga.rst compares the hand calculation from the operating point with benches/gain.sp at tt.
       luzag predict and the tables to VSB = 1.2 V are not built yet.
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
     - Not built yet. The noise bench comes with the next issue.
   * - 6
     - The kernel pick would choose a kernel with no core
     - Constant VSigma wins on NDR/ISS, but no candidate core is built from it.
     - blocks the flow
     - Explicit pick rule, and luzag size refuses a kernel it has no core for.
     - Not built yet (luzag kernels).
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
     - Relative tolerance with an absolute floor, and a drive that keeps each run solvable.
     - Not built yet (luzag prove).
   * - 9
     - Mean plus three sigma of HD2 in dB is meaningless
     - HD2 follows the offset, and its dB values spread about 9.6 dB whatever the design.
     - degrades a stretch row
     - The locked row is on the linear figure hd.hd2_pct.
     - Not built yet (Monte Carlo hd bench).
   * - 10
     - CI cannot finish with per-finger extraction
     - A first cut with 2 um fingers had 585 devices, and one extracted hd run took 251 s.
     - blocks CI
     - Fingers of 5 to 10 um on tails, mirrors and sources, and a budget from a timed extracted run.
     - Every tail, mirror and source of the first cut has 10 um fingers. doc/vga.rst gives the time of
       one extracted bench run and the budget drawn from it.
   * - 11
     - Benches without a row never run
     - signoff runs only benches that some row uses, so cmrr, psrr and offset would never run.
     - degrades figures
     - Own stretch rows with no limit.
     - Not built yet. The cmrr, psrr and offset benches stand in signoff/pending.
