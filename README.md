# mosizeloop

mosizeloop is a near-threshold cell set for IHP SG13G2, working from 0.35 V up to the kit's nominal 1.2 V, and the Python 3.11 package that sizes, draws, extracts, simulates and characterises it. The cells are meant for sensor-node logic that sleeps behind header switches and keeps its state in retention flip-flops. The library is to be proven on an 8-bit pipelined ALU placed and routed on the cells inside a header-switched domain.

## Cells drawn now

inv_1, nand2_1, buf_2, aobuf_2, dff_1, rdff_1, tiehl, headsw_8, tap_1 and fill_1 have PCells, layouts and CDL templates, and Liberty and Verilog views at tt_0p35V_25C, ss_0p35V_m40C, tt_1p20V_25C and ss_0p3325V_m40C. The last is the block's setup corner, the switched VDD after the header's 5 % drop with VDDAO and the N-wells held at 0.35 V. dff_1 is the first flip-flop (doc/dff_1.rst), rdff_1 is dff_1 with a balloon latch on VDDAO that keeps its state while VDD is off (doc/rdff_1.rst), tiehl gives synthesis its constants (doc/tiehl.rst), and headsw_8 is the two-row PMOS header that switches a domain's VDD (doc/headsw_8.rst). aobuf_2 is buf_2 with its PMOS sources on VDDAO, the buffer of the always-on SLEEP, SAVE and NRESTORE trees, which keeps driving while VDD is off (see the aobuf_2 note). The other cells of the specification (nor2_1, xor2_1, aoi22_1) are not drawn yet, and their items stand in signoff/pending.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the mosizeloop package and its tests |
| KLayout, the Python module klayout from PyPI | PCells and GDS (installed with the package) |
| ngspice 45 | benches |
| Magic | extraction, called by signoff |
| Netgen | LVS, called by signoff |
| IHP SG13G2 kit, ihp-sg13g2 under PDK_ROOT | models, layers, DRC deck |
| Yosys | synthesis of the ALU |
| OpenROAD | the ALU's fan-out repair after synthesis |
| Icarus Verilog | simulations of the synthesised ALU in block/sim/ |
| Verilator | the ALU's bench, called by signoff |
| signoff | the project's sign-off, on this machine's PATH from /opt/signoff; it also runs OpenSTA and Yosys on the Liberty |

Every run on the kit needs `PDK_ROOT` (here /opt/pdk) and `PDK=ihp-sg13g2`.

## Set-up and tests

We work in Python 3.11, the `python3` on PATH (or `make PYTHON=python3.11`). `PDK_ROOT` must name the folder that holds ihp-sg13g2. The Makefile exports it and `PDK`, with /opt/pdk as its default, and a shell that calls `mosize lib` or signoff directly must export them too. On a fresh machine with the tools above, two commands set up and test the project:

    make
    make check

`make` installs the package and its test extra into that Python when they are missing, then builds the library's views under build/. It draws the cells (GDS, CDL and LEF), has `signoff extract` write the netlists that signoff simulates, and characterises them into Liberty and Verilog with `mosize lib` (doc/characterisation.rst). Then `make block` synthesises the ALU on our cells into build/alu/synth.v, and on the kit's cells for the comparison (doc/block.rst). It rebuilds only what is older than its sources, and stamps in build/stamp/ record each step.

`make check` runs pytest and `make rows`, characterises the kit's sg13g2_inv_1 and sg13g2_nand2_1 with signoff/kitref.toml, and runs the whole `signoff run signoff/kitref.toml` and `signoff run signoff/mosize.toml`. Our own sign-off runs beside pytest, rows and the kit's sign-off, and its log follows theirs. For the ALU it runs `signoff run signoff/alu.toml --early build/alu/synth.v`, which holds the synthesised netlist's constraints to the block's specification, and the whole `signoff run signoff/alu.toml`. Then it prints signoff/pending, and it fails when any sign-off fails. Each step prints its wall time. CI runs the same command from .ci/run, after installing the package and checking that signoff, ngspice, magic, netgen, klayout, yosys, openroad, iverilog, verilator and setsid are on PATH. `make test` runs pytest alone.

`make rows` stands in for signoff's drc and abutment of the two-row headsw_8. signoff places that cell with the lower single row upright, while the block flips it, so `make rows` places the block's own flips around the header and runs the kit's KLayout decks on them (doc/headsw_8.rst). Those two signoff items stand in signoff/pending with a reason that starts with 'tool:'.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending, with its reason.

## The block

The 8-bit ALU of block/rtl/alu.v keeps A, B, OP and R in rdff_1 through sleep (doc/block.rst). `make block` synthesises it, and block/sim/icarus.py runs the netlist in Icarus at 32 kHz and through a sleep in which every flip-flop's state turns random. It is not placed and routed yet, so the layout's checks of `signoff run signoff/alu.toml` stand in signoff/pending.

## Working on cells

The LEF, Liberty and Verilog views in lef/, lib/ and verilog/ are committed, and signoff's rebuilt check holds them to the ones just built. After a change to a cell we run `make lef lib` and commit the three folders.

A whole `mosize lib` takes about 9 minutes on 2 cores (525 s in the lib step of `.ci/run` on a clean clone of 7b8c8d9) and about 2.5 minutes on 8 cores (143 s for `mosize lib` at c5fc51e on this machine). While we work on one cell we narrow it, after `make extract` has drawn and extracted what changed:

    make extract
    mosize lib --cells nand2_1 --corners tt

`mosize cells nand2_1` draws one cell alone. A run on some of the cells or corners writes its LEF, Liberty and Verilog under build/part/, and the first line of each file it writes names the cells and corners it holds. build/lef, build/lib and build/verilog keep the whole library of the last full run, so a partial run can't reach signoff's rebuilt check or `make lib`. `mosize lib` refuses a netlist older than the cell's sizes, template or views, and asks for `make extract`.

signoff/kitref.toml runs the same characteriser on the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the two corners where the kit ships Liberty, and signoff compares our tables with the kit's (`make kitref`, then `signoff run signoff/kitref.toml`).

## Layout

| folder | holds |
|---|---|
| mosizeloop/ | the package, with PCells in pcells/ |
| cells/CELL/ | the CDL template CELL.cdl and sizing.toml |
| data/ | committed sweep tables behind each sizing, in data/dcstart/, data/flopsize/ and data/headersize/, each beginning with the command that wrote it |
| benches/ | the specification's benches for signoff, plain ngspice decks; mosizeloop/retention.py turns the retention bench's log into its figures |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| block/ | the ALU: design.json, rtl/, tb/ (the Verilator bench), flow/ (synthesis scripts and the SDC), sim/ (Icarus runs of the netlist) |
| signoff/ | mosize.toml, kitref.toml, alu.toml, their locked limits, pending |
| tests/ | unit tests, cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ (patches) |
| doc/ | notes, including the design review table |

Built files go to build/ and are not committed.
