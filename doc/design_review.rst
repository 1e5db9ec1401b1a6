Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the plan and the kit's model cards and by hand calculation. Every fault that could be shown with a failing case was fixed in the plan. A second reading of the plan and the specification followed later and added S1. The table keeps each fault with the run that now covers it and what that run showed on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - A sink with its output at 4.5 V puts about 4.2 V across its cascode MC. The kit's nfet_g5v0d10v5 then makes an impact-ionisation current of about 2% of I_D. With the body on VSS that current leaves through the substrate, never passes M1, and moves the ratio by about 2%. The source cascode MCp shows the same effect, and some pfet_g5v0d10v5 length bins make it much worse.
     - high
     - MC sits in an isolated p-well over deep n-well with its body on X, so the current returns through M1 where the loop sees it. MCp has its own n-well on its source, and its length (0.9 um) stays outside the bad bins.
     - ``python3 sizing/gmid.py isub --corner tt ff`` (one device of MC's size at 20 uA, V_DS 0.4 to 4.7 V). With the body on VSS, I_sub/I_D is 0.45% at 3.5 V, 2.45% at 4.2 V and 6.0% at 4.7 V at tt (2.31% at 4.2 V at ff, 125 C). With the body on its source, none of it is missing at the source. The diagnostics bench (``signoff/diagnostics.toml``, every block on its schematic) prints I(OUT)/I(M1) - 1 over the output range and holds it to 0.05% at every corner: below 1e-7% at tt and 0.001% at ff_hot for the sinks, below 1e-4% for the sources.
   * - R2
     - The master B cascode runs from DB (0.25 V) up to VGP (about 3.8 V). Its impact-ionisation current would be drawn from the source-domain reference and raise every output by about 0.7% at tt and 2% at ff_hot, against the 0.5% limit.
     - high
     - The master cascodes A, B and C all have their bodies on their own sources, in isolated p-wells. The PMOS cascodes of the transfer copy and of the 5 uA copy have their n-wells on their sources.
     - The diagnostics bench prints each 5 V cascode's drain current over the current that reaches the mirror devices below it (``cascode_*_pct``, the worst held to 0.05% at every corner) and the share that is impact ionisation (``isub_*_pct``). The master B cascode makes 0.59% at tt and 2.07% at ff_hot, and every cascode still reads within 0.001%. The sink and source ratio errors are 0.080% and 0.040% at tt, and 0.093% and 0.061% at ff_hot.
   * - R3
     - The quiescent figure first subtracted all eight outputs from the supply currents. The sinks' 80 uA never passes a supply, so the bench would read 56 uA where 136 uA is drawn, and pass a macro drawing up to 380 uA.
     - medium
     - iq_ua is I(VDD) + I(VDDH) less the four source currents, and the bench also prints I(VSS) less the four sink currents, which must agree.
     - quiescent at tt reads 142.3 uA on both sums, which differ by less than 1 pA. ``tests/test_quiescent.py`` adds a 50 uA load from VDDH to VSS to a copy of the bench and checks that both sums rise by 50 uA within 1 uA.
   * - R4
     - With the 1 ms ramp, VDD passes 1.62 V about 100 us before the ramp ends, so the reference settles before the end and the time from the end of the ramp is negative. A negative figure against a lone maximum fails.
     - medium
     - settle_us = max(0, t_settled - t_ramp_end).
     - startup with ramp_us = 1000 at tt settles 218 us before the end of the ramp and prints 0. Both ramps print 0 at every corner.
   * - R5
     - A beta multiplier stuck in its zero state is within 1% of its own final current, so the start-up row would pass a dead reference.
     - medium
     - The target current comes from an operating point of the same deck at the same corner. If the final I_REF is below half of it, settle_us is the run length.
     - The planted fault ``tests/faults/startup_unconnected.patch`` leaves the start-up device's drain unconnected. The startup row then reads 110 us (10 us ramp) and 1100 us (1 ms ramp) at tt, ss_cold, sf_cold and fs_hot, and signoff's faults check passed. At ff_hot with the 1 ms ramp, junction leakage at 125 C starts the reference without help, so the fault is caught there by the 10 us ramp only. The faults check now reruns the row startup_typical (the same limit at tt with the 10 us ramp), one run where the startup row is ten.
   * - R6
     - In this kit's 5 V devices the sf corner means fast NMOS and slow PMOS thresholds. At sf_cold the source OTA's NMOS input pair has little room before its output-side device leaves saturation, and the plan had the two cross corners swapped.
     - medium
     - Worst corners corrected (condition 2 at fs_hot, condition 3 at sf_cold). MCp's n-well on its source removes its body effect.
     - The diagnostics bench prints V_DS - V_DSsat of that input device over the output range and holds it to at least 0.1 V at every corner. At sf_cold the least is 0.26 V (0.50 V at tt). The sink OTA's least is 0.48 V, at fs_hot.
   * - R7
     - A loop unity-gain frequency at a third of the non-dominant poles gives about 63 degrees at tt, not the 70 degrees aimed for.
     - low
     - Unity-gain frequency at a quarter of the X-node and OTA mirror poles, with the well capacitance at X counted.
     - sink_loop and source_loop at every corner, with 2 pF on every output and the output at both ends and the middle of its range. The least phase margin is 79.7 degrees for the sinks and 75.8 degrees for the sources, both at sf_cold.
   * - S1
     - The mismatch figure was each output's deviation from the mean of its own bank of four. With independent branch errors of sigma s, that deviation has a sigma of 0.87 s, while the difference between two branches has 1.41 s. A design whose branches differ with a sigma of 1.06% would have read 0.65% and passed.
     - high
     - The mismatch bench multiplies each deviation from the bank mean by sqrt(8/3), so its sigma equals that of the difference between two branches. The limit stays at 1.0%, and the output mirrors were lengthened to L = 10 um to meet it.
     - mismatch with 30 fixed-seed samples at tt and ss_cold. With the first mirror sizes the sinks read up to 1.01% at ss_cold and failed. With the final sizes the largest is 0.42% at tt and 0.58% at ss_cold.

Every run above is a bench of ``signoff/stoic_bias.toml`` or ``signoff/diagnostics.toml``, or a command named in the table, on the schematic. The R1 single-device figures come from the sizing script. The diagnostics figures come from ``signoff sim signoff/diagnostics.toml diagnostics`` at each corner, and the rest from ``signoff run signoff/stoic_bias.toml``, all on 2026-12-23.

Review of the first circuit
---------------------------

The whole macro on the schematic was then read block by block and run at the five corners and at further crossings of the specification's ranges. The crossings are now a make target of their own (``make crossings``, outside CI), whose last run is kept in ``doc/crossings.rst``: every row was met at all six crossings with the drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The well junctions under MC and MCp were written as ideal capacitors because the kit's pw2dn and pd2nw diodes seemed not to conserve current, but a lone pw2dn reads the same current at both terminals. Their leakage at 125 C and their bias-dependent capacitance might have been lost without cause.
     - low
     - The failure was reproduced with the kit's own instance line. It needs the diode on a node that only transistor channels hold, and goes away when the model's series resistance is removed in a copy, so it lies in that resistance and not in the circuit. The source stack keeps its capacitor, and the drawn sink stack takes its junction from the extraction. The leakage left out is 0.25 nA for the sink's pocket at 125 C (0.0013% of the output).
     - ``tests/cases/well_diode_kcl.sp`` with its result, run both ways by ``tests/test_well_diode.py``: with the kit's diode X sits at 3.18 V and KCL is broken by 56 uA, with a 90 fF capacitor X sits at 0.40 V and KCL holds. The note in ``doc/failures.rst`` was corrected to this.
   * - F2
     - A drawn leaf whose schematic still holds ideal capacitors (the well junction, wire loads) fails LVS.
     - medium
     - The drawn leaves hold kit devices only. The master array lost its three wire loads, and the sink stack its two wire loads and its junction capacitor.
     - LVS of ``master_array`` (11 devices, 5 ports), ``sink_ota`` (10 devices), ``sink_stack`` (5 devices) and ``sink_branch`` (15 devices) match in ``signoff run signoff/master_array.toml`` and ``signoff run signoff/sink_branch.toml``.
   * - F3
     - With the branch drawn as one cell, the loop bench would still judge the phase margin on the schematic.
     - medium
     - The sink branch is drawn as the two leaves ``sink_ota`` and ``sink_stack`` and the placed ``sink_branch``, and the loop bench's probe sits between the extracted leaves.
     - sink_loop in ``signoff/stoic_bias.toml``, whose run names the extracted ``sink_ota`` and ``sink_stack``: 82.0 degrees at tt.
   * - F4
     - No bench covered supply sequencing, the outputs after the 1 ms ramps, or an output driven out of its range and back.
     - medium
     - The project's own rows in ``signoff/stoic_bias.toml``: every output within 1% within 20 us of the end of the later ramp with either supply 50 us ahead (sequencing), every output within 1% within 20 us of the end of the 10 us and 1 ms ramps (output_settling), and recovery within 2.0 us after each output is held 0.1 V from its own rail for 20 us and released to mid-domain through 1 k and 2 pF (recovery, three times the worst corner). The absent_supply bench prints the current from each supply while the other is at 0 V, for the datasheet.
     - sequencing, startup and recovery at the five corners with the drawn cells extracted: sequencing 2.9 us at most (ss_cold, high supply first), output settling 2.9 us after the 10 us ramp and 0 us after the 1 ms ramp, recovery 0.66 us at most (fs_hot). With VDDH at 0 V the core draws 36.6 to 73.1 uA, and with VDD at 0 V the high supply draws 5.2 nA at most.
   * - F5
     - With VDDH at 0 V and the source outputs held at 2.5 V by the bench's loads, milliamperes flow through the source cascodes' drain junctions into VDDH. This is the usual clamp of a PMOS drain, and users must be told.
     - low
     - Absolute maximum ratings in the datasheet: each output within 0.3 V of the rails, also while the high supply is off.
     - The absolute maximum ratings of ``doc/datasheet.rst``, with the currents at the rating from the overdrive bench of ``make datasheet`` (see M2 below).

Review of the drawn-core plan
-----------------------------

A reading of the layout plan, signoff's drawn checks and the kit's Magic and netgen set-up, with a test pocket drawn and extracted in Magic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - D1
     - Once a cell is extracted its devices are renumbered, so the ratio, sink_swing and sink_loop benches, which probed devices inside the master array and the sink stack, would be void.
     - high
     - The benches of the drawn cells read port currents and node voltages only (and devices of the beta reference, which stays a schematic). The device figures moved to ``benches/diagnostics.sp``, run by ``signoff/diagnostics.toml`` with every block on its schematic and held to the project's own limits: cascode currents and body ties within 0.05%, OTA headroom at least 0.1 V.
     - ``signoff/stoic_bias.toml`` runs ratio, sink_swing, sink_loop and the rest with the drawn cells extracted. The diagnostics rows at the five corners: worst cascode 0.001% (fs_hot), sink body tie 0.0014% (fs_hot), source body tie 0.0001%, sink OTA headroom 0.48 V (fs_hot), source OTA headroom 0.26 V (sf_cold).
   * - D2
     - With only the two leaves listed, the placed sink branch would never be checked: the well spacing between the leaves, the X and GATE joins and their capacitance.
     - high
     - ``sink_branch`` is listed with its own layout beside both leaves, in ``signoff/sink_branch.toml`` and ``signoff/stoic_bias.toml``.
     - DRC and LVS of ``sink_branch`` pass. The OTA's n-well sits 4.76 um from the deep n-well (Magic's nwell.7 asks 4.5 um). sink_swing runs on the extraction of the placed branch: 0.00071% at ff_hot, the worst corner.
   * - D3
     - Magic extracts the p-well to deep n-well overlap as a fixed capacitance, so a junction put back in the level above would count twice, and the loop bench, which skips the level above, would see a different X node.
     - medium
     - The junction is in no schematic of the sink branch. It comes only from the extraction of ``sink_stack``, which both the swing and the loop benches use. How every junction is counted is written in ``doc/failures.rst``.
     - In the extraction, X carries 59.9 fF in ``sink_stack`` (19.2 fF of it to VDDH) and 70.9 fF in the placed ``sink_branch``, whose wires between the leaves add the difference. sink_loop with those 11 fF on X and 3 fF on GATE added in a copy of the bench reads 81.94 degrees at tt against 81.96 without, and 80.2 degrees at sf_cold.
   * - D4
     - A parent listed without its own layout is simulated from its schematic and hides its drawn leaves.
     - medium
     - Every listed parent over drawn leaves has its own layout.
     - Each run names the cells it simulates on their schematic. For ``signoff/stoic_bias.toml`` these are now beta_reference and cross_domain, and the master array, both mirror arrays and both branches with their leaves are extracted.
   * - D5
     - An end dummy that shares a diffusion with the OTA pair's output or mirror node keeps that net, so LVS counts it as an extra device.
     - medium
     - The OTA's four end dummies (two beside the input pair, two beside the load) are written into ``sink_ota`` as kit devices held off. The mirror devices' and master units' end dummies have drain, gate and source on VSS and are dropped.
     - LVS of ``sink_ota`` matches 10 devices and 6 ports.

A planted fault guards the pocket: ``tests/faults/sink_pocket_missing.patch`` leaves the deep n-well under MC out of ``layout/core.py``. MC's body then lands on the substrate, and LVS of ``sink_stack`` fails with X and VSS shorted, which signoff's faults check confirms.

Review of the signed-off macro
------------------------------

Two readings of the drawn core and its extraction, the model, the plain cascode comparison and the datasheet, made after every configuration had ended in SIGNOFF PASS on a clean clone. The L rows concern the layout and the M rows the model and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - L1
     - Each sink's ratio is M1 against the sink-domain reference MNR, but MNR sat in the undrawn ``cross_domain`` and each M1 was one 186 um row inside its own branch, 47 to 190 um from MNR. A gradient then became a fixed branch-to-branch error that no mismatch run sees; at gm/ID 10.7 to 13.4 every 0.1 mV costs 0.11 to 0.13% of ratio. The source side was the same.
     - high
     - MNR and the four M1 are one common-centroid array, ``sink_mirror`` (four rows of ten drain-sharing finger pairs, shared end dummies, p-tap ring and tap strips between the rows). MPR and the four M1p are the same placement in one n-well on VDDH, ``source_mirror``. The cascodes and OTAs stay in ``cross_domain`` and the branches. Each row's order is one string in ``layout/core.py``, which prints and checks every device's centroid and unit count.
     - The layout script prints a centroid of (+0.000, +0.000) um and 8 pairs (16 fingers) for each of MNR, M1 of SINK1..4, MPR and M1p of SRC1..4, and ``tests/test_mirror_centroid.py`` checks the order strings. DRC and LVS of both arrays pass in ``signoff run signoff/sink_mirror.toml`` and ``signoff run signoff/source_mirror.toml``, whose ratio rows, with the array extracted, read +0.054% to +0.089% (sinks) and +0.031% to +0.060% (sources) over the five corners, the largest at ff_hot.
   * - L2
     - All of M1's source current reached VSS through the p-tap ring's 0.34 um met1 to a 2 um pin a third of the way along, with the OTA's 5 uA returned into the same ring: 127 to 324 uV of source rise, -0.14 to -0.23% of ratio, which the capacitance-only extraction cannot see.
     - medium
     - Every source strip of both arrays has a via stack into one met3 plane over the array, fed only by a met4 pad at the array's centre, which is the cell's supply pin. No OTA returns current into either array.
     - Hand estimate beside the code that draws the plane in ``layout/core.py`` and in ``doc/failures.rst`` (Source return of the mirror arrays): at 20 uA a device the largest difference between two units' sources is about 4.3 uV in ``sink_mirror`` and 3.6 uV in ``source_mirror``, against 10 uV. The extraction is capacitance only, so no bench sees the drop; the OTAs' returns at the top level are not routed yet, since the top level is not drawn.
   * - L3
     - In ``sink_stack`` VDDH touched no schematic device, so LVS passed with the strap from the OTA's n-well ring to the pocket's ring removed, and the extraction held the deep n-well as a floating node under MC's high-voltage drain.
     - medium
     - A held-off pfet ``XTIE`` (W=1 L=1, gate and body on VDDH, source and drain on X) in a bay of the pocket's n-well ring, so LVS compares the ring's net with VDDH. The kit's pd2nw diode in that place broke KCL, as the pw2dn diode had (``doc/failures.rst``, Deep n-well tie that LVS did not see).
     - The planted fault ``tests/faults/sink_dnwell_strap_missing.patch`` leaves the strap out of the placed branch; LVS of ``sink_branch`` then fails on the tie's gate and body, which signoff's faults check confirms. ``tests/test_well_tie.py`` runs ``tests/cases/well_tie_kcl.sp`` with the diode and with the pfet.
   * - L4
     - Magic puts a fixed 120 aF/um2 on the pocket (14.9 fF), while the kit's pw2dn gives about 33 fF at 4.7 V for its area and perimeter, so the X node's capacitance is short and no leakage is counted.
     - low
     - Written where the junctions are described (``doc/failures.rst``, Well junctions counted once): 32.3 fF from the kit's diode against 14.9 fF extracted, with 9.7 fF extracted on the tie's source beyond its drawn junction, so the extracted X is about 8 fF short. The leakage left out is 0.25 nA at 125 C.
     - sink_loop at tt and sf_cold with 20 fF more from X to VDDH in a copy of the deck: 81.70 to 81.61 degrees at tt and 79.85 to 79.76 degrees at sf_cold. The locked sink_loop row on the extracted leaves judges the drawn X node.
   * - L5
     - The README said that the OTA's input pair and load were interdigitated, while the script drew dummy-A-B-dummy with centroids 5.3 um apart; 1 mV of offset gives 0.016% through M1's g_ds.
     - low
     - Both OTAs draw their input pair and their mirror load A B B A between held-off dummies, so each pair shares one centroid, and the README says so.
     - Reading the order strings of ``sink_ota`` and ``source_ota`` in ``layout/core.py``; LVS of both OTAs matches. The X offset read by the ratio bench is given with the README's results.
   * - M1
     - The model_agreement row was met by construction: the comparison ran the macro at the corner's own supplies and temperature, at output settings of the fit's own sweep, with the same loads, so it matched the fit's data to 8e-6% and no supply or temperature term was ever compared with transistors.
     - high
     - ``model/conditions.py`` places the comparison between the fit's points: three combinations of core supply, high supply and temperature near each corner, and five settings that move all eight outputs together across their ranges. ``doc/model.rst`` was corrected.
     - ``tests/test_model_conditions.py`` fails if any comparison condition lies on a fitted value. The model row of ``signoff run signoff/stoic_bias.toml`` at the five corners reads 0.037% to 0.059% (ff_hot the largest). The planted fault ``tests/faults/outputs_swapped.patch`` still fails the row, which signoff's faults check confirms through model_agreement_typical, the same limit at tt alone.
   * - M2
     - The overdrive bench set an ideal source 0.3 V past the rail behind 1 k, so the pin reached only -0.2 V and VDDH + 0.21 V, where 96 to 114 uA already flowed, and the datasheet called the currents inside the rating small.
     - medium
     - The bench reads each current where the pin itself is 0, 0.1, 0.2 and 0.3 V past the rail. The rating stays at 0.3 V past either rail and the datasheet quotes the current there.
     - The overdrive bench of ``make datasheet`` at the five corners, in ``doc/absolute_maximum.rst``: at the rating up to 237 uA out of a sink and 170 uA into a source, at sf_cold; 26 to 46 uA at 0.1 V past.
   * - M3
     - Past its own rail the model gave about -19 uA where the transistors give -96 uA, while ``doc/model.rst`` called the reversal modelled and the load sweeps ran from 0 to VDDH.
     - medium
     - The model's valid output range, from its own rail to 0.3 V past the other, is stated in ``doc/model.rst`` and in the Verilog-A file's header, and ``model/sweeps.py`` refuses a load sweep outside it.
     - ``tests/test_model_range.py`` checks the model at both edges of the range against the overdrive run's figures.
   * - M4
     - The datasheet said that the OTA's area went to the plain branch's mirror and bias devices, but the plain branch keeps M1 and 6325 um2 sits in a bias generator shared by all eight branches, and the comparison table did not say which view each column was.
     - low
     - The sentence was corrected, and each column of the comparison table names its view: the bootstrapped macro with its drawn cells extracted, the plain design on its schematic. A drawn plain design was not made, since it would need its own layout and sign-off for a comparison only.
     - Reading ``doc/comparison.rst`` and ``doc/datasheet.rst`` after ``make plots``.
   * - M5
     - The source compliance rows in the characteristics were labelled "drawn cells extracted" when the sources were not drawn.
     - low
     - ``doc/characteristics.py`` builds each row's label from the configuration and the top level, naming the extracted and the schematic blocks that the row's outputs see.
     - ``tests/test_characteristics.py`` and reading ``doc/characteristics.rst`` after ``make plots``.

The review also asked for the supply rejection, which the datasheet lacked. ``benches/supply_rejection.sp`` runs ``.ac`` on the whole macro with 1 V of ripple on VDDH or VDD from 1 kHz to 10 MHz, for the bootstrapped macro with its drawn cells extracted and for the plain design on its schematic, at tt (``make datasheet``, outside CI). It is kept in ``doc/supply_rejection.rst`` with its plot: at 1 kHz a bootstrapped sink changes by 0.008 uA and a source by 0.005 uA per volt on VDDH (0.007 uA for both plain outputs), and every output by 0.22 uA per volt on VDD in both designs; between 10 kHz and 1 MHz the bootstrapped outputs carry about twice the plain outputs' current. Those figures are the circuit before the K rows below; ``benches/supply_rejection.sp`` now runs in CI.

Review of the matched mirror arrays
-----------------------------------

A reading of the arrays, both drawn branches, the model's comparison and the supply rejection, made after every configuration had ended in SIGNOFF PASS on a clean clone, with figures measured at tt on the schematic. Every output shares its domain's gate line (VGN, VGP) and reference drain (XN, XP), so whatever moves those nodes moves every output. The figures in the last column come from the CI run of ``.ci/run`` named in the README's results, with the drawn cells extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - K1
     - VDDH ripple at 100 kHz put 0.363 uA/V into a sink and 0.287 uA/V into a source, against 0.176 and 0.142 uA/V for the plain cascode. The sink OTAs' input pairs had their n-well on VDDH and the OTA tails hung on the other domain's gate line, and the rest of the excess was not located.
     - high
     - The path was located on copies of the schematic (Design failures, VDDH ripple paths). The source-domain lines VGP, XP and VCP had estimated wire loads on VSS, and these carried most of the ripple. They are to be routed over an n-well on VDDH, so the loads are now written to VDDH. Every OTA has a tail line of its own (VTP, VTN), made by a diode fed through a cascoded copy, so no OTA node touches VGP or VGN. The sink OTAs' pairs sit in an n-well on VWN, a diode stack from VSS at 3.4 to 4.0 V, which keeps the body effect that the OTA's reach needs.
     - The supply_rejection rows of ``signoff/stoic_bias.toml`` at tt: 0.090 and 0.77 uA/V for the sinks and 0.070 and 0.52 uA/V for the sources at 100 kHz and 1 MHz, against 0.18, 1.1, 0.15 and 1.0 uA/V. The planted fault ``tests/faults/source_lines_over_substrate.patch`` puts the VGP and XP loads back on VSS and fails the sink 1 MHz row (2.04 uA/V in a run of its own), which signoff's faults check confirms. OTA headroom in ``signoff/diagnostics.toml`` stays at 0.34 V or more (sinks, fs_hot) and 0.19 V or more (sources, sf_cold). Compared like for like, with the same wire loads on VDDH, the plain design reads 0.014 and 0.055 uA/V at 100 kHz, lower than the product, and ``signoff/pending`` lists this. Putting all eight OTA tails back on VGP and VGN reads 0.150 and 1.06 uA/V for the sinks on the schematic, inside the rows, so no row would catch that slip alone.
   * - K2
     - Set B as planned copied set A's branch, whose OTA tail sits on the other domain's gate line, so a set B OTA slewing after a code step would move set A by about 0.44% a volt (sinks) and 0.6% (sources).
     - medium
     - Set A's OTAs take their tails from VTP and VTN, and set B's from VTPB and VTNB in ``set_b_reference``, fed by cascoded copies. No set B node but the cascoded feeds touches VGP or VGN. Set B's cascodes also have bias lines of their own (VCPB, VCNB), because on set A's VCP and VCN the set B reference cascodes' C_gs carried each step onto XN and XP (Design failures, Set B's code steps).
     - ``benches/prog_step.sp`` in ``signoff/stoic_bias.toml``, the whole macro on its schematic at every corner, steps PSINK1 and PSRC1 from k = 1 to 15, 15 to 0, 0 to 15 and 15 to 1 and reads every set A output (rows set_b_set_a_peak and set_b_set_a_settled). See the phase 3 review below for the figures.
   * - K3
     - With sink 1 and source 1 driven 0.1 V from their own rails, the other sinks moved by -12% and +16% and the sources by 5 to 7%, because a clipped output's mirror device leaves saturation and its gate charge lands on the shared line.
     - high
     - Not fixed. Five tries are recorded in Design failures, One clipping output: resistors between the gate line and each mirror device's gate, a feeder that holds X while the output clips, that feeder with a gate pull-down that cuts the cascode off, a switched feeder, and a pass device that cuts the clipped output's mirror gates off the line (5.5%, the closest). None met both crosstalk rows on the schematic.
     - ``benches/crosstalk.sp`` at every corner in ``signoff/stoic_bias.toml``. crosstalk_peak is not met (17.5% at tt) and stands in ``signoff/pending``; crosstalk_settle is met (0.76 us at tt against 2 us). The plain design reads 38% at tt in ``signoff/plain_cascode.toml``.
   * - K4
     - A source output presented 44 fF at 1 MHz (60 fF extracted) against 27 fF for the plain cascode, mostly MCp's gate overlap and drain junction (W=160 um).
     - medium
     - MCp is now W=40 L=0.9 in four fingers (gm/ID 12.9 at tt), drawn again in ``layout/core.py``.
     - ``benches/output_capacitance.sp`` at tt: 14.4 fF for a source and 22.6 fF for a sink at 1 MHz, against 25 fF. The plain design reads 21.2 fF and 46.6 fF. source_swing stays at 0.0056% or less at every corner and the source OTA headroom at 0.19 V (sf_cold).

Review of the phase 2 and 3 plan
--------------------------------

A reading of the plan for the second ratio set and the enable, before set B was built. The figures in the last column are from ``signoff sim`` runs of the named bench at every corner at the commit that the README's set B results name, with set B, the beta reference and the cross-domain chain on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - P1
     - EN low at tt with the reference running: the start-up source XSP always feeds SU, and XSI pulls P to VSS whenever SU is high. Clamping SU alone leaves the running loop running; pulling P to VDD alone turns XSN off, SU rises and XSI fights the pull-up with 25 to 39 uA, against a 1 uA row.
     - high
     - EN low opens a series switch in XSP's supply, clamps SU to VSS, pulls P to VDD and N1 to VSS, and pulls every 5 V gate line to its rail through ENH and ENHB from a level shifter in ``cross_domain``. Rising EN releases XSP first. VB is left to fall with MPB off, because a clamp there broke the macro's operating point at sf_cold (Design failures, Operating points with set B).
     - ``benches/enable.sp`` (whole macro): the EN-low supply current from a transient reads 0.023 uA at tt and 1.03 uA at most (ff_hot, mostly core leakage), against 1 uA at tt and 10 uA, and every output is back within 1% 9.69 us after EN rises at worst (ss_cold). With the series switch in place, the planted fault ``tests/faults/enable_startup_clamp_missing.patch`` (SU clamp left out) only raises the tt figure to 0.47 uA, because SU keeps just the charge that XSP's channel leaves on it, so the project also holds the tt figure to 0.1 uA, and that row is the one the fault fails.
   * - P2
     - Set B's 4-unit reference fed by one extra master unit (5 uA) gives each reference unit 1.25 uA, so k = 15 gives 18.75 uA instead of 75 uA.
     - high
     - Four extra master units (E, 20 uA) feed set B's source-domain reference through cascodes like B's. The master array grows from 11 to 15 units in the row D A B E A B E C E B A E B A D, redrawn with its common centroid checked against the schematic's row. Set B's sink-domain reference is fed by a transfer copy on set A's VGP.
     - ``benches/prog_ratio.sp``: set B's error against k/4 of I_REF is within 0.067% at k = 1, 4 and 15 at every corner (set_b_*_error rows). ``signoff/master_array.toml`` ends in SIGNOFF PASS with the 15-unit array (ratio errors +0.088% and +0.055% at worst, as before).
   * - P3
     - PSINK1 stepped from k = 1 to 15 while PSINK2 sits at k = 4: fourteen units at 0 V join VGNB and charge sharing leaves about 0.37 V, so PSINK2 loses over 90% of its current for about 1.2 us.
     - medium-high
     - Break before make through a pre-charge. A group turning on first joins a replica line (VGNR, VGPR) that a follower holds at a unit's V_GS, then joins the real line through a weak switch. Its turn-on delay is a starved inverter from its own bias line (about 1 us). A group turning off leaves the line first and is then pulled to its rail. The reasons are written beside the devices in ``prog_sink_branch`` and ``prog_source_branch``.
     - ``benches/prog_step.sp`` at every corner: the stepped outputs settle within 1% in 2.86 us at most, the other output of the line moves by 3.18% at most and by 0.019% after 5 us, and set A by 0.172% and 0.000023% (rows set_b_settle, set_b_other_peak, set_b_other_settled, set_b_set_a_peak, set_b_set_a_settled). Three tries are in Design failures, Set B's code steps.
   * - P4
     - CI after phase 3 would pass 300 CPU-minutes with the whole extracted macro in every bench.
     - medium-high
     - Set A's DC, loop and small-signal benches run on ``stoic_bias_a`` (the macro without set B), set B's DC, loop and mismatch benches on ``stoic_bias_b`` (without set A's branches, the switches' 5 V inputs driven by the bench), and function, quiescent, start-up, sequencing, recovery, EN, the code steps and the register run on the whole macro. The README lists which top each bench sees. The loop bench reads set B's margin at mid-domain only, and the start-up bench's 1 ms ramp takes steps of at most 2 us. The whole-macro transients solve with KLU, and those from a power-up but core_absent's (whose figures are fractions of a nA) at a relative tolerance of 1e-4 (their rows are settling to 1% and currents read to 0.1%), the code step bench starts from an operating point, every operating point goes straight to gmin stepping (noopiter), the planted faults rerun rows at the typical corner, and ``make test`` runs pytest and every configuration side by side.
     - The closing note gives the wall time and CPU-minutes of ``.ci/run``.
   * - P5
     - DNL on the schematic without mismatch reads 0, codes cannot be stepped by a .dc sweep, an operating point through 17 bistable level shifters may leave them metastable, and 0.01% after 5 us is below a transient's default tolerance.
     - medium
     - DNL and the sigma rows come from the 30-sample mismatch runs at tt and ss_cold, from each output's four group currents. The step bench starts from an operating point with every level shifter's input driven, so each latch has one state, and prints the states it relies on (row set_b_step_states), and set B's DC benches drive the switches' inputs themselves and print the group gates' states. The step bench runs at reltol 1e-6 with a 15 us control window that has no step.
     - ``benches/prog_mismatch.sp``: DNL within 0.076 LSB in every sample, sigma 0.81% and 0.69% at k = 1 and 0.39% and 0.40% at k = 4 (sinks and sources, ss_cold). ``benches/prog_step.sp``: every level shifter in its state, and the control window read 0.00012% at most from a power-up (commit 0b4c6ac) and 0.000033% at most from an operating point (CI at commit dfb216a).
   * - P6
     - With both set B arrays extracted, a PSINK1 step moves PSINK2 through the 173 fF between XP1 and XP2.
     - high
     - Not fixed.
     - prog_step at tt reads 19.9% against 5% (set_b_other_peak), in the run named in the README's Layout section.
