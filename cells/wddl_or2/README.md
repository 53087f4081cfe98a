# wddl_or2

wddl_or2 is a dual-rail OR gate in wave dynamic differential logic (WDDL) for the IHP SG13G2 PDK. Each rail is a static CMOS gate followed by an inverter. The true rail is a NOR2 of AT and BT into an inverter, and the false rail is a NAND2 of AF and BF into an inverter.

YT = AT | BT

YF = AF & BF

Both rails are positive functions of their inputs, so a spacer on the inputs passes through the cell as a spacer on the output.

## Protocol

Every signal is a pair of rails. In the precharge phase each pair carries the spacer (0,0), and in the evaluation phase it carries a valid value (v, !v). The cell therefore raises exactly one of YT and YF in every evaluation and returns both to 0 in the next spacer, whatever the data.

| Phase | (AT, AF) | (BT, BF) | (YT, YF) |
|---|---|---|---|
| Spacer | (0, 0) | (0, 0) | (0, 0) |
| Evaluation | (a, !a) | (b, !b) | (a \| b, !(a \| b)) |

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
| MPAT | sg13_lv_pmos | AT | NT to ST | 0.84 | 0.13 | 1 |
| MPBT | sg13_lv_pmos | BT | ST to VDD | 0.84 | 0.13 | 1 |
| MNAT | sg13_lv_nmos | AT | NT to VSS | 0.55 | 0.13 | 1 |
| MNBT | sg13_lv_nmos | BT | NT to VSS | 0.55 | 0.13 | 1 |
| MPIT | sg13_lv_pmos | NT | YT to VDD | 1.12 | 0.13 | 1 |
| MNIT | sg13_lv_nmos | NT | YT to VSS | 0.74 | 0.13 | 1 |
| MPAF | sg13_lv_pmos | AF | NF to VDD | 0.84 | 0.13 | 1 |
| MPBF | sg13_lv_pmos | BF | NF to VDD | 0.84 | 0.13 | 1 |
| MNAF | sg13_lv_nmos | AF | NF to SF | 0.64 | 0.13 | 1 |
| MNBF | sg13_lv_nmos | BF | SF to VSS | 0.64 | 0.13 | 1 |
| MPIF | sg13_lv_pmos | NF | YF to VDD | 1.12 | 0.13 | 1 |
| MNIF | sg13_lv_nmos | NF | YF to VSS | 0.74 | 0.13 | 1 |

The nmos bulks are on VSS and the pmos bulks on VDD. NT and NF are the gate outputs that drive the inverters, and ST and SF are the nodes inside the series stacks. In both stacks the device driven by A is placed next to the gate output, so the pmos stack of the true rail runs NT, MPAT, ST, MPBT, VDD and the nmos stack of the false rail runs NF, MNAF, SF, MNBF, VSS.

The final T or F of an instance name gives its rail to the synthesiser, and the rest of the name pairs each device with its twin on the other rail (MNAT with MNAF, and so on). You must keep this naming when you edit the schematic.

## Sizing

The widths are those of the PDK's own cells, read from `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`. The true rail takes the widths of `sg13g2_or2_1` (NOR2 nmos 0.55 um, NOR2 pmos 0.84 um) and the false rail those of `sg13g2_and2_1` (NAND2 nmos 0.64 um, NAND2 pmos 0.84 um). Both PDK cells drive their output with the same inverter (nmos 0.74 um, pmos 1.12 um), which is used unchanged on both rails, so the two output inverters are identical.

Note that `sg13g2_or2_1` has its A pmos at VDD and its B pmos next to the output. wddl_or2 has the A pmos next to NT, with the same widths.

The gate widths of the input pairs differ. AT drives 1.39 um of gate width (0.55 + 0.84) and AF drives 1.48 um (0.64 + 0.84), and BT and BF differ in the same way. The wiring of the drawn cell makes up most of the difference, so each pair of the extracted cell is within the 3% limit of the input row (see below) without a change of width. The cell keeps these ordinary sizes.

## Views

| File | Contents |
|---|---|
| `wddl_or2.sch` | xschem schematic |
| `wddl_or2.v` | Verilog model, without delays |
| `build/gds/wddl_or2.gds` | layout drawn by `icduo build wddl_or2` (not committed) |
| `lef/wddl_or2.lef` | LEF abstract, copied from `build/lef/` by `make views` |

The layout is 5.28 um wide (11 sites), so its area is 19.96 um2. The true rail sits on the left and the false rail is its mirror image on the right, and an empty slot separates each compound gate from its inverter to leave the channel room for wires. The routing of YT is mirrored onto YF.

The balance bench (`python3 -m icduo.measure.balance wddl_or2`, signoff's bench `balance_wddl_or2`) measures the capacitance of each output and each input rail at the spacer on the extracted netlist. `signoff sim signoff/icduo.toml balance_wddl_or2` gave these figures on 2026-12-21:

| Net | tt (fF) | ss (fF) |
|---|---|---|
| YT | 1.923 | 1.999 |
| YF | 1.922 | 1.998 |
| AT | 1.771 | 1.729 |
| AF | 1.791 | 1.755 |
| BT | 1.800 | 1.758 |
| BF | 1.776 | 1.738 |
| Output mismatch (%) | 0.049 | 0.049 |
| A pair mismatch (%) | 1.12 | 1.46 |
| B pair mismatch (%) | 1.36 | 1.14 |

The limit of both the output row and the input row (worst pair) is 3%.

## Limits

The balance figures come from the extracted netlist at tt and ss only. The energy figures at tt and ss are in doc/energy.md. Its Liberty view at tt and ss is written by `make lib` (see Liberty in the README of the repository).
