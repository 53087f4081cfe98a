# nsddl_ph

nsddl_ph is the phase generator of the NSDDL cells. It divides CLK by two and makes PRE and DIS for every dnor_x1 of a block from that one clock. A toggle flip-flop Q changes on each rising CLK edge, PRE is a buffered Q, and DIS is a buffered Q & !CLK. One data cycle is two CLK periods: precharge for a whole period while Q = 0, evaluation in the high half and discharge in the low half of the period with Q = 1. Every phase boundary is a CLK edge, so the evaluation window scales with the clock.

The cell is 14.40 um wide (30 sites) and 54.43 um2 in area, against 12.96 um and 48.99 um2 for sg13g2_dfrbpq_1, which has no 50 fF drivers. It is the first cell of the library that the synthesiser routes with Metal2 (see Layout below).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, twice the data rate |
| RESET_B | input | asynchronous reset, active low, Q = 0 while it is low |
| PRE | output | precharge phase for the DNOR cells, drives 50 fF |
| DIS | output | discharge phase for the DNOR cells, drives 50 fF |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

The ports are listed in the order of the subcircuit and of the schematic.

## Phases

| Phase | Q | CLK | PRE | DIS | dnor_x1 OUT |
|---|---|---|---|---|---|
| Reset | 0 | any | 0 | 0 | 1, precharged |
| Precharge | 0 | a whole period | 0 | 0 | 1, precharged |
| Evaluation | 1 | 1 | 1 | 0 | !IN |
| Discharge | 1 | 0 | 1 | 1 | 0 |

At the return to precharge DIS falls first, through !CLK, and PRE follows about 0.18 ns later (tt, extracted). The DNOR then sees PRE = 1 with DIS = 0 for a moment, with OUT already at 0, which is harmless.

## Reset

While RESET_B is low, Q is held at 0 whatever CLK does, so PRE = DIS = 0 and every DNOR of the block holds its precharged 1. Release RESET_B at a falling CLK edge. The first rising CLK edge after the release then starts an evaluation. Tie the RESET_B of every nsddl_ph of a block together and bring it out as a pin, so that all of them run in the same phase.

The latches take their clock from a two-inverter buffer, so the master keeper closes the master well after the CLK pin rises. A release that comes up to the recovery time after a rising CLK edge is still taken by that edge, and a release later than the removal time is not, so it starts the divider one period late. Between the two figures the result is not defined. Both are counted after the rising edge, and both lie far from a falling edge, 1 ns away at a 2 ns clock.

| Corner | Recovery (ps after the edge) | Removal (ps after the edge) |
|---|---|---|
| tt (1.20 V, 27 C) | 98 | 99 |
| ss (1.08 V, 125 C) | 157 | 166 |

The figures come from `make reset-timing NETLIST=build/extracted/nsddl_ph.spice` on the netlist that `signoff extract` wrote from the drawn cell, which writes doc/nsddl_ph_reset.md. That report gives recovery with the opposite sign (-98 and -157 ps), because it counts recovery before the edge. The figures are from the cell as drawn with the pin escapes of its Metal2 (run of 2026-12-21). On the cell with the rail margin and without the pin escapes they were 100 and 101 ps at tt and 162 and 170 ps at ss, and before the rail margin 131 and 132 ps at tt and 209 and 223 ps at ss.

## Circuit

The divider is a positive-edge master-slave flip-flop of clocked CMOS (C2MOS) stages with static storage, so the clock may stop in either level. Each latch has a clocked inverter that lets data in, a NAND2 with RESET_B, and a clocked inverter that feeds the NAND2 output back as a keeper. The slave's storage node q is Q, and the master samples q itself, so the flip-flop toggles with no extra inverter. C2MOS stages were chosen over transmission gates because they do not fight while the clock edges overlap and because their clocked devices are series stacks in both rows, which the layout can draw at the poly pitch.

Two inverters make ckb = !CLK and ck = !ckb, and the latches are clocked by ck and ckb alone, so the CLK pin drives one inverter. The buffer was added for the layout. The clock nets of the latches are then inner nets, which the router may take up to Metal2, while a port stays in Metal1, where all of its metal is pin. PRE is q through two inverters, the second sized for 50 fF. DIS is a NAND2 of PRE and ckb followed by an inverter sized for 50 fF. At the rising CLK edge that starts an evaluation, ckb falls one inverter delay after CLK, while q can only rise once ck has opened the slave, and PRE then takes two more stages. !CLK therefore falls well before Q rises, and DIS does not pulse at the start of evaluation.

The reset forces the output of both NAND2 gates high. With CLK high the slave's input stage then writes q = !m2 = 0, and with CLK low the slave's keeper writes q = !qb = 0, so Q = 0 in either clock level. RESET_B is released while CLK is low, so the master is open with m1 = !q = 1, and m2 falls to 0 as soon as RESET_B rises. The first rising edge then writes q = !m2 = 1.

## Devices

| Instances | Stage | Gates | W (um), nmos / pmos | Fingers |
|---|---|---|---|---|
| MCKN, MCKP | clock inverter, ckb | CLK | 0.42 / 0.64 | 1 |
| MCK2N, MCK2P | clock inverter, ck | ckb | 0.42 / 0.64 | 1 |
| MMIN1-2, MMIP1-2 | master input, open while CLK = 0 | ckb, q / ck, q | 0.42 / 0.42 | 1 |
| MMNN1-2, MMNP1-2 | master NAND2 | m1, RESET_B | 0.42 / 0.42 | 1 |
| MMKN1-2, MMKP1-2 | master keeper, open while CLK = 1 | ck, m2 / ckb, m2 | 0.30 / 0.30 | 1 |
| MSIN1-2, MSIP1-2 | slave input, open while CLK = 1 | ck, m2 / ckb, m2 | 0.60 / 0.60 | 1 |
| MSNN1-2, MSNP1-2 | slave NAND2 | q, RESET_B | 0.42 / 0.42 | 1 |
| MSKN1-2, MSKP1-2 | slave keeper, open while CLK = 0 | ckb, qb / ck, qb | 0.30 / 0.30 | 1 |
| MPBN, MPBP | PRE buffer, first stage | q | 0.42 / 0.64 | 1 |
| MPDN, MPDP | PRE driver | pb | 0.80 / 2.40 | 2 / 3 |
| MDNN1-2, MDNP1-2 | DIS NAND2 | PRE, ckb | 0.42 / 0.64 | 1 |
| MDDN, MDDP | DIS driver | disb | 1.20 / 2.40 | 3 / 3 |

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. The drivers are split into fingers of at most 0.8 um so that the row keeps a channel for wiring. The slave input stage is wider than the other stages because the rise of q sets the start of evaluation. The PRE driver's nmos is narrower than the DIS driver's, so that DIS falls before PRE at the return to precharge. No instance name ends in T or F, because every device is shared and none belongs to a rail.

## Figures

signoff runs the bench `phases` (benches/phases.sp, with `python3 -m icduo.measure.phases` as its post script) on the extracted cell at tt and ss, and judges the rows ph_evaluation, ph_discharge, ph_glitch and ph_reset. The bench has a 2 ns clock with 50 ps edges and 50 fF on PRE and on DIS. The extracted figures below are from `make phases NETLIST=build/extracted/nsddl_ph.spice` on the cell as drawn with the pin escapes of its Metal2, after `make extract` (run of 2026-12-21). `make check` has not been run on this layout, so signoff's report has not confirmed them yet. The schematic figures are from `make phases` on the current schematic, which the redraw did not change, and were not run again.

| Figure | Limit | tt, extracted | ss, extracted | tt, schematic | ss, schematic |
|---|---|---|---|---|---|
| eval_ns, PRE high and DIS low | at least 0.8 | 0.9153 | 0.8602 | 0.9382 | 0.9024 |
| discharge_ns, PRE and DIS high | at least 0.8 | 0.9673 | 0.9534 | 0.9688 | 0.9559 |
| glitch_pct, highest DIS in evaluation | at most 10 | 0.029 | 0.040 | 0.018 | 0.016 |
| reset_errors, cycles out of phase after the release | 0 | 0 | 0 | 0 | 0 |

The wiring of the layout delays the rise of PRE more than the rise of DIS, so the evaluation window loses 23 ps at tt and 42 ps at ss against the schematic. At ss it keeps 60 ps above its limit. Before the pin escapes the drawn cell lost 30 ps and 54 ps, and before the rail margin 49 ps and 86 ps, when it kept only 17 ps at ss.

eval_ns and discharge_ns are the shortest over 8 data cycles. reset_errors counts those of the 8 data cycles after the release whose PRE or DIS is out of the phase that a data source reset at the same moment expects. The run starts one generator from Q = 1 and a second one on the same RESET_B from Q = 0 with its CLK 50 ps later, and releases RESET_B at a falling CLK edge, so both generators are shown to run in step. The same run with RESET_B held high counts 8 errors (tests/test_phases.py), which shows that the figure can fail.

The two starts are set by .ic lines on the inner nets q, qb, m1 and m2 of each generator. ngspice only warns when such a net does not exist, as after an extraction that renamed it, and both generators then start alike. For that reason the run fails when the log holds that warning, or when PRE of X1 is not high and PRE of X2 is not low at the first RESET_B fall or CLK rise. The extracted netlist keeps all four names.

A second measurement checks eval_ns and discharge_ns at tt each on its own. benches/phase_delays.sp measures, in a separate run, the delays from the CLK pin to PRE and DIS, and half a period corrected by them must give each window to within 5 ps (`make phase-delays`, `python3 -m icduo.measure.phase_delays`). On the extracted netlist (`make phase-delays NETLIST=build/extracted/nsddl_ph.spice`, run of 2026-12-21 on the cell with the pin escapes) the delays are 346.7 ps (CLK rise to PRE rise), 261.9 ps (CLK fall to DIS rise), 229.3 ps (CLK rise to DIS fall) and 412.9 ps (CLK rise to PRE fall), and they give eval_ns and discharge_ns to within 0.01 ps. Before the pin escapes they were 354.1, 261.8, 229.3 and 412.8 ps.

## Extracted netlists

The netlist that `signoff extract signoff/icduo.toml nsddl_ph` writes to build/extracted/nsddl_ph.spice is flat, with the schematic's port order and net names, and takes the same model library as the schematic. Every command below checks that the netlist holds one `.subckt nsddl_ph` with the ports CLK RESET_B PRE DIS VDD VSS in that order.

| Command | Action |
|---|---|
| `make phases NETLIST=build/extracted/nsddl_ph.spice` | the four phase figures at tt and ss |
| `make phase-delays NETLIST=build/extracted/nsddl_ph.spice` | the delay cross-check at tt |
| `make reset-timing NETLIST=build/extracted/nsddl_ph.spice` | recovery and removal at tt and ss, written to doc/nsddl_ph_reset.md |

`make reset-timing` without NETLIST takes the extracted netlist if it exists, and the schematic one otherwise. The other two take the schematic one.

## Layout

The synthesiser orders the 38 devices (44 fingers) into channel-connected groups placed side by side, with the gaps inside the clocked stacks drawn at the poly pitch (Gat.a + Gat.b = 0.31 um). The GatPoly and Metal1 pass spends its budget of 600,000 grid states on the first placement without routing it, and the Metal2 pass then routes that placement, which is 14.40 um wide.

| Figure | Value |
|---|---|
| Width | 14.40 um, 30 sites |
| Area | 54.43 um2 |
| Metal2 area | 7.48 um2 in 8 pieces, with 21 Via1 |
| Metal2 extent | y = 0.38 um to 3.40 um |
| Nets in Metal2 | ck, ckb, m1, m2, pb and q |
| OpenROAD Metal2 tracks blocked, worst case | 26 of the 35 vertical tracks across the cell |

The area, pieces, cuts and nets are printed by `make` (`icduo: nsddl_ph Metal2 ...`), and the track count by `.venv/bin/python -m pytest -s -q tests/test_measure.py -k metal2_tracks` (test_built_cell_metal2_tracks), both from the build of 2026-12-21 with the rail margin and the pin escapes below. The extent was read from the Metal2 obstructions of that build's LEF. The Metal2 of the six nets runs horizontally as well as vertically, because five or six nets must cross between the latches. A vertical Metal2 track of the flow counts as blocked when a 0.20 um wire on it would come closer than 0.21 um (M2.b) to the cell's Metal2 anywhere along the cell's height. The pitch, 0.42 um, is read from the platform's make_tracks.tcl, and the count is the largest over the seven offsets that a 0.48 um site can have against it. The horizontal runs block most tracks, so a router that crosses the cell in Metal2 must change to Metal3.

Metal2 keeps half its spacing (0.105 um) from the left and right edges, so abutted cells cannot violate M2.b. It keeps 0.355 um from the top and bottom edges, because a power strap that crosses the row drops a Via1 and Via2 stack on the rail, whose Metal2 pad is 0.29 um high and centred on the rail. The margin is half the Via1 cut, its Metal2 endcap and M2.b (0.095 + 0.05 + 0.21 um), each read from the PDK's rule tables. Metal2 also keeps at least 0.23 um from the Metal1 of every pin, so OpenROAD can drop a Via1 onto each pin. CLK, RESET_B, PRE and DIS stay in Metal1, and all of their Metal1 is pin.

The clearance alone does not let OpenROAD reach a pin. Its pin access accepts a Via1 on a Metal1 pin only where a Metal2 stub three widths long can leave the via in some direction and still keep M2.b from every other Metal2. In the cell as drawn before the pin escapes, the Metal2 of other nets ran past the RESET_B pad on all four sides, and the detailed router of the andor4 block flow found no access point for RESET_B. The router therefore keeps a pin escape free beside every Metal1 pin pad of a cell with Metal2 (CLK and RESET_B here, the inputs that would otherwise be GatPoly only). An escape is a Via1 position on the pad with a Metal2 stub 0.70 um long to the north or south and 0.29 um wide, the longer side of a Via1's Metal2 pad. The Metal2 of every other net keeps M2.b (0.21 um) from it. The router reserves the north stub when it is free and the south one otherwise, and drops the reservation when it rips the net up.

tests/test_pin_access.py places every built cell in OpenROAD once in each row orientation (R0, MX, MY and R180), runs its pin access and requires an access point on every signal pin. It also keeps the LEF of the cell as drawn before the escapes as tests/cases/pin_access/nsddl_ph_boxed.lef, which must fail on RESET_B. In its run of 2026-12-21 (`.venv/bin/python -m pytest -s -q tests/test_pin_access.py`) every signal pin of the four cells was reachable in all four orientations, and the old LEF had no access point for RESET_B in R0 and R180.

Where a path climbs to Metal2 and drops back to Metal1 a few grid steps further on, it leaves two Via1 of one net closer than V1.b (0.22 um). The first redraw with the rail margin had one such pair, 0.065 um apart near the right edge, which the PDK's DRC deck flagged. The router now takes out one cut of such a pair where the net's finished Metal1 and Metal2 already join the two, and stops with an error that names the net where they do not. In nsddl_ph it took out one cut in the build with the rail margin and two in the build with the pin escapes (a traced build of 2026-12-21 that counted the cuts, 23 before and 21 after).

A DRC probe placed the cell under full-width Metal2 strips 0.29 um high, centred on both rails, as the worst case of pdngen's rail via pads, and ran the PDK's KLayout deck (run_drc.py with --no_density, main and maximal rules, on one core). The cell as drawn with the margin and before the pin escapes gave no marker, bare and under the strips. The probe has not been run again on the cell with the pin escapes. In the andor4 block of `make block` (2026-12-21), two TopMetal1 straps cross the cell as drawn now and drop their via stacks on both rails, and signoff's routed check found no DRC violation in the block. The cell as drawn before the margin gave 8 M2.b markers against the strips, all 0.055 um away, and its Metal2 overlapped the VDD strip by 5 nm, which merges it into the pad and would short that net to VDD in a block.

Before the rail margin, the cell was drawn at the same width with 10.62 um2 of Metal2 in 8 pieces and 27 Via1, with horizontal Metal2 runs from y = 0.20 um and up to y = 3.64 um, 0.055 um from such a pad. A place-and-route trial of the andor4 netlist, run apart from the project, failed M2.b twice inside the cell for that reason. The test measurement gives 30 blocked tracks of 35 on that layout, where this README gave 31 from a count that was not kept. With the margin and before the pin escapes, the cell had 7.33 um2 of Metal2 in 10 pieces with 25 Via1, from y = 0.38 um to 3.34 um, and blocked 27 tracks of 35.

Why Metal2 is needed: the row style draws one gate column per slot shared by both rows, with the diffusion rows at fixed heights. At the cut between the latches five or six nets must cross a channel with room for about four Metal1 tracks, and every stage output that joins its nmos and pmos drains in Metal1 closes the channel. The clocked stacks of the C2MOS stages put ck and ckb on the two rows of one gate column, each with its own gate contact beside gates 0.31 um away. An exact CP-SAT model of the row, run apart from the project, found no routing in GatPoly and Metal1 for the flip-flop alone on any placement tried, and the router of this project finds none in those two layers within its budget. sg13g2_dfrbpq_1 gets by with diffusion islands at several heights and GatPoly run sideways under its devices, which the row style does not draw.

In the Metal2 pass the nets whose terminals lie more than 3 um apart are routed first and climb to Metal2 at once, where horizontal Metal2 costs 1.5 times vertical. The other nets are routed in GatPoly and Metal1 where they can, with Metal2 twice as dear as Metal1 vertically and six times horizontally. Where a net's nmos and pmos gates share a column, they are joined with straight GatPoly before routing. The pass rips up nothing: at the first net that fails it negotiates for room between all nets. The route time is a `make benchmark` figure, given in the README of the repository.

## Views

| File | Contents |
|---|---|
| `nsddl_ph.sch` | xschem schematic |
| `nsddl_ph.v` | Verilog model with the asynchronous reset, without delays |
| `lef/nsddl_ph.lef` | LEF abstract, copied from build/lef/ by `make views`, with its Metal2 as obstructions |
