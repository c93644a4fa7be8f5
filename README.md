# Geral

Geral is a Tcl package for Magic 8.3 that generates add-on row cells for the SKY130 high-density rows: storage bits with read ports, a CAM compare bit, ROM bits, read drivers, a column mux and wordline cells. The cells abut sky130_fd_sc_hd cells and are placed beside synthesised logic to build small register files and CAMs.

A cell is written as a short Tcl description of its stages in `cells/`. The package derives the pull-down and pull-up networks, sizes the devices by the equivalent-inverter method, orders the gates along the n and p strips by Euler trails, places the kit's nfet_01v8 and pfet_01v8 gencells, and wires them with its own procedures. The schematics in `xschem/` are drawn by hand, and LVS holds each layout to its schematic.

## Cells

| Cell | Function | Pins | Sites | Area (um2) | Kit cells it replaces (area) |
|---|---|---|---|---|---|
| geral_latbit_1 | storage bit, transparent while WE is high | D, WE, WEB, Q | 11 | 13.76 | dlxtp_1 (15.01) |
| geral_latrd_1 | storage bit with an inverting three-state read port, Z = !Q while RE is high | D, WE, WEB, RE, REB, Z | 17 | 21.27 | dlxtp_1 plus ebufn_1 (25.02) |
| geral_rdrv_4 | read-bitline driver of drive 4, Z = !A while RE is high | A, RE, REB, Z | 19 | 23.77 | ebufn_4 (16.27) |
| geral_camx_1 | storage bit with an XNOR compare in AOI22 form, MATCH = !(Q & SLB \| !Q & SL) | D, WE, WEB, SL, SLB, MATCH | 19 | 23.77 | dlxtp_1 plus xnor2_1 (23.77) |

Every cell also has VPWR, VGND, VPB and VNB. WEB, REB and SLB are driven from outside and must be the complements of WE, RE and SL. The library's arcs from WE, RE and SL assume that the complement switches at the same instant. A complement that lags, as one from an inverter does, delays the output by about its lag, and the library has no arcs from WEB, REB or SLB yet, so STA does not time a path through them. The areas are the figures of `signoff run signoff/geral.toml` on the commit that last changed this table. The other six cells of the plan are listed in `signoff/pending`; their descriptions are in `doc/planned` (see Planned cells). geral_camx_1 meets its area goal exactly, at 19 sites. geral_rdrv_4 is 1.46 times the area of ebufn_4, and that miss is in `signoff/pending`. `tests/cells.test` holds each cell to the sites of this table (`site_budgets` at the head of the file).

The kit's cells use pfet_01v8_hvt, and ours use pfet_01v8, which at L = 0.15 um leaks about a hundred times more. Every pfet of ours that holds the full supply in some held state is therefore at L = 0.18 um or longer (see Leakage).

The loop's minimum three-states have pfet stacks that are weaker than W/N predicts (see Benches), so m rises more slowly than it falls. The stage after m therefore has a wider nfet, which makes up the slow edge: Q of geral_latbit_1 has a 0.65 um nfet, and q of geral_latrd_1 two fingers of 0.42 um.

## Setting up

The machine needs Magic, xschem, netgen, ngspice, Icarus Verilog, Yosys, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; a run that ends `SIGNOFF OPEN` still has items in `signoff/pending`.

Build the library from source:

    make

Run every test, which also builds the library, extracts it and runs the whole sign-off:

    make check

`make` writes the layout views to `build/mag`, `build/gds` and `build/lef`, a summary of each layout (sites, free crossings of each pin, free met1 tracks, other nets' met1 over a pin, the plans tried, the attempt of the first routed plan and of the plan kept, and the attempt limit) to `build/layout`, and the schematic netlists to `build/xschem`. The committed LEF in `lef/` must equal the rebuilt one; after a layout change, `make lef` copies it. `make pin-access` counts OpenROAD's access points for every pin in the four orientations into `build/pin_access.txt`, and fails on any pin of ours with fewer than two. `make extract` writes the extracted netlists of our cells and of the kit cells they replace to `build/extracted`, `make characterise` writes the Liberty libraries from them to `build/lib` (see Characterisation), and `make verilog` writes the Verilog models from the committed typical Liberty to `build/verilog`. `make block` places and routes the register file and CAM block into `build/block` (see Block). `make check` runs all of these.

A test case that fails because the product falls short is kept and named in `tests/misses` with its reason. `tests/run` reports such a case and does not count it, and it counts a listed case that passes as a failure, so that the list is taken down when the fault is mended. Each listed miss also has a row in `signoff/pending`.

## Writing a cell

A description names the pins, the legal input pairs and the stages. A stage drives one net.

    geral::cell geral_latbit_1 {
        drive 1
        pins {D input WE input WEB input Q output}
        legal {WE ^ WEB}
        stage m tristate {data D enable WE enable_bar WEB size min}
        stage qi static {pulldown m size min}
        stage m tristate {data qi enable WEB enable_bar WE size min}
        stage Q static {pulldown m}
    }

| Kind | Options | Devices |
|---|---|---|
| static | `pulldown`, a series-parallel expression such as `A*B + C*(D+E)` | the pull-down, and its dual as the pull-up, each in the series order that the placer picks |
| tristate | `data`, `enable`, `enable_bar` | enable next to the output and data next to the rail, in both strips |
| tgate | `input`, `select`, `select_bar` | an nfet and a pfet in parallel |
| pair | `pullup`, `pulldown` | one pfet from VPWR gated by `pullup` and one nfet to VGND gated by `pulldown`, which a pre-driver turns on one at a time |
| tie | `rail` (VGND or VPWR) | none; the gates that read the net are joined to the rail by one li1 contact |

A stage is sized at the cell's drive unless it has `size min`, which gives every device the reference width (n 0.42 um, p 0.86 um). A device in a stack of N takes N times the reference width, as the lecture's equivalent inverter has it, unless the stage has `series measured`, which takes the stack factor that `bench/reference` measured in place of N (see Benches). A measured width that no equal split can draw takes the nearer drawable width (n 0.785 um becomes two fingers of 0.42 um). The placer may reorder the series devices of a static stage, unless the stage has `order written`, which keeps each series group as written with the first device next to the output. `wn` and `wp` set a width directly. Lengths are those of the reference inverter (n 0.18 um, p 0.15 um) unless `ln` or `lp` sets another from 0.15 to 0.20 um. A width over the finger limit (n 0.65 um, p 0.865 um) is split into equal fingers, which are parallel devices sharing both nodes, so a folded stack shares its middle node. `stacks separate` repeats the whole network of a static or three-state stage once for each finger instead, each copy with inner nodes of its own; geral_latrd_1's read port is drawn so.

A description stops the build, with an error naming the cell and the stage, and nothing is written, when it has an unknown stage kind or option, a repeated option, a garbled expression, a width or length that is not a number or is out of range, a width with no legal finger split (n 0.66 um, for example), a pin that is never connected, named twice, named after a supply or given a direction other than input or output, a static or tie stage that shares its net, a stage that drives an input pin, a supply or a net that nothing reads, or a name in `legal`, `latch` or `three_state` that is not a pin.

## Layout

The cells follow the kit's hd row: 2.72 um high, a whole number of 0.46 um sites, met1 rails 0.48 um wide on li1, nwell from y = 1.305, the kit's implant edges, and areaid.standardc over the boundary. There are no taps inside. The n strip starts at y = 0.235 and the p strip ends at y = 2.35, so p fingers are at most 0.865 um wide.

- Gates are placed at least 0.48 um apart, not on the 0.46 um site grid. Every pad sits in one row in the channel between the strips, and two 0.27 um pads need 0.21 um of poly spacing. Adjacent columns of one gate net share one pad over a poly bar, so the fingers of one input, which the strip orders keep together where they can, carry one pad.
- A gate whose n and p devices have different inputs (WE on the n side, WEB on the p side) is split into two half columns. The strip orders are aligned so that equal gates share a column.
- Each diffusion contact is one cut at the outer side of its strip (n at y = 0.335, p at y = 2.12), so the channel between n li1 at 0.595 and p li1 at 2.04 is free for li1.
- Every connection between the strips is an li1 riser through the channel at a contact slot, and the pads beside a riser move 0.34 um away from it. A riser next to a pad of its own net joins it by an li1 bar. A net whose n and p regions share a slot takes a riser there, and an output met in three or more regions takes a riser at each.
- Pads and risers of one net that li1 does not already join may take an li1 strap from y = 1.495 to 1.665, above the pad row, where no riser of another net stands between them. Straps of one net may meet. A pin pad under another net's strap stays below it and holds only its 1.19 crossing.
- Internal met1 keeps to three tracks: y = 0.51 on the n contacts, 0.85 in the channel and 2.21 on the p contacts, and it steps only between the first two. The tracks at 1.19, 1.53 and 1.87 stay free over the whole cell. Met1 never lies over another net's pin pad, tab, bar or input riser. An output's riser spans every track, so met1 may cross it on the internal tracks, as in geral_latrd_1, geral_rdrv_4 and geral_camx_1 (listed misses in `tests/misses`).
- Neighbouring devices of one strip share a diffusion region only at equal widths. Between two gates 0.48 um apart a step could not keep the wider device's diffusion 0.25 um past its gate (poly.7) and the narrower gate's poly 0.075 um from the wider diffusion (poly.4), so the placer refuses such an order. The Euler walks break their trails where the device width changes, so the search offers no such order.
- Every pin holds at least one crossing of the kit's li1 and met1 tracks (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k) whose mcon site is clear of other nets' met1. Pin pads reach the 1.19 and 1.53 tracks, and a pin pad off the li1 tracks takes an li1 tab to a track within 0.14 um where its neighbours leave room. Tabs on both rows are drawn as one block, so that no li.3 notch is left between the upper tab and a bar below it. A pin whose li1 still holds no crossing first has its pad moved to another column of its run, which costs no width, and then the pad or riser that is cheapest to move is moved onto a track.
- hvtp covers y = 2.53 to 2.91 over the width, overhanging the top edge, with a leg 0.38 um wide at each side edge from y = 2.34. The legs are our addition to the plan's strip: where a kit cell abuts the strip alone with nothing above, the two meet over 0.19 um only, which the kit's KLayout deck reports as hvtp.1. Every pfet gate keeps 0.18 um from hvtp (hvtp.4), so the first and last gates are 0.65 um from the side edges.

Every strip order comes from one Euler search (`euler::search`). It walks each static stage over the permutations of its series and parallel groups, lays the pieces of each trail in every order and turn, also walks trails that keep every finger of one device side by side, pairs the trails of the two strips, and pairs a common path where one strip's order suits the other. It also lays both strips stage by stage alike, every stage by itself, in every order and turn of the stages, and for each stage it pairs the n and p trails that align into the fewest columns with the fewest split pads. Among plans of one width, the series order written in the description is routed first, because the schematic is drawn in that order. The pairs it keeps are taken in turn from four rankings (fewest nets crossing between the strips, narrowest, fewest split pads, and least crowding), and they are routed narrowest first. The check procedure (`euler::check`) answers whether a given gate order walks both strips without a break; the layout summary records its answer for a cell whose strips share one order, and it accepts the lecture's B, A, C, E, D for F = not(AB + C(D+E)) (`tests/cases/geral_lecture_1.tcl`).

The router works in rounds over all kept orders. An order that fails gives every net that failed a claim on the strap track in the next round, then a riser beside one of its pads or contacts, until it routes or has nothing left to add. A riser that stands across a failed net's strap track is offered a move to the nearest slot on either side where neither strip holds another net's contact. Once a net reaches one of its terminals, it may go on from that terminal's other access points, so a riser serves as a via between the n and p rows. After each round only the 24 orders that left the fewest nets unrouted go on. The narrowest plan that routes is kept. The search stops after 240 plans and then names the nets that failed most. A cell whose first routed plan comes after attempt 120, half the limit, fails `tests/cells.test`, because a small change to the generator could then leave it unroutable. The generator refuses to write a cell with a shape outside the boundary, a pin without a free crossing, or fewer than three free interior met1 tracks.

| Cell | First routed plan | Plan kept | Plans tried |
|---|---|---|---|
| geral_latbit_1 | 124 | 124 | 147 |
| geral_latrd_1 | 85 | 85 | 164 |
| geral_rdrv_4 | 237 | 237 | 240 |
| geral_camx_1 | 158 | 158 | 181 |

latbit_1, rdrv_4 and camx_1 route past half the limit and are listed misses. The first round alone takes one attempt for each strip order (72 for latbit_1, 78 for rdrv_4 and 84 for camx_1).

### Pin access

The table gives OpenROAD's access points for each pin (`make pin-access`) and, in parentheses, the free crossings of the layout summary. Each cell was placed between dlxtp_1 and ebufn_1 in the four orientations, and every pin had the same count in all four. OpenROAD stops counting at the first cost level that gives three points, so counts of three or more are not complete. The kit cells were placed in the same slot by a scratch driver that loads `scripts/pin_access.tcl`. The generator counts free crossings for our cells only.

| Cell | Access points (free crossings) |
|---|---|
| geral_latbit_1 | D 6 (3), WE 7 (1), WEB 5 (2), Q 6 (6) |
| geral_latrd_1 | D 6 (2), WE 3 (2), WEB 4 (1), RE 8 (2), REB 3 (1), Z 10 (4) |
| geral_rdrv_4 | A 7 (2), RE 7 (2), REB 5 (1), Z 17 (6) |
| geral_camx_1 | D 8 (2), WE 5 (1), WEB 4 (4), SL 4 (1), SLB 8 (2), MATCH 11 (5) |
| sky130_fd_sc_hd__dlxtp_1 | D 9, GATE 9, Q 3 |
| sky130_fd_sc_hd__ebufn_1 | A 8, TE_B 8, Z 12 |
| sky130_fd_sc_hd__ebufn_4 | A 10, TE_B 4, Z 9 |
| sky130_fd_sc_hd__xnor2_1 | A 3, B 3, Y 3 |

## Read driver and compare bit

geral_rdrv_4 is a NAND and NOR pre-driver with a plain output pair. Inverted A goes to a NAND with RE, which pulls the output pfet's gate low, and to a NOR with REB, which pulls the output nfet's gate high, so the pair is off while RE is low. The Euler search gives this form 12 gate columns, and the folded three-state of drive 4 (`tests/cases/geral_rdrv_4_folded.tcl`) 22, because every device of its stack of two is 8 times the reference (6 n and 8 p fingers an input), and `tests/euler.test` holds the two counts. The pre-driver form builds in 19 sites, and the folded three-state built in 25 before it was replaced. The pre-driver is of minimum devices, and its nfets are widened from 0.42 to 0.56 um to match the output's nfet fingers, because the generator draws no width step inside a strip. The NOR keeps REB next to its output (`order written`), so its inner node stays charged while the driver is off and the enable's falling edge is not the slow one.

Every pfet of geral_rdrv_4 holds the full supply in some held state. The pre-driver's pfets are at L = 0.18 um and the output pull-up's at 0.20 um. With the pull-up at 0.18 um the cell drew 22.8 pA in its worst held state at tt, three times ebufn_4, and at 0.20 um it draws 10.6 pA. The longer pull-up also slows the rise of Z, which was the fast edge of the enable arc, so the imbalance at tt fell from 1.159 to 1.066. A to Z rises in 352.9 ps against 332.4 ps at 0.18 um.

geral_camx_1 is the storage loop of geral_latbit_1 with an AOI22 on q and m. By plain W/N the AOI22's devices would be n 0.84 um and p 1.72 um, and such an AOI22 rises more slowly than it falls (design review finding R3). The measured stack factors of the reference bench ask for n 0.785 um and p 2.39 um, which would be drawn as two nfet fingers of 0.42 um and three pfet fingers of 0.80 um and take 23 sites. Every AOI22 pfet also holds the full supply in some held state, so the pfets are at L = 0.18 um, which slows the rise further. The pfets keep W/N in two fingers of 0.86 um, and the nfets are one finger of 0.5 um, which slows the fall to match. The cell routes in 19 sites, exactly the area of dlxtp_1 plus xnor2_1. In every trial with a compare or write three-state pfet at L = 0.19 um or longer, the cell took a 20th site, which is why the compare is not longer.

geral_latrd_1's read port has the same trade. Its q pfet holds the full supply while the port drives Z low, and its REB pfet while the port is off and another driver holds Z low, so both are at L = 0.18 um. The nfets are one stack of 0.5 um in place of two of 0.42 um, which keeps 17 sites. A folded pull-up of 2.58 um at L = 0.18 um would keep the earlier read speed in 20 sites, the whole of the locked area goal. With the kept sizing, RE to Z takes 145.0 ps (rise) and 143.6 ps (fall) at tt, against 120.3 and 104.0 ps with the port's pfets at L = 0.15 um.

## Benches

The reference bench (`bench/reference/reference.sh`) measures the reference inverter in an FO4 chain at the three corners, and the series factor of stacks of two and three devices at tt, with every input of the stack switching at once. The factor is the width multiple at which a stack has the delay of one reference device into the same load, found by bisection. `--write` rewrites `geral/stack_factors.tcl`, which the sizing reads for stages with `series measured`. The figures below are those of the run that wrote the committed file.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| reference inverter tr/tf | 0.956 | 0.886 | 1.094 |

| Stack | n | p | W/N |
|---|---|---|---|
| two devices | 1.869 | 2.783 | 2 |
| three devices | 2.972 | 4.819 | 3 |

The n stacks are close to the lecture's W/N, and the p stacks are much slower than it predicts.

The balance bench (`bench/balance.tcl`) is a sign-off command bench, `balance_NAME` for each cell. It finds every arc from the cell's description by evaluating its stages in 0, 1 and X logic, reaches each side state that toggles the output from power-up, and drives the arc with a 0.1 ns ramp (20 to 80%) into 9 fF per unit of drive. It takes the slowest side state of each edge, prints each arc's delays and ratio as text and `imbalance = X`, the worst ratio over all arcs. A three-state's disable arc has no rise or fall and is left out. In the sign-off run of commit 98c8e08, the imbalances were as follows.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | Worst arc at tt |
|---|---|---|---|---|
| geral_latbit_1 | 1.113 | 1.044 | 1.209 | D to Q, fall over rise |
| geral_latrd_1 | 1.065 | 1.240 | 1.148 | WE to Z, fall over rise |
| geral_rdrv_4 | 1.066 | 1.040 | 1.105 | A to Z, rise over fall |
| geral_camx_1 | 1.094 | 1.230 | 1.204 | WE to MATCH, rise over fall |

The limits are 1.2 at tt and 1.5 at ss and ff, which all four cells meet. latrd_1, rdrv_4 and camx_1 meet the stretch of 1.1 at tt. `tests/balance.test` times geral_latbit_1's D to Q arc in a deck of its own, with the ramp, load and thresholds written in the test, and holds the bench's figures to it within 1 ps.

The leakage bench (`bench/leakage.tcl`) is a sign-off command bench, `leakage_NAME` for each cell. Its configuration entry names the kit cells that the cell replaces beside the cell, so that signoff extracts them into the same netlist. The bench takes from the description every legal input vector with every stored value, and holds each three-state output that a state leaves off at either rail with a source, as another driver on the bitline would. The kit cells get the same input sources, stored values and output sources. Each state is reached from power-up by the shortest input sequence, and the current is averaged from 50 to 100 ms, once every node has settled. The current of a copy is what its VPWR and VPB source delivers, plus what the output's source delivers while it holds the output high. Every net of both copies is read at the end of the window and must lie within 10% of vdd of its logic level, or the run fails. The bench prints every state, `worst`, `kit_worst` and `ratio`, their quotient. `tests/leakage.test` compares one state of geral_latbit_1 with a hand sum of single-device off currents within 30%.

## Leakage

The goal is a worst held state at most twice the kit's at tt and ff. At ss no pfet_01v8 that the generator draws comes near the kit's hvt devices (design review finding R16), so ss is printed beside the kit and not bounded. The figures are in pA, from the sign-off run of commit 98c8e08. Each entry is ours over the kit's, with the ratio in parentheses, and the kit's worst state may be another state than ours.

| Cell | Kit cells | tt | ff | ss | Worst state at tt |
|---|---|---|---|---|---|
| geral_latbit_1 | dlxtp_1 | 7.61 / 6.87 (1.11) | 2.86 / 17.30 (0.17) | 187.7 / 13.8 (13.6) | D 1, WE 0, m 1 |
| geral_latrd_1 | dlxtp_1 and ebufn_1 | 11.41 / 9.84 (1.16) | 4.29 / 25.91 (0.17) | 307.7 / 22.4 (13.7) | D 1, WE 0, RE 0, m 1, Z held low |
| geral_rdrv_4 | ebufn_4 | 10.59 / 7.63 (1.39) | 5.53 / 24.23 (0.23) | 288.4 / 22.3 (12.9) | A 0, RE 1 |
| geral_camx_1 | dlxtp_1 and xnor2_1 | 21.13 / 9.97 (2.12) | 7.33 / 26.99 (0.27) | 530.3 / 23.5 (22.6) | D 0, WE 0, SL 0, m 0 |

geral_camx_1 misses the goal at tt by 6%, and that row is in `signoff/pending`. In its worst state, the compare's q and SLB pfets, the feedback three-state's q pfet and the write three-state's WEB pfet hold the full supply. With the read and compare pfets at L = 0.15 um, the worst states at tt were 444.6 pA for latrd_1 (read port off, Z held low), 1,322 pA for rdrv_4 (A 1, RE 0, Z held low) and 887.6 pA for camx_1.

## Characterisation

The characteriser in `char/` writes one Liberty library a corner for tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 from the netlists that `signoff extract` writes. It is written in Tcl and drives ngspice 45 in batch. It takes each cell's pins, function, latch, three-state output and legal pairs from the description, and finds the arcs and their side states with the logic model of the balance bench. `make characterise` writes `build/lib`, and `make lib` copies the libraries to `lib/`, where sign-off's rebuilt check holds them to the rebuilt ones within 1% or 0.5 ps. Header, units and thresholds follow the kit's hd Liberty: delays at 50%, slews from 20 to 80%, derate 1.0, ns, pF, and leakage in nW.

- **Models.** Each deck includes the .param lines of the process's section of `libs.tech/combined/sky130.lib.spice`, its parameter files (fet, and res and cap, which `models_global.spice` reads) and `models_global.spice` and `models_fet.spice`. The other device models are left out, because loading them takes about 7 s in each ngspice process.
- **Grid.** Seven input slews, the kit's 0.01 to 1.5 ns, by seven loads, 0.5 to 80 fF at drive 1 times the cell's drive. The input edge is a straight ramp.
- **Copies.** Each job is one ngspice process with one thread in a run folder of its own, for one cell, corner and slew. It holds one copy of the cell for each arc and side state, each with its own supply, and runs one transient for each load in a control block. Every net that the inputs do not drive starts at its level in the side state by `.ic`, so no copy needs a preparation sequence. Side states that differ only in an input that moves no net of the logic, before the arc or after it, are measured once (D while the latch is closed, for example), which leaves 12 of geral_camx_1's 20 and 6 of geral_latrd_1's 10. The largest time step is the smaller of 2 ps and an eighth of the input ramp, plus 0.25 ps for each fF of load at drive 1. `tests/char.test` holds every delay of each cell at the lightest load and fastest slew to within 0.5 ps of a 1 ps step. At the heaviest load the step is 22 ps. A sweep of slews 0, 3 and 6 at loads 0, 3 and 6 at tt against a 1 ps step, run on the characteriser of commit 166a6bc, gave differences of up to 2.0 ps in delay and 1.1 ps in slew, all at the heaviest load, where every delay is over 500 ps.
- **Tables.** Each delay and slew is that of the slowest side state at its point. An arc that is not unate is split by `when` on a side input where both halves are unate (D to MATCH by SL), and otherwise on the stored value (SL to MATCH by IQ). A latch enable gives a rising_edge arc, and the latch group names WE and D.
- **Three-state.** The enable arc starts with Z at the other rail. Sign-off does not simulate disable arcs, so we define ours as follows. Z is held at half vdd by a source, so that the driver sources or sinks a large current, and the delay runs from the enable's 50% crossing to the last time that the source's current crosses a tenth of its value before the edge. The enable's edge couples into Z, which is why the last crossing is taken. No load reaches a held output, so the disable is measured in the lightest load's transient and written for every load. Disable transitions are written as 0, as in the kit. Z's capacitance is measured with the driver off.
- **Power.** The internal energy of each arc is the charge that the copy's supply delivers from the input edge to the end of the run, times vdd, less the copy's standing current over that time and, where the output rises, the charge that the load took times vdd. The table holds the mean over the arc's side states. Leakage is taken for every held state of the leakage bench, with Z left off held at either rail, and the Liberty state takes the mean of the two.
- **Pin capacitance.** Each input rises and falls with its complement in every settled side state, and its capacitance is the charge over the swing, the mean over the states.
- **Setup and hold.** These are not characterised yet, and each storage cell's `complete` item at each corner stays in `signoff/pending` until they are.

The table gives the rise and fall delays at index_1 = 4 and index_2 = 4 (a 0.1224745 ns slew and 6.3 fF a unit of drive) of the committed libraries, in ps.

| Cell | Arc | Type | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|---|
| geral_latbit_1 | D to Q | combinational | 272 / 313 | 434 / 433 | 186 / 235 |
| geral_latbit_1 | WE to Q | rising edge | 251 / 279 | 388 / 382 | 177 / 212 |
| geral_latrd_1 | D to Z | combinational | 375 / 381 | 526 / 616 | 277 / 257 |
| geral_latrd_1 | WE to Z | rising edge | 342 / 365 | 479 / 579 | 255 / 250 |
| geral_latrd_1 | RE to Z | three-state enable | 124 / 112 | 152 / 167 | 103 / 82 |
| geral_latrd_1 | RE to Z | three-state disable | 3 / 3 | -4 / 10 | 9 / 1 |
| geral_rdrv_4 | A to Z | combinational | 337 / 319 | 470 / 457 | 254 / 230 |
| geral_rdrv_4 | RE to Z | three-state enable | 219 / 241 | 323 / 332 | 158 / 184 |
| geral_rdrv_4 | RE to Z | three-state disable | 70 / 132 | 93 / 163 | 52 / 110 |
| geral_camx_1 | D to MATCH when SL | combinational | 308 / 436 | 482 / 640 | 212 / 313 |
| geral_camx_1 | D to MATCH when !SL | combinational | 479 / 394 | 680 / 637 | 350 / 266 |
| geral_camx_1 | WE to MATCH | rising edge | 450 / 406 | 638 / 598 | 331 / 293 |
| geral_camx_1 | SL to MATCH when IQ | combinational | 142 / 134 | 177 / 215 | 115 / 92 |
| geral_camx_1 | SL to MATCH when !IQ | combinational | 177 / 167 | 229 / 277 | 139 / 113 |

geral_latrd_1's read port is a three-state stack whose enable devices sit next to Z, so it stops driving within a few ps of RE's crossing. geral_rdrv_4 turns its output pair off through the NAND and NOR, which takes a gate delay. Sign-off's arcs check compares every delay and slew table with ngspice at one grid point and at the sharp bends, within 5% or 2 ps, and energy, capacitance and leakage within a factor of 1.35, and all of these pass at the three corners.

## Verilog models

The models in `verilog/` are written by `char/verilog.tcl` from the committed typical Liberty and are not edited by hand. `make verilog` writes them to `build/verilog` from `lib/geral__tt_025C_1v80.lib`, and after a Liberty change they are copied to `verilog/`, as LEF is. Sign-off's rebuilt check holds the committed models to the ones just written, and `tests/verilog.test` does the same. The test's own Liberty cases are in `tests/cases/geral__tt_025C_1v80.lib`, an earlier typical Liberty of ours whose disable tables repeat the enable tables.

Each model keeps the ports of the hand-written model it replaced, with VPWR, VGND, VPB and VNB under `USE_POWER_PINS`. The latch state is the reg IQ, which follows data_in while the Liberty's enable is true. A three-state output is 1'bz while its three_state expression is true. The specify delays are the cell_rise and cell_fall entries at index_1 = 4 and index_2 = 4 of each table, counted from 1, which is a 0.1224745 ns input slew and a 6.3 fF load at drive 1. The model states the index and its values above the specify block.

| Liberty timing | Verilog |
|---|---|
| combinational | `(A -=> Z)`, `(A +=> Z)` or `(A => Z)` by timing_sense, after `if (SL)` or `if (IQ)` where the group has a `when` |
| rising_edge, falling_edge | `(posedge WE => (Q : D))`, with the latch's data_in as the data |
| three_state_enable and three_state_disable | `(RE => Z)` with six delays, 0z and 1z from the disable's rise and fall, the others from the enable's |
| three_state_enable alone | `(RE => Z)` with the enable's rise and fall |
| setup and hold | `$setup` and `$hold`, one check for each of rise_constraint and fall_constraint |

The generator writes nothing and exits 1 on a Liberty syntax error, a cell without timing, a table whose grid lacks the index, a row count that differs from index_1, a garbled number, a timing type that it does not model, or a negative entry. A negative setup or hold limit would need `$setuphold`, which the generator does not write yet. `tests/verilog.test` compiles every model in Icarus and runs `tests/cases/geral_latrd_1_tb.v`, which writes and reads the bit and times Z against the specify entries to within the simulator's 1 ps precision.

## Block

The block in `block/` is a register file of 8 words by 8 bits and a CAM of 8 entries by 4 bits in one top, `geral_block`, placed and routed by OpenROAD-flow-scripts on the sky130hd platform. It holds every row cell of the library: 64 geral_latrd_1, 16 geral_rdrv_4, 32 geral_camx_1 and 8 geral_latbit_1. The decode and control are kit cells.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | clock; writes take place at its rising edge |
| rst | 1 | in | synchronous reset, which clears the eight valid bits |
| rf_we | 1 | in | writes rf_wdata into the word at rf_waddr |
| rf_waddr | 3 | in | write address |
| rf_wdata | 8 | in | write data |
| rf_raddr | 3 | in | read address |
| rf_rdata | 8 | out | the word at rf_raddr, with no clock |
| cam_we | 1 | in | writes cam_wdata into the entry at cam_waddr and sets its valid bit |
| cam_waddr | 3 | in | entry address |
| cam_wdata | 4 | in | entry data |
| cam_key | 4 | in | search key |
| match | 8 | out | bit e is high while entry e is valid and holds cam_key |

### Operation

- **Write.** Each word and each CAM entry has a kit clock gate (dlclkp_1) whose output drives WE of its bits, and a kit inverter (inv_2) on that output drives WEB. GATE is decoded from rf_we and rf_waddr (cam_we, cam_waddr and rst for the CAM) before the rising edge, and kit flip-flops capture the data at the same edge. The latches are therefore open during the high phase that follows and close at the falling edge, with half a cycle of hold.
- **Read.** Words 0 to 3 form bank 0 and words 4 to 7 bank 1. Each bank's latrd_1 read ports drive a local bitline for each bit, and one geral_rdrv_4 for each bit and bank drives the global bitline, enabled by rf_raddr[2]. The row enables decode only rf_raddr[1:0], so one read port of each bank is always on and no local bitline floats. Both cells invert, so rf_rdata is the stored word.
- **Compare.** SL and SLB of each key bit run along the eight entries. A kit AND of the entry's four MATCH outputs and its valid bit gives match.
- **Reset.** rst opens every entry's clock gate and its flip-flop writes 0 into the eight valid bits.

### Flow

`make block` builds it into `build/block` in three parts.

1. `block/synth.tcl` synthesises `block/control.v` alone with Yosys and the kit's typical Liberty. The flow's own synthesis would stop on the bitlines, which have several three-state drivers each.
2. `block/array.tcl` writes the top, with the control, the array and its bitlines as a structural netlist, and a second form with supply pins for the block test.
3. OpenROAD-flow-scripts takes both netlists through SYNTH_NETLIST_FILES from the floorplan to the final GDS, with `lef/`, `build/gds` and `lib/geral__tt_025C_1v80.lib` for our cells. The flow's output goes to `build/block/flow.log`.

The configuration is `block/config.mk`, with a 5 ns clock (`block/constraint.sdc`) and a core utilisation of 50%. Three settings keep the array intact.

- `block/dont_touch.tcl` runs before the floorplan. It sets every geral instance, the inverter that drives each WEB net and the 24 bitlines dont_touch, because the floorplan's dead-logic removal and the resizer would otherwise remove three-state drivers or swap a geral cell for a kit cell.
- `block/connect.tcl` runs after the power grid. global_connect skips dont_touch instances (ODB-0383), so the hook releases them, connects their supplies and sets them again.
- CTS_ARGS builds the tree of clk alone, so the gated nets to WE keep their structure. repair_clock_inverters, which the flow runs before CTS, clones every inverter in the clock's fan-out whatever its loads, and stopped with ODB-0370 on WEB before its inverters were made dont_touch.

Sign-off's routed check reads `6_final.odb` and `6_final.gds` under `build/block/results/sky130hd/geral_block/base`. `tests/block.test` runs `block/compare.tcl`, which compares every geral instance of the final database with the netlist with supplies: its cell, every pin and its net, and its dont_touch flag. It also checks that every bitline is dont_touch and driven only by the geral outputs that the netlist puts on it, and that every WEB inverter is dont_touch. A pin other than a bitline's may reach its net through kit buffers that the flow inserted. The test plants faults in copies of the routed database with the OpenROAD scripts `tests/cases/block_*.tcl` (a geral_rdrv_4 swapped for an ebufn_4, VPWR of one bit left open, RE and REB exchanged, dont_touch cleared, an inverter or a driver added), and each must fail. A kit buffer before an SL pin must pass.

### Figures

From `taskset -c 0,1 make block JOBS=2` at commit f641ae9. The flow's database after each step had the same hash in runs on eight cores and in both CI runs of aeb34a4 and 34d0a86.

| Figure | Value |
|---|---|
| core area | 6869.1 um2 |
| cell area, taps included | 4386.7 um2 in 397 instances |
| geral cells | 2612.5 um2 in 120 instances (2088 sites) |
| utilisation | 63.9% |
| wire length after detailed routing | 7942 um |
| worst setup slack at tt, 5 ns | 0.55 ns |

The utilisation is the cell area over the core area (4386.7 / 6869.1 = 0.639). It is above the 50% asked for, because the flow adds 44 port buffers, 13 clock buffers and 96 taps after the floorplan. The area of the geral cells is their sites times 1.2512 um2. The slack is the flow's own report with the kit's and our typical Liberty, and the block is not timed at the other corners yet.

| Flow step | `make block JOBS=2` at f641ae9 | CI step at aeb34a4 |
|---|---|---|
| synthesis of the control and the array netlist | 2 s | 2 s |
| floorplan, taps and power grid | 0 s | 3 s |
| placement | 2 s | 3 s |
| clock tree | 4 s | 4 s |
| global routing | 12 s | 13 s |
| detailed routing | 54 s | 57 s |
| fill, GDS merge and reports | 7 s | 7 s |
| whole `make block`, with the flow's start-up for each step | 114 s | 119.4 s |

Both runs were under `taskset -c 0,1`, the second as a step of `bash .ci/run` in a fresh clone. The budget is 10 minutes on two cores. The flow prints its step times at the end of `build/block/flow.log`, and `make block` repeats them.

## Planned cells

`tests/planned.test` builds the descriptions in `doc/planned` into `build/planned` (`make planned` does the same), one Magic process a cell. They are not in `signoff/geral.toml` yet, because they have no schematics or Verilog. The figures below come from builds of commit b6c9423, each on one core (`taskset`), and a sign-off drc run of a scratch configuration that lists the six cells. The bound is the area of the kit cells each cell replaces.

| Cell | Gate columns | Sites | Area (um2) | Bound (um2) | Ratio | Build time | drc |
|---|---|---|---|---|---|---|---|
| geral_rdmux2i_2 | 6 | 12 | 15.01 | 13.76 | 1.09 | 2.4 s | pass |
| geral_rdrv_2 | 11 | 14 | 17.52 | 11.26 | 1.56 | 1.1 s | pass |
| geral_rom0_1 | 6 | 9 | 11.26 | 6.26 | 1.80 | 0.5 s | pass |
| geral_rom1_1 | 6 | 9 | 11.26 | 6.26 | 1.80 | 0.5 s | pass |
| geral_wldrv_4 | 8 | 11 | 13.76 | 6.26 | 2.20 | 0.9 s | pass |
| geral_wlnand3_2 | 12 | 16 | 20.02 | 10.01 | 2.00 | 5.5 s | pass |

Every cell that builds is over its bound:

- A three-state of drive X is a stack of two, so each device is 2X times the reference: rdrv_2 has 3 n and 4 p fingers on each input. Its enables (RE on the n side, REB on the p side) take half columns of their own. The pre-driver form of geral_rdrv_4 has not been tried on rdrv_2 yet. The ROM bits are three-states of drive 1, whose 0.84 um nfets need two fingers each.
- geral_wldrv_4 is two stages of drive 4 (WLB and WL), where the kit's inv_4 is one.
- The NAND3 of drive 2 needs 2.52 um of nfet on each input (four fingers of 0.63 um) by the equivalent-inverter method, where the kit's nand3_2 has 1.3 um. Its fingers are laid side by side, so the two inner nodes each meet the n strip in several regions and are joined in met1.
- geral_rdmux2i_2 is laid stage by stage, with a break on each side of its inverter, so that the transmission gates' output reaches the inverter's pads in li1 and S and SB can pass along the cell in met1. The breaks cost the sites over the kit's mux2i_2.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 | layout generation, GDS and LEF |
| xschem 3.4 | schematics and their netlists |
| signoff | DRC, abutment, LVS, extraction, LEF, originality, logic, benches and the sign-off verdict |
| OpenROAD 26Q2 | pin access analysis on the sky130hd platform (`scripts/pin_access.tcl`) and the block test (`block/compare.tcl`) |
| OpenROAD-flow-scripts | the block, from the floorplan to the final GDS, on the sky130hd platform |
| Yosys 0.69 | synthesis of the block's control (`block/synth.tcl`) |
| KLayout 0.30 | the block's final GDS, merged by the flow |
| ngspice 45 | the characteriser and the leakage, reference and balance benches |
| Icarus Verilog 13 | compiles the models and runs geral_latrd_1's testbench |
| tclsh 8.6 with tcltest | unit tests |

## Budgets

CI must finish within 60 minutes on two cores. `make check` prints the time of each step. `bash .ci/run` in a fresh clone with an empty HOME took these times, on eight cores at commit 34d0a86 and under `taskset -c 0,1` at aeb34a4, which changed only this file.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| unit tests | 84.5 s | 82.3 s |
| layout and netlists | 40.3 s | 48.8 s |
| pin access | 3.6 s | 10.4 s |
| extraction | 1.8 s | 3.1 s |
| characterisation | 115.8 s | 418.0 s |
| verilog models | 0.1 s | 0.1 s |
| block | 106.6 s | 119.4 s |
| block test | 8.2 s | 7.6 s |
| cell tests | 6.9 s | 12.1 s |
| planned cells | 12.2 s | 16.7 s |
| bench tests | 63.8 s | 57.5 s |
| signoff run, three faults | 189.3 s | 378.8 s |
| whole | 633 s | 1155 s |

The unit tests run Magic fifteen times (`tests/describe.test`: nine refused descriptions and six builds) and route geral_latbit_1 three times and doc/planned's geral_wldrv_4 once (`tests/route.test`). Most of the layout step is the searches for geral_camx_1 (181 plans, about 18 s on one core), geral_rdrv_4 (240 plans, about 14 s) and geral_latrd_1 (164 plans). The sign-off run's balance benches take about 25 s a corner for geral_camx_1, which needs 20 copies of the cell in its transient, and the leakage bench about 7 s a corner for geral_latrd_1, whose 18 held states are the most.

The characterisation budget on two cores is 20 minutes for the ten cells of the plan. The table gives the time of each cell's eight jobs at each corner, summed, from `taskset -c 0,1 make characterise JOBS=2` on the characteriser of commit 84b9ab9, which took 423 s.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| geral_latbit_1 | 18.9 s | 21.0 s | 18.0 s |
| geral_latrd_1 | 78.1 s | 75.6 s | 75.6 s |
| geral_rdrv_4 | 41.0 s | 42.5 s | 43.2 s |
| geral_camx_1 | 134.1 s | 151.7 s | 143.0 s |

The six cells still to come are combinational or three-state cells with two or three inputs and no storage. At geral_rdrv_4's 42 s a corner each, they would add about 760 s of jobs, or about 6.3 minutes on two cores, to the 8.0 minutes of the CI step above, so the ten cells would take about 14.3 minutes of the 20.
