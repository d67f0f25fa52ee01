# flint12t

flint12t is a SKY130 standard-cell library of clocked threshold-logic cells, drawn on a 12-track row of its own together with the row cells that OpenROAD needs. A threshold cell latches Q = 1 on the rising clock edge when the weighted sum of its inputs reaches its threshold T. The weights are the widths of the input transistors. Every view of a cell is generated from one spec line and the row template by Tcl that Magic runs in batch mode.

## The row

| Item | Value |
|---|---|
| Site | flint12t, 0.46 um by 4.08 um (12 tracks of 0.34 um), CLASS CORE, SYMMETRY Y |
| Rails | met1, 0.48 um wide, VGND centred on y = 0 and VPWR on y = 4.08 |
| Signal pins | li1, centred on the site grid (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) |
| Wells | n-well above the midline (y = 2.04), 0.19 um past the top and side edges, so flipped rows merge |
| Implants | nsdm below and psdm above the midline, across the full cell width |
| Devices | sky130_fd_pr__nfet_01v8 pull-downs, sky130_fd_pr__pfet_01v8_hvt pull-ups, L = 0.15 um |
| Taps | none in logic cells, only in flint12t__tap_1 |

Every invariant is defined once in template/flint12t.tcl. Magic, the CDL and LEF writers, the spec check and the Python side (through tclsh, because the system Python has no tkinter) all read it from there.

## Cells

| Cell | Function | Size | Pins |
|---|---|---|---|
| flint12t__inv_1 | Y = !A | 3 sites, 5.63 um2 | A, Y, VPWR, VGND, VPB, VNB |
| flint12t__tap_1 | ties the n-well to VPWR and the substrate to VGND | 1 site | VPWR, VGND |
| flint12t__fill_1 | n-well, rails and implants | 1 site | VPWR, VGND, VPB, VNB |

specs/flint12t.cells lists every cell of the first release and the core, one line a cell (name, kind, weights;T, drive). Cells that are listed but not built yet are on signoff/pending. You must place flint12t__tap_1 in every row, because logic cells have no well ties. The tap's and filler's implant islands are drawn so that any row cell abuts them in either flip.

## Build and test

```
make          # build every view under build/
make test     # build, run the unit tests, then signoff run signoff/flint12t.toml
```

`make test` needs `signoff`, the project's sign-off command, which is installed on the machine image. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints. `make views` copies build/views into the committed folders cdl/, lef/ and verilog/. CI never runs it, so signoff's rebuilt check compares what was committed with what was just built.

| Step | Command | Writes |
|---|---|---|
| Spec check | tclsh gen/spec.tcl | nothing, or an error naming the file, line and limit |
| Schematic | tclsh gen/cdl.tcl | build/views/cdl/CELL.cdl |
| Layout | magic -dnull, gen/flint.tcl | build/mag/CELL.mag |
| Abstract | magic -dnull, gen/lef.tcl | build/views/lef/CELL.lef and flint12t_site.lef |
| Verilog | tclsh gen/verilog.tcl | build/views/verilog/CELL.v |

The device list (gen/devices.tcl) is the single source of the schematic. The CDL writer prints it and the painter places it, and neither reads the other, so LVS compares two renderings of the same list. A bad spec line stops every step before it writes, and no partial view is left behind.

## Benches for cells with no logic

tap_1 and fill_1 are judged by their own benches in benches/, with binding rows in signoff/flint12t.toml.

| Bench | Figure | Row | Reason |
|---|---|---|---|
| tap | tie_cap_fF, the charge that a VPWR ramp pushes through the VGND source, over the swing | at least 0.35 fF | the n-well junction lies between VPWR and VGND only when both ties are in place |
| fill | leak_pA, the current drawn from VPWR and VPB | at most 1 pA | a filler holds no device |

With `signoff sim` on the extracted tap, tie_cap_fF reads 0.418 fF, 0.235 fF with the n-well contacts removed and 0.019 fF with the substrate contacts removed. The last two are planted as the faults tap_open_well and tap_open_substrate in tests/faults/, and signoff's faults check must see the tap_ties row fail on each.

## Continuous integration

.ci/run installs what is missing (Debian packages and a Python venv with pytest), runs `make test` with an empty HOME, and prints signoff/pending.
