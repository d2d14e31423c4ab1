Graphs and transmission parameters
==================================

``luzag graphs`` evaluates the transmission parameters A, B, C and D of the circuits with two VCCSs listed in
appendix A of Transconductance Based CMOS Circuits, and ``luzag prove`` rebuilds each of them as a netlist of
ngspice G elements and measures the same parameters. The graphs are those of sections 3.3 to 3.6, and the sign
convention is that of section 2.4.2.

Design
------

A graph is one of the 13 KCL graphs of figure 3-15 with numbered nodes. It has a source branch s, a load
branch l and the current branches of VCCSa and VCCSb. The controlling voltages va and vb carry no current and
are given by each appendix row as sums of node voltages, such as v3-v1. Node 1 is the upper end of the source.
The lower end is the datum node 0 where the source shares a subgraph with the load, and a node called sref
where it does not (section 3.4.4). A separated i-branch ends at a node called "any", which the tool ties to
node 0 because the branch carries no current.

.. list-table:: The 13 KCL graphs as the tool holds them
   :header-rows: 1

   * - graph
     - source
     - free positions
     - i1
     - i2
     - load (output terminal first)
   * - s+i+l+i
     - 1 to 0
     - p, q
     - 1 to p
     - q to 0
     - p to q
   * - s+i+i+l
     - 1 to 0
     - p, q
     - 1 to p
     - p to q
     - q to 0
   * - s+(i//i)+l
     - 1 to 0
     - p
     - 1 to p
     - 1 to p
     - p to 0
   * - s+i+(i//l)
     - 1 to 0
     - p
     - 1 to p
     - p to 0
     - p to 0
   * - s//(i+i)//l
     - 1 to 0
     - p
     - 1 to p
     - p to 0
     - 1 to 0
   * - s//i//(i+l)
     - 1 to 0
     - p
     - 1 to 0
     - 1 to p
     - p to 0
   * - s//i//i//l
     - 1 to 0
     - none
     - 1 to 0
     - 1 to 0
     - 1 to 0
   * - (s//i)(i//l)
     - 1 to sref
     - p, q
     - 1 to sref
     - p to q
     - p to q
   * - (s)(i//i//l)
     - 1 to sref
     - p, q
     - p to q
     - p to q
     - p to q
   * - (s)(i+i+l)
     - 1 to sref
     - p, q, r
     - p to r
     - r to q
     - p to q
   * - (s)(i//l)(i)
     - 1 to sref
     - p, q, t
     - p to q
     - t to any
     - p to q
   * - (s+i+l)(i)
     - 1 to 0
     - p, t
     - 1 to p
     - t to any
     - p to 0
   * - (s//i//l)(i)
     - 1 to 0
     - t
     - 1 to 0
     - t to any
     - 1 to 0

Graph names come in the appendix's two spellings. The bracketed one names subgraphs, as in (s)(i//i//l), and
the in-line one names a single connected graph, as in s+(i//i)+l. A connected graph written inside one pair of
brackets is read as its in-line name.

Transmission parameters
^^^^^^^^^^^^^^^^^^^^^^^

The tool writes KCL at every node but the datum, with Iin entering node 1 from the source, Iout leaving the
load's output terminal, and each VCCS current g v leaving the first end of its branch. It then sets the output
port twice and solves for the input port. Vout = 1 with Iout = 0 gives Vin = A and Iin = C, and Vout = 0 with
Iout = 1 gives Vin = B and Iin = D, which is Vin = A Vout + B Iout and Iin = C Vout + D Iout of equation 2.9.
Setting the output and solving for the input keeps the equations solvable on every row, including those where
A, C or D is zero. Currents are solved in units of the larger conductance times 1 V, the elimination scales
each row to a largest entry of 1 and takes the largest pivot in each column, and a pivot below 1e-9 means the
equations have no unique solution.

On a row of the floating-input part of the appendix, sref is a node of its own, numbered next after the graph's
nodes. It is held at 0 V for the parameters, and the row counts as floating only if moving sref by 1 V with
both output quantities at zero leaves Vin and Iin within 1e-9.

Node numbering
^^^^^^^^^^^^^^

The node numbers of figure 3-15 are not in the text copy of the thesis, so the tool infers them. For each graph
it tries every assignment of the free node numbers to the free positions, both choices of which i-branch is
VCCSa and both orientations of each VCCS current. It keeps the numbering under which most appendix rows of
that graph reproduce, at ga = 1.3 mS, gb = 0.7 mS and again at ga = 0.45 mS, gb = 1.9 mS. Numberings are
ordered by the node numbers in position order, then by which branch is VCCSa, then by the orientations, and
among equal counts the first is kept. Every numbering tied with it is reported in
``build/graphs/numbering.tsv``. The output port is never searched: Iout always leaves the load's output
terminal, so a sign error in the tool cannot be absorbed by a reversed load.

A value agrees with its expected value when ``|value - expected| <= 1e-6 |expected| + 1e-9`` in the
parameter's own unit (A and D unitless, B in ohm, C in S), so an expected zero is judged by the floor alone
(design-review finding 8).

Appendix fixture
----------------

``tests/fixtures/appendix_a.tcl`` reads the text copy of the thesis and writes
``tests/fixtures/appendix_a.tsv`` with one row per parsed case and ``tests/fixtures/appendix_a.misses.tsv``
with each case it could not parse and the line it came from. ``make test`` runs it only on the appendix-style
inputs in tests/cases, and nothing in CI runs it on the thesis, so the committed fixture changes only when the
script is run again on the copy.

.. code-block:: sh

   tclsh tests/fixtures/appendix_a.tcl transconductance-based-cmos-circuits.md tests/fixtures

.. list-table:: Fixture columns
   :header-rows: 1

   * - column
     - meaning
   * - case
     - number of the case in the appendix, counting parsed and unparsed cases in the order of the copy
   * - line
     - line of the copy where the case starts
   * - input
     - nonfloating or floating, from the section heading
   * - graph
     - graph name as printed
   * - va, vb
     - control voltages
   * - sref
     - the node sref is joined to, or ``-``
   * - A, B, C, D
     - expressions in ga and gb as printed
   * - source
     - the case's text in the copy

The script only removes whitespace inside a field and joins cases that the copy splits over two lines or packs
into one LaTeX block. It guesses no letter. Of the 145 cases, 134 parse and 11 do not.

.. list-table:: Unparsed cases
   :header-rows: 1

   * - case
     - line
     - reason
   * - 103
     - 4467
     - the sref key reads ``si ref``
   * - 115
     - 4482
     - C reads ``(-g gb*ga/(ga+gb))``
   * - 117
     - 4484
     - the graph reads ``s//i//i//I``
   * - 118, 119, 123
     - 4485, 4486, 4490
     - C reads ``(-ç ga)``
   * - 120, 121, 122
     - 4487 to 4489
     - C reads ``ga a``
   * - 124, 125
     - 4492, 4493
     - the BCD cases of s//i//(i+l) are split into fragments in the wrong order

Proof
-----

``luzag prove`` reads ``build/graphs/abcd.tsv`` and the fixture, and for each row writes one deck with two
copies of the circuit at ga = 1.3 mS and gb = 0.7 mS. Each VCCS is a G element with a differential control.
The two copies carry the same drive with the forced pair set to (1, 0) and to (0, 1), so one ``.op`` gives both
equations of each parameter pair. The drive is the first of the four below whose parameter the tool has
non-zero, which keeps the circuit solvable.

.. list-table:: Drives
   :header-rows: 1

   * - drive
     - input
     - output
     - needs
     - rows of the appendix
   * - y
     - voltage source
     - voltage source (a short at 0 V)
     - B
     - 121
   * - z
     - current source
     - current source (open at 0 A)
     - C
     - 1
   * - g
     - voltage source
     - current source
     - A
     - 9
   * - h
     - current source
     - voltage source
     - D
     - 3

The parameters follow from the two runs by the two-port equations. For drive y, B = 1 / Iout1 and
D = Iin1 / Iout1 from the run with Vin = 1 into a short, then A = -B Iout2 and C = Iin2 - D Iout2 from the run
with Vin = 0 and Vout = 1. The other drives solve the same equations for their own forced pair. On a floating
row sref has a 1e12 ohm shunt to the datum. No current can return through it, so it only gives the node a
voltage.

Each simulated parameter is compared with the tool's value and with the appendix expression at the same ga and
gb, with the tolerance above. A row is proven where both agree. A row that the tool does not reproduce under
any numbering is listed, with the simulation compared with the tool only. A row fails where the simulation
disagrees with the tool, where a reproduced row disagrees with the appendix, or where ngspice fails. ``luzag
prove`` exits with 1 if any row fails, and ``build/graphs/proof.tsv`` holds every row.

Results
-------

Figures from ``make prove`` on a clean clone of commit c4003c8.

.. list-table:: Numbering of each graph
   :header-rows: 1

   * - graph
     - rows
     - reproduced
     - kept numbering
     - tied
   * - s+i+l+i
     - 10
     - 10
     - p=2 q=3 a=i1 flip_a=1 flip_b=0
     - 1
   * - s+i+i+l
     - 16
     - 16
     - p=2 q=3 a=i1 flip_a=1 flip_b=1
     - 1
   * - s+(i//i)+l
     - 5
     - 5
     - p=2 a=i1 flip_a=0 flip_b=0
     - 1
   * - s+i+(i//l)
     - 8
     - 8
     - p=2 a=i1 flip_a=1 flip_b=0
     - 0
   * - s//(i+i)//l
     - 2
     - 2
     - p=2 a=i1 flip_a=1 flip_b=0
     - 1
   * - s//i//(i+l)
     - 4
     - 4
     - p=2 a=i1 flip_a=0 flip_b=1
     - 0
   * - s//i//i//l
     - 0
     - 0
     - none, its one case is unparsed
     -
   * - (s//i)(i//l)
     - 7
     - 7
     - p=2 q=0 a=i1 flip_a=0 flip_b=0
     - 0
   * - (s)(i//i//l)
     - 7
     - 7
     - p=2 q=0 a=i1 flip_a=0 flip_b=0
     - 1
   * - (s)(i+i+l)
     - 28
     - 28
     - p=3 q=0 r=2 a=i1 flip_a=0 flip_b=0
     - 1
   * - (s)(i//l)(i)
     - 29
     - 29
     - p=2 q=0 t=3 a=i1 flip_a=0 flip_b=0
     - 1
   * - (s+i+l)(i)
     - 16
     - 16
     - p=2 t=3 a=i1 flip_a=1 flip_b=0
     - 1
   * - (s//i//l)(i)
     - 2
     - 2
     - t=2 a=i1 flip_a=0 flip_b=0
     - 7

A flip of 1 reverses the VCCS current from the branch's first end to its second. The tied numberings swap
two VCCSs in equivalent places, or reverse a separated i-branch that carries no current, and give the same A,
B, C and D as the kept one on every row of their graph (case graphs-ties-1 of tests/graphs.test).

All 134 parsed rows reproduce and all 134 are proven in ngspice, with none listed and none failed. The rows
that the mission names are among them.

.. list-table:: Rows named by the mission
   :header-rows: 1

   * - case
     - row
     - simulated
   * - 4
     - (s)(i//i//l) [va = v1, vb = v1, sref = 0]
     - A = C = D = 0, B = -500 ohm = -1/(ga+gb)
   * - 99
     - s+(i//i)+l [va = v2-v1, vb = v2-v1]
     - A = 1, B = -500 ohm = -1/(ga+gb), C = 0, D = 1
   * - 64
     - (s//i)(i//l) [va = v2, vb = v1, sref = 0]
     - B = -1428.57 ohm = -1/gb, C = 1.3 mS = ga

Faults
------

Two patches in ``tests/faults`` are applied to copies of the project by tests/graphs.test and by the faults
check of sign-off, where ``make prove`` must fail and print the named row. The counts below are from
``make prove`` with each patch applied to a clean clone of commit c4003c8.

.. list-table::
   :header-rows: 1

   * - fault
     - test bug
     - caught by
   * - graphs_b_sign
     - the tool gives B the opposite sign
     - cases 4, 64 and 99 fail, 121 rows fail in all
   * - graphs_swap
     - the tool gives VCCSa gb and VCCSb ga
     - case 64 fails, 103 rows fail in all

Under graphs_swap cases 4 and 99 stay proven, because -1/(ga+gb), A = 1 and D = 1 do not change when ga and gb
trade places. No swap of the two values can show on a row whose parameters are symmetric in them.

Budget
------

The proof of all rows must end within 2 minutes on 2 cores. ``make prove`` (the inference and 134 ngspice
runs in a pool of one worker) took 2.48 s on a clean clone of commit c4003c8 pinned to 2 cores with
``taskset -c 4,5 make prove``.
