# owddl_and2

owddl_and2 is the dual-rail AND gate of the oWDDL style (WDDL with optimised sizes) for the IHP SG13G2 PDK. Each rail is a static CMOS gate followed by an inverter. The true rail is a NAND2 of AT and BT into an inverter, and the false rail is a NOR2 of AF and BF into an inverter.

YT = AT & BT

YF = AF | BF

Both rails are positive functions of their inputs, so a spacer on the inputs passes through the cell as a spacer on the output. The widths given here are the first sizes. The oWDDL size search of the energy study will change them later.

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
| MPAT | sg13_lv_pmos | AT | NT to VDD | 0.84 | 0.13 | 1 |
| MPBT | sg13_lv_pmos | BT | NT to VDD | 0.84 | 0.13 | 1 |
| MNAT | sg13_lv_nmos | AT | NT to ST | 0.64 | 0.13 | 1 |
| MNBT | sg13_lv_nmos | BT | ST to VSS | 0.64 | 0.13 | 1 |
| MPIT | sg13_lv_pmos | NT | YT to VDD | 1.12 | 0.13 | 1 |
| MNIT | sg13_lv_nmos | NT | YT to VSS | 0.74 | 0.13 | 1 |
| MPAF | sg13_lv_pmos | AF | NF to SF | 0.84 | 0.13 | 1 |
| MPBF | sg13_lv_pmos | BF | SF to VDD | 0.84 | 0.13 | 1 |
| MNAF | sg13_lv_nmos | AF | NF to VSS | 0.55 | 0.13 | 1 |
| MNBF | sg13_lv_nmos | BF | NF to VSS | 0.55 | 0.13 | 1 |
| MPIF | sg13_lv_pmos | NF | YF to VDD | 1.12 | 0.13 | 1 |
| MNIF | sg13_lv_nmos | NF | YF to VSS | 0.74 | 0.13 | 1 |

The nmos bulks are on VSS and the pmos bulks on VDD. NT and NF are the gate outputs that drive the inverters, and ST and SF are the nodes inside the series stacks. In both stacks the device driven by A is placed next to the gate output, so the nmos stack of the true rail runs NT, MNAT, ST, MNBT, VSS and the pmos stack of the false rail runs NF, MPAF, SF, MPBF, VDD.

The final T or F of an instance name gives its rail to the synthesiser, and the rest of the name pairs each device with its twin on the other rail (MNAT with MNAF, and so on). You must keep this naming when you edit the schematic.

## First sizes

The first sizes are those of wddl_or2 with the rails exchanged. The NAND2 of the true rail has the widths of the false rail of wddl_or2, the NOR2 of the false rail has those of its true rail, and both rails use the same output inverter. These widths come from the PDK's own cells, read from `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`.

| Part | PDK cell | nmos W (um) | pmos W (um) |
|---|---|---|---|
| NAND2, true rail | `sg13g2_and2_1` | 0.64 | 0.84 |
| NOR2, false rail | `sg13g2_or2_1` | 0.55 | 0.84 |
| Output inverter, both rails | `sg13g2_and2_1` and `sg13g2_or2_1` | 0.74 | 1.12 |

## Size search

The oWDDL size search of the energy study will resize owddl_and2. The search is not built yet. Whatever else it changes, it must keep the output inverters of the two rails identical and the input capacitance of each pair equal (AT with AF, BT with BF). The gate charge of the inputs is drawn from the driving cell and not from the supply of owddl_and2, so a search that looked at the cell's own supply energy alone could balance the rails by loading one input rail more than the other. You must measure both input pairs on the extracted cell with the balance method, to the same 3% limit as the outputs. That measurement is not built yet either.

The first sizes do not meet the input rule. AT drives 1.48 um of gate width (0.64 + 0.84) and AF drives 1.39 um (0.55 + 0.84), and BT and BF differ in the same way, because the NAND2 nmos are wider than the NOR2 nmos.

## Views

| File | Contents |
|---|---|
| `owddl_and2.sch` | xschem schematic |
| `owddl_and2.v` | Verilog model, without delays |
| `build/gds/owddl_and2.gds` | layout drawn by `icduo build owddl_and2` (not committed) |
| `lef/owddl_and2.lef` | LEF abstract, copied from `build/lef/` by `make views` |

The layout is 5.28 um wide (11 sites), so its area is 19.96 um2. The true rail sits on the left and the false rail is its mirror image on the right, and an empty slot separates each compound gate from its inverter to leave the channel room for wires. The routing of YT is mirrored onto YF. `signoff run signoff/icduo.toml` measured an output mismatch of 0.021% at tt and at ss with the balance bench (0.0208% and 0.0213%) (`python3 -m icduo.measure.balance owddl_and2` on the extracted netlist), against a limit of 3%.

## Limits

The balance figures come from the extracted netlist at tt and ss only. No delay or energy figure has been measured for the cell yet.
