# dnor_x1

dnor_x1 is a precharged NOR gate with a discharge input, for the IHP SG13G2 PDK. While PRE is low, OUT is precharged high. While PRE is high, OUT is pulled low if IN or DIS is high. Otherwise OUT keeps its last value as charge, because the cell has no keeper: the precharged 1 in evaluation, and the discharged 0 after DIS falls while PRE is still high.

The Liberty function is the static one, OUT = !(PRE & (IN | DIS)), which the cell follows in every phase but the gap after DIS falls (see Phases).

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | data input |
| PRE | input | precharge phase, OUT is precharged while PRE is low |
| DIS | input | discharge phase, pulls OUT low while PRE is high |
| OUT | output | precharged output |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

The ports are listed in the order of the subcircuit and of the schematic.

## Phases

| Phase | PRE | DIS | OUT |
|---|---|---|---|
| Precharge | 0 | 0 | 1 |
| Evaluation | 1 | 0 | !IN |
| Discharge | 1 | 1 | 0 |
| Gap, from the DIS fall to the PRE fall | 1 | 0 after a discharge | 0, held by charge when IN is low |

nsddl_ph lowers DIS one CLK-to-PRE delay before it lowers PRE, so every cycle ends in the gap, and the inputs of an NSDDL stage still hold their data there. With IN low, M1, M3 and M4 are off and OUT keeps the 0 of the discharge; with IN high, M3 and M2 keep it at 0. The Verilog model keeps OUT while PRE is high and IN and DIS are low, so it gives 0 in the gap as the cell does, where the static function gives 1. tests/test_verilog.py::test_dnor_model_gap runs the extracted cell in ngspice at tt and ss and the model in Icarus Verilog through four cycles with IN = 0, 1, 1, 0, each with a 1 ns gap, and requires OUT to agree at the end of every state.

In evaluation with IN low, OUT is a held 1 with nothing driving it. You must not leave the cell in evaluation for longer than the 20 ns used in the sizing run without checking the held level again (see below). PRE low with DIS high is not a phase of the library. The cell and its Verilog model then give OUT = 1.

## Devices

| Instance | Type | Gate | Drain and source | W (um) | L (um) | Fingers |
|---|---|---|---|---|---|---|
| M1 | sg13_lv_pmos | PRE | VDD to OUT | 0.60 | 0.13 | 1 |
| M3 | sg13_lv_nmos | IN | OUT to n1 | 0.74 | 0.13 | 1 |
| M4 | sg13_lv_nmos | DIS | OUT to n1 | 0.74 | 0.13 | 1 |
| M2 | sg13_lv_nmos | PRE | n1 to VSS | 0.74 | 0.13 | 1 |

The nmos bulks are on VSS and the pmos bulk is on VDD. The pull-down is in foot order, with the PRE device M2 at the foot and IN and DIS in parallel above it. When IN and DIS are both low, M3 and M4 cut n1 off from OUT, so the held 1 does not share its charge with n1.

## Sizing

The widths were chosen by comparing the fall of OUT with the fall of Y of the kit cell `sg13g2_nand2_1`, which has the same two nmos in series (0.74 um each) and 1.12 um pmos. The comparison is made at schematic level by `python3 -m icduo.measure.sizing`, which netlists `dnor_x1.sch`, runs `benches/dnor_sizing.sp` with ngspice at tt and ss, and writes `doc/dnor_x1_sizing.md`. Both outputs drive 10 fF and both inputs have 50 ps edges. IN rises with PRE high and DIS low from a precharged OUT, and A of `sg13g2_nand2_1` takes the same edge with B high. Delays run from 50% of the input to 50% of the output. The figures below are copied from that report, for the widths in the table above.

| Figure | tt (1.20 V, 27 C) | ss (1.08 V, 125 C) |
|---|---|---|
| dnor_x1 OUT fall delay (ps) | 66.8 | 103.1 |
| sg13g2_nand2_1 Y fall delay (ps) | 71.5 | 111.5 |
| Fall delay ratio, dnor_x1 over sg13g2_nand2_1 | 0.934 | 0.925 |
| dnor_x1 OUT precharge rise delay (ps) | 92.9 | 139.0 |
| sg13g2_nand2_1 Y rise delay (ps) | 52.9 | 76.4 |
| Lowest held 1 of OUT in evaluation (% of VDD) | 107.9 | 107.7 |

The nmos stay at the 0.74 um of `sg13g2_nand2_1`. M1 was first run at 1.12 um with the same bench, which gave a fall ratio of 0.987 at tt and 0.983 at ss, a precharge rise of 58.1 ps and 84.3 ps, and a held 1 of 111.3% and 110.6%. M1 was then reduced to 0.60 um. The precharge rise of 139 ps at ss is short against the 20 ns precharge phase of the library's testbenches, and the narrower M1 lowers the load on PRE and the coupling of PRE into OUT. The 1.12 um figures come from that earlier run and are not kept in `doc/dnor_x1_sizing.md`. You can repeat it by setting `w=1.12u` on M1 in the schematic and running the command below.

To run the comparison again, you need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, with ngspice and xschem on the path. From the repository root, run:

```
python3 -m icduo.measure.sizing
```

## Held 1

The held 1 is measured with 2 fF on OUT and IN low, after 20 ns each of precharge, discharge and precharge, and it is the lowest level during the following 20 ns of evaluation. It sits above VDD because the rising edge of PRE couples into OUT through the gate-drain capacitance of M1 once M1 has turned off. The level is 107.9% of VDD at tt and 107.7% at ss. Leakage lowers it by a few millivolts over the 20 ns.

## Timing rules

signoff does not simulate two rules of dnor_x1, because its arcs check finds no allowed input sequence that shows them (it says so in a note). PRE must stay low long enough to precharge OUT from a discharged 0, and a falling IN must reach 0 before evaluation starts, or it discharges part of the precharged 1. Both are measured on the extracted netlist by `make precharge-timing`, which writes doc/dnor_x1_timing.md and build/precharge_timing/dnor_x1.json. OUT drives 10 fF, every input edge is a straight ramp of 100 ps from 20% to 80%, and times are taken between 50% crossings. A run passes when OUT is at least 90% of VDD at the end of a 20 ns evaluation window, which is the criterion of signoff's logic check. Each figure is found by bisection to 1 ps, and runs 5 ps to either side of it fail and pass as they should. The figures below are from the run of 2026-12-21.

| Rule | tt (1.20 V, 27 C) | ss (1.08 V, 125 C) |
|---|---|---|
| Minimum PRE low time from a discharged OUT, with IN low (ps) | 221 | 303 |
| Setup of a falling IN to the rise of PRE (ps) | -70 | -96 |

The setup is negative, so IN may still fall up to 70 ps (tt) or 96 ps (ss) after PRE rises. In that time M2 and M3 conduct together only briefly, and the charge they take from OUT stays within the 10% of VDD that the criterion allows. A rising IN has no setup, because M2 keeps the pull-down off while PRE is low and a rise after PRE is an ordinary evaluation. In the andor4 block, PRE is low for a whole CLK period and the inputs must already be 0 while PRE is low, so both rules hold with a wide margin. A load above 10 fF will need a longer PRE low time.

## Views

| File | Contents |
|---|---|
| `dnor_x1.sch` | xschem schematic |
| `dnor_x1.v` | Verilog model of the three phases and the gap, without delays |
| `build/gds/dnor_x1.gds` | layout drawn by `icduo build dnor_x1` (not committed) |
| `lef/dnor_x1.lef` | LEF abstract, copied from `build/lef/` by `make views` |

`make` netlists the schematic into `build/netlist/dnor_x1.spice` and draws the layout from that netlist. The cell is 2.40 um wide (five sites), so its area is 9.07 um2 against 7.26 um2 for `sg13g2_nand2_1`. The nmos share one diffusion in the order M2, M3, M4 with a contact in every gap, and M1 sits above M2 on the same PRE gate.

## Limits

The sizing figures are from the schematic without layout parasitics, at tt and ss only. The ff corner, other temperatures and supplies, evaluation phases longer than 20 ns, and loads other than 10 fF and 2 fF were not run. The layout is judged by `signoff run signoff/icduo.toml` (DRC, abutment, LVS, extraction, LEF, and the logic check on the extracted netlist at tt and ss), but the delay comparison of the sizing run has not been repeated on the extracted netlist. doc/kit_comparison.md sets the extracted cell's Liberty delays and energy beside those of sg13g2_nand2_1 from the PDK's Liberty. The Liberty view of the extracted cell, with its delay, slew and energy tables at tt and ss, is written by `make lib` (see the Liberty section of the top-level README).
