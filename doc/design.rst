Design
======

gileak measures the standby leakage of each legal state of a sequential cell with ngspice, on the
kit's own netlist and BSIM4 models, and writes it into Liberty as one ``leakage_power`` group per
state and per supply. This page describes what is built so far. The figures of the last run are in
``results.rst`` and the review findings in ``design_review.rst``.

Kit and corners
---------------

Every deck includes the kit's hd SPICE file unchanged and the ``tt`` section of
``libs.tech/combined/sky130.lib.spice``. Units, delay and slew thresholds, the supply names and the
operating-condition pattern come from the header of the shipped ``tt_025C_1v80`` Liberty file, read
at run time. From the pattern ``tt_025C_1v80`` we derive the four corners:

==============  ===========  ============
Corner          Temperature  Models
==============  ===========  ============
tt_n40C_1v80    -40 C        qualified
tt_025C_1v80    25 C         qualified
tt_125C_1v80    125 C        qualified
tt_150C_1v80    150 C        extrapolated
==============  ===========  ============

The models are not qualified above 125 C, so the 150 C library carries a header comment and the
defined library attribute ``gileak_models_extrapolated : "true"``. Every row of the leak, cap and
estimate tables and of the power check's CSV has an ``extrapolated`` column, taken from the corner.
In the rst tables of the report, estimate, histograms and power stages a corner above 125 C is
written ``tt_150C_1v80 *``, and a one-line note follows each table that holds one. Cell areas come from
``SIZE x BY y`` in the kit's LEF.

The hdll kit has no SPICE netlist, only ``sky130_fd_sc_hdll.cdl``. ``gileak/cdl.py`` writes each
needed subcircuit as an ngspice netlist in the hd netlist's form: every M element becomes an
instance of the kit's ``sky130_fd_pr__`` subcircuit with its w, l, m, mult, sa, sb and sd, and
``topography``, ``area`` and ``perim`` are dropped. The decks' ``.option scale=1e-6`` applies to
sa, sb and sd as it does to w and l, so they are written the same way (``sa=265000u``); written as
``0.265u`` they would be a million times too small. The stress distances stay, because the cards'
stress terms act only when sa and sb are above zero, and they halve the off current of nfet_01v8
at W 0.42 um, L 0.15 um (25 C, Vgs 0, Vds 1.8 V: 30.2 fA without them and 14.1 fA with them, probe
at commit 9617637).

Every converted device is checked against the bins of the combined cards before any run, and all
devices outside them are named in one error. The rule of the hd netlist applies: an nfet_01v8
narrower than every nfet_01v8 bin is drawn as special_nfet_01v8, whose bins hold W 0.36 um. The
four hdll cells have twelve such devices, all W 0.36 um, L 0.15 um:

==============================  ============================
Cell                            Devices drawn as special_nfet_01v8
==============================  ============================
sky130_fd_sc_hdll__dfrtp_1      MI42, MI4, MI655, MI649
sky130_fd_sc_hdll__sdfxtp_2     MI652, MI657, MI648, MI642
sky130_fd_sc_hdll__dlxtn_1      MI652, MI19
sky130_fd_sc_hdll__sdlclkp_1    MI42, MI655
==============================  ============================

Cell descriptions
-----------------

Each cell is described by a TOML file named after its short name, so
``sky130_fd_sc_hd__dfrtp_1`` is read from ``gileak/cells/dfrtp_1.toml``. The file gives the inputs,
the Liberty function of each output, the ``ff`` or ``latch`` group in Liberty's terms and the
internal net that holds the stored value. This is dfrtp_1::

    cell = "sky130_fd_sc_hd__dfrtp_1"
    inputs = ["CLK", "D", "RESET_B"]

    [outputs]
    Q = "IQ"

    [ff]
    clocked_on = "CLK"
    next_state = "D"
    clear = "!RESET_B"

    [storage]
    net = "a_1283_21#"
    inverted = true

Functions name the inputs, the stored value ``IQ`` and its complement ``IQ_N``. The order of
``inputs`` is the order of the state key and of the terms in each ``when``. The legal states are
every input combination times both stored values, less those the inputs force. An asserted clear or
preset fixes the stored value ahead of the clock and the enable, and an open latch with neither
asserted stores its data input, so a transparent latch with its clear asserted stores 0 whatever its
data (``!RESET_B&D&GATE&!Q`` of dlrtp_1 in the kit's Liberty). A group with both a clear and a preset
names the one that wins while both are asserted, ``dominant = "clear"`` or ``dominant = "preset"``,
and the Liberty gives it as ``clear_preset_var1`` and ``clear_preset_var2``. The kit's flip-flops with
both let the preset win (dfbbp_1, whose Verilog primitive says so), so there is no default: a
description without the key fails where it is read. Every input combination yields exactly one state
where the inputs force the value and two where the cell holds it. dfrtp_1 has 12 states and
dlxtn_1 has 6. Clock gates add a ``[clock_gate]`` table (see below). Every key with its type and
meaning is listed in ``cells.rst``, which ``python -m gileak.cells reference`` writes from the
schema in ``gileak/cells.py``.

The storage net is checked at the rail in every state along with the outputs. The outputs alone are
not enough, because GCLK of a clock gate is low while CLK is low whatever the latch holds.
``inverted = true`` means that the net holds the complement of IQ. In a flip-flop we take the
slave-loop node that drives the output inverter, so Q is the complement of the net and the net holds
IQ_N.

The net is found in the kit netlist,
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, by following the output
pin back through its driver to the loop. Each device line gives drain, gate, source and bulk. Q of
dfrtp_1 is driven by an inverter on ``a_1283_21#``::

    X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
    X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

``a_1283_21#`` is a NAND of ``a_1108_47#`` and RESET_B::

    X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
    X26 VPWR RESET_B a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
    X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
    X22 VGND RESET_B a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u

and a clocked inverter drives its complement back onto ``a_1108_47#`` while CLK is low, which closes
the slave loop::

    X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
    X4 a_1108_47# a_193_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
    X10 a_1108_47# a_27_47# a_1217_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
    X6 a_1217_47# a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u

The other nets on the way are these:

==============  ==============  ===========================================================
Net             Driven by       Role
==============  ==============  ===========================================================
a_27_47#        X17, X18        CLK inverted
a_193_47#       X16, X20        CLK buffered
a_761_289#      X1, X2          master output, passed onto a_1108_47# by X14 and X25 while
                                CLK is high
==============  ==============  ===========================================================

With RESET_B low, X26 pulls ``a_1283_21#`` high and Q low, which agrees with ``clear = "!RESET_B"``
and ``inverted = true``. sky130_fd_sc_hd__dfrbp_1 (``tests/cases/desc_dfrbp_1.toml``) has the same
slave loop. Its Q_N is driven from ``a_1283_21#`` through two inverters (X8 and X24 onto
``a_1847_47#``, then X3 and X29), so Q_N is IQ_N and the same net with ``inverted = true`` serves
both outputs. A simulation test writes its 12 states at tt_025C_1v80 and finds Q, Q_N and the
storage net at the expected rail in each. In the latches and clock gates the storage net is the
latch node that drives the output stage or the NAND with CLK.

A description is checked when it is read, against the schema and the function rules, and
``cells.load_checked`` also checks it against its kit subcircuit. Every input and output must be a
port of the subcircuit, every port other than VPWR, VPB, VGND and VNB must be an input or an output
(an undescribed input would float in the deck), and the storage net must be an internal net. Every
fault of every named description is reported in one error, one line a fault with the file and the
key::

    gileak/cells/dfrtp_1.toml: [ff] claer: unknown key (allowed: clocked_on, next_state, clear, preset, dominant)

A user can keep descriptions in a folder of their own and pass ``--cells DIR`` to every stage. The
files there follow the same format and are named by the short cell name.

Per-state leakage
-----------------

Each state is measured in two phases, with one cell instance per state and its own VPWR, VPB, VGND
and VNB sources, so the currents of every state are read apart.

1. Write. One transient deck per cell applies a clocked write. The asynchronous inputs are released
   first, at the levels nearest the state's own. For a flip-flop the data inputs are then set so
   that ``next_state`` gives the wanted value whatever the cell held, and the clock rises once. For a
   latch the enable opens with the data at the wanted value and then closes. Afterwards the inputs
   move to their final levels one at a time: for a flip-flop the clock first (it can only stay high
   or fall), then data; for a latch the data first and then the enable, which is legal because an
   open latch's state already equals its data. The asynchronous inputs move last, the dominant one
   first, so that a cell in which the input asserted last wins fails the write check on the state
   with both asserted.
2. Settle. A second deck holds the inputs at DC and puts a ``.nodeset`` on every internal net and
   output at its value at the end of the 25 C write. One load serves the four corners: the first
   ``op`` runs at the deck's temperature and each following one after ``option temp``.

After each operating point the outputs and the storage net must sit within 10 % of the rail that
the state gives, and the current drawn from VPWR and VPB must come back through VGND and VNB within
1 %. A state that fails either check stops the run with an error naming the state and corner.
Leakage is the power drawn from VPWR and VPB together, because the pfet_01v8_hvt devices carry pA of
GIDL into the n-well (dfrtp_1 with reset held at 25 C draws 0.29 pW from VPWR and 16.3 pW from VPB).

Every deck sets the temperature, ``gmin=1e-18`` and ``abstol=1e-18``, and Newton limits by count
(``itl1``, ``itl2``, ``itl4``). Each operating point is first solved with ``abstol=1e-18``. When
ngspice reports gmin stepping, source stepping or its transient operating point, the result is
thrown away and the point is solved again from the nodesets with ``abstol=1e-17``, then
``1e-16``. Gmin stepping pulls every node towards ground and can flip the stored value, and the
transient operating point stops short of convergence (it gave a VPWR current of the wrong sign on
edfxtp_1), so neither is ever accepted. Direct Newton needs this at -40 C, where edfxtp_1 and
sdfxtp_2 do not converge with ``1e-18``. On edfxtp_1 at -40 C the supply currents with ``1e-15``,
``1e-16`` and ``1e-17`` agree to six digits. The ``abstol_A`` column of each row gives the value
that was used.

Settle decks hold at most 12 states, so that large cells spread over the workers. Each settle also
saves ``igidl``, ``igisl``, ``ibd`` and ``ibs`` of every transistor, and the rows carry the GIDL and
junction power (each such current spans the full supply). At 25 C GIDL is 97 % of every dfrtp_1
state.

Two transient details are worth knowing:

* The write transient starts with ``uic``. A transient of these cells that starts from an
  operating point stalls at its first step with ``abstol=1e-18`` in ngspice 45, and the write does
  not need a solved start because the clocked write sets the state anyway.
* The capacitance transient (below) starts from an operating point with nodesets, so its deck uses
  ``abstol=1e-15``. The edge currents are near 10 uA, so this costs nothing in accuracy.

Result cache
------------

Every libngspice job (one circuit load and the commands run on it) is cached in ``build/cache/``
under the SHA-256 of all that decides its result: the deck text, the ordered commands with the
abstol ladder and the kept vectors, the ngspice version banner, the kit's ``.spiceinit``, and the
hash of every file that the deck reaches through ``.include`` and ``.lib``, followed to the end (195
files for a cell deck, every section of a ``.lib`` file counted). A new temperature, a changed
model file or a new gmin therefore never meets an old entry. A job is stored only after it has
succeeded, through a temporary name. An entry that cannot be read (cut short, not an archive,
damaged inside its compressed data, or holding another key) is removed with a message and its job
runs again. A save that fails (a read-only cache folder, a full disk) leaves no temporary behind and
costs only the entry: the run keeps the result, with one warning line. Each stage prints how many
jobs it ran and how many it served from the cache.

Every output file of every stage goes through one writer (``gileak/files.py``): a temporary name in
the same folder, removed whatever goes wrong, then a rename, so that a reader sees the old file or
the new one. The temporary's name carries the host and the process of its writer
(``.STEM.gileak-HOST-PID-THREAD.tmp.SUFFIX``), so that a temporary left by a killed writer is
removed by the next write into its folder. A write that fails stops the stage with the path and the
reason. ``fit``, ``stability``, ``estimate`` and ``compare`` read the pending list before any work and
hold their misses against it before they write anything, so a stage that fails on the list leaves
the previous outputs as they were. The leak stage keeps the CPU time of each operating point in a timing file of its own beside
the table, so that the table, and the compare verdict tied to its hash, change only with its
figures.

SIGINT or SIGTERM stops a stage promptly: the worker pool cancels the jobs not yet started, ends its
workers, starts no further flavour of the sweep, and the stage says which signal stopped it (exit
status 130 or 143). ``gileak verify`` ends its running ngspice processes the same way and starts no
further deck. The pool (``spice.Workers``) hands one job at a time to each spawned worker over a pipe
of its own and watches every worker's exit, so a worker that is lost (killed, out of memory) is
noticed at once and is an error naming the jobs that were running or waiting. Each job runs in a
worker process of its own, which then makes way for a new one: libngspice keeps part of every
circuit it has loaded, and each later load of the kit's library in one process takes longer. Five
loads of a one-device deck with the ``tt_mm`` section took 9, 22, 37, 60 and 80 s in one process,
and 8.6 to 9.9 s each in fresh ones (probe at commit d179013). A sweep flavour that
fails lets the running ones finish, because each is one long job whose table and cache entry are
still of use, but starts no other, and the error names each failed, finished and unstarted flavour.

Each table that ``leak`` and ``cap`` write has a job record beside it (``CELL.jobs.json``: the
stage, the corners of the run and the keys of its jobs). ``compare``, ``lib`` and ``report``
recompute those keys before they read a table. The write job's key follows from the description
and the kit, and the settle and edge jobs' keys from the write's result in the cache, because the
write decides their nodesets. A table whose keys differ, or whose write is no longer in the cache,
is refused with a message naming the stage to run again, so an interrupted ``leak`` or a changed
description never reaches a library.

Pin capacitance
---------------

Rise and fall capacitance is the charge drawn from the pin's source from the start of its edge until
the input crosses the library's delay threshold (``input_threshold_pct_rise`` and ``_fall``),
divided by the voltage change up to that point. The edge is a straight ramp with a 100 ps transition
between the slew thresholds (167 ps from rail to rail with the kit's 20 % and 80 %). Charge over the
full swing would make rise and fall equal by construction, while the window separates them as the
kit's figures do.

A capacitance run writes each needed state once in a coarse transient, then loads one deck with an
instance per pin, state and edge, held at the state by nodesets, and runs one short transient per
corner. Only states in which the edge changes no output and no stored value are used, and the
output and storage checks run before and after the edge. The largest value over those states is
written, so that STA sees the heavier load, and ``capacitance`` is the larger of rise and fall.
A cell that the kit comparison leaves out of every library is not measured, since no library would
carry its capacitance, so ``make lib`` runs ``gileak cap`` after ``gileak compare`` and the report
says so for such a cell.

Liberty
-------

``gileak lib`` writes ``build/lib/CORNER/CELL.lib`` with the library name ``CELL__CORNER`` and
``build/lib/CORNER.lib`` with every passing cell under the kit's name for that corner. Each cell has
the four ``pg_pin`` groups, the ``ff`` or ``latch`` group on ``IQ`` and ``IQ_N``, ``function`` on
each output and the three capacitance attributes on each input. Leakage is written twice per state:

* one ``leakage_power`` group holding the state's total power (VPWR and VPB together) with
  ``related_pg_pin : "VPWR"``, and
* one ``leakage_current`` group with a ``pg_current`` for each of VPWR, VPB, VGND and VNB, in the
  library's current unit and positive into the cell, so the four sum to zero within the balance
  check.

``cell_leakage_power`` is the mean of the state totals.

The layout follows what OpenSTA does with it. OpenSTA 3.1 sums only the ``leakage_power`` groups
whose ``related_pg_pin`` is the primary power pin. With one group per supply, a dfrtp_1 instance at
tt_025C_1v80 with D and RESET_B low and a 10 ns clock reported 0.308 pW, because the VPB groups,
which carry the GIDL of the pfet_01v8_hvt devices, were never counted. Its two states hold 16.58 and
12.39 pW, and with the total under VPWR it reports 14.48 pW. The hd rows tie VPB to VPWR through
the tap cells, so the total under VPWR is what a standby budget needs, and rail analysis still finds
each supply's current in the ``leakage_current`` groups.

The ``when`` of a state covers every input and, for a held state, the stored value. A stored value
that the inputs force (reset asserted, latch open) is left out, so the group takes the whole share
of its inputs whatever a reader makes of IQ. A held value is named through the output that shows it
under those inputs (Q, Q_N, or GCLK while CLK is high) and through ``IQ`` only where no output
does. We chose this by measurement. OpenSTA evaluates a ``when`` as a BDD and, at the node of the
internal ``IQ``, returns the duty it propagated through the register without regard to polarity, so
``IQ`` and ``!IQ`` could both take a share of one or of zero. With ``IQ`` in the held states the
sdfxtp_2 instance with D, SCD and SCE low reported 35 % less at 25 C than its states weighted by
the stored value that the clock writes, and with Q it agrees (scratch libraries of all six cells
written from the tables of a ``make lib`` run at commit 8684d7e and read by ``python -m
gileak.power``, not committed).

The merged library of a corner holds exactly the cells whose compare row is current and passes,
each once, written from their present tables. A run on some cells or corners therefore writes
every merged library that exists again, with each merged cell's own file beside it, and removes the
files of cells that no longer pass. ``lib`` refuses a named cell that has no compare row from its
present leakage table. Nothing is written until every library of the run has been put together, and
each file goes through a temporary name and a rename, so an interrupted run leaves the earlier
files whole.

Units come from the shipped header and must be values that Liberty allows (``1nW``, ``1pW``,
``100uW`` and so on for ``leakage_power_unit``). The header reader and the writer refuse anything
else, such as ``1nw``, ``0nW`` or ``1.0.0nW``, so every unit written is one that ``gileak verify``
reads back.

Clock gates
-----------

dlclkp_4 and sdlclkp_1 are described by a ``latch`` group whose enable is ``!CLK`` and whose data is
``GATE`` (``GATE | SCE`` for sdlclkp_1), with ``GCLK = CLK&IQ``. While CLK is low the latch is open,
so those states store the enable and the state list drops the others. The storage check uses the
latch output that feeds the NAND with CLK. The Liberty cell carries ``clock_gating_integrated_cell``
(``latch_posedge`` and ``latch_posedge_precontrol``) and the ``clock_gate_*_pin`` attributes.

Independent check
-----------------

``gileak verify`` reads every written Liberty file back with liberty-parser, applies its units, and
compares every state's total and its four ``pg_current`` values, ``cell_leakage_power`` and every
pin's rise, fall and plain capacitance with an independent run. That run uses the ngspice executable instead of
libngspice, writes each state by first storing the opposite value and then the intended one, and
sets ``gmin=1e-17``, so a gmin bias in either run shows. It shares nothing with the primary
measurement but the cell descriptions. Leakage must agree within 5 % or 1 pW, whichever is larger
(a current within 5 % or 1 pW over the supply voltage), and capacitance within 2 %. Each written group is compared by value, so a state written under the
wrong ``when`` fails on its value, and a state that is missing or written twice is reported as well.

The merged library of each corner is read too. The figures of each cell of the run are compared
with the independent run under the same bounds, so a unit slip in the merged header fails on every
value. A merged cell outside the run is compared with its own file, in SI units, within one part in
a million. The merged library must hold exactly the cells that have a file of their own, each once,
and none that the compare table leaves out. A cell that is left out is reported as such and not
compared. The ``library`` column of ``build/verify/CORNER/CELL.csv`` tells the two files apart.

Kit comparison
--------------

``gileak compare`` takes the median over states of the error of each cell's total at tt_025C_1v80
against the shipped ``leakage_power`` group whose ``when`` holds in that state (the shipped groups
name the output rather than ``IQ``). The bound is 25 %. One wider bound of 50 % applies to the whole
class only with its measured reason: GIDL is more than half of every compared state's leakage, and
in at least half of the states the shipped figure lies between our leakage less its GIDL and our
total, so the difference sits in the GIDL part. ``build/compare/reason.txt`` gives the figures of
the run and names the cells they cover. A cell that misses is left out of every written library and
must stand in ``signoff/pending`` by name with its error, else the stage fails.

The tables in ``build/compare/`` cover the whole library. Each row of ``cells.csv`` carries the
SHA-256 of the leakage table it came from. A run on some cells renews their rows, keeps the rows of
the other described cells whose tables are unchanged, and drops the rest. The class reason and
every verdict are then decided over all rows that remain, so a cell's verdict never depends on which
cells were named with it. ``cells.csv`` also gives the median over the states that store 0 and over
those that store 1, because a cell median can pass while every state of one stored value is far off
(dfrtp_1 in the last run: 24.2 % over IQ=0, 195.8 % over IQ=1). That figure is reported only, and
the gate stays on the cell median.

Faults
------

Four deliberate faults are patches under ``tests/faults/``, each applied by signoff to a copy of the
project and each failing ``gileak verify`` on a value of its target:

=======================  ==========================================================  ==============
Fault                    Change                                                      Target
=======================  ==========================================================  ==============
inverted_state           dfrtp_1 ``CLK&D&RESET_B&Q`` written under ``...&!Q``        tt_025C_1v80
leakage_1000x            every ``leakage_power`` value 1000 times too large          tt_025C_1v80
doubled_length           X19 of dfrtp_1 (pfet_01v8_hvt, off when Q is 0) at 0.30 um   tt_150C_1v80
swapped_capacitance      rise and fall capacitance of dfrtp_1 CLK swapped            tt_025C_1v80
=======================  ==========================================================  ==============

At 150 C X19 carries about 156 pA of the 520 pA that dfrtp_1 draws from VPWR in each state that
stores 0, and the totals of the twin states of the inverted fault differ by 16 % at 25 C (20.57 and
23.84 pW in the run of ``results.rst``).

OpenSTA's leakage
-----------------

``make check`` holds OpenSTA's ``report_power`` to the leak tables (``python -m gileak.power``). For
each written library, per cell and merged, each cell is placed alone in a design with a 10 ns clock
on its clock or enable pin (duty 0.5), and ``report_power`` runs once for every static combination
of the other inputs (``set_power_activity -activity 0 -duty 0`` or ``1``). The reported leakage
must equal the duty-weighted sum of the table's state totals within 1 %.

The weights follow OpenSTA's own rule, which ``sta::set_debug power 2`` prints for every group. An
input term takes the pin's duty and terms multiply as if independent. An output term takes the duty
that OpenSTA propagates to the output: through a register or latch the duty of ``next_state`` or
``data_in``, and at a clock gate's GCLK the clock's duty times the enable's. An ``IQ`` term takes
that propagated duty in either polarity. The share that no group takes, and any share taken twice,
goes to ``cell_leakage_power`` with the opposite sign. The check computes the inputs' part of each
weight itself and fails where a forced state's weight differs from it. It takes the stored value's
part from the debug print, fails on a state that OpenSTA reads no group for or two groups for, and
fails on any line of the report that it cannot read.

Beside it, ``build/power/report_power.csv`` gives the sum weighted by the stored value that the
cell's logic gives (what the next clock edge or the closing latch writes, either value where it
holds its own). That figure is reported, not gated. It differs from OpenSTA's where OpenSTA's
propagation does not follow the logic: at a clock gate, where GCLK is taken as independent of CLK
and the test enable of sdlclkp_1 is not part of the gating, and at edfxtp_1 with DE low, where
the stored value holds itself.

Reads by OpenSTA and Yosys
--------------------------

``make check`` reads every written file with OpenSTA, where any warning fails, and maps a small
design onto each with Yosys. The design is written from the cell's description when the check runs:
a register with the cell's clear and preset, the dominant one first, with ``if (E)`` where
``next_state`` has the enable form (edfxtp_1), a latch with its clear and preset for a latch, and a
bank of four flops sharing one enable for a clock gate,
which ``clockgate`` must map onto the gate. Where ``next_state`` is neither one pin nor the enable
form, as in the scan flop sdfxtp_2, no Yosys pass maps onto the cell, so its design instantiates it
and the check says why. A cell added by its description alone is therefore read and mapped like the
shipped ones.

Device sweeps
-------------

``gileak sweep`` measures the currents of the kit's transistors for the device fit. The flavours
are the five that the specification names (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt and
special_nfet_01v8) and every other flavour that a described cell draws, so a folder holding
sky130_fd_sc_hd__dlrtp_1 adds special_pfet_01v8_hvt (W 0.36 um, L 0.15 um). A flavour is the model
name less ``sky130_fd_pr__``, and one that the kit's models lack stops the sweep, the fit and the
stability check by name before anything runs. ``gileak fit`` and ``gileak stability`` take the same
list, and the estimator reads each flavour's polarity from its cards. Each flavour keeps every
geometry that the described cells use (read from the kit netlist) and a length ladder (L 0.15,
0.18, 0.25, 0.5 and 1.0 um at W 0.42 and 1.0 um), cut to the bins of its model cards. The bins
are read by following ``.include`` and ``.lib`` from the kit's model library, and a bin is half
open (lmin <= L < lmax, wmin <= W < wmax), because ngspice refuses special_nfet_01v8 at its exact
upper edges. A requested geometry outside every bin is refused before anything runs, with its
flavour, W and L. special_nfet_01v8 keeps only its cell geometry (W 0.36 um), so its length
dependence is not swept.

One deck a flavour holds one instance a geometry, since ``alter`` of L on a binned device fails.
The instances share the gate, Vds and Vsb sources, and each terminal of each instance has its own
0 V source, so the four terminal currents of every device are read apart. W and L are written in
um under the kit's ``scale=1.0u``.

The body is the deck's ground: the source sits at Vsb above it and the gate and drain sources
stack on the source. The cards set rbodymod = 1, so the bulk current of each instance flows through
50 ohm body resistors, and ngspice solves it from node voltages. With the body held at -Vsb, as the
deck first did, those voltages carried a rounding of eps times Vsb, and the bulk current was resolved
only to about 5e-17 A at Vsb 1.8 V. The rounding moved with the order of the sparse matrix, so adding
pfet_01v8_hvt W 0.54 um to the deck moved the bulk current of its neighbours by up to 0.24 % (at
-55 and 150 C, W 0.42 um, L 0.15 um), while ``id``, ``igidl`` and the junction currents moved by
less than 1e-10. With the body at ground the largest change of any table entry above 1e-16 A is
5e-8 (``tests/test_devices.py::test_a_geometry_alone_and_among_neighbours_gives_one_table``). One
job loads the deck once and steps it:

==============  ============================================================================
Axis            Values
==============  ============================================================================
Vgs             -0.4 to 1.8 V in 10 mV steps, one ``dc`` sweep
Vds             0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8 V, by ``alter``
Vsb             0, 0.1, 0.2, 0.4, 0.8, 1.2, 1.5, 1.8 V, by ``alter``
Temperature     fit set -55, 0, 50, 100, 175 C and validation set -40, 25, 125, 150 C, by
                ``option temp``; 150 and 175 C are marked extrapolated
Off-gate slice  Vds 0, the gate 0 to 1.8 V past the source in the off direction, at every Vsb
                and temperature, so that GIDL at the source edge is measured too
==============  ============================================================================

PFETs take the same magnitudes with every source negated, so both types are indexed by
magnitudes. At every point the table holds the four terminal currents and the device's own
``id``, ``igidl``, ``igisl``, ``ibd``, ``ibs`` and ``isub``. ``id`` is the channel current alone,
and the drain terminal carries ``id`` + ``igidl`` + ``isub`` less ``ibd`` (ngspice reports the
junction currents negative under reverse bias); ``isub`` is needed for the sum to hold within
0.1 %. The nfet cards have agidl = 0 in every bin, so their GIDL is exactly zero. BSIM4 GIDL needs
a diffusion-to-bulk voltage, so the off-gate slice carries it only at Vsb above 0.

The table is ``build/devices/FLAVOUR.npz`` (axes, geometries, temperature sets, the array
[geometry, temperature, Vsb, Vds, Vgs, quantity], the slice, the ngspice version and the key of the
sweep job), and ``table.read(path, "fit")`` gives the fit set alone. ``build/devices/FLAVOUR.csv``
and ``build/report/devices_FLAVOUR.rst`` give, per geometry and corner at Vsb 0:

* the off current, ``|i_drain|`` at Vgs 0 and Vds 1.8 V;
* the subthreshold swing at Vds 0.05 and 1.8 V, 100 mV over the decades of ``id`` between Vgs 0 and
  0.1 V (refused where the threshold is not above 0.1 V);
* DIBL in mV/V, the shift of the threshold between Vds 0.05 and 1.8 V over 1.75 V, with the
  threshold at the first Vgs where ``id`` reaches 100 nA times W/L, interpolated in log ``id``;
* GIDL, ``igidl`` at Vgs 0 and Vds 1.8 V.

``build/report/devices_FLAVOUR.png`` draws Id-Vgs at Vds 0.05 and 1.8 V at each corner for one cell
geometry, the channel current and the GIDL apart. Every ngspice process runs one thread
(``set num_threads=1``): ngspice ignores ``OMP_NUM_THREADS`` and otherwise runs two.

Running the stages
------------------

A description names its kit (``kit``, ``sky130_fd_sc_hd`` when left out), and a folder holds the
cells of one kit: ``gileak/cells`` for hd and ``gileak/cells/hdll`` for the hdll twins. A cell stage
takes the kit of its described cells (``--kit`` must agree where it is given, and ``--kit`` alone
picks the package's folder of that kit), reads that kit's netlist, Liberty header and LEF, and
writes below the kit's own folder of the build (``build/hdll``), while the device stages and their
records stay in ``build``, where the estimator reads them. ``gileak convert`` writes the hdll
netlist to ``build/kit/sky130_fd_sc_hdll.spice`` and a copy without the stress distances,
``.bare.spice``, which only ``gileak leak --bare`` reads (into ``build/hdll/bare``) for the report's
per-state comparison at 25 and 150 C.

Every stage takes ``--cell``, ``--corner``, ``--cells DIR`` and ``--build``. Each named description
is checked against its kit subcircuit before anything is simulated, and an unknown corner is
refused with the list of known ones. ``PDK_ROOT`` must be set for every stage, ``verify`` included.
``GILEAK_WORKERS`` sets the number of worker processes and must be a whole number of at least 1,
otherwise the stage stops before its first simulation.

A stage holds a lock on its build folder (``build/.gileak.lock``, a ``flock`` that the kernel drops
when the process ends), so a second stage on the same folder stops at once with a message naming the
holder's process and command line.

Stack estimator rule
--------------------

``gileak estimate`` (``doc/method.rst``, Stack estimator) follows this rule: a node that is
reached from a rail only through an nfet passing a high, or a pfet passing a low, is solved with the
fitted model of the conducting device as well, and never set to the rail. Two nfet_01v8 devices
(W 0.42 um, L 0.15 um) in series under a high output, upper gate high and lower gate low, leave the
middle node at 1.493 V at 150 C and draw 21.3 pA, where the lower device alone at the full rail
draws 26.9 pA. The device sweep therefore needs Vsb up to 1.8 V for such upper devices.
