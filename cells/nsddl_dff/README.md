# nsddl_dff

nsddl_dff is the master-slave D flip-flop of the NSDDL cells. It is clocked only by PRE and DIS of an nsddl_ph, takes DT and DF from DNOR outputs and drives QT and QF through two DNOR stages of its own. In the evaluation of data cycle n + 1, QT and QF carry the value that DT and DF held in the evaluation of cycle n. Both are (1, 1) in precharge and (0, 0) in discharge, like every DNOR output of the library.

The cell is built from three dual-rail return-to-zero stages, A, B and C, in which exactly one rail of each stage is set in every data cycle and every stage is cleared once per cycle, whatever the data. It has 80 devices. The synthesiser cannot draw it yet, so it is not in the Makefile's CELLS and has no layout, LEF or Liberty view. Every figure below is from the schematic netlist.

## Ports

| Port | Direction | Function |
|---|---|---|
| DT | input | true data rail, from a DNOR output |
| DF | input | false data rail, from a DNOR output |
| PRE | input | precharge phase from nsddl_ph |
| DIS | input | discharge phase from nsddl_ph |
| QT | output | true output rail, a DNOR output |
| QF | output | false output rail, a DNOR output |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

The ports are listed in the order of the subcircuit and of the schematic.

## Phases

| Phase | PRE | DIS | DT, DF | QT, QF |
|---|---|---|---|---|
| Precharge | 0 | 0 | 1, 1 | 1, 1 |
| Evaluation | 1 | 0 | v, !v | the bit of the previous evaluation |
| Discharge | 1 | 1 | 0, 0 | 0, 0 |
| Gap | 1 | 0 | 0, 0 | 0, 0, held by charge |

The gap is the moment at the return to precharge in which nsddl_ph has already lowered DIS and PRE is still high. On the extracted nsddl_ph with 50 fF on PRE and DIS it lasts 184 ps at tt and 304 ps at ss (`python3 -m icduo.measure.phase_delays --netlist build/extracted/nsddl_ph.spice --corner tt`, and `--corner ss`, run of 2026-12-21). In the gap PRE and DIS have the levels of an evaluation, so the cell must tell the two apart from its own state.

## Circuit

Each rail of stages A and B is a static resettable gate, OUT = H & (G & S | OUT), of 10 devices: a complex gate whose pull-down has the clear input H at the foot, G and S in series above it and OUT in parallel with them, followed by an inverter that gives OUT. The rails of stage C have no S input and 8 devices, OUT = H & (G | OUT). No node floats, and with H at the foot every stack node is cleared once per cycle. Two shared gates make the clear input of B, and two DNORs with the devices of dnor_x1 at its sizes read C.

| Stage | Rails | Set by | Cleared while | Precharge | Evaluation | Discharge | Gap |
|---|---|---|---|---|---|---|---|
| A | at, af | at = DT & !DF, af = DF & !DT | PRE is low | cleared | captures the bit | holds | holds |
| Discharge latch | dl | DIS | PRE is low | cleared | 0 | set | holds its 1 |
| B | bt, bf | A while DIS is high | hb = !(PRE & !dl) is low | holds | cleared | copies A | holds |
| C | ct, cf | B | dl is high | copies B | holds | cleared | cleared |
| Output DNORs | QT, QF | pulled low by cf or DIS (QT) and ct or DIS (QF) | PRE is low, to 1 | 1, 1 | the bit of C | 0, 0 | 0, 0, held |

The set inputs of stage A are the data rails alone, with PRE only at the foot. A rail of A is set when its own input is still high and the other input has fallen, which only happens in evaluation. Once one rail is set, the other input is low, so a second fall cannot set the other rail. The master therefore does not depend on when DIS rises, but on the time between the falls of the two rails. The other rail must fall at least 110 ps (tt) or 180 ps (ss) after the evaluated one, so that A latches before its set input goes away. In the library the other rail falls only through DIS, so this becomes a setup time against DIS. Late data sets neither rail of A, and both outputs then stay high in the next evaluation.

### DIS-to-PRE gap

In the trial design, stage B was cleared by NE = !(PRE & !DIS), which is also true in the gap. B was then cleared before C could copy it at the start of precharge, C held (0, 0) and both outputs stayed high in the next evaluation. A copy of this cell with that clear (the deliberate test bug tests/cases/dff_timing/nsddl_dff_trial.patch applied to the schematic netlist) keeps its bit up to a gap of 130 ps at tt and 220 ps at ss in a run of the timing bench's gap search, less than the gap of nsddl_ph.

nsddl_dff clears B with hb = !(PRE & !dl) instead. The discharge latch dl is set by DIS and cleared only when PRE falls, so it stays high through the gap, and B is cleared only in an evaluation that follows a precharge. By then C has copied B. C is held clear while dl is high, so it cannot take the new bit of B in discharge, and it copies B as soon as PRE falls. The length of the gap therefore does not matter to the bit. The longest gap that the timing bench finds is set instead by the precharge that is left after it, which becomes too short for the output DNORs to reach 90% of VDD.

The order of the edges inside the cell is fixed by the same signals. At the start of discharge, hb rises only once dl is set, and dl clears C at that moment, so C is clear before B can copy the new bit. At the start of evaluation, hb falls one NAND delay after PRE rises, and DIS, the enable of B, is low anyway. In evaluation, C may still see the old bit of B while B is cleared, which is the bit that C already holds.

## Devices

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um with one finger, every nmos bulk is on VSS and every pmos bulk on VDD. In the rail devices below, x is the stage (A, B or C) and r the rail (T or F). The devices of the true branch end in T and those of the false branch in F, so each device has a twin of the same name and width in the other branch. The shared devices end in neither.

| Instances | Function | Gate, T rail / F rail | W (um) |
|---|---|---|---|
| MINT, MINF | input inverters, dfb = !DF and dtb = !DT | DF / DT | 0.30 |
| MIPT, MIPF | input inverters | DF / DT | 0.42 |
| MxN1r | foot of the pull-down | PRE (A), hb (B), dlb (C) | 0.42 |
| MxN2r | top of the set stack | dfb / dtb (A), DIS (B), bt / bf (C) | 0.42 |
| MxN3r | bottom of the set stack, A and B only | DT / DF (A), at / af (B) | 0.42 |
| MxN4r | feedback in parallel with the set stack | the rail's own output | 0.30 |
| MxP1r | clear pull-up | as MxN1r | 0.30 |
| MxP2r, MxP3r | set inputs in parallel, MxP3r in A and B only | as MxN2r and MxN3r | 0.42 |
| MxP4r | feedback in series with them | the rail's own output | 0.42 |
| MxN5r, MxP5r | output inverter of the rail | the rail's gate node (atb, afb and so on) | 0.30 / 0.42 |
| MLN1, MLP1 | discharge latch, clear | PRE | 0.42 |
| MLN2, MLP2 | discharge latch, set | DIS | 0.42 |
| MLN3, MLP3 | discharge latch, feedback | dl | 0.30 / 0.42 |
| MLN4, MLP4 | discharge latch, inverter dl = !dlb | dlb | 0.30 / 0.42 |
| MHN1, MHN2, MHP1, MHP2 | NAND2 hb = !(PRE & dlb) | PRE, dlb | 0.42 |
| MQ1r | output DNOR pull-up | PRE | 0.60 |
| MQ3r | output DNOR input | cf / ct | 0.74 |
| MQ4r | output DNOR discharge | DIS | 0.74 |
| MQ2r | output DNOR foot | PRE | 0.74 |

The input inverters take 4 devices, the rails of A, B and C 20, 20 and 16, the output DNORs 8, and the discharge latch and the NAND2 12. Speed matters little in the stages, because B has a whole discharge phase and C a whole precharge phase to copy, so they use 0.30 um and 0.42 um devices. The set path of A decides the setup, and the output DNORs keep the widths of dnor_x1 because they drive the block.

## Timing

The timing bench (`make dff-timing`, icduo/measure/dff_timing.py with benches/dff_timing.sp) drives the cell with ideal PRE and DIS and takes DT and DF from two dnor_x1, with 10 fF on QT and QF. Each figure is found by bisection to 10 ps and checked by one more run on each side, and both rails are tried in every run. doc/nsddl_dff_timing.md gives the bench in full with every bracketing run. The figures below are from its run of 2026-12-21 on build/netlist/nsddl_dff.spice, which took 167 s on 3 cores and 456 CPU s.

| Figure | tt (1.20 V, 27 C) | ss (1.08 V, 125 C) |
|---|---|---|
| Setup of the evaluated rail's fall against the DIS rise (ps) | 78 | 134 |
| Hold of the other rail's fall against the DIS rise (ps) | -758 | -675 |
| Shortest time from the evaluated rail's fall to the other rail's (ps) | 110 | 180 |
| Longest DIS-to-PRE gap (ps) | 1800 | 1720 |
| Gap of the extracted nsddl_ph, 50 fF on PRE and DIS (ps) | 184 | 304 |
| Gap margin, longest gap over the gap of nsddl_ph | 9.8 | 5.7 |

The evaluated rail must fall at least the setup before DIS rises, or the bit is lost. A negative hold means that the other rail may fall that long before DIS rises, provided that it falls after the evaluated rail by the time in the third row. The bench's evaluated rail falls 130 ps (tt) to 150 ps (ss) into an evaluation of 1 ns, so the hold figure is only as early as that. The cell must keep its bit for gaps up to twice that of the extracted nsddl_ph, 367 ps at tt and 608 ps at ss. The longest gap is far beyond that, and it is where the precharge left after the gap, 200 ps at tt and 280 ps at ss, is too short for QT and QF to precharge. In the function walk below, where nsddl_ph also drives the cell and its drivers, the gap is 198 ps at tt and 327 ps at ss.

`icduo.measure.dff_timing.measure()` computes setup_ns, hold_ns and gap_ns without the checking runs, and `--netlist` takes another netlist of the cell, so `make lib` can derive the same figures on the extracted cell.

## Function walk

The function walk (icduo/measure/dff_function.py with benches/dff_function.sp) takes PRE and DIS from the extracted nsddl_ph (build/extracted/nsddl_ph.spice) at a 2 ns clock, with 50 fF on PRE and DIS beside the cells, and DT and DF from two dnor_x1. It captures the bits 0, 1, 1, 0, 0, 1, 0, 1, so the bits shown in cycles 1 to 7 hold every ordered pair. QT and QF are judged at the end of every phase, just before the edge that ends it, as a valid 1 at or above 90% of VDD and a valid 0 at or below 10%. The evaluation of cycle 0 shows the power-up state and is not judged. `make dff-timing` runs the walk at tt and ss before the timing searches and prints the table, which doc/nsddl_dff_timing.md keeps. In the run of 2026-12-21 all 23 judged phases passed at each corner, with QT and QF at 1.232 V and 0.003 V in evaluation at tt and 1.108 V and 0.003 V at ss.

You can run the walk alone with `python3 -m icduo.measure.dff_function`. On a copy of the netlist with the deliberate test bug tests/cases/dff_timing/nsddl_dff_inverted.patch, in which QT reads ct and QF reads cf, every judged evaluation fails at both corners and the command exits with 1, which shows that the walk can fail. The copy with the trial's clear of B passes the walk, with gaps of 195 ps (tt) and 322 ps (ss) between 50% points, although it fails from 140 ps and 230 ps with the ideal edges of the timing bench. The slow edges of nsddl_ph at 50 fF probably leave a shorter gap at the switching points of the gates, so the ideal edges are the stricter test of the gap.

tests/test_dff_timing.py runs the bisection and the bracket check on made-up cases, refuses failed and garbled runs, repeats the boundary runs of the report at tt, runs the walk at tt on the cell and on the inverted copy, runs the trial copy in a 400 ps gap, where it must fail, and walks the Verilog model with Icarus Verilog.

## Views

| File | Contents |
|---|---|
| `nsddl_dff.sch` | xschem schematic |
| `nsddl_dff.v` | Verilog model of the three stages, without delays |

The model follows the circuit stage by stage, with level-sensitive latches for A, B, C and the discharge latch. Its outputs hold their 0 in the gap, as the cell does. It has no specify block, which the Verilog generator adds once the cell has a Liberty view.

## Limits

The figures are from the schematic without layout parasitics, at tt and ss only. The drivers carry no load beyond the cell, so their rails fall faster than in a block, and the setup will move with the driver's load. The energy of the cell and its balance are measured by the energy bench, not here.
