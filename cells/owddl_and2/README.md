# owddl_and2

owddl_and2 is the dual-rail AND gate of the oWDDL style (WDDL with optimised sizes) for the IHP SG13G2 PDK. Each rail is a static CMOS gate followed by an inverter. The true rail is a NAND2 of AT and BT into an inverter, and the false rail is a NOR2 of AF and BF into an inverter.

YT = AT & BT

YF = AF | BF

Both rails are positive functions of their inputs, so a spacer on the inputs passes through the cell as a spacer on the output. The widths come from the oWDDL size search described below.

## Protocol

Every signal is a pair of rails. In the precharge phase each pair carries the spacer (0,0), and in the evaluation phase it carries a valid value (v, !v). The cell therefore raises exactly one of YT and YF in every evaluation and returns both to 0 in the next spacer, whatever the data.

| Phase | (AT, AF) | (BT, BF) | (YT, YF) |
|---|---|---|---|
| Spacer | (0, 0) | (0, 0) | (0, 0) |
| Evaluation | (a, !a) | (b, !b) | (a & b, !(a & b)) |

(1,1) on an input pair is not a state of the library.

## Ports

| Port | Direction | Function |
|---|---|---|
| AT | input | true rail of A |
| AF | input | false rail of A |
| BT | input | true rail of B |
| BF | input | false rail of B |
| YT | output | true rail of Y |
| YF | output | false rail of Y |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

The ports are listed in the order of the subcircuit and of the schematic.

## Devices

| Instance | Type | Gate | Drain and source | W (um) | L (um) | Fingers |
|---|---|---|---|---|---|---|
| MPAT | sg13_lv_pmos | AT | NT to VDD | 0.92 | 0.13 | 1 |
| MPBT | sg13_lv_pmos | BT | NT to VDD | 0.92 | 0.13 | 1 |
| MNAT | sg13_lv_nmos | AT | NT to ST | 0.52 | 0.13 | 1 |
| MNBT | sg13_lv_nmos | BT | ST to VSS | 0.52 | 0.13 | 1 |
| MPIT | sg13_lv_pmos | NT | YT to VDD | 1.18 | 0.13 | 1 |
| MNIT | sg13_lv_nmos | NT | YT to VSS | 0.78 | 0.13 | 1 |
| MPAF | sg13_lv_pmos | AF | NF to SF | 1.03 | 0.13 | 1 |
| MPBF | sg13_lv_pmos | BF | SF to VDD | 1.01 | 0.13 | 1 |
| MNAF | sg13_lv_nmos | AF | NF to VSS | 0.40 | 0.13 | 1 |
| MNBF | sg13_lv_nmos | BF | NF to VSS | 0.40 | 0.13 | 1 |
| MPIF | sg13_lv_pmos | NF | YF to VDD | 1.18 | 0.13 | 1 |
| MNIF | sg13_lv_nmos | NF | YF to VSS | 0.78 | 0.13 | 1 |

The nmos bulks are on VSS and the pmos bulks on VDD. NT and NF are the gate outputs that drive the inverters, and ST and SF are the nodes inside the series stacks. In both stacks the device driven by A is placed next to the gate output, so the nmos stack of the true rail runs NT, MNAT, ST, MNBT, VSS and the pmos stack of the false rail runs NF, MPAF, SF, MPBF, VDD.

The final T or F of an instance name gives its rail to the synthesiser, and the rest of the name pairs each device with its twin on the other rail (MNAT with MNAF, and so on). You must keep this naming when you edit the schematic.

## Sizes

The widths were chosen by the oWDDL size search, `python3 -m icduo.measure.owddl_search` (`make owddl-search`), whose report is doc/owddl_sizing.md. The search draws and extracts every candidate and minimises the NSD of E_k + Ein_k of the energy bench's owddl_and2 design at matched load and tt, so that charge moved into the input pins counts against a candidate. It keeps the two output inverters identical and sets MPAF and MPBF so that each input pair has equal capacitance on the extracted cell. A candidate is kept only if none of its outputs is slower than the slowest output of the WDDL pair of PDK cells (sg13g2_and2_1 and sg13g2_or2_1) at 10 fF, because smaller compound gates always lower the NSD. The chosen cell's slowest output takes 123.8 ps at tt, against 134.2 ps for the PDK pair.

The first sizes were those of wddl_or2 with the rails exchanged, taken from `sg13g2_and2_1` (NAND2 nmos 0.64 um, pmos 0.84 um) and `sg13g2_or2_1` (NOR2 nmos 0.55 um, pmos 0.84 um), with their common output inverter (nmos 0.74 um, pmos 1.12 um). At those widths the A pair differed by 5.3% at tt. The search changed the NSD of E_k + Ein_k at tt as follows (doc/owddl_sizing.md, run of 2026-12-21):

| Load | First sizes (%) | Chosen sizes (%) | WDDL pair of PDK cells (%) |
|---|---|---|---|
| matched | 1.894 | 1.542 | 1.851 |
| u05 | 2.593 | 2.131 | 2.622 |
| u15 | 4.368 | 3.858 | 4.456 |

The NSD of E_k alone went up at matched load, from 1.596% to 1.811%, because the search trades supply charge against input charge. The stretch row owddl_gain_matched, which uses E_k alone, is therefore further from its target (see doc/energy.md).

If you edit the schematic, you must keep the output inverters of the two rails identical and each input pair balanced on the extracted cell, to the same 3% limit as the outputs. The gate charge of the inputs is drawn from the driving cell and not from the supply of owddl_and2, and only one rail of each pair rises in a cycle, so an unequal pair moves data-dependent energy into the driver.

## Views

| File | Contents |
|---|---|
| `owddl_and2.sch` | xschem schematic |
| `owddl_and2.v` | Verilog model, without delays |
| `build/gds/owddl_and2.gds` | layout drawn by `icduo build owddl_and2` (not committed) |
| `lef/owddl_and2.lef` | LEF abstract, copied from `build/lef/` by `make views` |

The layout is 5.28 um wide (11 sites), so its area is 19.96 um2. The true rail sits on the left and the false rail is its mirror image on the right, and an empty slot separates each compound gate from its inverter to leave the channel room for wires. The routing of YT is mirrored onto YF.

The balance bench (`python3 -m icduo.measure.balance owddl_and2`, signoff's bench `balance_owddl_and2`) measures the capacitance of each output and each input rail at the spacer on the extracted netlist. `signoff sim signoff/icduo.toml balance_owddl_and2` gave these figures on 2026-12-21:

| Net | tt (fF) | ss (fF) |
|---|---|---|
| YT | 1.930 | 2.009 |
| YF | 1.936 | 2.016 |
| AT | 1.871 | 1.831 |
| AF | 1.869 | 1.820 |
| BT | 1.829 | 1.787 |
| BF | 1.828 | 1.781 |
| Output mismatch (%) | 0.355 | 0.342 |
| A pair mismatch (%) | 0.12 | 0.60 |
| B pair mismatch (%) | 0.02 | 0.37 |

The limit of both the output row and the input row (worst pair) is 3%.

## Limits

The balance figures come from the extracted netlist at tt and ss only. The size search and its delay limit ran at tt only. The energy figures at tt and ss are in doc/energy.md. Its Liberty view at tt and ss is written by `make lib` (see Liberty in the README of the repository).
