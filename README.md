# luzag

luzag sizes transconductance-ratio variable-gain amplifiers on the IHP SG13G2 process with the 3.3 V devices
sg13_hv_nmos and sg13_hv_pmos. Its first block is `vga`, a differential VGA that drives the input of a PA driver.
The method follows the thesis Transconductance Based CMOS Circuits (Klumperink, 1997). The design of the block is
in doc/vga.rst, the device tables it is sized from in doc/characterise.rst, the transmission parameters of the
two-VCCS graphs and their proof in doc/graphs.rst, the tool's commands and its distortion and noise predictions in
doc/luzag.rst, and the review findings with the test or run that covers each
in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | writes the device tables with `luzag characterise`, compares the distortion and noise predictions with ngspice in `luzag cancel`, compares and picks the V-I kernels in `luzag kernels`, searches the sizing candidates and closes the top one on its schematic in `luzag size`, compares the model with ngspice on 40 drawn sizings and writes the guards of each row in `luzag predict`, proves the graph parameters with `luzag graphs` and `luzag prove`, builds the schematic and the layout from source and runs `signoff run signoff/vga.toml` |
| `make test` | runs the project's own tests (`tests/all.tcl`), which end with a line "N passed, N failed" |

Both need `PDK_ROOT` set to the folder that holds the ihp-sg13g2 kit.

## Tools

| tool | use |
|---|---|
| ngspice | every simulation, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` |
| Magic | the layout script layout/vga.tcl and extraction |
| KLayout, Netgen | DRC and LVS inside sign-off |
| signoff | the project's sign-off |
| tclsh with tcllib | the tool bin/luzag and the tests |
| gnuplot | the characterisation plots |

`signoff` is a tool the project needs and does not provide. Only a run whose last line is SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failing item on the list signoff/pending, which names each unmet row,
view, study and fault with its reason and figure.

## Budget

The full characterisation (`make characterise`, 120 ngspice runs of one finger each) must end within 5 minutes on
2 cores. With the capacitance sweeps of each run it took 285 s with the code of commit 6ac6798 pinned to 2 cores
(`taskset -c 0,1 make characterise`, a pool of one worker, each run read while the next one ran), and the code
of commit 1e7a9a6 took 290 s the same way beside a CI run and other sizing runs on the other cores. The proof of the appendix rows (`make prove`, 134 ngspice runs) must end within 2 minutes on
2 cores. It took 2.48 s on a clean clone of commit c4003c8 pinned to 2 cores (`taskset -c 4,5 make prove`, a pool
of one worker). `luzag cancel` (6 transients, 3 noise runs, an operating point and the hd bench) must end within 2
minutes on 2 cores. It took 3.57 s on a clean clone of commit e0525b7 pinned to 2 cores (`taskset -c 4,5 tclsh
bin/luzag cancel` after `make characterise`, a pool of one worker). `luzag kernels` (4 runs) must end within 3
minutes on 2 cores, and took 2.08 s on a clean clone of commit 12e7fb4 the same way. `luzag size` must end within
10 minutes on 2 cores, and took 408 s on a clean clone of commit e5a4bcf (`taskset -c 0,1 tclsh bin/luzag size`
after `make kernels`), the search on one core while the reference's benches ran on the other and then a pool of
two workers. With the guards from the generated set it kept another candidate and made two correction passes,
and in the CI run of commit 3334c6e pinned to 2 cores beside other runs it took more than 723 s, past the
budget, which signoff/pending records. `luzag predict` (40 sizings, 520 ngspice runs of the gain, bw, noise, op and hd benches and the
hd run of the stage check) must end within 10 minutes on 2 cores. It took 523 s in a worktree of commit
b759828, before the stage check (`taskset -c 4,5 tclsh bin/luzag predict`, a pool of two workers, with the
project's tests on four other cores). The whole CI run must end
within 60 minutes on 2 cores. It took 58 min 30 s on a clean clone of commit 6525c4d pinned to 2 cores
(`taskset -c 6,7 env CI=true bash .ci/run`), with characterisation and sizing runs on the other six cores for
most of it, where the same run of commit 2ffba63 took 39 min 20 s beside one other CI run.

`make bench-size` compares the sizing model's serial CPU time for two candidates at five corners and eleven
control points with one ngspice process running their gain bench in a fixed reference form (doc/luzag.rst, The
sizing model). The goal is a ratio of at least 100. It is a benchmark, not a test. On a clean clone of commit
f7ff1ea pinned to one core (`taskset -c 4 tclsh bin/luzag bench-size` after `make characterise`), with the
candidate in the form `luzag size` keeps, the model took 286.25 ms and ngspice 6.132 s, a ratio of 21.4, which
misses the goal and stands in signoff/pending.

## Layout of the repository

| path | holds |
|---|---|
| bin/luzag, lib/luzag/ | the tool |
| cells/ | the sizing file and the schematic generated from it |
| benches/ | ngspice benches |
| layout/ | the Magic layout script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design document and review table |
| tests/ | tcltest files, cases, the appendix fixture with its extraction script, faults and the list of known misses |
