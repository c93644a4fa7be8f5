Design review findings
======================

The plan was reviewed before any design work (findings R1 to R8), and a
second review of the plan added five cases (S1 to S5). Probes of the first
landed cells then found that they could not be used in a block (P1 to P4),
and a review of the changed plan added R9 to R12. A third review found
that the leakage fix had reached only the storage loops and that the
block's flow loses supplies and stops in clock tree synthesis (R13 to
R20, of which R13 to R16, R18 and R19 are answered so far). This table
follows each finding to the design change that answers it and to the
test or run that covers it. Where nothing covers a finding yet, the open
item is named as it stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two three-state drivers of one bitline stop the flow's synthesis at
       Yosys ``check -assert`` ("multiple conflicting drivers").
     - high
     - Our own Yosys script synthesises only the decode and control; the
       array is a structural netlist passed through SYNTH_NETLIST_FILES,
       with the bitlines set dont_touch before repair.
     - ``make block`` takes ``block/control.v`` through ``block/synth.tcl``
       and the array from ``block/array.tcl`` to a routed database, and
       sign-off's routed check passes on it in CI (DRC in Magic and
       KLayout, LVS with 3957 devices, at f641ae9). ``block/dont_touch.tcl``
       sets the 24 bitlines dont_touch before the floorplan, and
       ``tests/block.test`` finds them still set in the final database.
   * - R2
     - With Wp = 1.10 um every pull-up needs two fingers, and latbit_1,
       latrd_1 and camx_1 miss their area goals.
     - high
     - One p finger a device (now Wp = 0.86 um, see R9); only stages that
       drive a cell output are sized at the cell's drive; storage-loop
       three-states are minimum stacks (n 0.42 um, p 0.86 um a device).
     - ``tests/cells.test`` compares each built cell's gate columns and
       width with the plan that the generator kept. The locked area goals
       pass for latbit_1 (0.92), latrd_1 (0.85) and camx_1 (1.00 at 19
       sites) in the sign-off run of the landing that built camx_1. The
       widths and lengths
       are held to the schematics by ``tests/schematic.test``.
   * - R3
     - Plain W/N stacks miss the balance limits (NAND3 rise over fall 1.25
       to 1.57 at tt, AOI22 1.21 to 1.25).
     - high
     - A reference bench measures the series factor of two- and
       three-device stacks; sizing uses W/N by default and the measured
       factor where a cell misses its limit.
     - ``bench/reference`` measures the factors (n 1.87 and 2.97, p 2.78
       and 4.82 for stacks of two and three at tt), and the balance
       benches run on the four central cells at every corner. All four
       meet 1.2 at tt and 1.5 at ss and ff, and none meets the 1.1
       stretch. The p stacks are the slow ones, so latbit_1 and latrd_1
       widen the nfet of the stage after m, and rdrv_4 keeps REB next to
       its NOR's output. The longer pfets of R13 made the pull-ups slower
       still, and the pull-downs were weakened to match (R15).
   * - R4
     - geral_latbit_1 is in no block, so the routed check fails.
     - high
     - Each CAM entry has a valid bit in geral_latbit_1.
     - Sign-off's routed check, which finds all four row cells in the
       routed block.
   * - R5
     - A word's clock gate opens one cycle late, so a write stores the next
       cycle's data.
     - medium
     - GATE is decoded from the write inputs before the edge, and the data
       flops capture on that same edge.
     - The block decodes each clock gate's GATE from ``rf_we`` and
       ``rf_waddr`` (``cam_we``, ``cam_waddr`` and ``rst`` for the CAM)
       and captures the data on the same edge (``block/control.v``). The
       routed-netlist simulation that would show it is not written yet
       (``plan:block:simulation``).
   * - R6
     - CI does not fit 60 minutes on two cores.
     - medium
     - 3 by 3 constraint tables bracketed from a neighbour, one transient
       for both edges, a step chosen against 1 ps, and step times measured
       under ``taskset -c 0,1``.
     - ``scripts/check.sh`` prints each step's time. ``bash .ci/run`` of
       commit aeb34a4 took 1155 s under ``taskset -c 0,1`` (633 s on eight
       cores at 34d0a86). The characterisation of the four central cells
       at three corners took 418 s of it (one transient for each load with
       every side state in it, a step that ``tests/char.test`` holds to
       within 0.5 ps of 1 ps), and the block 119 s against its budget of
       10 minutes. Ten cells are projected at about 14 minutes of
       characterisation on two cores. The constraint tables are not built
       yet.
   * - R7
     - A ROM bit drives one edge only, so its balance row has no figure.
     - medium
     - A ROM bit's imbalance is its enable delay against its partner's, with
       both extracted netlists in one deck.
     - Nothing yet (``plan:cell:geral_rom0_1``, ``plan:cell:geral_rom1_1``).
   * - R8
     - The hold of D against WE closing becomes positive (+25 to +50 ps)
       when WEB lags WE by 150 ps.
     - low
     - The Liberty keeps the simultaneous-edge constraints; a skew bench
       finds the largest lag they tolerate, and the wordline drivers are
       held to it.
     - Nothing yet (``plan:bench:skew``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Answer
     - Covered by
   * - S1
     - With pin Q inside the storage loop, 100 fF on Q undoes a write that
       meets a light-load setup time.
     - Held, and fixed. ``bench/q_load_write.sp`` showed the five-column
       bit losing the write at every lead from 0 to 500 ps with 100 fF on Q,
       the whole range that the bench sweeps, while a bit whose feedback
       reads its own inverter keeps it from 150 ps (tt) and 225 ps (ss). The
       lead that the five-column bit needs was not measured here; the review
       probe gave 600 ps at tt and 850 ps at ss.
       geral_latbit_1 drives Q from a separate inverter (eight columns with
       the split enables, 11 sites).
     - The spec row ``geral_latbit_1_q_load_write`` (Q above 90% of vdd
       after the write with 100 fF and a 0.4 ns lead, at every corner, on
       the extracted netlist), and the fault
       ``tests/faults/latbit_feedback_reads_q.patch``, which puts Q back in
       the loop and is caught by that row at all three corners.
   * - S2
     - A complement enable wired to the wrong word passes the block's
       simulation, because the Verilog models ignore WEB and REB.
     - Not built yet. The block simulation must check, at every instance,
       that each legal pair is opposite once settled, with a test that
       wires one REB to the wrong word.
     - ``plan:case:complement_pair_assertion``.
   * - S3
     - A late REB or SLB is not timed, because the three-state arcs start
       from RE only and the compare arcs from SL only.
     - Not built yet. The descriptions now name the complement of each
       enable (``enable_bar`` in ``latch`` and ``three_state``), so that the
       characteriser can write arcs from WEB and REB as well. SLB, on which
       MATCH depends whenever the stored bit is 1, needs the same arcs.
     - ``plan:case:complement_pin_arcs``.
   * - S4
     - An unwritten CAM entry can match after power-up, because the valid
       bits have no reset.
     - Not built yet. The block needs a reset that opens the valid-bit
       latches with their data at 0, and a test that searches before any
       write.
     - ``plan:case:cam_valid_reset``.
   * - S5
     - Cells larger or hungrier than the kit's still pass, because six
       area goals have no bound and no row covers energy.
     - Held. The project's configuration bounds the area of the other seven
       cells at 1.0 of the kit cells they replace. The column count from
       descriptions below shows that four of the later cells miss that
       bound with the plain method. Our Liberty now gives each arc's
       internal energy, and the bound against the kit is not written yet.
     - ``geral:goals:*_area_bound`` and ``plan:case:energy_against_kit``.

Routability and leakage
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Fix
     - Covered by
   * - P1
     - Detailed routing stops with DRT-0073 on latbit_1 D and WE and on
       latrd_1 D and WEB, because met1 of another net covers every mcon
       site inside them. latrd_1's internal met1 blocks most of every
       interior track.
     - Internal met1 keeps to three rows (0.51 on the n contacts, 0.85 in
       the channel, 2.21 on the p contacts) and steps only between the
       first two. Every connection between the n and p strips is an li1
       riser through the channel, whose neighbouring pads move 0.34 um
       away. Adjacent columns of one gate net share one pad over a poly
       bar, and a riser next to a pad of its net joins it by an li1 bar.
       Pin pads reach the 1.19 and 1.53 tracks, and the router keeps other
       nets' met1 clear of their landings. The generator refuses a cell
       with a pin that has no free crossing or with fewer than three free
       interior tracks.
     - ``make pin-access`` (``scripts/pin_access.tcl``, run by
       ``make check``): every pin of the four cells has 3 to 17 access
       points in all four orientations (the README's Pin access table). Other nets' met1 is kept off pin pads, tabs,
       bars and input risers. q's met1 still crosses latrd_1's Z riser on an
       internal track (``plan:rule:met1_clear_of_pins``, listed miss
       cells-9.2), because with every pin shape kept clear none of the
       plans that the search tried for latrd_1 routed. ``tests/route.test`` tests the crossing and
       track checks, ``tests/cells.test`` counts free tracks from the LEF,
       and ``tests/pin_access.test`` compares one pin's count with the
       generator's own.
   * - P2
     - Built in parallel with a 300 s limit, four of the six planned
       descriptions stopped with "no strip order could be routed" and two
       did not finish. Each finger had its own pad, so repeated gates of one
       input were joined in met1, and the message named no net.
     - Fingers of one device are parallel edges with a shared middle node,
       so the Euler search lays them in runs that share one pad over the
       poly bar (a stage may ask for separate stacks instead, as latrd_1's
       read port does). Every strip order comes from ``euler::search``,
       which walks each static stage over the permutations of its groups
       and lays trail pieces in every order, and also walks trails that keep
       every finger of one device side by side and trails laid stage by
       stage alike on both strips. Pads and risers of one net that
       li1 does not join take an li1 strap above the pad row. The search
       stops after 240 plans and names the nets that failed most. The ROM
       bits' tie stage joins the data gates to the rail through a riser
       from the rail's contact.
     - ``tests/planned.test`` builds the six planned descriptions, which
       pass sign-off's drc on a scratch configuration. rdrv_4 and camx_1
       are library cells now and pass the whole sign-off run; camx_1
       routes in 19 sites.
       ``tests/route.test`` builds latbit_1 at its first routed attempt and
       refuses it one attempt short, and ``tests/euler.test`` and
       describe-6.1 cover the lecture example.
   * - P3
     - With WE and WEB exchanged on latbit_1's write three-state, a gate was
       drawn at x = 6.457, past the 6.44 um boundary.
     - The cell width now follows the placed columns and slots, and two
       checks stand before any view is written: every planned shape lies
       inside the boundary, and after drawing, Magic's bounding box of each
       drawing layer (gencells included) does too. Rebuilt on the landed
       generator (commit 0ee2f7c), the exchanged description gave 10 sites
       for latbit_1 and 15 for latrd_1 with nothing outside, so the
       reported cause could not be reproduced here.
     - ``tests/describe.test`` builds ``tests/cases/geral_latbit_swapped.tcl``
       in Magic and checks every drawn rectangle against the boundary.
   * - P4
     - Cells without hvtp leave the kit's hvtp touching corner to corner
       where rows meet (hvtp.1 and hvtp.2).
     - See R9.
     - Sign-off's drc and abutment checks.
   * - R9
     - hvtp bands at the side edges fail for some overlaps of geral cells in
       neighbouring rows.
     - One hvtp strip from y = 2.53 to 2.91 over the width, as planned, so
       p fingers end at y = 2.35 (at most 0.865 um) and the reference
       inverter is Wn 0.42 um at L 0.18 um and Wp 0.86 um at L 0.15 um. The
       strip alone failed sign-off's drc: where a kit cell abuts the strip
       with nothing above, the two meet over only 2.53 to 2.72 and KLayout
       reports hvtp.1 across that 0.19 um neck. Each cell therefore also
       carries a leg of hvtp 0.38 um wide at both side edges, from y = 2.34
       up to the strip, so that a kit band meets it over 0.38 um. Every
       pfet gate keeps hvtp.4 (0.18 um) from the legs, which puts the first
       and last gate 0.65 um from the edges.
     - Sign-off's drc (with its taps and kit neighbours) and abutment
       checks pass for both cells. ``bench/reference/reference.sh`` gives the new
       reference inverter an FO4 rise over fall of 0.956 (tt), 0.886 (ss)
       and 1.094 (ff).
   * - R11
     - With dont_touch lifted after the floorplan, the resizer may swap a
       geral cell for a kit cell of the same function, and the block loses
       a row cell.
     - ``block/dont_touch.tcl`` sets every geral instance dont_touch
       before the floorplan, and nothing in the flow lifts it except the
       supply hook of R14, which sets it again at once.
     - ``tests/block.test``, which compares every geral instance of the
       final database with the structural netlist and checks its
       dont_touch flag. It fails on a copy in which one geral_rdrv_4 is
       replaced by an ebufn_4 of the same name, and on one in which a
       geral instance is released.
   * - R12
     - latbit_1's Q inverter pfet (L 0.15 um) is off with the full supply
       across it and leaks about 280 pA alone.
     - Every pfet of the storage loop and of latbit_1's Q inverter is at
       L = 0.18 um. The third review (R13, R15) carried this to the read
       port, the read driver and the compare.
     - The leakage bench ``leakage_geral_latbit_1`` (see R13): 7.61 pA
       against 6.87 pA for dlxtp_1 at tt.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Fix
     - Covered by
   * - R13
     - The read, compare and driver stages leak tens to hundreds of times
       the kit, and no bench measured camx_1 or rdrv_4.
     - ``bench/leakage.tcl`` is one sign-off bench a cell. It takes every
       legal input vector and stored value from the description, holds each
       three-state output that is off at either rail, and measures the
       cell and the kit cells that it replaces in the same states, in one
       ngspice run a corner. Every pfet that holds the full supply in some
       held state is now at L = 0.18 um or longer.
     - The rows ``*_leakage_vs_kit`` (at most 2.0 at tt and ff) in the
       whole sign-off run. latbit_1, latrd_1 and rdrv_4 meet them; camx_1
       is at 2.12 at tt (``geral:spec:geral_camx_1_leakage_vs_kit``).
       ``tests/leakage.test`` compares one state of latbit_1 with a hand sum
       of single-device off currents, and failed when the bench's currents
       were doubled.
   * - R14
     - global_connect skips dont_touch instances (ODB-0383), so every
       supply pin of the geral instances ends on no net while DRC passes.
     - ``block/connect.tcl`` runs after the power step (POST_PDN_TCL). It
       releases every dont_touch instance, runs global_connect and sets
       them again. In the CI flow it connects 136 instances, the 120 geral
       cells and the 16 WEB inverters of R19.
     - ``tests/block.test`` compares every pin of the 120 geral instances
       with its net, supplies included (1152 pins), and fails on a copy
       with VPWR of one instance left open. Sign-off's LVS of the block
       passes as well.
   * - R15
     - Longer pfets in latrd_1's read port and camx_1's compare break the
       balance rows, and the widths that restore it break the area goals.
     - The pull-down is weakened instead of the pull-up widened, so both
       cells keep their sites. latrd_1's read port has one nfet stack of
       0.5 um in place of two of 0.42 um, and camx_1's AOI22 nfets are one
       0.5 um finger in place of 0.65 um. rdrv_4's output pull-up is at
       L = 0.20 um and its pre-driver pfets at 0.18 um. A pfet longer than
       0.18 um in camx_1 takes a 20th site.
     - The locked balance and area rows in the sign-off run. The README's
       Benches section gives the imbalances.
   * - R16
     - No pfet_01v8 length that the generator draws meets twice the kit at
       ss_100C_1v60.
     - The leakage rows bound tt and ff only. At ss the figures are printed
       beside the kit's.
     - The stretch rows ``*_leakage`` and ``*_leakage_kit`` at every corner.
       At ss the cells draw 12.9 to 22.6 times the kit.
   * - R18
     - latrd_1 storing 0 with its read port off draws 445 pA at tt when
       another driver holds Z low, a state that no bench measured.
     - The leakage bench holds every three-state output that is off at
       each rail, and counts the current that the source on a high output
       delivers with the supplies. latrd_1's read-port pfets are at
       L = 0.18 um.
     - ``leakage_geral_latrd_1`` and leakage-2.3, which checks that
       latrd_1's six port-off states are each measured with Z low and with
       Z high. latrd_1 now draws 11.4 pA in its worst state at tt.
   * - R19
     - CTS stops with ODB-0370 when it rewires a dont_touch latch enable
       under a clock gate.
     - CTS_ARGS names the root clock alone (``-clk_nets clk``), so the
       gated nets to WE keep their structure, and WE is the only clock
       pin in our Liberty. That was not enough. repair_clock_inverters,
       which the flow runs before CTS, clones every inverter in a clock's
       fan-out cone whatever its loads, and it stopped with ODB-0370 on
       WEB of ``entry_0_valid`` although WEB is no clock pin. The inverter
       that drives each WEB net is therefore dont_touch as well, which
       repair_clock_inverters respects.
     - The block's flow run in CI, which passes CTS. char-8.1 finds WE the
       only clock pin of the committed Liberty files, and
       ``tests/block.test`` compares every WE and WEB pin with its net.

Column counts before layout
---------------------------

The counts below come from ``tclsh scripts/count_columns.tcl``, run on the
commit that added this table, before the routability rules. Risers and pin
tracks now widen most cells, so the sites of the built cells are those of
the README's cell table, which ``tests/cells.test`` holds as site budgets,
not these. The built cells use ``cells/``; the other
descriptions are first sketches in ``doc/planned/``, written only for this
count. The ROM bits were left out, because their tied input was not drawn
then. What the planned descriptions now build to is in the README.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Columns
     - Sites
     - Area (um2)
     - Kit area (um2)
   * - geral_latbit_1
     - 12
     - 7
     - 9
     - 11.26
     - 15.01
   * - geral_latrd_1
     - 18
     - 12
     - 14
     - 17.52
     - 25.02
   * - geral_camx_1
     - 26
     - 15
     - 17
     - 21.27
     - 23.77
   * - geral_rdrv_4
     - 28
     - 22
     - 25
     - 31.28
     - 16.27
   * - geral_rdrv_2
     - 14
     - 11
     - 13
     - 16.27
     - 11.26
   * - geral_rdmux2i_2
     - 8
     - 6
     - 8
     - 10.01
     - 13.76
   * - geral_wlnand3_2
     - 18
     - 12
     - 14
     - 17.52
     - 10.01
   * - geral_wldrv_4
     - 14
     - 8
     - 10
     - 12.51
     - 6.26

The read drivers and the wordline cells need another form before they are
drawn: the read drivers have split enables in every finger, and the NAND3
of drive 2 has four nfet fingers on each input.
