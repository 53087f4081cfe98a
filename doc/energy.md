# Energy per transition

This report repeats the energy study of Tables 2.5.1 and 2.5.2 of the report "Research of signal emanation from contemporary electronic circuits" (task 2.5, section on the NSDDL method) on the extracted cells of icduo and on extracted PDK cells. It shows how much of the data reaches the supply current of each design. The same bench compares the NSDDL flip-flop nsddl_dff with the kit's sg13g2_dfrbpq_1.

## Bench

Every design sits on its own supply source and is simulated from the netlists that `signoff extract` writes, the PDK cells (sg13g2_and2_1, sg13g2_nand2_1, sg13g2_or2_1, sg13g2_nor2_1 and sg13g2_dfrbpq_1) included. nsddl_dff is the exception while it is not drawn (see Netlist of nsddl_dff below). Each design and load case is a separate ngspice process with one thread. benches/energy.sp holds all eight designs, and its case line (`.param design=N imbalance=D`) picks one. signoff runs the deck as written (sr_nand2 at matched load), and `python3 -m icduo.measure.energy` then runs the other cases beside it from the same staged deck.

| Design | Cells | Output load |
|---|---|---|
| sr_and2 | sg13g2_and2_1 | C0 on X |
| sr_nand2 | sg13g2_nand2_1 | C0 on Y |
| scwddl_and2 | sg13g2_and2_1 on the true rail, sg13g2_or2_1 on the false rail | Ct on YT, Cf on YF |
| owddl_and2 | owddl_and2 | Ct, Cf |
| wddl_or2 | wddl_or2 | Ct, Cf |
| nsddl | sg13g2_nand2_1 (AT, BT) and sg13g2_nor2_1 (AF, BF), each into a dnor_x1, PRE and DIS from an nsddl_ph on a supply of its own | Ct, Cf |
| nsddl_dff | nsddl_dff, DT and DF from two dnor_x1 on a supply of their own (VDRV), PRE and DIS from the nsddl_ph | Ct on QT, Cf on QF |
| sr_dff | sg13g2_dfrbpq_1 with RESET_B high | C0 on Q |

C0 is 10 fF. The load cases are matched (Ct = Cf = C0), u05 and u15, with Ct = C0 and Cf = (1 - d) C0 for d = 0.05 and 0.15. The bench clock has a 20 ns period, so a data cycle of 40 ns holds 20 ns of precharge, 10 ns of evaluation and 10 ns of discharge. RESET_B of the nsddl_ph is released at the falling clock edge at 10 ns. Cycle c runs from 40c ns. The inputs are ideal sources with 1 ns edges that start 1 ns after the clock edge of their phase:

| Style | Inputs |
|---|---|
| single-rail | move from the previous vector to the next at 40c + 1 ns |
| WDDL | (0, 0) in precharge, the data from 40c + 21 ns until 40(c + 1) + 1 ns |
| NSDDL | (1, 1) from 40c + 1 ns, the rail that carries 0 falls at 40c + 21 ns and the other at 40c + 31 ns |

The walk of (A, B) is fixed, because a floating stack node carries its charge from one cycle into the next. After a warm-up cycle of 11 the cycles take 00, 00, 01, 01, 00, 10, 01, 10, 10, 00, 11, 01, 11, 10, 11, 11, 00, a de Bruijn sequence. Cycles 2 to 17 are measured, and each holds one of the 16 ordered transitions once. The transient runs with a maximum step of 10 ps.

The flip-flops take a walk of bits instead. After a warm-up cycle of 1 the cycles take 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0. Cycles 2 to 13 are measured, and each of the four ordered pairs of bits (00, 01, 10 and 11) appears three times, which is the shortest walk that allows it. Every three-bit history appears at least once as well. The flip-flop runs stop after cycle 13 (560 ns), and the gate runs after cycle 17 (720 ns).

The sources of the two driver dnor_x1 of nsddl_dff (NT for DT and NF for DF) behave as the NAND2 and NOR2 outputs of the NSDDL AND do. Both are low from 40c + 1 ns. The one whose output is to carry 0 rises at 40c + 21 ns, and the other at 40c + 31 ns. DT and DF are therefore (1, 1) in precharge, (b, !b) in evaluation and (0, 0) in discharge, and QT and QF carry the bit of cycle c - 1 in the evaluation of cycle c. sr_dff gets D at 40c + 1 ns and its own CLK, which rises once a cycle at 40c + 11 ns and stays high for 20 ns, so its D moves a quarter cycle before the clock edge.

Every output of every design is sampled 100 ps before the end of each phase of cycles 1 to the last and compared with the design's function. A sample more than 10% of VDD from the rail it should be on fails the post-processing, and no figure of that run is printed. The check matters most for the dual-rail designs, because a broken flip-flop whose outputs stay high draws less data-dependent energy than a working one.

| Design | Precharge | Evaluation | Discharge |
|---|---|---|---|
| sr_and2, sr_nand2 | function of the cycle's vector | same | same |
| WDDL designs | (0, 0) | (f, !f) | (f, !f) |
| nsddl | (1, 1) | (f, !f) | (0, 0) |
| nsddl_dff | (1, 1) | bit of cycle c - 1 on QT, its inverse on QF | (0, 0) |
| sr_dff | bit of cycle c on Q | same | same |

| Figure | Definition |
|---|---|
| E_k | VDD times the charge that the design's own supply delivers in the cycle of transition k |
| Ein_k | VDD times the charge that the input sources deliver while each input is pulled up, from the start of its rise to the start of its fall, which a CMOS driver on the same supply would draw |
| Eav | mean of the 16 values, or of the 12 values of a flip-flop |
| maxdev | largest \|E_k - Eav\| / Eav |
| sigma | population standard deviation (divided by 16, or by 12) |
| NSD | sigma / Eav |
| nsddl_ratio_LOAD | lower NSD of sr_and2 and sr_nand2 over the NSD of nsddl at that load, from E_k + Ein_k |
| owddl_gain_matched | NSD of scwddl_and2 over NSD of owddl_and2, from E_k |
| nsddl_dff_ratio | NSD of sr_dff over NSD of nsddl_dff at matched load, from E_k over the 12 measured cycles of the flip-flop walk |

The flip-flops are judged on E_k alone, as their row asks, so the bench measures no Ein_k for them. The data of nsddl_dff comes from real dnor_x1 drivers on their own supply (VDRV) in any case.

Note that Ein_k counts charge that flows back into a held-high input as negative, because a CMOS driver with its pull-up on returns it to the supply.

## Running it

`make energy` runs the bench at tt and ss through `signoff sim signoff/icduo.toml energy`, writes the tables below to build/energy/energy.md and draws E_k and E_k + Ein_k of every transition as bar charts under build/energy/tt and build/energy/ss. The sign-off (`make check`) runs the same bench as `energy`. The tables below were copied from build/energy/energy.md, which `make energy` wrote on 2026-12-20 from the bench and post-processing of commit 3746bc5, on 8 cores. The columns of owddl_and2 were replaced on 2026-12-21 by a second run of `make energy` with the widths of the oWDDL size search (doc/owddl_sizing.md). That run gave the same figures as the first for every other design. The columns of nsddl and its figures of the specification were replaced on 2026-12-21 by a third run of `make energy`, after nsddl_ph was redrawn with its Metal2 clear of the rails. The earlier PRE and DIS edges moved Eav of nsddl by up to 0.04 fJ and its NSD by at most 0.001 points, and the other designs gave the same figures as before. A fourth run of `make energy` on 2026-12-21, on 2 cores in 16 minutes, replaced the columns of nsddl, its transitions and its ratios again, after nsddl_ph was redrawn with pin escapes beside its Metal1 pin pads and extracted again with `make extract`. At tt it lowered Eav of nsddl by 0.02 to 0.03 fJ for E_k and by 0.05 to 0.06 fJ for E_k + Ein_k, at ss it changed Eav by at most 0.01 fJ, and its NSD moved by at most 0.001 points at either corner. The other designs gave the same figures as in the third run. A fifth run on 2026-12-21 added the flip-flops (see Flip-flops below) and gave the same figures as the fourth for every gate design.

The sign-off in CI runs nsddl_dff at matched load only, the load of its row, and sr_dff has only that load. `make energy` sets ICDUO_ENERGY_CASES=all, which adds the u05 and u15 cases of nsddl_dff (`--every-load` does the same for a post-processing run that you start yourself).

### Netlist of nsddl_dff

signoff gives a bench the extracted netlists of the cells in its library, and a cell enters the library only when its layout is drawn, because every drawn check runs on every library cell. nsddl_dff is not drawn yet, so benches/energy.sp includes its schematic netlist (build/netlist/nsddl_dff.spice, written by `make netlist`) itself. Until the cell is drawn, the post-processing behaves as follows:

| Run | nsddl_dff | Ratio printed |
|---|---|---|
| `make check` (CI) | left out, with a line in the log that says so | none, so the row nsddl_dff_ratio stays not measured and its line in signoff/pending stands |
| `make energy` | run on the schematic netlist at all three loads | nsddl_dff_ratio_schematic, which no row reads |

A ratio from a schematic is printed under its own name, so that it can never meet the locked row and retire the pending line while the cell has no layout. Once nsddl_dff is in signoff's library, signoff drops the deck's copy of the schematic and puts the extracted netlist in the cells of the bench. The post-processing sees the cell there, runs it in CI as well, and prints nsddl_dff_ratio. Every table of a run states which netlist nsddl_dff came from.

## Results at tt (1.2 V, 27 C)

E_k, matched load, tt

| Figure | sr_and2 | sr_nand2 | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|---|---|
| Eav (fJ) | 5.43 | 4.15 | 27.81 | 27.55 | 27.71 | 56.59 |
| maxdev (%) | 251.03 | 429.06 | 2.46 | 3.59 | 3.10 | 3.08 |
| sigma (fJ) | 7.152 | 8.240 | 0.419 | 0.499 | 0.455 | 0.961 |
| NSD (%) | 131.784 | 198.413 | 1.506 | 1.811 | 1.641 | 1.698 |

E_k, u05 load, tt

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 27.27 | 27.00 | 27.53 | 55.87 |
| maxdev (%) | 3.98 | 3.66 | 4.41 | 3.12 |
| sigma (fJ) | 0.495 | 0.490 | 0.586 | 0.961 |
| NSD (%) | 1.814 | 1.813 | 2.130 | 1.720 |

E_k, u15 load, tt

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 26.18 | 25.92 | 27.16 | 54.42 |
| maxdev (%) | 8.28 | 7.31 | 8.45 | 3.20 |
| sigma (fJ) | 0.985 | 0.898 | 1.098 | 0.961 |
| NSD (%) | 3.763 | 3.466 | 4.040 | 1.766 |

E_k + Ein_k, matched load, tt

| Figure | sr_and2 | sr_nand2 | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|---|---|
| Eav (fJ) | 7.14 | 6.12 | 34.64 | 34.05 | 34.20 | 73.24 |
| maxdev (%) | 251.29 | 259.13 | 3.49 | 3.31 | 4.03 | 0.66 |
| sigma (fJ) | 8.806 | 7.234 | 0.641 | 0.525 | 0.618 | 0.217 |
| NSD (%) | 123.320 | 118.241 | 1.851 | 1.542 | 1.808 | 0.296 |

E_k + Ein_k, u05 load, tt

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 34.09 | 33.51 | 34.02 | 72.51 |
| maxdev (%) | 5.13 | 4.97 | 3.37 | 0.67 |
| sigma (fJ) | 0.894 | 0.714 | 0.559 | 0.217 |
| NSD (%) | 2.622 | 2.131 | 1.644 | 0.299 |

E_k + Ein_k, u15 load, tt

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 33.01 | 32.42 | 33.65 | 71.06 |
| maxdev (%) | 8.58 | 8.47 | 5.37 | 0.68 |
| sigma (fJ) | 1.471 | 1.251 | 0.872 | 0.217 |
| NSD (%) | 4.456 | 3.858 | 2.590 | 0.305 |

## Results at ss (1.08 V, 125 C)

E_k, matched load, ss

| Figure | sr_and2 | sr_nand2 | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|---|---|
| Eav (fJ) | 4.18 | 3.16 | 21.70 | 21.53 | 21.60 | 43.34 |
| maxdev (%) | 257.80 | 444.17 | 2.57 | 3.30 | 3.49 | 2.78 |
| sigma (fJ) | 5.634 | 6.469 | 0.360 | 0.419 | 0.382 | 0.668 |
| NSD (%) | 134.707 | 204.755 | 1.661 | 1.945 | 1.770 | 1.541 |

E_k, u05 load, ss

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 21.25 | 21.08 | 21.46 | 42.75 |
| maxdev (%) | 4.56 | 3.85 | 4.21 | 2.82 |
| sigma (fJ) | 0.433 | 0.426 | 0.478 | 0.668 |
| NSD (%) | 2.037 | 2.021 | 2.227 | 1.562 |

E_k, u15 load, ss

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 20.37 | 20.20 | 21.16 | 41.58 |
| maxdev (%) | 9.07 | 8.36 | 8.37 | 2.89 |
| sigma (fJ) | 0.831 | 0.762 | 0.884 | 0.668 |
| NSD (%) | 4.080 | 3.774 | 4.175 | 1.606 |

E_k + Ein_k, matched load, ss

| Figure | sr_and2 | sr_nand2 | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|---|---|
| Eav (fJ) | 5.52 | 4.69 | 27.04 | 26.62 | 26.68 | 56.36 |
| maxdev (%) | 260.21 | 266.26 | 3.88 | 3.90 | 4.70 | 0.53 |
| sigma (fJ) | 6.953 | 5.654 | 0.542 | 0.450 | 0.515 | 0.132 |
| NSD (%) | 125.844 | 120.441 | 2.006 | 1.691 | 1.932 | 0.234 |

E_k + Ein_k, u05 load, ss

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 26.60 | 26.18 | 26.53 | 55.77 |
| maxdev (%) | 5.60 | 5.64 | 3.74 | 0.54 |
| sigma (fJ) | 0.745 | 0.603 | 0.466 | 0.132 |
| NSD (%) | 2.801 | 2.303 | 1.755 | 0.236 |

E_k + Ein_k, u15 load, ss

| Figure | scwddl_and2 | owddl_and2 | wddl_or2 | nsddl |
|---|---|---|---|---|
| Eav (fJ) | 25.71 | 25.29 | 26.23 | 54.60 |
| maxdev (%) | 9.20 | 9.31 | 5.29 | 0.55 |
| sigma (fJ) | 1.211 | 1.035 | 0.712 | 0.132 |
| NSD (%) | 4.708 | 4.094 | 2.714 | 0.242 |

## Figures of the specification

| Figure | tt | ss | Limit |
|---|---|---|---|
| nsddl_ratio_matched | 398.9 | 514.6 | at least 10 |
| nsddl_ratio_u05 | 395.0 | 509.3 | at least 10 |
| nsddl_ratio_u15 | 387.3 | 498.6 | at least 10 |
| nsddl_nsd_matched_pct | 1.698 | 1.541 | at most 0.91 (stretch) |
| owddl_and2_nsd_matched_pct | 1.811 | 1.945 | at most 1.14 (stretch) |
| owddl_gain_matched | 0.832 | 0.854 | at least 3 (stretch) |
| nsddl_dff_ratio | not measured | not measured | at least 10 |

The three binding ratio rows are met at both corners. The three stretch rows, which compare with the report's figures and use E_k alone, are missed. The rows of nsddl_and2 stay open until that cell is drawn, and so does nsddl_dff_ratio. On the schematic of nsddl_dff the same ratio reads 69.5 at tt and 67.1 at ss (see Flip-flops).

## Flip-flops

These figures come from the fifth run, made corner by corner through `signoff sim` with ICDUO_ENERGY_CASES=all on 3 cores. nsddl_dff ran on its schematic netlist, as netlisted from cells/nsddl_dff/nsddl_dff.sch (80 devices), and its two driver dnor_x1, the nsddl_ph and sg13g2_dfrbpq_1 ran on their extracted netlists. Every output sample of both flip-flops was on its rail.

E_k at tt

| Figure | nsddl_dff matched | nsddl_dff u05 | nsddl_dff u15 | sr_dff |
|---|---|---|---|---|
| Eav (fJ) | 102.41 | 101.68 | 100.23 | 39.44 |
| maxdev (%) | 0.78 | 0.79 | 0.82 | 64.08 |
| sigma (fJ) | 0.697 | 0.697 | 0.698 | 18.680 |
| NSD (%) | 0.681 | 0.686 | 0.696 | 47.359 |

E_k at ss

| Figure | nsddl_dff matched | nsddl_dff u05 | nsddl_dff u15 | sr_dff |
|---|---|---|---|---|
| Eav (fJ) | 82.15 | 81.56 | 80.38 | 32.00 |
| maxdev (%) | 0.80 | 0.81 | 0.83 | 63.66 |
| sigma (fJ) | 0.574 | 0.574 | 0.574 | 15.003 |
| NSD (%) | 0.698 | 0.703 | 0.714 | 46.882 |

| Figure | tt | ss | Limit |
|---|---|---|---|
| nsddl_dff_ratio_schematic | 69.54 | 67.14 | none (nsddl_dff_ratio: at least 10, on the extracted cell) |

E_k of every transition at matched load, in fJ, with its deviation from Eav in %:

| Cycle | Transition | nsddl_dff tt | nsddl_dff ss | sr_dff tt | sr_dff ss |
|---|---|---|---|---|---|
| 2 | 0-0 | 101.77 (-0.6) | 81.62 (-0.6) | 21.47 (-45.6) | 17.59 (-45.0) |
| 3 | 0-0 | 101.61 (-0.8) | 81.49 (-0.8) | 21.45 (-45.6) | 17.57 (-45.1) |
| 4 | 0-1 | 103.05 (+0.6) | 82.68 (+0.6) | 64.72 (+64.1) | 52.37 (+63.7) |
| 5 | 1-0 | 103.21 (+0.8) | 82.80 (+0.8) | 50.11 (+27.0) | 40.47 (+26.5) |
| 6 | 0-1 | 103.21 (+0.8) | 82.80 (+0.8) | 64.70 (+64.0) | 52.35 (+63.6) |
| 7 | 1-1 | 101.77 (-0.6) | 81.62 (-0.6) | 21.53 (-45.4) | 17.63 (-44.9) |
| 8 | 1-1 | 101.61 (-0.8) | 81.49 (-0.8) | 21.51 (-45.5) | 17.61 (-45.0) |
| 9 | 1-0 | 103.05 (+0.6) | 82.68 (+0.6) | 50.05 (+26.9) | 40.41 (+26.3) |
| 10 | 0-0 | 101.77 (-0.6) | 81.62 (-0.6) | 21.47 (-45.6) | 17.59 (-45.0) |
| 11 | 0-1 | 103.05 (+0.6) | 82.68 (+0.6) | 64.71 (+64.1) | 52.36 (+63.6) |
| 12 | 1-1 | 101.77 (-0.6) | 81.62 (-0.6) | 21.53 (-45.4) | 17.63 (-44.9) |
| 13 | 1-0 | 103.05 (+0.6) | 82.68 (+0.6) | 50.07 (+26.9) | 40.43 (+26.3) |

In sr_dff E_k follows Q. At tt a repeated bit costs about 21.5 fJ, which is the clock's share, and Q rising costs 64.7 fJ and Q falling 50.1 fJ, so its NSD is 47%. In nsddl_dff one rail of each stage is set and cleared and both outputs fall and are precharged in every cycle, whatever the bit, and a change of the bit costs 1.44 fJ more than a repeat at tt (1.19 fJ at ss). Each transition also costs 0.16 fJ more at tt (0.12 fJ at ss) when the cycle before held a change, so E_k depends on the last two bits before the new one, which is why the walk holds every three-bit history. As in the NSDDL AND, sigma is the same at all three loads and only Eav falls with Cf.

At tt each nsddl_dff run took 175 to 204 s of ngspice analysis on one core and sr_dff 38 to 48 s. At ss they took 189 to 203 s and 40 s. The whole bench through `signoff sim` took 401 s on 3 cores (1139 CPU s) at tt and 449 s (1262 CPU s) at ss with every case, and 221 s (603 CPU s) at tt with the CI cases, in which nsddl_dff is left out.

## NSDDL AND at matched load

E_k of every transition, in fJ, with its deviation from Eav in %:

| Transition | tt | ss |
|---|---|---|
| 00-00 | 56.11 (-0.9) | 43.01 (-0.7) |
| 00-01 | 56.17 (-0.7) | 42.96 (-0.9) |
| 01-01 | 56.17 (-0.7) | 42.97 (-0.8) |
| 01-00 | 56.10 (-0.9) | 43.02 (-0.7) |
| 00-10 | 58.31 (+3.0) | 44.52 (+2.7) |
| 10-01 | 55.86 (-1.3) | 42.79 (-1.3) |
| 01-10 | 58.31 (+3.0) | 44.53 (+2.7) |
| 10-10 | 58.00 (+2.5) | 44.35 (+2.3) |
| 10-00 | 55.79 (-1.4) | 42.84 (-1.1) |
| 00-11 | 56.08 (-0.9) | 43.00 (-0.8) |
| 11-01 | 56.19 (-0.7) | 42.98 (-0.8) |
| 01-11 | 56.08 (-0.9) | 43.00 (-0.8) |
| 11-10 | 58.33 (+3.1) | 44.54 (+2.8) |
| 10-11 | 55.76 (-1.5) | 42.83 (-1.2) |
| 11-11 | 56.10 (-0.9) | 43.01 (-0.7) |
| 11-00 | 56.13 (-0.8) | 43.03 (-0.7) |

## Where the deviation comes from

In the single-rail designs E_k follows the output. sr_nand2 draws 20 to 22 fJ when Y rises (from 11) and between -1.8 and 2.4 fJ otherwise. sr_and2 draws 17 to 19 fJ when X rises and 8.6 to 10.2 fJ when it falls, because the inner NAND2 output then rises. A transition in which no input changes draws under 0.03 fJ in both. Negative values come from a rising input that couples charge onto the held-high output, which the pull-up returns to the supply.

In the NSDDL AND, E_k is 2.2 fJ higher (3% at tt) in the four transitions into (A, B) = (1, 0) and 0.3 fJ lower in the three transitions out of it. These set maxdev and most of sigma. With A = 1 and B = 0 in evaluation, the top nmos of sg13g2_nand2_1 stays on while its output rises, so the stack node between the two nmos charges. A separate probe run of this case at tt, which saved that node and is not part of the bench, read it at 0.87 V at the end of evaluation for the four transitions into (1, 0) and at 0.00 or -0.16 V for all others. It keeps the charge through discharge and loses it in the next precharge. This is the floor of the release 1 assembly that the plan describes. nsddl_and2 is to balance its stack nodes. Each output and each gate output charges once per cycle, so sigma is the same at all three loads (0.961 fJ at tt, 0.668 fJ at ss) and only Eav falls with Cf. The same stack node also sets Ein_k. While AT is held high, the nmos on AT turns off as its source and drain rise, and its gate charge returns to the AT source. In the transitions into (1, 0), Ein_k is about 1.75 fJ lower, and in those out of it about 0.45 fJ higher, which cancels most of the spread of E_k, so the NSD of E_k + Ein_k is 0.30% at tt against 1.70% for E_k.

In the WDDL designs at matched load, E_k depends mostly on the vector of the previous cycle, whose rails fall in the precharge of the measured one. At tt the mean E_k after 01 is 0.57 fJ above Eav in scwddl_and2 and 0.61 fJ in wddl_or2, and after 10 it is 0.56 fJ above in owddl_and2. Under imbalance the new vector takes over, because its rail charges Ct or Cf. At u15 the transitions into 11 of the two AND designs are 1.3 to 1.6 fJ above Eav, and the transitions into 00 of wddl_or2 are 1.7 fJ below it, so their NSD of E_k grows from about 1.6% to about 4%. The NSD of the NSDDL AND does not change with the load, as in Fig. 2.5.6 of the report. With the input charge counted, scwddl_and2 and wddl_or2 reach 1.85% and 1.81% at tt, because only one rail of each input pair rises in a cycle and its Miller charge depends on the other input.

owddl_and2 has the widths of the oWDDL size search, which minimises the NSD of E_k + Ein_k at matched load and tt with both input pairs balanced and no output slower than the WDDL pair of PDK cells. With the input charge its NSD is 1.54% at tt and 1.69% at ss, below the 1.85% and 2.01% of that pair, and it stays below the pair at u05 and u15. The NSD of E_k alone went up, from 1.60% to 1.81% at tt, because the search moved data-dependent charge from the input pins into the cell's own supply, where E_k + Ein_k still counts it. owddl_gain_matched, which uses E_k alone as the report does, therefore fell from 0.94 to 0.83 at tt, against about 3 in the report. The report sized its oWDDL gate on its own supply alone, and doc/owddl_sizing.md gives the candidates and the figures before and after the search.

## Cross-checks

tests/test_energy_checks.py runs four checks at tt on the extracted netlists. The figures below are from its run on 2026-12-20 (`.venv/bin/python -m pytest -s tests/test_energy_checks.py`).

| Check | Bench | Second figure | Band |
|---|---|---|---|
| sr_nand2 11 to 01, Y rises | 20.03 fJ | (C0 + C_Y) VDD^2 = 16.64 fJ, with C_Y = 1.553 fF of capacitors and drain junctions on Y | -10% to +40% |
| nsddl matched at a 5 ps step | E_k at 10 ps | largest shift -0.0028 fJ, NSD 1.6985% to 1.6976% | 0.05 fJ per E_k |
| no input change, sr_and2 and sr_nand2 | 0.002 to 0.026 fJ | at most 0.15% of the smallest output rise | under 10% |
| Ein_k of A rising in sr_nand2 00 to 10 | 2.767 fJ | Q VDD = 2.786 fJ from an AC run of C_A at 13 levels of A | within 10% |

The hand figure for the output rise leaves out the gate overlap and channel charge of the devices on A, which the falling A draws through the supply and Y, and the short-circuit current of the 1 ns edge. That is why the bench reads 20% above it.

## Conditions against the report

| Item | Report | Here |
|---|---|---|
| Process | the report's 0.35 um process | IHP SG13G2, sg13_lv devices at L = 0.13 um |
| Supply | 3.3 V | 1.2 V (tt), 1.08 V (ss) |
| Temperature | 300 K | 27 C (tt), 125 C (ss) |
| Corners | nominal | tt and ss models |
| Netlists | Calibre extraction, ELDO | Magic extraction through `signoff extract`, ngspice 45 |
| Input edges | 1 ns | 1 ns |
| Load | Ct/Cf = 1, 5% and 15% | C0 = 10 fF, matched, u05 and u15 |
| NSDDL AND | one cell | sg13g2_nand2_1 and sg13g2_nor2_1 into two dnor_x1 (release 1 assembly) |
| Energies | E_k | E_k, and E_k + Ein_k for the binding rows |
| Clock and phases | not stated | 20 ns clock, 40 ns data cycle, PRE and DIS from nsddl_ph |

The report gives energies in pJ at 3.3 V on 0.35 um cells, and these are in fJ, so only the relative figures (maxdev, NSD and the ratios) compare.
