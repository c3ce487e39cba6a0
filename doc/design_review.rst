Design review
=============

The plan of the rail pair was reviewed before any design work began, and the plan was then fixed. The table below keeps the findings. Each one gives a failing case, its severity, the fix and the test or run that covers it.

Findings DR-1 to DR-11, IR-1 to IR-6, PR-1 to PR-5 and FR-1 to FR-5 are taken from the document *Design review of the rail pair plan*, under the same numbers (IR-1 to IR-6 from its section "Review of the two rail issues", PR-1 to PR-5 from its section "Review of the three primitive issues", FR-1 to FR-5 from its section "Review of the ring and supply rejection issues"). The row SR-1 is our own, for the supply rejection study. Rows RR-1 to RR-4 are the repairs that the review of the primitives on 2026-12-21 asked for (*PHERAIL architecture*, section "Order of work"), RR-2 being a fault that our own sweep for RR-1 found. Rows OR-1 to OR-5 are taken from the same document, section "Review of the repairs and the OTA and bias layout issues (fifth review)". Their cases rest on the runs and arithmetic of that review, and none of them was rerun for this table. That document gives no severity for IR-1 to IR-6, so the severities in those rows are our own rating. Findings R2-1 to R2-3 come from a second review, which worked its cases from the plan and simulated nothing. Of all these cases, the premise of R2-1 was simulated here (``benches/sky130/run_q1_gm.sh``, run on 2026-12-20), and the premise of IR-6 was read from our device table (``pherail/rail/data/sky130.toml``): at 3 nA per square, L 4 um, tt and -40 C, Vgs of ``nfet_01v8`` at 1.0 V of source-body bias is 0.657 V and Vsg of ``pfet_01v8`` is 0.970 V, so the pair would need 0.15 + 0.657 - 0.970 = -0.16 V. Where a covering test or run does not exist yet, the row names the piece of work that brings it, numbered as in *PHERAIL architecture*, section "Order of work".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A five-transistor OTA in the header loop cannot pull its output below its tail node (about 1 V on SKY130), while Q1 needs its gate at 0.66 V to carry 100 uA at ss and -40 C. The loop saturates and the drop grows to 248 to 465 mV at 100 uA. SG13G2 fails in the same way.
     - high
     - Both loops use a current-mirror OTA, whose output swings to within about 0.2 V of either rail. The hand model checks the gate headroom of Q1 and Q2 at 100 uA, at ss and -40 C and at ff and 85 C.
     - The hand model's table of pass gates at 100 uA and its saturation headroom aim (``doc/rail_model_sky130.md``, judged in ``tests/test_model.py``). Q1's gate is 0.654 V at ss and -40 C against an output floor of 0.080 V. The standby rows and ``pm_header`` and ``pm_footer`` at 100 uA pass on the schematic in ``signoff run signoff/rail_sky130.toml``. The same rows after extraction come with piece 9.
   * - DR-2
     - With OTA tails of tens of nA the crossover gm/Cc sits near 8.6e5 rad/s, well above the second pole of 2e5 to 3e5 rad/s at the lightest load, and the phase margin is only 28 to 33 degrees. The plan had also assumed a gm/Id of 35 /V for Q1 at 0.1 uA, where the kit gives 22 /V.
     - high
     - The OTA is sized for its transconductance, about 80 to 100 nS with Cc = 1 pF (tails near 6 nA), or proportionally larger tails with a larger Cc. The gm of Q1 is taken from the kit. Each bias current must stay at least ten times above the off leakage on its node at ff and 85 C, so no lvt device is used in a mirror.
     - The hand model sizes the input-device current for its phase-margin aim (``pherail/rail/model.py``). Its margin at 0.1 uA, tt and 27 C is compared with the loop bench in ``doc/rail_study_sky130.md``.
   * - DR-3
     - Sign-off fails an analog configuration that has no specification row, so the SKY130 primitive configuration could not pass whatever was drawn.
     - high
     - Each primitive comes with a bench and at least one binding row. The array row ``array_ron`` (the 40-finger header array at most 30 Ohm after extraction with wiring resistance) is locked. The rows of the other primitives are locked as each primitive is built.
     - ``signoff run signoff/prims_sky130.toml`` runs in CI with the array cells and the locked row ``array_ron``. It ends in SIGNOFF OPEN, not PASS, because ``array_ron`` is open at ff on a ``tool:`` row of ``signoff/pending`` (the kit's combined ff model of ``pfet_01v8_hvt`` near W 5 um). ``signoff run signoff/prims_sg13g2.toml`` runs in CI with the SG13G2 array cells, and ``array_ron`` passes there at tt, ss and ff. The rows ``pair_offset`` and ``mirror_ratio`` pass on both kits since piece 5 drew the pair and the mirror. The rows of the ladder, MIM and decap on both kits are locked and stand in ``signoff/pending`` until piece 6 draws them.
   * - DR-4
     - At ff and 85 C a long ``sg13_lv_nmos`` (L of 0.5 or 1 um) leaks about 12 nA per um of width, against 1.8 nA at minimum length. Four long cut-off devices in the ladder, bias, tail and bleeder then leak 24 nA, which is above the 20 nA sleep limit.
     - high
     - On SG13G2 the cut-off switches and the mode logic of the controller use ``sg13_hv`` devices (about 11 pA per um). Devices that must be lv are kept at minimum length.
     - Not written yet. The ``controller_sleep`` row at ff and 85 C on SG13G2 comes with piece 12 (SG13G2 rail pair).
   * - DR-5
     - Domain current read at VDDL alone misses the half of the domain that draws from main VDD into VSSL. With VSSL stuck at VSS at tt and 85 C, the true standby ratio is 3.8 while the VDDL reading gives 69 and passes. Read at the supply, the controller figure also picks up the domain's current from main VDD (13 nA on SG13G2 in sleep at ff and 85 C).
     - medium
     - Domain leakage is the sum of the currents into the domain from VDDL and from main VDD, each through a zero-volt source. Controller current is the current into the block's VDD pin less the current out of its VDDL pin.
     - ``benches/sky130/leakage.sp`` reads the domain through zero-volt sources on VDDL and main VDD, and ``benches/sky130/controller.sp`` reads the block's VDD pin less its VDDL pin. At tt and 85 C the domain leakage in standby is compared in ``doc/rail_study_sky130.md`` with the sum of the domain's device currents from a second simulation (``python3 -m pherail.rail.leakage_sum``). ``standby_leakage_ratio``, ``controller_standby`` and ``controller_sleep`` pass on the schematic in ``signoff run signoff/rail_sky130.toml``.
   * - DR-6
     - A ladder short between two adjacent top taps only moves the drop to 140.8 mV, which is inside the band, and a short across a segment that code 3 already bypasses moves nothing. The fault check then finds no row that goes from pass to fail.
     - medium
     - The ``ladder_short`` patch shorts the header tap to the VDD end of the ladder, which takes the drop close to 0 mV. The fault entry states the expected shift.
     - Not planted yet. The ``ladder_short`` fault, judged on ``standby_vddl_nominal``, comes with piece 9.
   * - DR-7
     - ``signoff`` gives each planted fault max(1, cores // faults) cores. On two cores a fault that re-runs the 120-run mismatch row takes 14 minutes alone, and CI came to 45 to 50 minutes instead of the 33 in the budget.
     - medium
     - The locked specification holds plain standby rows without mismatch (``standby_vddl_nominal`` and ``standby_vssl_nominal``), and the ladder fault is judged on one of them in 3 runs. The CI budget was recomputed to about 30 minutes on two cores.
     - The CI log of each landing, in which ``.ci/run`` prints its run time.
   * - DR-8
     - A failing test listed as a miss still made pytest exit 1, so ``make test`` stopped before any sign-off run. A FAIL on the primitives also stopped make before the rail pair was judged.
     - medium
     - Tests listed as ``miss:NAME`` in ``signoff/pending`` run as strict expected failures. ``make test`` runs every configuration, keeps each exit status, prints ``signoff/pending`` and fails at the end.
     - ``tests/test_pending.py`` for the miss mechanism, and the ``test`` target of the Makefile.
   * - DR-9
     - The piece that laid out and signed off the whole rail pair with its three faults needed several full sign-off runs of about 26 minutes each on two cores, before any drawing time. It could not fit in three hours.
     - medium
     - Each piece of work ends in one named check. Between checks we use ``signoff sim`` and ``signoff run --only``.
     - No test. The fix is carried by the order of work in *PHERAIL architecture*, section "Order of work".
   * - DR-10
     - Forty kit mismatch samples of a 4 um by 0.5 um input pair at 3 nA give an OTA offset sigma of 5.8 mV (17 mV at 3 sigma). On top of a systematic drop of 170 mV at 85 C, the upper end reaches 187 mV, beyond the 180 mV limit.
     - medium
     - Each input pair has at least 16 um2 of gate area. The hand model must hold the systematic error plus 3 sigma within 20 mV of 150 mV.
     - The hand model's offset sigma, compared with the 40-sample run at tt and 27 C in ``doc/rail_study_sky130.md``, and the mismatch rows ``standby_vddl_drop_*`` and ``standby_vssl_rise_*`` on the schematic in ``signoff run signoff/rail_sky130.toml``. Input pairs are 32 um2 (header) and 64 um2 (footer).
   * - DR-11
     - With ``sg13_lv`` devices for Q1 and Q2 at ff and 85 C, the lines move only 92 and 85 mV in sleep, against 150 mV in standby. The sleep ratio is then 11, short of the stretch target of 100.
     - low
     - The SG13G2 hand model chooses ``sg13_hv`` or long-channel pass devices and checks recovery again with them.
     - Not written yet. The ``sleep_leakage_ratio`` stretch row on SG13G2 comes with piece 12.
   * - R2-1
     - In standby at -40 C the domain draws picoamperes, so Q1 carries only the 0.1 uA of the bleeder. The loop bench adds ``iload`` to the bleeder, so its lightest point is 0.2 uA and the bleeder alone is not run. With half the current, gm of Q1 and the second pole fall by about half. A loop with 45 degrees at 0.2 uA (crossover at the second pole) drops to about 33 degrees by the second review's two-pole estimate.

       Our run gives gm of Q1 as 2.22 uS at 0.1 uA and 4.19 uS at 0.2 uA (gm/Id of 22.2 and 20.9 /V). With C = 20 pF, gm/C puts the second pole at 1.11e5 and 2.09e5 rad/s (``run_q1_gm.sh``, tt, -40 C, Vsd = 150 mV, 2026-12-20). The same two-pole estimate, computed from these two poles, gives about 34 degrees.
     - high
     - At the 100n point the loop bench must also run both loops without ``iload``, so that Q1 and Q2 carry the bleeder alone, and must report the lower of the two phase margins. The OTA and Cc must be sized for the bleeder current alone.
     - The own rows ``pm_header_bleeder`` and ``pm_footer_bleeder`` (``iload`` 0 at -40, 27 and 85 C) pass on the schematic in ``signoff run signoff/rail_sky130.toml``, where their schematic items gate CI. They stay in ``signoff/pending`` until the layout exists (piece 9), and the same rows on SG13G2 come with piece 12.
   * - R2-2
     - The Verilog model keeps VDDL good through standby and applies the recovery delay only on leaving sleep, while the signed-off delay is for standby to active. If STBY falls and an access starts 1 ns later, the model shows good power although VDDL can stay outside its 2% band for up to 10 ns. If SLEEP falls while STBY is 1, the model shows VDDL good after a few ns, but the OTA slews the gate of Q1 down from VDD at about 6 mV/us, which takes about 50 us for 0.3 V. No row measures an exit from sleep. The run of ``run_q1_gm.sh`` (2026-12-20) puts the gate of Q1 at 1.07 V for 0.1 uA at tt and -40 C, so the slew from VDD covers 0.73 V and takes about 120 us at that rate.
     - medium
     - The model must keep full-rail-ready apart from standby-regulated, and must delay full-rail-ready by the signed-off recovery after STBY falls. Transient benches must measure sleep to active and sleep to standby, and the model's delays on leaving sleep must come from those figures. Sleep to active gets its own figure, because the lines can drift further than 150 mV in sleep.
     - ``benches/sky130/sleep_exit.sp`` measures sleep to active and sleep to standby, and the own rows ``sleep_exit_active`` and ``sleep_exit_standby`` pass on the schematic in ``signoff run signoff/rail_sky130.toml``. The Verilog model with its Icarus testbench comes with piece 10, listed in the reason of ``view:verilog``. The rows stay in ``signoff/pending`` until the layout exists, and the SG13G2 rows come with piece 12.
   * - R2-3
     - No row or bench runs any trim code other than 3. With TRIM[0] and TRIM[1] swapped in the schematic, or with the TRIM[2] switches stuck in their code-3 state, code 3 still gives 150 mV and the block passes every row and LVS.
     - high
     - A binding row must run all eight codes without mismatch and check the VDDL drop and the VSSL rise at each code against its expected value, within less than half a step (5 mV). Each code is measured as its change from code 3, to keep the systematic offset of the loop out of that tolerance.
     - The own row ``trim_codes`` (``benches/sky130/trim.sp``, all eight codes at tt, ss and ff) passes on the schematic. With the patches ``faults/trim_swap.patch`` and ``faults/trim_stuck.patch`` applied to a copy, ``signoff sim`` reports the row missed (``doc/rail_study_sky130.md``). The row stays in ``signoff/pending`` until the layout exists, and the SG13G2 row comes with piece 12.
   * - IR-1
     - A pending row under which nothing fails turns SIGNOFF OPEN into SIGNOFF FAIL. A draft listed ``ROW/schematic`` items for rows whose bench did not exist, where sign-off reports only the item ``ROW``, and listed stretch rows, which give only a note.
     - medium
     - Each binding and own row with no layout is listed as ``rail_sky130:spec:ROW`` and never with its ``/schematic`` item, which must pass. A stretch row that is not measured yet, or measured and missed, is listed as ``study:ROW`` with its worst figure (``study:psrr_1mhz``, ``study:area``), now that the lock holds ``study:*``. Before that, the lock refused new ``study:`` rows and such rows were named in the reason of ``rail_sky130:*``.
     - ``signoff run signoff/rail_sky130.toml`` ending in SIGNOFF OPEN in CI.
   * - IR-2
     - The sleep-to-standby row had no bound, which sign-off refuses, and its bench stopped at the first entry into 150 +/- 30 mV. A line that crosses the band while the pass gate still slews would pass unseen.
     - medium
     - The bound is twice the hand model's worst gate slew from the sleep level, 180 us. The figure is the time after which a line stays in its band, over a transient at least twice that long.
     - ``benches/sky130/sleep_exit.sp`` gives the time after which both lines stay in their band, and fails its run when the transient after that time is shorter than the time itself. The own rows ``sleep_exit_active`` and ``sleep_exit_standby`` pass on the schematic, and ``tests/test_model.py`` holds the bound to the model.
   * - IR-3
     - A row holds every printed value against one band. The drops of codes 0 to 7 span 120 to 190 mV, so a band that admits them all also passes swapped or stuck trim bits.
     - medium
     - The trim bench prints, for each code and line, the change from code 3 less 10 mV times (code - 3), and the own row ``trim_codes`` holds it within +/- 5 mV.
     - The own row ``trim_codes`` passes on the schematic with ``benches/sky130/trim.sp``, and the swapped-bit and stuck-bit patches make it miss (``doc/rail_study_sky130.md``).
   * - IR-4
     - The active and sleep pulls hang on the gates of Q1 and Q2 in standby, cut off but leaking into an amplifier output that carries a few nA. A pull wide enough for fast recovery can leak near a nA at ff and 85 C and move the line by several mV.
     - high
     - The hand model holds the off current on each gate and bias node at ff and 85 C under a tenth of the current that drives it, with the pulls sized for recovery: an ``nfet_01v8`` of 8 um on Q1's gate and a ``pfet_01v8_hvt`` of 32 um on Q2's. The model's worst ratio is 0.041 (Q1's gate), and the bias nodes, disabled by 1 um switches, are under 0.002.
     - The hand model's table in ``doc/rail_model_sky130.md``, judged in ``tests/test_model.py``, and the own row ``gate_off_current`` (``benches/sky130/gate_leakage.sp``, an operating point at ff and 85 C with every pull and disable in the netlist), which passes on the schematic with a worst ratio of 0.0061 (Q2's gate). The standby rows pass at ff and 85 C with the pulls in place.
   * - IR-5
     - Each mirror pair of a current-mirror OTA at nA runs in weak inversion too, so its threshold mismatch refers to the input about one to one. A model that counts only the input pair reads about half the sigma.
     - medium
     - The hand model refers every matched pair to the input by its gm ratio, from the kit's threshold mismatch per device, and adds the ladder's ratio mismatch. Matched devices are single wide devices, because the kit draws a device with m > 1 once.
     - The comparison of the model's sigma with the 40-sample run at tt and 27 C in ``doc/rail_study_sky130.md``.
   * - IR-6
     - An NMOS input pair at VDD - 0.15 V on PMOS diode loads would need a negative drain-source voltage, about -0.16 V at -40 C on every SKY130 corner, so the plan's current-mirror OTA cannot serve the header.
     - high
     - The header amplifier folds its NMOS pair through PMOS cascodes into an NMOS output mirror. The cascode gate comes from a PMOS diode run at a higher current density, which leaves the current sources about 5 Ut in saturation. The hand model shows the headroom of every amplifier device at every corner and temperature.
     - The hand model's saturation table in ``doc/rail_model_sky130.md`` (least margin 76 mV), judged in ``tests/test_model.py``, and the standby and loop rows at -40 C on the schematic.
   * - PR-1
     - The pair's planted check expected the gate of a half with added source resistance to move by I R. Body effect makes the shift I R (1 + gmb/gm), 1.21 times I R on SKY130 and 1.12 on SG13G2 at 20 uA, so a correct bench would have failed a 20% window on SKY130.
     - medium
     - The expected shift is I R (1 + gmb/gm) with gmb/gm from the bench's own operating point, within 10% and with the right sign. The pair's source wiring must differ by less than about 4 Ohm between the halves.
     - The planted run ``faults/pair_source_contacts.patch`` on a copy, with ``signoff sim`` at tt and 27 C on both kits (2026-12-21), gave offsets within 0.1% of 20 uA times the added source resistance times the bench's own 1 + gmb/gm, with the right sign for both the NMOS and the PMOS pair (README, section "Planted checks"). In the extracted netlists of the pairs as drawn, the source wiring of the two halves differs by at most 0.0003 Ohm.
   * - PR-2
     - The decap's hand figure, gate area times Cox from the oxide thickness, reads 5% (SKY130) to 18% (SG13G2) above the model because of poly depletion and the inversion layer, so it cannot land within 5%.
     - medium
     - The decap is compared within 5% with a plain simulation of the unextracted devices. Gate area times Cox serves only as a check within a factor of 2.
     - The comparison in README, section "The ladder, the MIM capacitor and the decap", run on 2026-12-21. ``signoff sim`` on the unextracted decaps at tt and 27 C gives 1.582 pF (SKY130) and 2.542 pF (SG13G2), and the extracted cells read 1.4% and 0.4% more. Gate area times Cox gives 1.665 pF and 3.083 pF, of which the model keeps 95% and 82%.
   * - PR-3
     - The SG13G2 models take fingers down to 0.15 um, but one contact column needs 0.30 um of Activ (Cnt.a plus twice Cnt.c). IHP's PCell draws a dog-bone below that and our code does not, so the narrowest array the models allow would fail Cnt.c.
     - medium
     - The SG13G2 table holds the W minimum of every device at 0.30 um, and a narrower finger is refused as bad input.
     - The cases ``sg13g2_w_under_min`` (0.29 um refused) and ``sg13g2_w_min`` (0.30 um drawn) in ``tests/test_params.py``, and the narrowest cells ``array_sg13_lv_nmos_f2_w0p3_l0p13`` and ``array_sg13_lv_pmos_f2_w0p3_l0p13``, which pass drc, lvs and pex in ``signoff run signoff/prims_sg13g2.toml``.
   * - PR-4
     - Cells with no MOS and no tap port (MIMs, Miller capacitors, a resistor without a labelled body) fail Magic's resistance extraction under ``parasitics = "rc"``, which the primitive configurations set for every cell.
     - medium
     - Such cells get their own ``[[cell]]`` with ``parasitics = "c"``. Ladders keep ``"rc"`` with their body port labelled.
     - Every MIM, the rail's two Miller capacitors among them, has its own ``[[cell]]`` with ``parasitics = "c"`` in ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, and the ladders and ``rail_reference`` keep ``"rc"`` with B labelled on their tap row. pex passes on every passive cell in ``signoff run`` of both configurations (2026-12-21). A scratch run the same day with ``"rc"`` on both MIMs and on ``rail_reference`` also passed pex under signoff 1.6c, so the failure that the finding describes was not reproduced here.
   * - PR-5
     - The ladder naming rule ("``_wW`` after the device") gave ``ladder_rhigh_w0p5_s8_l10``, not the locked cell ``ladder_rhigh_s8_w0p5_l10``, so the locked row would find no layout.
     - low
     - The name puts ``_wW`` between ``_sN`` and ``_lL``.
     - The locked rows ``ladder_tap_error`` find ``ladder_res_xhigh_po_1p41_s8_l20`` and ``ladder_rhigh_s8_w0p5_l10`` and pass in ``signoff run`` of both configurations (2026-12-21). The names of both forms are cases in ``tests/test_passives_params.py``.
   * - FR-1
     - The ``ring_open`` fault rebuilt the primitives, and ``make prims`` runs the continuity check, so in the patched copy the build itself failed. signoff counts a failed build as no catch, and both primitive configurations would end in SIGNOFF FAIL.
     - high
     - The ``[[fault]]`` entry has no build. Its command is ``make prims KIT=sky130`` (or ``sg13g2``), and its ``says`` is ``OPEN LOOP``, the check's fixed text for an open loop, which a closed ring never prints.
     - The fault passes in ``signoff run`` of both primitive configurations (2026-12-21): ``make prims`` exits with 2 in the patched copy and prints ``OPEN LOOP`` with the gap at the ring's upper left corner, and passes on a clean copy. ``tests/test_ring_check.py`` holds the check's cases.
   * - FR-2
     - A ptap ring around a ladder was given a new port ``R``. Magic puts every p-tap outside a well on one substrate net, so ``R`` and the ladder's labelled body are one net in the layout and two ports in the schematic, and LVS fails.
     - high
     - A ptap ring becomes whichever port of the ringed cell already reaches the substrate, found by tracing the cell's p-taps outside every well through its contacts and metal, whatever its devices. Only a cell with no such port, and every ntap ring, gets ``R``.
     - The ringed ladders ``ring_ladder_res_xhigh_po_1p41_s8_l20_ptap`` and ``ring_ladder_rhigh_s8_w0p5_l10_ptap`` and the ringed pairs, whose ring is the port B, pass lvs in ``signoff run`` of both primitive configurations (2026-12-21), as do the ntap rings with their port R. The port chosen for each kind of cell is a case in ``tests/test_ring.py``.
   * - FR-3
     - The study offered line capacitance as a route without costing its phase margin. With 180 pF on each line of the loop bench (ff, 100 nA, -40 C) the header's margin fell from 64.2 to 28.1 deg and the footer's from 71.5 to 41.3 deg, and recovery would reach about 18 ns.
     - high
     - The hand model costs every route in phase margin at the lightest load and in recovery, and sizes each attempt as it sizes the design: the input current for its phase-margin aim with the line's capacitance in the loop, and Q1 for its recovery aim with the same line.
     - The ``line_decap`` attempt (203 pF on VDDL, Q1 at 64 fingers, input current 1.44 nA) run with ``signoff run signoff/rail_sky130.toml`` on a copy (2026-12-21): ``pm_header`` 62.8 deg at ff, 100 nA and -40 C, ``pm_header_bleeder`` 60.3 deg and ``recovery_vddl`` 4.09 ns, all within 90% of the design's margins. The price shows in the sleep-exit rows (``doc/rail_study_sky130.md``, section "Supply rejection at 1 MHz").
   * - FR-4
     - The rule for keeping an attempt ("margin within 10% of its window") had no meaning for the one-sided rows (phase margin, recovery, controller, leakage ratio).
     - medium
     - An attempt is kept only if every row keeps at least 90% of its present margin against its bound. A row missed in the design must not get worse, and a row with fewer values than in the design's run is lost.
     - ``python3 -m pherail.rail.margins BASE ATTEMPT``, with its cases in ``tests/test_margins.py``, judged each attempt's run against the design's. All three lost the sleep-exit rows, so none is kept.
   * - FR-5
     - Two named routes contradict the design. Loop gain at 1 MHz would copy the ladder tap's ripple (0.917 of VDD's, by design) onto VDDL, and a fixed path that cancels the domain's term at ff and 85 C (43 uA per volt) overshoots where the domain leaks 3 uA per volt.
     - medium
     - Both are ruled out in the study in a sentence each. The attempts are a gate-to-VDD MIM, line capacitance with the loop resized, and the two combined.
     - ``doc/rail_study_sky130.md``, section "What 20 dB needs". ``tests/test_model.py`` checks that the model's line follows the tap at 1 Hz.
   * - SR-1
     - ``psrr_1mhz`` is missed on the schematic: 3.72 dB at ff and 85 C, 15.4 dB at tt and 85 C and 17.3 dB at ff and 27 C, against at least 20 dB. Q1's gm and the leakage of the domain's off PMOS, whose gate and body follow VDD, each carry VDD ripple into VDDL.
     - medium (stretch row)
     - None kept. 20 dB at ff and 85 C needs 178 pF of line. The two attempts that add it reach 20.55 and 20.46 dB at every corner, but the loop at the lightest load then needs an eight- to thirteenfold lower OTA current, and the gate's slew out of sleep takes over 1 ms against the 180 us of ``sleep_exit_standby``.
     - The hand model's rejection within 2 dB of the bench at ff and 85 C and at tt and 27 C, with a case for each path left out (``tests/test_model.py``), and the three attempts run with ``signoff run`` on 2026-12-21 (``doc/rail_study_sky130.md``). The row stays in ``signoff/pending`` as ``study:psrr_1mhz``.
   * - RR-1
     - On SG13G2, mirrors and interdigitated pairs with fingers of 0.3 and 0.5 um failed M1.d (``mirror --ratio 1:8 --w 0.5`` of ``sg13_lv_nmos``, 9 markers). Each source stripe meets the others through metal 2 only, and at 0.5 um it is 0.21 by 0.29 um, 0.061 um2 against 0.09.
     - high
     - A source stripe shorter than metal 1's least area allows at its width is drawn out along the finger to that area.
     - The narrow mirror ``mirror_sg13_lv_nmos_r1to8_w0p3_l1`` and pair ``pair_sg13_lv_pmos_f2_w0p3_l0p5_interdigitated_d1`` are signed-off cells of ``signoff/prims_sg13g2.toml``, and the sweep of every primitive at the narrowest finger and below 1 um on both kits passed drc and lvs (README, section "SG13G2" of the array).
   * - RR-2
     - Every decap of ``sg13_hv_nmos`` failed pSD.j1: the tap's pSD lay 0.30 um from the thick-oxide gates, against 0.40 um.
     - high
     - A rule ``tap_implant_gate_space`` in the table, pSD.j (0.30 um) for the kit and pSD.j1 (0.40 um) for ``sg13_hv_nmos``, sets the decap's tap gap.
     - ``decap_sg13_hv_nmos_f4_w0p3_l0p45`` is a signed-off cell of ``signoff/prims_sg13g2.toml``, and the sweep's four ``sg13_hv_nmos`` decaps pass drc.
   * - RR-3
     - ``pherail prim ladder --segments 100000`` and ``pherail prim decap --fingers 100000`` were drawn, for minutes and some 500 MB each.
     - medium
     - Decap fingers are bounded at 256, ladder segments at 128 and the straight bodies of a resistor or ladder at 512, each named in the refusal and in the README, section "Bounds".
     - A case at each bound and one past it in ``tests/test_passives_params.py``.
   * - RR-4
     - The rail's schematic benches took most of CI's time, and ``sleep_exit`` the largest share: 8,400 steps in its standby leg at 50 ns and 8,000 in its active leg at 25 ps.
     - medium
     - Each transient and AC bench takes its step from a convergence table in the hand model's document (recovery 100 ps, sleep exit 100 ps and 500 ns, loop 20 points a decade). Every bench deck also sets ``num_threads`` to 1, because ngspice otherwise runs two OpenMP threads, whatever ``OMP_NUM_THREADS`` says.
     - The table is made by ``python3 -m pherail.rail.steps``, with its cases in ``tests/test_steps.py``, and every rail figure of ``signoff run signoff/rail_sky130.toml`` equals the one before within those tolerances (2026-12-21, worst 0.0065 ns for ``sleep_exit_active``). The run took 1,101 CPU seconds against 1,916, and its ``sleep_exit`` runs 114 s against 784 s (README, section "The rail pair").
   * - OR-1
     - A device split as ``w=FINGER m=N`` gets sqrt(N) too much mismatch in the combined SKY130 models, which draw one value an instance and scale it by 1/sqrt(l w mult) with ``mult`` at 1 (sigma of Vgs 0.62 mV for one 4/8 device, 0.94 mV for a 2/8 device at m=2, in the review's run).
     - high
     - The schematic writes one instance a finger and never ``m``. Nominal rows are compared with the flat schematic, and mismatch rows by sigma with the hand model.
     - ``tests/test_rail.py`` (no ``m=`` in the design's netlist, fingers adding up to the model's width), and the before-and-after table in ``doc/rail_study_sky130.md``, section "Hierarchy and one instance a finger" (2026-12-21): VDDL's sigma 1.890 mV and VSSL's 2.375 mV at tt and 27 C against the model's 1.939 and 2.433 mV.
   * - OR-2
     - ``bias_leakage_ratio`` on the extracted bias cell can't be measured, because each enable shares its node and supply with the device it guards.
     - high
     - The row is dropped, and the bias nodes stay with ``gate_off_current`` on the rail's schematic.
     - ``gate_off_current`` passes on the schematic in cells (0.0075 at ff and 85 C, 2026-12-21). The bias cell is drawn and signed off, and its row ``bias_currents`` passes on the extracted cell (15.68 nA at ff and 85 C against at most 58.8 nA, ``signoff run signoff/rail_sky130.toml`` at commit ba4af2f).
   * - OR-3
     - The gm row's bound comes from the phase margin at the lightest load, which bounds gm from above only, so a planted half-width tail would pass.
     - high
     - The planted patch triples the tail, and a half-width run checks the bench's sense. The tripled tail does not raise the gm, though: the header's folded sources give twice the input current a side, so three times the tail starves the cascodes and the gm falls to 0. The row therefore also takes a least value from the standby window (the hand model's output imbalance through the gm), and the fault is judged on it.
     - ``faults/header_tail_triple.patch`` is the ``[[fault]]`` ``header_tail_triple`` of ``signoff/rail_sky130.toml``, whose build redraws the cells. It was caught on the schematic (gm 0 nS at tt) and, at commit ba4af2f, on the redrawn and extracted header OTA. ``tests/test_ota_benches.py`` runs ``faults/header_tail_half.patch`` on a copy: the gm at tt and 27 C falls to 0.46 of its clean figure.
   * - OR-4
     - ``benches/sky130/gate_leakage.sp`` read device currents by flat paths, which the hierarchy and the split fingers break.
     - medium
     - The probes read each device by its path in the cells and sum its fingers.
     - ``gate_off_current`` runs on the schematic in cells. Its reference branch, whose current no split changes, reads 145.53 nA against 145.70 nA flat. The other branches moved with their splits, each traced in ``doc/rail_study_sky130.md``.
   * - OR-5
     - Mismatch rows of the OTAs at every corner would cost 720 runs, and the repairs' saving had to be set against ``sleep_exit`` alone.
     - medium
     - One deck holds both OTAs with temperature swept inside each run and mismatch at tt only (41 runs). The repairs gate on ``sleep_exit`` at least 60% and the rail configuration at least 25% lower.
     - The repairs: ``sleep_exit`` 85% and the rail configuration 43% lower (RR-4). The OTAs' and the bias cell's rows take 49 runs in ``signoff run signoff/rail_sky130.toml`` (``ota_mismatch`` 40 at tt, and ``ota_header``, ``ota_footer`` and ``bias`` 3 each) and 33 CPU seconds of ngspice, each run timed alone on the schematic (2026-12-21). The six mismatch rows share the 40 runs, because signoff judges a statistic on one value a sample and a name. On the extracted cells the mismatch deck's sweep took 3,700 CPU seconds, so it now finds each offset with one servoed operating point (269 CPU seconds for 40 samples, equal to the sweep within 0.011 mV, ``doc/rail_study_sky130.md``, section "OTA and bias cells").
