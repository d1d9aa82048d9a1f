# Relevo

Relevo is a standard-cell library for IHP SG13G2 on a thick-oxide row. Every cell runs from a 3.3 V row
supply (VDD) on sg13_hv devices. The level shifters take a second, low supply (VDDL) for their sg13_lv
input stage, so 3.3 V configuration registers can be loaded straight from 1.2 V logic and keep working as
VDDL drops far lower. A Python generator on `klayout.db` draws every cell from its schematic under `cells/`
and writes its LEF view. The Liberty and Verilog views come from our own ngspice characterisation of the
extracted cells.

| Cell | Function | Size (sites x 5.46 um) |
|---|---|---|
| HVINV_X1 | Y = !A | 3 |
| HVINV_X4 | Y = !A, four times the drive of HVINV_X1 | 9 |
| HVBUF_X2 | X = A, twice the drive of HVINV_X1 | 7 |
| HVTIEHI | L_HI = 1 | 3 |
| HVTIELO | L_LO = 0 | 3 |
| HVTAP | n-well and substrate ties under the rails | 2 |
| HVFILL1, HVFILL2, HVFILL4 | fill | 1, 2, 4 |
| LSXC_X1 | X = A, A from the VDDL domain, conventional cross-coupled | 10 |
| LSCA_X1 | X = A, A from the VDDL domain, current amplified, down to 0.32 V at the typical corner | 27 |

`relevo_block` is the routed block of every row cell: `flow/block.tcl` places and routes it with OpenROAD,
`flow/merge_gds.py` writes its GDS in KLayout, and `python -m relevo.domain` checks that every net's driver
and loads share one supply (`doc/block.rst`).

`DR1_ARRAY` is no library cell. It is an array of taps and level shifters that meet across the VSS edge and
side by side in every flip, placed by `python -m relevo.arrays` so that `signoff` judges these pairs in its
drc, lvs and pex.

The row template is in `doc/template.rst`, the cells in `doc/cells.rst`, LSCA_X1 in `doc/lsca.rst`, the
block in `doc/block.rst` and the reviews in `doc/design_review.rst`. What is not met yet is listed in `signoff/pending`.

## Build

On a fresh Debian machine with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic,
Netgen, ngspice, OpenROAD and Icarus Verilog:

    make

This makes a Python environment in `build/venv` (klayout, pytest) and writes `build/gds`, `build/lef` and
the array schematic `build/cells/DR1_ARRAY.spice`. It then extracts the cells with `signoff extract`,
characterises them in ngspice (`python -m relevo.characterise`, one run a cell and corner) and writes the
Liberty of each corner to `build/lib` and the Verilog models, with their delays from the typical Liberty, to
`build/verilog` (`doc/cells.rst`). `make update-views` copies the LEF, Liberty and Verilog views and the array
schematic into `lef/`, `lib/`, `verilog/` and `cells/`, where they are committed.

## Test

    make test

This builds the views and the models, checks that each Liberty pin's related supply is that of the devices
on it (`make supplies`) and runs the tests under `tests/`. It then checks the supply domains of the block's
structural Verilog (`make domain-check`), simulates it (`make block-sim`), places and routes it
(`make block`, which checks and simulates the routed netlist too) and runs `signoff run signoff/relevo.toml`.
Last, `make lsca-robust` runs the slow-edge and long-hold benches of LSCA_X1 on its extracted netlist
through `benches/lsca_robust.py`. Each stage prints its time.

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not
part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and `SIGNOFF FAIL` fails the
test. `.ci/run` installs the Debian packages the tests need, runs `make test` and prints the pending list.
