# LSCA_X1 mismatch sample 916220047

In mismatch sample 916220047 of the extracted LSCA_X1, the bench lsca_convert (typical corner, VDDL = 0.45 V)
stops in ngspice-45 with "timestep too small" at node X, 0.94 us after the falling edge of A. The cell is in
the middle of an ordinary slow write there, with every node moving slowly. The same sample converts when 0.01 fF
is added from X to ground, so we take the stop for a step-control failure of ngspice and not for a fault of the
cell. Other changes of the same size convert as well, each made by one line changed in the drawn deck: 0.01 fF
on RESET or SET inside the cell, a load of 5.01 fF, a time step of 2 ns or abstol=1e-13. Their figures agree with
those of the nudged run below within 0.2 %. All figures here were measured on the 33-site LSCA_X1 of commit
9260bb9, whose run is kept in tests/fixtures/lsca_mismatch_916220047.

## How the sample is kept

signoff's deck draws the sample with `.option seed=916220047`. ngspice makes the draws while it expands the
netlist, so they depend on its random generator and on the order of the devices. To keep the sample when either
changes, `write_sample.py` reads the draws of the 40 devices (38 in LSCA_X1, 2 in the load HVINV_X1) from
ngspice's expanded listing of signoff's deck and writes them into a copy of the netlist as numbers. The deck with
the draws written in stops at the same time and node, after the same 1724 time points, as signoff's deck.

| File | Content |
|------|---------|
| `lsca_convert_916220047.sp` | the body of the bench at 9260bb9 on the drawn netlist, which stops |
| `lsca_convert_916220047_nudged.sp` | the same with 0.01 fF more on X, which converts |
| `devices.spice` | the kit's mismatch subcircuits with the draws taken as the parameters wd, ld, dvt and fuo |
| `cells_916220047.spice` | the fixture's netlist with each device's draws written in (generated) |
| `sample_916220047.csv` | the draws of w, l, delvto and factuo by device (generated) |
| `write_sample.py` | writes the two generated files from the fixture |

The decks include their netlists from their own folder and the kit's models from /opt/pdk, so they run from
any folder of any clone.

## Running the case

    build/venv/bin/python -m pytest -q tests/test_lsca_mismatch_case.py

The test runs ngspice on signoff's deck, the drawn deck and the nudged deck, each in an empty folder with the
fixture's `spiceinit` as its `.spiceinit`. It expects both stops with the line

    doAnalyses: TRAN:  Timestep too small; time = 5.19424e-05, timestep = 6.25e-20: trouble with node "x"

and `ok = 1` with no stop from the nudged deck. It also checks that `write_sample.py` reproduces the two
generated files. A later ngspice may step past this point, and the test then fails on purpose, so that the case
is retired rather than kept without its artefact. The generated files are written again by

    python3 tests/cases/lsca_mismatch_916220047/write_sample.py

## Nudged run

These figures were printed by `ngspice -b lsca_convert_916220047_nudged.sp`, run as above.

| Figure | Value |
|--------|-------|
| rise_ns | 748.3 |
| fall_ns | 1084.9 |
| energy_pj | 2.168 |
| end_na | 0.0433 |
