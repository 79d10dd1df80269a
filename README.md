# mosizeloop

mosizeloop is a near-threshold cell set for IHP SG13G2, working from 0.35 V up to the kit's nominal 1.2 V, and the Python 3.11 package that sizes, draws, extracts, simulates and characterises it. The cells are meant for sensor-node logic that sleeps behind header switches and keeps its state in retention flip-flops. The library is to be proven on an 8-bit pipelined ALU placed and routed on the cells inside a header-switched domain.

## Cells drawn now

inv_1, nand2_1, buf_2, dff_1, rdff_1, tiehl, tap_1 and fill_1 have PCells, layouts and CDL templates, and Liberty and Verilog views at tt_0p35V_25C, ss_0p35V_m40C, tt_1p20V_25C and ss_0p3325V_m40C. The last is the block's setup corner, the switched VDD after the header's 5 % drop with VDDAO and the N-wells held at 0.35 V. dff_1 is the first flip-flop (doc/dff_1.rst), rdff_1 is dff_1 with a balloon latch on VDDAO that keeps its state while VDD is off (doc/rdff_1.rst), and tiehl gives synthesis its constants (doc/tiehl.rst). The other cells of the specification (nor2_1, xor2_1, aoi22_1, headsw_8) are not drawn yet, and their items stand in signoff/pending.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the mosizeloop package and its tests |
| KLayout, the Python module klayout from PyPI | PCells and GDS (installed with the package) |
| ngspice 45 | benches |
| Magic | extraction, called by signoff |
| Netgen | LVS, called by signoff |
| IHP SG13G2 kit, ihp-sg13g2 under PDK_ROOT | models, layers, DRC deck |
| signoff | the project's sign-off, on this machine's PATH from /opt/signoff; it also runs OpenSTA and Yosys on the Liberty |

Every run on the kit needs `PDK_ROOT` (here /opt/pdk) and `PDK=ihp-sg13g2`. The Makefile exports both, and a shell that calls signoff directly should export them too.

## Build and sign off

We install the package with its test extra, draw and extract the cells, characterise them and run the sign-off:

    pip install -e ".[test]"
    make cells extract
    mosize lib
    signoff run signoff/mosize.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending, with its reason.

`make cells` writes the GDS, the schematics and the LEF views under build/. `make extract` has `signoff extract` write the netlists that signoff simulates, for our cells and for the kit's sg13g2_inv_1 and sg13g2_nand2_1. `mosize lib` characterises those netlists into build/lib/ and build/verilog/ (doc/characterisation.rst). The LEF, Liberty and Verilog views in lef/, lib/ and verilog/ are committed, and signoff's rebuilt check holds them to the ones just built, so after a change to a cell we run `make lef lib` and commit the three folders.

signoff/kitref.toml runs the same characteriser on the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the two corners where the kit ships Liberty, and signoff compares our tables with the kit's (`make kitref`, then `signoff run signoff/kitref.toml`).

## Tests

    make check

This runs pytest, `make cells extract`, `mosize lib` on both configurations, the whole `signoff run signoff/kitref.toml` and the whole `signoff run signoff/mosize.toml`, then prints signoff/pending. It fails when either sign-off fails. Each stage prints its wall time. CI runs the same command from .ci/run, after installing the package and checking that signoff, ngspice, magic, netgen and klayout are on PATH.

## Layout

| folder | holds |
|---|---|
| mosizeloop/ | the package, with PCells in pcells/ |
| cells/CELL/ | the CDL template CELL.cdl and sizing.toml |
| data/ | committed sweep tables behind each sizing, in data/dcstart/ and data/flopsize/ |
| benches/ | the specification's benches for signoff, plain ngspice decks; mosizeloop/retention.py turns the retention bench's log into its figures |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| signoff/ | mosize.toml, kitref.toml, their locked limits, pending |
| tests/ | unit tests, cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ (patches) |
| doc/ | notes, including the design review table |

Built files go to build/ and are not committed.
