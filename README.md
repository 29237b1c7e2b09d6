# keeperslice

keeperslice is a SKY130 standard-cell library of footed domino gates with low sleep leakage. The cells sit on our own 12-track template (site `ks12t`, 0.46 x 4.08 um) and are built by a Tcl generator that runs inside Magic with the sky130A technology file. Each cell is described by one table in `cells/`, its devices come from the kit's gencell generators, and our own procedures place and wire them. The library will be tiled into a pitch-matched 8-bit adder datapath and compared with the same adder on sky130_fd_sc_hd.

Today the library holds the template, the generator, the characteriser, `inv_1`, `tap_1`, the carry cells `dom_ao21_1_fast` and `dom_ao21_1_mixed`, the generate cell `dom_and2_1_mixed` and the static `xor2_1` and `xor2_1_mixed`, each with every view, an 8-bit adder block of these cells placed and routed by OpenROAD, the benches of the dynamic margins, the Vth assigner with its studies, the sleep study, and the tables of the other domino cells at schematic level. What is not built yet is listed, with its reason, in `signoff/pending`.

## Tools

The machine needs Magic 8.3 with the sky130A kit under `$PDK_ROOT`, netgen, ngspice, OpenROAD, Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib, GNU make, and `signoff`. `make` names any of them that it cannot find and stops before it starts anything.

`signoff` is the project's sign-off command and is needed to test the library. We configure it in `signoff/keeperslice.toml`, which includes the locked limits in `signoff/keeperslice.limits.toml`. Its last line decides. Only a last line of `SIGNOFF PASS` means the library is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

On a fresh machine, from the project root:

```
make          # builds every cell, view and page under build/ and copies the committed ones in place
make test     # builds the same, runs the tcltest unit tests, then signoff run signoff/keeperslice.toml
```

`make` writes these committed files, and nothing else outside `build/`:

| files | written by |
|---|---|
| lef/*.lef | Magic's `lef write` in gen/build_cell.tcl, and gen/site_lef.tcl for the site |
| lib/keeperslice__CORNER.lib | char/liberty.tcl from the characteriser's ngspice runs |
| verilog/*.v | char/verilog.tcl from the typical Liberty file |
| cells/*_mixed.tcl | the Vth assigners, assign/assign.tcl (domino cells) and assign/static.tcl (xor2_1) |
| doc/studies/vth_*.md, doc/studies/nand2.md | the Vth assigner and the NAND2 study |
| doc/studies/sizing.md | the sizing study, study/sizing/run.tcl |
| doc/studies/margins.md | study/margins/run.tcl from `signoff sim` runs of the margin benches |
| doc/datasheets/*.md, *.png | char/datasheet.tcl and char/layout_png.py |
| doc/studies/block.md | block/report.tcl from the reports of the block flow |
| doc/studies/sleep.md | study/sleep/run.tcl from the Liberty files, its own cell decks, the block's operating points (study/sleep/blockop.tcl) and the domino floor (study/sleep/floor.tcl) |

Each generated page names its run by the make target and a SHA-256 digest of its source files, never by a commit, so a clean rebuild gives the committed file byte for byte and signoff's rebuilt check can compare every one of them. After `make` on a clean clone, `git status` is clean.

Each ngspice, Magic, OpenROAD and `signoff` step prints one line as it starts, naming what it runs (for example `ngspice char xor2_1 ss_100C_1v60 first`, the cell, corner and pass of a characterisation run). `make -jN` runs at most N simulations at once, because every ngspice process is a make target of its own, in its own folder under `build/` with one thread. The assigner is split into stages around its runs (the decks of both parts, then the decks of every surviving pair as a whole cell, then the choice), and so are the characteriser (base grid with probes, then the points the refined grid adds) and the studies. Each Magic run also works in its own folder under `build/work/`.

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
| benches/ | ngspice benches of the dynamic margins, which signoff runs on the extracted cells |
| check/ | our own checks that signoff does not make, such as the template's edges in every built cell |
| rtl/ | the reference 8-bit adder |
| block/ | the adder netlist on our cells, and the OpenROAD flow and GDS stream that place and route it |
| tb/ | the Icarus testbench that runs every input vector of the block netlist against the reference |
| study/ | study inputs and drivers (the NAND2 table, the sizing study, the extracted cells beside the schematic level, the margins page) |
| tests/ | tcltest files, `tests/cases/` for inputs we write, `tests/misses` for listed misses |
| doc/ | specification, design review, CI budget, one datasheet per cell, studies |
