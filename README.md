# keeperslice

keeperslice is a SKY130 standard-cell library of footed domino gates with low sleep leakage. The cells sit on our own 12-track template (site `ks12t`, 0.46 x 4.08 um) and are built by a Tcl generator that runs inside Magic with the sky130A technology file. Each cell is described by one table in `cells/`, its devices come from the kit's gencell generators, and our own procedures place and wire them. The library will be tiled into a pitch-matched 8-bit adder datapath and compared with the same adder on sky130_fd_sc_hd.

Today the library holds the template, the generator, the characteriser, `inv_1` and `tap_1` with every view, the Vth assigner, and the tables of the first domino cells (fast and mixed) at schematic level. What is not built yet is listed, with its reason, in `signoff/pending`.

## Tools

The machine needs Magic 8.3 with the sky130A kit under `$PDK_ROOT`, netgen, ngspice, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib, GNU make, and `signoff`.

`signoff` is the project's sign-off command and is needed to test the library. We configure it in `signoff/keeperslice.toml`, which includes the locked limits in `signoff/keeperslice.limits.toml`. Its last line decides. Only a last line of `SIGNOFF PASS` means the library is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

On a fresh machine, from the project root:

```
make          # builds every cell and view, and copies them into lef/, lib/, verilog/ and doc/datasheets/
make test     # tcltest unit tests, then signoff run signoff/keeperslice.toml
make assign   # the Vth assigner on the domino cells and the NAND2 study, into build/assign/
```

`make -j` is safe, because each Magic run works in its own folder under `build/work/` and each ngspice run in `build/char/CELL/CORNER/`. Nothing is written outside `build/` except by `make`, which refreshes the committed views. `make test` builds everything from source and lets signoff's rebuilt check compare the committed views with the ones just built.

## Layout

| folder | contents |
|---|---|
| template/ | the template's numbers as one Tcl dict |
| gen/ | the generator: table reader, template layers, devices, wiring, pins, cell build, site LEF |
| cells/ | one table per cell |
| schematics/ | hand-written SPICE schematics |
| assign/ | the Vth assigner and the NAND2 study |
| char/ | the characteriser: ngspice decks, Liberty, Verilog and datasheet writers |
| lef/ | site and cell LEF, written by the generator |
| lib/ | Liberty at each corner, written by the characteriser |
| verilog/ | Verilog models with delays from the typical Liberty file |
| signoff/ | sign-off configuration, locked limits and the pending list |
| check/ | our own checks that signoff does not make, such as the template's edges in every built cell |
| study/ | study inputs and drivers (the NAND2 table, the sizing study) |
| tests/ | tcltest files, `tests/cases/` for inputs we write, `tests/misses` for listed misses |
| doc/ | specification, design review, CI budget, one datasheet per cell, studies |
