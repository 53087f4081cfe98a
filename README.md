# icduo

icduo is a library of dual-rail precharge standard cells for the IHP SG13G2 PDK (ihp-sg13g2), together with the Python layout synthesiser that draws them. Each cell is built to charge and discharge the same capacitance in every cycle whatever its data, which hides the data in the supply current. The library follows the NSDDL, WDDL and oWDDL styles of the report "Research of signal emanation from contemporary electronic circuits" (task 2.5) and of the paper "Circuit-level side-channel resistance: SABL, WDDL and differential routing". It is meant for you if you build or characterise countermeasures against power analysis. The cells use 1.2 V sg13_lv devices and are drawn on the PDK's 3.78 um row, so they abut the PDK's own standard cells and can be placed and routed beside them.

A cell starts as an xschem schematic. The synthesiser reads the xschem netlist, draws the layout and writes GDS and LEF. The same netlist is the LVS reference for the sign-off.

## Cells

| Cell | Release | Function | Status |
|---|---|---|---|
| dnor_x1 | 1 | precharged NOR with a discharge input, OUT = !(PRE & (IN \| DIS)) | built |
| nsddl_ph | 1 | phase generator, PRE and DIS from one clock, with RESET_B | built, with Metal2 |
| owddl_and2 | 1 | size-optimised WDDL AND, YT = AT & BT, YF = AF \| BF | built, first sizes |
| wddl_or2 | 1 | WDDL OR, YT = AT \| BT, YF = AF & BF | built |
| dnor_x2 | 2 | dnor_x1 with twice the drive | not built |
| wddl_ao22 | 2 | WDDL AND-OR, YT = AT & BT \| CT & DT | not built |
| domino_and2 | 2 | dual-rail domino AND | not built |
| domino_or2 | 2 | dual-rail domino OR | not built |
| nsddl_and2 | 2 | NSDDL AND with balanced stack nodes | not built |
| nsddl_dff | 2 | NSDDL master-slave flip-flop | not built |

dnor_x1, nsddl_ph, owddl_and2 and wddl_or2 are built and in the library. nsddl_ph is the only cell with Metal2, which the synthesiser uses only for a cell that it cannot route in GatPoly and Metal1. Only the cells named in the Makefile's CELLS list are drawn by `make`, and every schematic under cells/ is netlisted. Every cell that is not built is a row of the pending list (see below). The two WDDL cells are described in cells/owddl_and2/README.md and cells/wddl_or2/README.md. The ports, phases and devices of dnor_x1 are described in cells/dnor_x1/README.md. Its widths were chosen at schematic level against sg13g2_nand2_1 with `python3 -m icduo.measure.sizing`, which writes doc/dnor_x1_sizing.md. That report gives a fall delay ratio of dnor_x1 over sg13g2_nand2_1 of 0.934 at tt and 0.925 at ss, with 10 fF on each output.

## Phase generator and reset

Every NSDDL stage takes PRE and DIS from an nsddl_ph, which divides CLK by two: precharge for a whole period, then evaluation in the high half and discharge in the low half of the next one. While RESET_B is low, PRE = DIS = 0 and every dnor_x1 holds its precharged 1. Release RESET_B at a falling CLK edge. The first rising CLK edge after the release then starts an evaluation. A release more than 132 ps (tt) or 223 ps (ss) after a rising CLK edge is taken only by the next rising edge, one period late. Tie the RESET_B of every nsddl_ph of a block together and bring it out as a pin. On the extracted cell, at a 2 ns clock with 50 fF on PRE and DIS, the evaluation window is 0.890 ns at tt and 0.817 ns at ss and the discharge window 0.963 ns and 0.948 ns (signoff's bench `phases`). cells/nsddl_ph/README.md gives the circuit, the timing and the layout.

## Setting up

The machine must already have the following:

- the IHP SG13G2 PDK in $PDK_ROOT/ihp-sg13g2, with PDK_ROOT exported
- xschem
- ngspice
- KLayout
- Magic and Netgen
- Python 3.11 or later, with the venv module
- GNU make and patch
- signoff, the sign-off tool that the project needs (it is not part of this repository, and `signoff help` prints its manual)

From the repository root, run:

```
make
make check
```

`make` creates the Python environment .venv with the PyPI packages klayout and pytest, netlists every cells/CELL/CELL.sch with xschem into build/netlist/, and draws build/gds/CELL.gds and build/lef/CELL.lef. `make check` runs the tests and then the sign-off, which writes its report to build/signoff/icduo/. The first `make` needs access to PyPI.

| Target | Action |
|---|---|
| `make` | builds every cell under build/ |
| `make extract` | writes the extracted netlist of every library cell to build/extracted/ with `signoff extract` |
| `make test` | extracts the cells and runs pytest |
| `make signoff` | runs `signoff run signoff/icduo.toml` |
| `make check` | runs the tests and the sign-off |
| `make views` | copies build/lef/*.lef to lef/ |
| `make benchmark` | times the synthesiser on every cell, seven builds each, and prints the median |
| `make phases` | runs the phase bench of nsddl_ph on its schematic netlist at tt and ss and prints its figures (never run by CI) |
| `make phase-delays` | checks the phase figures of nsddl_ph at tt against its clock to output delays (never run by CI) |
| `make reset-timing` | measures the RESET_B recovery and removal of nsddl_ph at tt and ss and writes doc/nsddl_ph_reset.md (never run by CI) |
| `make clean` | removes build/ |

Every build writes only under build/. The committed LEF files in lef/ change only when you run `make views`. The three nsddl_ph targets take another netlist of the cell as NETLIST, such as `make phases NETLIST=build/extracted/nsddl_ph.spice` (see cells/nsddl_ph/README.md).

## Sign-off verdict

The last line of the sign-off decides. Only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every item that failed is a row of the pending list. The sign-off then exits with 0, so `make check` succeeds, but the library is not signed off. `SIGNOFF FAIL` and `SIGNOFF ERROR` stop `make check`. While cells of release 1 are missing, the best verdict you can get is OPEN.

The pending list is signoff/pending, one row per open item with its key and reason. It comes from a locked copy. You may delete rows or narrow them, and you may add only rows whose reason starts with `tool:`. A row under a sign-off key under which nothing fails must be deleted. Keys starting with `brief:`, `tests:` and `sweep:` are the project's own. CI runs .ci/run, which installs what it uses, runs `make` and `make check`, and prints the pending list and the minutes of each step at the end.

## Repository layout

| Path | Contents |
|---|---|
| icduo/ | the synthesiser (rules, netlist, fold, order, place, template, layout, lef, cli, and the router icduo/route/ with its grid and obstacles in grid, its path search in search and its rip-up and negotiation in negotiate) |
| icduo/measure/ | the measurements, apart from the synthesiser: the ngspice runner (ngspice), the balance bench (balance), the dnor_x1 sizing run (sizing), the phase bench post-processing (phases), its delay cross-check (phase_delays), the nsddl_ph reset timing (reset_timing) and the GatPoly space (layout) |
| cells/CELL/ | CELL.sch, the Verilog model CELL.v and the cell's README |
| cells/xschemrc | xschem set-up that loads the PDK's |
| lef/ | LEF views, copied from build/lef/ by `make views` and committed |
| benches/ | ngspice testbenches |
| signoff/ | icduo.toml (the project's configuration), icduo.limits.toml (the specification's part, locked) and pending |
| tests/ | the pytest files (test_*.py) |
| tests/cases/ | the project's own test inputs |
| tests/fixtures/ | files taken from elsewhere (none yet) |
| tests/faults/ | the fault patches |
| doc/ | reports and design_review.rst |

## Adding a cell

1. Draw cells/NAME/NAME.sch in xschem with the PDK's symbols (sg13g2_pr/sg13_lv_nmos.sym and sg13g2_pr/sg13_lv_pmos.sym, L = 0.13 um). Start xschem with `--rcfile cells/xschemrc` so that the PDK's set-up is loaded. The cell must have VDD and VSS ports, every nmos bulk must be on VSS and every pmos bulk on VDD, or the build stops. The synthesiser draws every gate at Gat.a = 0.13 um, so a device with any other L stops the build with its name.
2. In a dual-rail cell, end the instance name of every device of the true branch in T and of the false branch in F. Other names are shared devices, so avoid a trailing T or F on them. The synthesiser places the true branch on the left and the false branch as its mirror image on the right, pairing MxT with MxF by name. A device without a twin stops the build with its name.
3. Write the Verilog model cells/NAME/NAME.v.
4. Add the cell to CELLS in the Makefile and run `make`. The synthesiser folds wide devices into fingers, places the channel-connected groups side by side, and tries up to 12 placements. On each it routes the nets in turn in GatPoly and Metal1 and rips up the nets that block one that fails. In a cell without mirrored branches it then negotiates for room between all nets. Only when no placement routes in those two layers does it route the placements again with Metal2 over Via1, so a cell that routes in two layers never gains Metal2. Metal2 keeps half its spacing from every cell edge and 0.23 um from every pin, ports stay in Metal1, and the LEF lists every Metal2 shape as an obstruction. The effort is bounded by counts: rip-ups and rounds of negotiation per placement, and grid states expanded per pass over all placements. A cell that cannot be routed within them stops the build with an error that names a net. A series stack with no contact in either row is drawn at the poly pitch, 0.31 um gate to gate, and a gap with a contact at 0.51 um.
5. Add the cell to [library] cells in signoff/icduo.toml with a [[cell]] entry that lists its ports, and delete its `brief:cell:NAME` row from signoff/pending.
6. Run `make views` and commit lef/NAME.lef with the schematic and the model. CI never runs `make views`, and the sign-off's rebuilt check fails when a committed LEF differs from the one just built.

## Synthesis time

`make benchmark` builds every cell seven times on one core and prints the median. The figures below are from that command on the synthesiser as committed. nsddl_ph was timed while other jobs shared the machine, and the other three cells in a separate run on a quieter one. A cell over its figure is listed in signoff/pending as perf:CELL.

| Cell | Median (s) | Figure (s) |
|---|---|---|
| dnor_x1 | 0.24 | |
| owddl_and2 | 9.05 | 10 |
| wddl_or2 | 11.34 | 10 |
| nsddl_ph | 168.6 | 60 |

nsddl_ph spends about 20 s in the GatPoly and Metal1 pass, which stops at its budget of grid states, and about 150 s negotiating in the Metal2 pass.

## Faults

A fault is a deliberate bug that the sign-off must catch. Each one is a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The sign-off applies it to a copy of the project, rebuilds only the cell that the patch acts on (for example `make cells CELLS=dnor_x1`) and requires the named check to fail. tests/test_faults.py also requires every fault that patches icduo/ to change the GDS of at least one cell. Do not apply a fault patch to your working copy.

| Fault | What the patch plants | Check that must fail |
|---|---|---|
| pre_dis_swapped | PRE and DIS exchanged at the gates in the dnor_x1 schematic (M1 and M2 take DIS, M4 takes PRE) | logic |
| nsddl_dis_gate_cut | icduo.place draws the DIS gate poly of dnor_x1 without a net, so the DIS gate is left unconnected | lvs |
| poly_spacing_below_rule | icduo.rules lowers the parsed Gat_b by one grid step, 5 nm, in every use, which draws the uncontacted gaps of nsddl_ph below Gat.b | drc |
| owddl_extra_metal1 | icduo.route grows the YT wiring of owddl_and2 into every free grid node it can reach | spec:owddl_and2_balance |

The synthesiser draws a gap with no contact in either row at Gat.a + Gat.b (0.31 um gate to gate). nsddl_ph has such gaps in its clocked stacks, and dnor_x1, owddl_and2 and wddl_or2 have none, so poly_spacing_below_rule acts on nsddl_ph alone. tests/test_measure.py prints the smallest GatPoly space of every built cell.
