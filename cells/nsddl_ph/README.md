# nsddl_ph

nsddl_ph is the phase generator of the NSDDL cells. It divides CLK by two and makes PRE and DIS for every dnor_x1 of a block from that one clock. A toggle flip-flop Q changes on each rising CLK edge, PRE is a buffered Q, and DIS is a buffered Q & !CLK. One data cycle is two CLK periods: precharge for a whole period while Q = 0, evaluation in the high half and discharge in the low half of the period with Q = 1. Every phase boundary is a CLK edge, so the evaluation window scales with the clock.

The cell has a schematic, a Verilog model and its benches. Its layout is not drawn yet, because the synthesiser cannot yet route it in GatPoly and Metal1 (see Layout below), so it is not in the library that `make` builds and signoff judges.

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

At the return to precharge DIS falls first, through !CLK, and PRE follows a few tens of picoseconds later. The DNOR then sees PRE = 1 with DIS = 0 for a moment, with OUT already at 0, which is harmless.

## Reset

While RESET_B is low, Q is held at 0 whatever CLK does, so PRE = DIS = 0 and every DNOR of the block holds its precharged 1. The first rising CLK edge after RESET_B rises starts an evaluation. You must release RESET_B at a falling CLK edge, or at least the recovery time before a rising edge for that edge to start the evaluation. A release closer to the rising edge than the recovery time can start the divider one period late, which puts it out of step with a data source reset at the same moment. Tie the RESET_B of every nsddl_ph of a block together and bring it out as a pin, so that all of them run in the same phase.

| Corner | Recovery (ps) | Removal (ps) |
|---|---|---|
| tt (1.20 V, 27 C) | 27 | -26 |
| ss (1.08 V, 125 C) | 36 | -35 |

Recovery is the latest release before a rising CLK edge at which that edge still toggles. Removal is the earliest release, counted after the edge, at which the edge is surely not taken, so the negative figure means that a release 26 ps (tt) before the edge already misses it. The boundary between the two is about 1 ps wide. The figures come from `make reset-timing` on the schematic netlist, which writes doc/nsddl_ph_reset.md. They are not measured on an extracted netlist, because there is no layout yet. A release at a falling CLK edge keeps half a period from both.

## Circuit

The divider is a positive-edge master-slave flip-flop of clocked CMOS (C2MOS) stages with static storage, so the clock may stop in either level. Each latch has a clocked inverter that lets data in, a NAND2 with RESET_B, and a clocked inverter that feeds the NAND2 output back as a keeper. The slave's storage node q is Q, and the master samples q itself, so the flip-flop toggles with no extra inverter. C2MOS stages were chosen over transmission gates because they do not fight while the clock edges overlap and because their clocked devices are series stacks in both rows, which the layout can draw at the poly pitch.

One clock inverter makes ckb from CLK. PRE is q through two inverters, the second sized for 50 fF. DIS is a NAND2 of PRE and ckb followed by an inverter sized for 50 fF. At the rising CLK edge that starts an evaluation, ckb falls one inverter delay after CLK, while q can only rise once ckb has opened the slave's pmos, and PRE then takes two more stages. !CLK therefore falls well before Q rises, and DIS does not pulse at the start of evaluation.

The reset forces the output of both NAND2 gates high. With CLK high the slave's input stage then writes q = !m2 = 0, and with CLK low the slave's keeper writes q = !qb = 0, so Q = 0 in either clock level. RESET_B is released while CLK is low, so the master is open with m1 = !q = 1, and m2 falls to 0 as soon as RESET_B rises. The first rising edge then writes q = !m2 = 1.

## Devices

| Instances | Stage | Gates | W (um), nmos / pmos | Fingers |
|---|---|---|---|---|
| MCKN, MCKP | clock inverter | CLK | 0.42 / 0.64 | 1 |
| MMIN1-2, MMIP1-2 | master input, open while CLK = 0 | ckb, q / CLK, q | 0.42 / 0.42 | 1 |
| MMNN1-2, MMNP1-2 | master NAND2 | m1, RESET_B | 0.42 / 0.42 | 1 |
| MMKN1-2, MMKP1-2 | master keeper, open while CLK = 1 | CLK, m2 / ckb, m2 | 0.30 / 0.30 | 1 |
| MSIN1-2, MSIP1-2 | slave input, open while CLK = 1 | CLK, m2 / ckb, m2 | 0.60 / 0.60 | 1 |
| MSNN1-2, MSNP1-2 | slave NAND2 | q, RESET_B | 0.42 / 0.42 | 1 |
| MSKN1-2, MSKP1-2 | slave keeper, open while CLK = 0 | ckb, qb / CLK, qb | 0.30 / 0.30 | 1 |
| MPBN, MPBP | PRE buffer, first stage | q | 0.42 / 0.64 | 1 |
| MPDN, MPDP | PRE driver | pb | 0.80 / 2.40 | 2 / 3 |
| MDNN1-2, MDNP1-2 | DIS NAND2 | PRE, ckb | 0.42 / 0.64 | 1 |
| MDDN, MDDP | DIS driver | disb | 1.20 / 2.40 | 3 / 3 |

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. The drivers are split into fingers of at most 0.8 um so that the row keeps a channel for wiring. The slave input stage is wider than the other stages because the rise of q sets the start of evaluation. The PRE driver's nmos is narrower than the DIS driver's, so that DIS falls before PRE at the return to precharge. No instance name ends in T or F, because every device is shared and none belongs to a rail.

## Figures

`make phases` runs benches/phases.sp on the schematic netlist at the two CI corners through `python3 -m icduo.measure.phases`. The bench has a 2 ns clock with 50 ps edges and 50 fF on PRE and on DIS. The figures below are from that command on the current schematic. `signoff sim signoff/icduo.toml phases --schematic` gave the same figures at both corners, run with nsddl_ph added to `[library] cells` and given its ports in a local copy of the configuration, because signoff simulates only the cells of the library.

| Figure | Limit | tt | ss |
|---|---|---|---|
| eval_ns, PRE high and DIS low | at least 0.8 | 0.9246 | 0.8844 |
| discharge_ns, PRE and DIS high | at least 0.8 | 0.9692 | 0.9544 |
| glitch_pct, highest DIS in evaluation | at most 10 | 0.024 | 0.021 |
| reset_errors, cycles out of phase after the release | 0 | 0 | 0 |

eval_ns and discharge_ns are the shortest over 8 data cycles. reset_errors counts those of the 8 data cycles after the release whose PRE or DIS is out of the phase that a data source reset at the same moment expects. The run starts one generator from Q = 1 and a second one on the same RESET_B from Q = 0 with its CLK 50 ps later, and releases RESET_B at a falling CLK edge, so both generators are shown to run in step. The same run with RESET_B held high counts 8 errors (tests/test_phases.py), which shows that the figure can fail.

The two starts are set by .ic lines on the inner nets q, qb, m1 and m2 of each generator. ngspice only warns when such a net does not exist, as after an extraction that renamed it, and both generators then start alike. The same run without its .ic lines gave all four figures within their limits at tt (eval_ns 0.9240, reset_errors 0), although it no longer showed that the reset brings a generator from Q = 1 into step. For that reason the run fails when the log holds that warning, or when PRE of X1 is not high and PRE of X2 is not low at the first RESET_B fall or CLK rise.

A second measurement checks eval_ns and discharge_ns at tt each on its own. benches/phase_delays.sp measures, in a separate run, CLK rise to PRE rise (304.7 ps), CLK fall to DIS rise (229.5 ps), CLK rise to DIS fall (198.7 ps) and CLK rise to PRE fall (253.5 ps). Half a period corrected by these delays gives eval_ns to within 0.2 ps and discharge_ns to within 0.01 ps. `make phase-delays` (`python3 -m icduo.measure.phase_delays`) runs both benches and fails if either window is more than 5 ps off. These delays are from the schematic netlist, not from layout.

## Sign-off and extracted netlists

signoff/icduo.toml holds the bench `phases`, which runs benches/phases.sp with `python3 -m icduo.measure.phases` as its post script. signoff supplies the models, the corner and the cells, and the script reads run.log and phases.txt in the run folder. The spec rows ph_evaluation, ph_discharge, ph_glitch and ph_reset stay in signoff/pending, because signoff judges them on the extracted netlist and there is no layout. nsddl_ph joins `[library] cells` once its layout is drawn.

The netlist that `signoff extract signoff/icduo.toml nsddl_ph` writes to build/extracted/nsddl_ph.spice is flat, with the schematic's port order and net names, and takes the same model library as the schematic. Every command below checks that the netlist holds one `.subckt nsddl_ph` with the ports CLK RESET_B PRE DIS VDD VSS in that order.

| Command | Action |
|---|---|
| `make phases NETLIST=build/extracted/nsddl_ph.spice` | the four phase figures at tt and ss |
| `make phase-delays NETLIST=build/extracted/nsddl_ph.spice` | the delay cross-check at tt |
| `make reset-timing NETLIST=build/extracted/nsddl_ph.spice` | recovery and removal at tt and ss, written to doc/nsddl_ph_reset.md |

`make reset-timing` without NETLIST takes the extracted netlist if it exists, and the schematic one otherwise. The other two take the schematic one.

## Layout

The synthesiser orders the 36 devices (42 fingers) into nine channel-connected groups placed side by side, with the gaps inside the clocked stacks drawn at the poly pitch (Gat.a + Gat.b = 0.31 um). Its first placement is 13.44 um wide, against 12.96 um for sg13g2_dfrbpq_1, which has no PRE and DIS drivers. The router connects every net of that placement but ends with clashes between CLK, ckb, m1, m2, q and qb around the master and slave stacks, where the misaligned clock gates of the C2MOS stages need their own gate contacts beside gates 0.31 um away. Trial runs of earlier versions of the router on placements with one or two empty slots between the groups (15.4 um and 19.2 um wide) also ended with clashes. They are not kept as tests. The miss is the case tests/test_synth.py::test_nsddl_ph_first_placement_routes, listed in signoff/pending.

Later trials were run with scripts outside the repository, on the synthesiser as committed unless said, and none was kept:

| Trial | Result |
|---|---|
| Placements written in signal-flow order (clock inverter, master, master NAND2, slave, slave NAND2, PRE and DIS drivers), 13.4 to 17.8 um wide, with and without empty slots between stages, and with the clocked devices of each C2MOS stack moved next to the supply | negotiation ended with 153 to 381 clashes |
| A positive-edge flip-flop of six NAND gates with RESET_B on three of them and the same drivers (44 devices), which needs no ckb inside the flip-flop | the first automatic placement ended with clashes after 305 s |
| The master latch and clock inverter alone (14 devices) | failed before, routed in 30 to 44 s with both changes below |
| The whole cell with both changes below | failed on its first two automatic placements |
| The same, routed one stretch at a time with the nets crossing empty columns between stretches | failed in the first stretch of seven hand placements and in the third of the automatic one |
| The same, with crossings allowed in GatPoly as well, on 72 random orders and orientations of the latch blocks, with one clock inverter or one per latch | none routed |
| The same with cuts three slots wide and crossings at any height, on four hand placements, two automatic placements and the six-NAND flip-flop | each failed in a stretch that holds a latch |
| Stretches with a final pass that routes the last clashing nets again in every order, or with all flip-flop devices at 0.30 um | every placement tried failed |
| Metal1 steps across the row and GatPoly steps along it costing three times more | failed with stretches on four placements and for the master latch alone; a run on the whole cell without stretches was stopped before it ended |

The two changes were to try every order of each small group, so that no inner node of a series stack is cut in two (the present search stops after 96 orders and can miss such an order), and to keep a gate column that carries a different net in each row a contacted pitch from its neighbours, so that each part can have its own contact pad. The second change removes the gaps at the poly pitch from nsddl_ph, which the poly spacing fault needs, so neither change was kept. The following is worked out from the row's dimensions, not isolated by a run. At a cut between the latches five or six nets must cross, and the channel between the diffusion rows has room for about four Metal1 tracks there. Every stage output whose nmos and pmos diffusion are joined in Metal1 closes the channel to the Metal1 nets that pass it. Such a net must change to GatPoly there, and the full-height gates 0.255 um on each side of a contact column leave no room for that unless one of them ends short of the channel.

### Trials with an exact routing model

A further set of trials, again with scripts outside the repository, asked whether any placement in the synthesiser's row style can be routed at all, rather than whether the maze router finds the route. None was kept.

| Trial | Result |
|---|---|
| The schematic with the clocked device of each C2MOS stack next to the supply, so that a clock gate's contact pad can lean over the supply column | simulated on the schematic netlist with `python3 -m icduo.measure.phases`: eval_ns 0.9202 (tt) and 0.8761 (ss), discharge_ns 0.9742 and 0.9629, glitch_pct 0.022 and 0.019, reset_errors 0 at both corners |
| Keepers replaced by always-on inverters of two 0.15 um devices in series | fails at tt in the same bench (reset_errors 16, eval_ns 0); the synthesiser also refuses fingers narrower than 0.30 um, which a contact needs |
| The router's pad rule widened to accept a gate contact pad that spans the gate's whole width off centre (the committed rule accepts a pad only if it lies within the width or the height of the shape it touches, so it refuses every off-centre pad) | the first two automatic placements still failed, after 357 s (schematic as committed) and 428 s (clock next to the supply) |
| The same with the clock next to the supply, on a hand placement with the data gates joined through the channel in GatPoly, CLK on a GatPoly track under the nmos row, and Metal1 kept to two tracks in the middle of the channel | 149 to 185 clashes after negotiation |
| The same on 28 block orders and orientations ranked by channel density | none routed |

The model behind the remaining trials is a coarse grid over a given placement: every column of the placement and points 85 nm either side of each gate column, and fixed heights (a GatPoly track at 0.30 um under the nmos row, a Metal1 track at 0.54 um, and eight heights from 1.38 to 2.64 um in the channel). Each wire piece and gate contact on that grid is drawn at the rule widths, checked against the placed shapes with the synthesiser's own spacing tests, and checked against every other piece with the spacing rules. Each net must connect its terminals, written as a flow, and the CP-SAT solver of OR-Tools 9.15 decides whether any assignment exists. On wddl_or2 it found one in 4 s, and the kit's run_drc.py (with --disable_extra_rules) reported only the metal density rules on that layout, which a lone cell cannot meet. On the master latch with its clock inverter and NAND2 (14 devices, 4.8 um) it found one in 35 s.

| Placement given to the model | Result |
|---|---|
| Clocked devices next to the supply: one hand placement (13.44 um) and 15 block orders (13.4 to 14.9 um) | no routing exists, proven in 50 to 145 s each |
| Schematic as committed, with the two C2MOS stages of each latch interleaved so that every clock gate column carries one net in both rows | no routing exists |
| One clock inverter per latch (38 devices), the slave laid out as a copy of the master, in the four orientations of the two latches (15.36 um), with empty slots between the latches (16.3 um) and between all stages (17.3 um, three orientations) | no routing exists in any of the 8 |
| The four orientations with every pmos of 0.64 um or narrower lowered by 0.25 um, which frees a Metal1 track under the VDD rail | no routing exists in any of the 4 |
| Clocked devices next to the supply, the pmos clock gate one slot before the nmos one with diffusion drawn across the empty slot, one clock inverter per latch (16.32 um) | no routing exists |
| The last and one of the four orientations above, with Metal1 also allowed along the middle of both diffusion rows | no routing exists |
| The flip-flop alone, without the PRE and DIS drivers (clock inverter and both latches, 26 devices, 8.16 um), on the synthesiser's first six automatic placements | no routing exists in any of the 6 |
| The six-NAND flip-flop alone (32 devices, 10.56 um), on the first three automatic placements | no routing exists in any of the 3 |
| The flip-flop alone on its first automatic placement, with every column of the router's 85 nm grid and heights every 0.12 um from 1.32 to 2.64 um | no routing exists, proven in 459 s |

The earlier runs kept each net within 1.5 um beyond its terminals. Seventeen runs had no such window (four of the earlier ones repeated, and the last five rows), and all were infeasible. The proofs hold for the model, not for every layout: the model draws wires only at its fixed heights and columns, although the last row, on a grid close to the router's own, gave the same answer for that placement. The conclusion drawn from them is that the row style the synthesiser draws, one gate column per slot shared by both rows with the diffusion rows at fixed heights, leaves too little room for this flip-flop. sg13g2_dfrbpq_1, viewed as a picture of the kit's GDS, places its diffusion islands at several heights and runs GatPoly sideways between them and under the nmos devices. A drawn nsddl_ph needs such shapes in the synthesiser, or a circuit with fewer nets between the latches.

## Views

| File | Contents |
|---|---|
| `nsddl_ph.sch` | xschem schematic |
| `nsddl_ph.v` | Verilog model with the asynchronous reset, without delays |
