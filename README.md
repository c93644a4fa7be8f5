# Geral

Geral is a Tcl package for Magic 8.3 that generates add-on row cells for the SKY130 high-density rows: storage bits with read ports, a CAM compare bit, ROM bits, read drivers, a column mux and wordline cells. The cells abut sky130_fd_sc_hd cells and are placed beside synthesised logic to build small register files and CAMs.

A cell is written as a short Tcl description of its stages in `cells/`. The package derives the pull-down and pull-up networks, sizes the devices by the equivalent-inverter method, orders the gates along the n and p strips by Euler trails, places the kit's nfet_01v8 and pfet_01v8 gencells, and wires them with its own procedures. The schematics in `xschem/` are drawn by hand, and LVS holds each layout to its schematic.

## Cells

| Cell | Function | Pins | Sites | Area (um2) | Kit cells it replaces (area) |
|---|---|---|---|---|---|
| geral_latbit_1 | storage bit, transparent while WE is high | D, WE, WEB, Q | 9 | 11.26 | dlxtp_1 (15.01) |
| geral_latrd_1 | storage bit with an inverting three-state read port, Z = !Q while RE is high | D, WE, WEB, RE, REB, Z | 14 | 17.52 | dlxtp_1 plus ebufn_1 (25.02) |

Every cell also has VPWR, VGND, VPB and VNB. WEB and REB are driven from outside and must be the complements of WE and RE. The areas are the figures of `signoff run signoff/geral.toml` on the commit that last changed this table. The other eight cells of the plan are listed in `signoff/pending`.

## Setting up

The machine needs Magic, xschem, netgen, ngspice, Yosys, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; a run that ends `SIGNOFF OPEN` still has items in `signoff/pending`.

Build the library from source:

    make

Run every test, which also builds the library, extracts it and runs the whole sign-off:

    make check

`make` writes the layout views to `build/mag`, `build/gds` and `build/lef`, and the schematic netlists to `build/xschem`. The committed LEF in `lef/` must equal the rebuilt one; after a layout change, `make lef` copies it.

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
| static | `pulldown`, a series-parallel expression such as `A*B + C*(D+E)` | the pull-down as written, and its dual as the pull-up |
| tristate | `data`, `enable`, `enable_bar` | enable next to the output and data next to the rail, in both strips |
| tgate | `input`, `select`, `select_bar` | an nfet and a pfet in parallel |

A stage is sized at the cell's drive unless it has `size min`, which gives every device the reference width (n 0.42 um, p 1.00 um). `wn` and `wp` set a width directly. A description with an unknown stage kind, a garbled expression, a pin that is never connected or a width under 0.42 um stops the build with an error naming the cell and the stage, and nothing is written.

## Layout

The cells follow the kit's hd row: 2.72 um high, a whole number of 0.46 um sites, met1 rails 0.48 um wide on li1, nwell from y = 1.305, the kit's implant edges, and areaid.standardc over the boundary. There are no taps inside.

- Gates are placed 0.48 um apart, not on the 0.46 um site grid. Every gate column has one poly pad in the channel between the strips, and two 0.27 um pads need 0.21 um of poly spacing.
- A gate whose n and p devices have different inputs (WE on the n side, WEB on the p side) is split into two half columns, because the channel has room for one row of pads only. The strip orders are aligned so that equal gates share a column.
- Wiring is li1 where a net stays in one place and met1 elsewhere. Where both strips end in one net, an li1 spine joins them along the cell's edge.
- Every pin holds an mcon-sized square of li1 centred on a crossing of the kit's li1 and met1 tracks.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 | layout generation, GDS and LEF |
| xschem 3.4 | schematics and their netlists |
| signoff | DRC, abutment, LVS, extraction, LEF, originality, logic and the sign-off verdict |
| tclsh 8.6 with tcltest | unit tests |

## Budgets

CI must finish within 60 minutes on two cores. `make check` prints the time of each step. On the commit that last changed this section, `bash .ci/run` in a fresh clone took 30.0 s on eight cores and 35.2 s under `taskset -c 0,1`, of which the sign-off run took 19.0 s and 22.4 s. Characterisation and the block are not built yet.
