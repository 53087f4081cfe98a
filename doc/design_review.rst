Design review findings
======================

This is the project's record of the 13 findings of the design review of the icduo plan, and of the cases and findings of the later reviews, of the block trial and of the project's block flow, with the change each one made to the design and the test or sign-off run of this repository that covers it. Most of the library is not built yet, and the covering test of those findings does not exist yet either.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 30 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 1
     - DNOR with the PRE foot device M2 next to OUT. Discharge leaves node n1 at 0 V, and when PRE rises with IN = 0 the held OUT shares its charge with n1. The held 1 drops below the 90% of VDD that the logic check of signoff requires.
     - high
     - M2 is placed at the foot, below M3 and M4 in parallel, so n1 is cut off from OUT while IN and DIS are low. The dnor_x1 schematic is drawn in this order.
     - signoff logic on dnor_x1 at tt and ss, in the CI sign-off run. The sizing bench (``python3 -m icduo.measure.sizing``, doc/dnor_x1_sizing.md) also measures the held 1 at 2 fF at schematic level, and reports 107.9% of VDD at tt and 107.7% at ss.
     - covered
   * - 2
     - Gate columns on the 0.48 um site. The contacted gate pitch is 0.51 um, so on the site grid every contact lands closer to its gate than Cnt.f allows.
     - high
     - icduo.template and icduo.place derive the gate pitch from Gat.a + 2 Cnt.f + Cnt.a, read from the PDK's rule tables. Only the cell width is rounded up to whole sites.
     - signoff drc and abutment on dnor_x1. tests/test_synth.py also checks the 510 nm pitch and a cell width of whole sites.
     - covered
   * - 3
     - The poly spacing fault changes no shape. Every gate gap of the release 1 cells holds a contact, so no GatPoly space is as small as Gat.b and lowering the rule moves nothing.
     - high
     - The patch is to lower the parsed Gat_b in every use, and the fault enters with the first cell that has a gate gap without a contact in either row (expected to be nsddl_ph). dnor_x1 has a contact in every gate gap.
     - The synthesiser draws a gap with no contact in either row at Gat.a + Gat.b, 0.31 um gate to gate (icduo.place), and tests/test_synth.py checks that pitch on a clocked inverter case. nsddl_ph has such gaps in its clocked stacks, with a smallest GatPoly space of 180 nm (tests/test_measure.py), while dnor_x1, owddl_and2 and wddl_or2 have none (195 nm, 210 nm and 210 nm). tests/faults/poly_spacing_below_rule.patch lowers the parsed Gat_b by 5 nm in icduo.rules, and its ``[[fault]]`` rebuilds nsddl_ph and requires signoff drc to fail. tests/test_faults.py requires the patch to change the GDS of a cell.
     - covered
   * - 4
     - Open items that signoff cannot judge have no place in the pending list. A row under a signoff key with nothing failing under it fails the run, and the locked list accepts new rows only with a ``tool:`` reason.
     - medium
     - The locked list holds icduo:liberty, icduo:arcs, icduo:routed and one row per spec row. The project's own rows use the keys ``brief:`` (unbuilt cells, faults and views), ``tests:`` (failing test cases) and ``sweep:`` (sweep points that miss a target).
     - signoff lock and the OPEN verdict in CI
     - covered
   * - 5
     - A build that writes LEF or Liberty straight into the committed lef/ or lib/ overwrites the view before the rebuilt check reads it. The check then compares a file with itself and a stale view passes.
     - medium
     - Builds write only under build/. ``make views`` copies build/lef/ to lef/, and CI never runs it.
     - signoff rebuilt compares lef/ with build/lef/ in CI
     - covered for LEF. Liberty is not built yet.
   * - 6
     - Output balance taken from the extracted capacitors alone. Magic reports no diffusion capacitance, so an output device widened by the oWDDL search adds unseen junction capacitance to one rail.
     - medium
     - C(net) of each output is measured by an ngspice AC source on the extracted netlist, which counts junction and overlap capacitance. The sum of the extracted capacitors plus the junctions from ad and pd is the second measurement.
     - the balance benches balance_owddl_and2 and balance_wddl_or2 (python3 -m icduo.measure.balance, AC current on each held output) run in signoff on the extracted cells, and the fault owddl_extra_metal1 fails spec:owddl_and2_balance. tests/test_balance.py compares the AC figure with the second measurement (extracted capacitors plus junctions from ad and pd) on a hand-made netlist and on both extracted cells
     - covered
   * - 7
     - The andor4 flow without a power grid. Flipped rows leave VDD and VSS in several pieces with no block pins, and routed LVS fails.
     - high
     - pdngen runs before routing with follow-pins on the Metal1 rails, straps on an upper metal, and VDD and VSS block pins.
     - signoff routed (block DRC and LVS) on the block of ``make block``, in which pdngen draws Metal1 follow-pins and TopMetal1 straps that carry the VDD and VSS pins. LVS matches 166 devices.
     - covered
   * - 8
     - Magic's extraction of the block counts the driver's output strap and the receiver's input shapes, which OpenRCX leaves to the cells. On a short hop the two figures can differ by a factor of about two, and the sign of a mismatch between near-equal nets can flip.
     - medium
     - The cells' own pin-net capacitance is subtracted from Magic's figure, and Ct and Cf of the longest pair are compared rather than their difference.
     - block/andor4/pairs.py requires Magic's remainder of each rail to lie between 0.95 and 1.9 times OpenRCX's figure, on the longest pair and on the longest pair whose rails differ enough for an exchange to fail (doc/andor4_pairs.md). tests/test_pairs.py fails a factor of 2 either way on each of the four figures and an exchange of the rails, passes the honest case, and runs the whole extraction on the block of ``make block``. Magic's and the platform's RC rules disagree by 1.0 to 2.1 times over the 24 nets of the pairs, so the band holds for the checked pairs only.
     - covered
   * - 9
     - Energy figures depend on the maximum time step of the transient run, and the oWDDL search would partly optimise integration error.
     - medium
     - The energy bench and the search use a 10 ps maximum step. Because the step, not reltol, sets the time grid at 10 ps, the accuracy check is a rerun at a 5 ps step, with every E_k within 0.05 fJ.
     - tests/test_energy_checks.py reruns the NSDDL AND at matched load at tt at a 5 ps step. The largest shift of an E_k was -0.0028 fJ and the NSD moved from 1.6985% to 1.6976% (doc/energy.md, run of 2026-12-20). The oWDDL search is not built yet.
     - covered for the energy bench, open for the search (issue 9)
   * - 10
     - Not every inner node of the NSDDL AND assembled from kit gates moves once per cycle. The nmos stack node of the NAND2 charges only for (A, B) = (1, 0) and the pmos stack node of the NOR2 only for (0, 1), which sets an NSD floor of about 2% in the plan's schematic simulation. The 10x ratio alone is then met by WDDL from kit cells too and does not show the advantage of NSDDL.
     - low
     - The floor is stated in the plan. nsddl_and2 balances its stack nodes, and a spec row requires its NSD at u15 to be at most half of that of owddl_and2.
     - The energy bench (signoff bench ``energy``, doc/energy.md) measures the release 1 assembly on extracted cells. E_k is 2.2 fJ higher in the four transitions into (A, B) = (1, 0), where a probe run read the NAND2 stack node at 0.87 V, and the NSD of E_k is 1.70% at tt and 1.54% at ss. The ratio rows, from E_k + Ein_k, read 387 to 399 at tt and 498 to 514 at ss. nsddl_and2_vs_owddl_u15 waits for nsddl_and2.
     - covered for the assembly, open for nsddl_and2 (release 2)
   * - 11
     - Release 2 CI runs past its 60 minutes. The setup and hold tables of a flip-flop are expensive, and Liberty alone can take most of the budget on 2 cores.
     - medium
     - The plan carries a budget table with 4 by 4 delay tables, 3 by 3 constraint tables, bisection to 5 ps and one ngspice process per table with an alter loop. Measured minutes replace the estimates as each part lands.
     - .ci/run prints the minutes of each step
     - covered for the steps that exist. Liberty is not built yet.
   * - 12
     - A rule deleted from the default table only is filled in from the tech table by the deck's merge, so a missing-rule test that edits one file expects an error that never comes.
     - medium
     - icduo.rules merges the two tables in the deck's order and treats a rule as missing only when neither table holds it. Unreadable files, bad JSON and values that are not positive numbers stop the build too.
     - tests/test_rules.py. A rule deleted from both copies stops the load with an error that names it and both files. A rule deleted from one copy is taken from the other. Bad JSON, a non-numeric, negative or zero value and a missing file each stop it, and so does the made-up kit name nokit.
     - covered (``make test`` in CI)
   * - 13
     - The plan had PRE falling before DIS at the return to precharge. DIS falls first, through !CLK, and leaves PRE = 1 with DIS = 0 for one clock-to-output delay.
     - low
     - The text of the plan is corrected. The state is harmless because OUT is already 0.
     - benches/phases.sp measures glitch_pct, the highest DIS from each rising CLK edge that starts an evaluation to the following fall. signoff's bench ``phases`` gives 0.013% at tt and 0.019% at ss on the extracted nsddl_ph, and the row ph_glitch is met. benches/phase_delays.sp measures the return to precharge at tt on the extracted cell (``make phase-delays NETLIST=build/extracted/nsddl_ph.spice``): DIS falls 245.9 ps and PRE 437.1 ps after the rising CLK edge, so DIS falls first, as the plan says.
     - covered

Cases from the second review of the plan
----------------------------------------

Both cases follow from reading the plan. Nothing was simulated for them when they were found. Each row gives the rule that the part must follow and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Rule for the part
     - Covered by
   * - nsddl_ph has no reset. In a block whose WDDL inputs come from outside (andor4), the divider can start in the opposite phase and never produce a result, and two dividers on one clock can settle in opposite phases. Every bench of the plan hides this because it sets the starting phase. The case holds for the plan, as read from its Phase generator and Block sections.
     - nsddl_ph gets an asynchronous reset pin that forces Q = 0, and andor4 brings that pin out. One run of the phase bench starts from Q = 1 and must align the phase with the reset pin alone.
     - nsddl_ph has RESET_B, which forces the output of the NAND2 in each latch high, and its Verilog model clears Q asynchronously. benches/phases.sp starts one generator from Q = 1 and a second one from Q = 0 with its CLK 50 ps later on the same RESET_B, and counts reset_errors over 8 data cycles after the release: 0 at tt and ss on the schematic netlist. tests/test_phases.py runs the same deck with RESET_B held high and requires errors (it counts 8). The spec row ph_reset stays in signoff/pending until nsddl_ph is drawn, and andor4 is not built yet.
   * - The oWDDL size search minimises the NSD of the supply energy of owddl_and2 itself and keeps only the output inverters equal. It can therefore balance the branches by resizing input devices whose gate charge is drawn from the input sources and is not part of E_k. An AF pin 1 fF heavier than AT makes the driving cell draw 1.44 fJ more for A = 0 than for A = 1 at 1.2 V. The case holds for the plan, by reading.
     - The search keeps the input capacitance of each pair (AT and AF, BT and BF) equal. Both input pairs are measured on the extracted cell with the balance method, to the same 3% limit as the outputs.
     - The balance bench (signoff's benches ``balance_owddl_and2`` and ``balance_wddl_or2``) puts the AC source on each input rail in turn at the spacer and prints input_mismatch_pct, the worst pair, for the rows owddl_and2_input_balance and wddl_or2_input_balance. On 2026-12-21 (``signoff sim``) owddl_and2 read 0.12% at tt and 0.61% at ss with the widths of the search, against 5.29% and 5.71% at its first sizes, and wddl_or2 read 1.36% and 1.46% at its ordinary sizes. The search (``make owddl-search``, doc/owddl_sizing.md) draws and extracts each candidate, sets MPAF and MPBF from the measured difference of each pair and keeps only candidates whose worst pair is within 3%. tests/test_balance.py compares the input capacitances of the extracted cells with the gate capacitance per um of single PDK devices in the same bias times the widths, plus the extracted wiring, within 1%.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 14
     - The input pair row is small-signal at the spacer, where the nmos gates are off. The charge that a driver pays for one rising input depends on the other input through Miller charge, so the input charge of a WDDL cell carries data that E_k does not see.
     - high
     - The energy study adds Ein_k, the charge that the input sources deliver, and the binding ratio rows and the oWDDL search use E_k + Ein_k. The small-signal input row stays as a guard.
     - The energy bench gives every figure for E_k and for E_k + Ein_k, and the ratio rows use the latter. With the input charge the NSD of the WDDL pair of PDK cells at matched load rises from 1.51% to 1.85% at tt. tests/test_energy_checks.py compares Ein_k of A rising in sr_nand2 (2.767 fJ) with the charge of an AC run of C_A from 0 to VDD (2.786 fJ). The oWDDL search minimises the NSD of E_k + Ein_k of owddl_and2 at matched load and tt on extracted candidates (doc/owddl_sizing.md, run of 2026-12-21). It lowered that figure from 1.894% to 1.542%, while the NSD of E_k alone rose from 1.596% to 1.811%, so the search did trade supply charge against input charge, as the finding expects.
     - covered
   * - 15
     - RESET_B released close to a rising CLK edge can start the divider one period late at one corner only, and two generators with 50 ps of clock skew can settle in opposite phases.
     - medium
     - RESET_B is released at a falling CLK edge, the recovery and removal times are measured at tt and ss and stated, and the phase bench runs a second generator on the same RESET_B with 50 ps of skew.
     - benches/phases.sp releases RESET_B at a falling CLK edge with the second generator 50 ps late and counts 0 reset_errors at tt and ss, on the schematic and, through signoff's bench ``phases``, on the extracted cell. ``make reset-timing NETLIST=build/extracted/nsddl_ph.spice`` bisects the release against a rising edge to 1 ps on the extracted cell (doc/nsddl_ph_reset.md): the edge is still taken by a release up to 98 ps after it at tt and 157 ps at ss, and surely not from 99 ps and 166 ps (the cell as redrawn with the pin escapes of finding 29, 2026-12-21). tests/test_reset_timing.py runs the release 1 ps either side of a stated tt boundary.
     - covered
   * - 16
     - CI time from release 2 passes 60 minutes if the energy bench runs as one sequential process and the constraint tables and fault rebuilds are added.
     - medium
     - Each energy design and load case runs as its own ngspice process, and measured minutes replace the estimates as each part lands.
     - Each design and load case of the energy bench is its own ngspice process with one thread (14 per corner), started by the bench's post-processing beside signoff's run of the deck. At tt on 8 cores the runs took 9 to 25 s each and the three NSDDL runs, which hold nsddl_ph, about 82 s. .ci/run prints the minutes of each step. On a fresh clone limited to 2 cores with taskset on 2026-12-20, .ci/run took 35.2 minutes (make 4.0, make check 31.1), and signoff's spec check, which holds the energy bench, took 589 s.
     - covered for the energy bench
   * - 17
     - nsddl_and2 under the logic check with ``precharge = "!PRE"`` lets inputs rise while PRE = 1, but NSDDL inputs come from DNORs and only fall in evaluation, so the model gives a 1 that the DNOR cannot restore.
     - medium
     - dnor_x1 keeps the precharge key, and nsddl_and2 and nsddl_dff get their own vectors or a legal rule.
     - signoff logic on nsddl_and2 and nsddl_dff
     - not built yet (release 2)
   * - 18
     - A cross-check of the phase figures by the sum eval_ns + discharge_ns does not change when the two figures are exchanged.
     - low
     - Each figure is checked on its own against half a clock period corrected by CLK-to-PRE and CLK-to-DIS delays from separate runs.
     - tests/test_phases.py runs benches/phase_delays.sp at tt and checks eval_ns against T/2 - d(CLK rise to PRE rise) + d(CLK fall to DIS rise) and discharge_ns against T/2 - d(CLK fall to DIS rise) + the earlier of d(CLK rise to DIS fall) and d(CLK rise to PRE fall), within 5 ps. On the extracted cell the figures agree within 0.01 ps (``make phase-delays NETLIST=build/extracted/nsddl_ph.spice``). The test also requires a doubled figure, a swapped edge and the two figures exchanged each to fail the comparison.
     - covered

Review of the Metal2 change
---------------------------

The trials of the phase generator showed that the row style cannot route its flip-flop in GatPoly and Metal1, so the router gained Metal2 as a third layer. The review of that change found five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 19
     - CI routes nsddl_ph about eight times (the cell build, one rebuild per fault, the test that compares a fault's GDS and the synthesiser test), and at several minutes a route that passes the 60-minute budget.
     - high
     - Each fault rebuilds only the cell that its patch acts on, the route time of every cell is a ``make benchmark`` figure, and a cell over its figure is listed as perf:CELL.
     - Every ``[[fault]]`` in signoff/icduo.toml builds one cell (``make cells CELLS=...``). tests/test_faults.py takes the GDS that ``make`` built as the clean reference, so nsddl_ph is routed four times in CI (the build, the poly fault in signoff and in pytest, and tests/test_synth.py). The two-layer pass stops after 600,000 expanded grid states. ``make benchmark`` gives the medians and signoff/pending lists the cells over their figure. .ci/run prints the minutes of each step.
     - covered, with nsddl_ph listed as perf:nsddl_ph
   * - 20
     - A cell that cannot be routed reports it only after every placement has been negotiated, which can take most of an hour, and a fault rebuild that fails to route counts as a crash, not a catch.
     - high
     - The router's effort is bounded by counts, so the error that names the nets comes within the cell's budget.
     - icduo.cli gives each pass a count of expanded grid states over all its placements, besides the rip-up and negotiation counts of each placement (``Budget`` in icduo.route). tests/test_metal2.py routes a net that is walled off in every layer and expects the error that names it after at most 16 path searches. The poly fault's rebuild of nsddl_ph in signoff's faults check must route within the same budget.
     - covered
   * - 21
     - Vertical Metal2 alone adds no track across the cut between the latches, where five or six nets cross a channel of about four Metal1 tracks.
     - medium
     - Horizontal Metal2 is allowed at a higher cost, and the cell's README counts the tracks that the Metal2 blocks.
     - icduo.route.search prices a horizontal Metal2 step at three times a vertical one for ordinary nets and at 1.5 times for nets that span the cell. nsddl_ph passes drc, abutment, lvs, pex, lef, original, logic and rebuilt with horizontal Metal2 in six nets, and cells/nsddl_ph/README.md gives its Metal2 area and the tracks it blocks.
     - covered
   * - 22
     - A high Metal2 cost does not keep Metal2 out of a cell that routes in two layers, because with Metal2 nearly empty a path almost always exists there, so the WDDL cells and their committed LEF would change.
     - medium
     - Every cell is routed in GatPoly and Metal1 first, over all its placements, and again with Metal2 only when that fails.
     - icduo.cli.synthesise runs the two passes in that order. tests/test_synth.py requires owddl_and2 and wddl_or2 to be drawn without Via1 or Metal2 and the GDS of dnor_x1 to hold no layer above Metal1. signoff rebuilt compares the committed LEF of the three cells, which did not change with the Metal2 router.
     - covered
   * - 23
     - OpenROAD's Metal2 tracks are on a 0.42 um pitch while cells sit on 0.48 um sites, so the number of tracks that one wire blocks depends on the placement, and no single count per cell is right.
     - low
     - The cell's README states the worst case over the placements and the Metal2 area.
     - tests/test_measure.py counts the tracks that the Metal2 of every built cell blocks, at the pitch of the platform's make_tracks.tcl and in the worst of the seven offsets of a site against it, and prints the figure. Its own cases hold a lone vertical wire (2 tracks), a run across the cell (every track), a wire exactly M2.b from a track and one 5 nm closer, and the worst offset found first and last. cells/nsddl_ph/README.md gives 7.48 um2 of Metal2 and 26 of 35 tracks blocked, after the rail margin of finding 28 and the pin escapes of finding 29.
     - covered

Review of the release 2 plan
----------------------------

The flip-flop designs of the energy bench cover part of findings 24 and 25. The rest of these findings change parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 24
     - nsddl_ph lowers DIS 0.19 ns before PRE at the return to precharge (0.18 ns at tt on the cell as redrawn for finding 28). In the balanced flip-flop of the schematic trial, that gap lets stage B reset before stage C has copied it, so both outputs stay high in the next evaluation. The broken cell reads a lower NSD than a working one, so the ratio row would pass on it.
     - high
     - nsddl_dff must hold its bit for DIS-to-PRE gaps up to twice the extracted nsddl_ph's at tt and ss. The energy bench drives it from nsddl_ph and fails a run whose outputs are off their rails, and the logic vectors lower DIS one vector before PRE.
     - The energy bench drives nsddl_dff from two dnor_x1 and the extracted nsddl_ph, samples QT and QF 100 ps before the end of every phase and fails the post-processing when a sample is more than 10% of VDD from the rail of the cell's function (icduo/measure/energy.py). tests/test_energy.py plants a log with both outputs high in every evaluation, the failure of this finding, and single samples 10.1% and 50% of VDD off their rail, and each fails. On the schematic netlist of nsddl_dff, every sample was on its rail at tt and ss in the runs of doc/energy.md (2026-12-21), with an NSD of E_k of 0.68% at tt and 0.70% at ss. nsddl_dff clears stage B from a discharge latch that holds through the gap, so its bit no longer depends on the gap. The timing bench (icduo/measure/dff_timing.py, ``make dff-timing``, doc/nsddl_dff_timing.md) finds the longest DIS-to-PRE gap that the schematic survives, 1800 ps at tt and 1720 ps at ss against nsddl_ph's 184 ps and 304 ps, checked with one run on each side, and tests/test_dff_timing.py requires a copy with the trial's clear of B (a deliberate test bug) to lose the bit in a 400 ps gap that the cell survives. The function walk with PRE and DIS from the extracted nsddl_ph passes at tt and ss. The cell's logic vectors come when it is drawn, and the ratio row is judged only then (brief:cell:nsddl_dff and spec:nsddl_dff_ratio in signoff/pending).
     - covered on the schematic, open for the logic vectors of the drawn cell
   * - 25
     - The flip-flop's energy runs take 3 to 4 minutes each, about 10 minutes on 2 cores at two corners and three loads, and a bisection of setup and hold in ``make lib`` about 18 minutes more.
     - medium
     - CI runs the flip-flop designs at matched load only, on a walk that holds each ordered pair of bits three times. Constraints are one value each, computed in ``make lib`` on the extracted netlist.
     - The flip-flops run a walk of 13 bits that holds each ordered pair of bits three times (tests/test_energy.py, test_bit_walk_pairs), and once nsddl_dff is drawn CI runs it at matched load only, while ``make energy`` adds u05 and u15 (test_planned_cases). Until then CI runs sr_dff alone and ``make energy`` runs nsddl_dff on its schematic netlist. On the schematic each nsddl_dff run took 175 to 204 s of one core and sr_dff 38 to 48 s at tt, and through ``signoff sim`` the CI cases of the bench took 603 CPU s at tt on 3 cores with nsddl_dff left out until it is drawn (doc/energy.md). Setup and hold of nsddl_dff in ``make lib`` are not built yet and come with the cell's Liberty entry once it is drawn (brief:cell:nsddl_dff).
     - covered for the energy bench, open for the constraints
   * - 26
     - The domino AND rail discharges through three devices in series, and against a minimum keeper the falling dynamic node was 93% slower with 0.42 um stack devices (tt, 10 fF).
     - medium
     - The stack devices are about 1.5 um wide, or the keeper is two minimum pmos in series, with the input pairs balanced at the chosen widths.
     - not built yet: domino_and2 and its keeper bench come with the domino cells of release 2 (brief:cell:domino_and2).
     - open
   * - 27
     - The energy bench held domino inputs through discharge into the next cycle, so the next CLK rise would evaluate the old vector again and lower the reference's NSD.
     - medium
     - The domino designs get their own CLK, with data from 1 ns after CLK rises and (0, 0) from the CLK fall. A test checks that each domino output rises once per cycle.
     - not built yet: the domino designs, their CLK schedule and the test that each domino output rises once per cycle join the energy bench with domino_and2 in release 2 (brief:cell:domino_and2). The flip-flops of the bench have their own schedules and no domino case.
     - open

Block trial of the andor4 netlist
---------------------------------

A place-and-route trial of the andor4 netlist with the drawn nsddl_ph, run apart from the project with the flow of the plan (follow-pin rails on Metal1, TopMetal1 straps from pdngen, the PDK's fill cells), routed in 19 s and matched LVS with 166 devices.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 28
     - signoff's routed check failed M2.b twice inside nsddl_ph. Where a strap crosses a row, pdngen drops a Via1 and Via2 stack on the Metal1 rail whose Metal2 pad is 0.29 um high and centred on the rail, and nsddl_ph's Metal2 came within 0.2 um of the cell's top and bottom edges, 0.055 um from that pad.
     - high
     - Cell Metal2 keeps half the Via1 cut, its Metal2 endcap and M2.b from the top and bottom edges, 0.355 um from V1.a, Vn.c1 and Mn.b of the PDK's rule tables (``Row.metal2_rail_margin``). The router refuses every Metal2 square, Via1 pad and M2.d extension beyond it, and icduo.cli stops a build whose finished Metal2 crosses it.
     - tests/test_metal2.py derives the margin from the rule tables and checks it against 0.355 um, accepts a Metal2 piece exactly at the margin and refuses one 5 nm inside it at the top and at the bottom edge, and requires the Metal2 of a routed case to keep the margin. The same four cases test the build's check. nsddl_ph, redrawn at the same 14.40 um width, has its Metal2 between y = 0.38 um and 3.34 um. Under full-width Metal2 strips 0.29 um high on both rails, the PDK's KLayout deck found no marker in it, against 8 M2.b markers on the cell as drawn before (a probe run on 2026-12-21, recorded in cells/nsddl_ph/README.md). The same probe found that the first redraw had two Via1 of one net 0.065 um apart, which the router now takes out (tests/test_metal2.py, test_close_cuts_dropped and test_path_via1_keep_spacing). In the routed andor4 block of ``make block`` two TopMetal1 straps, at x = 22.72 um and 26.52 um, cross nsddl_ph and drop their via stacks on its rails, and signoff's routed check finds no DRC violation in the block (``signoff run signoff/icduo.toml --only ...,routed``, 2026-12-21).
     - covered

Block flow of the project
-------------------------

The first run of the project's own andor4 flow (``make block``) stopped in OpenROAD's detailed router before it routed a wire.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - 29
     - ``[ERROR DRT-0073] No access point for phases/RESET_B (nsddl_ph).`` OpenROAD accepts a Via1 on a Metal1 pin only where a Metal2 stub three widths long, with its half-width end, leaves the via clear of other Metal2 in some direction. The RESET_B pad of nsddl_ph, 0.26 by 0.35 um, had cell Metal2 0.27 um above it, 0.28 um to its right and 0.33 um below it, and a Metal2 run ending 0.71 um to its left, all allowed by the 0.23 um pin clearance, so from the pad's centre no stub fitted in any direction. The cell failed in R0, the orientation it had in the block, and in R180. In MX and MY OpenROAD found an access point at another position on the pad, because its candidates follow the routing tracks, which fall differently on a mirrored cell. Shortening the run on the left by 0.19 um in a copy of the LEF was enough for OpenROAD to find an access point in R0.
     - high
     - The router keeps a pin escape free for every Metal1 pin pad of a cell that uses Metal2: a Via1 pad and a stub of 3.5 M2.a (0.70 um) north or south, 0.29 um wide, whose M2.b spacing no other net's Metal2 may enter. A pad is placed only where an escape is free, the escape is reserved with the pad and ripped up with its net, and a wire inside it counts as a clash in negotiation. nsddl_ph was redrawn at the same width with 7.48 um2 of Metal2 in 8 pieces and 21 Via1.
     - tests/test_metal2.py derives the escape from the rule tables, accepts a neighbour exactly M2.b from it and refuses one 5 nm closer, north and south, and checks the reservation, the clash and the rip-up. tests/test_pin_access.py runs OpenROAD's pin_access on every built cell in R0, MX, MY and R180 and requires an access point on every signal pin, and the nsddl_ph LEF of commit 86fc850 (tests/cases/pin_access/nsddl_ph_boxed.lef) must fail it on RESET_B. signoff's routed check on the andor4 block.
     - covered
   * - 30
     - dnor_x1's Verilog model gave 1 in the DIS-to-PRE gap with IN low, where the extracted cell holds 0.
     - high
     - The model keeps OUT while PRE is high and IN and DIS are low.
     - tests/test_verilog.py::test_dnor_model_gap, tt and ss.
     - covered
