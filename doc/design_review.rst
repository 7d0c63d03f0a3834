Design review
=============

The plan was reviewed by reading and hand calculation before any circuit existed, and a
second reading of the plan and the specification followed. Each finding below is a failing
case worked through the plan at its worst corner. The table gives its severity, the fix that
the design now carries, and the test or run that covers it. Test names are those printed by
``make test``; bench figures are those printed by ``signoff run signoff/rein_tank.toml``. The
cases of the logic bench (``rtl``) are named as in its log, ``rtl.log`` in its run folder.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - DR-1
     - high
     - The centre starts at 16 and moves by 2, so it is always even. With the best code at
       17 the search moves 16 to 18 and back for ever, done never rises and every
       calibration row fails.
     - A move that reverses the one before ends the search at the odd code between the
       two centres. At most 8 steps (37 clocks from rst_n). The calib transient runs a
       fixed 48 clocks plus 100 ns, so a search that never ends still prints a failing
       figure.
     - Logic bench cases ``best_odd_17`` and ``best_even_16`` (zero offset), with
       ``every_best_code`` for codes 2 to 29; ``search_never_done`` for the reading
       of a search that never ends; calib (cal_clocks, cal_err) at every corner.
   * - DR-2
     - high
     - Input stack at ss_cold, 1.62 V. With nfet_01v8 the cascode gate needs more than the
       rail, and a mirror-fed gate pushes the CG device and the sink into triode.
     - CG and cascode are nfet_01v8_lvt, the cascode gate sits near vdd through a
       bypassed resistor, and the pins sit at 0.42 to 0.44 V.
     - The s11 bench prints every stack node and each device's margin over vdsat
       (``op_*`` figures) at every corner; S11, gain and NF rows at ss_cold.
   * - DR-3
     - high
     - Hold switches at ss_cold with det_out near 1.0 V. An NMOS switch is below
       threshold, Ron times 0.5 pF is 10 to 60 ns against a 25 ns track, and the search
       stops away from the best code.
     - PMOS LVT switches with half-size dummies, placed where the det_out window (1.05 V
       to vdd less 0.1 V) gives them at least 0.3 V of overdrive. The offset bench works at
       the detector's real level.
     - The offset bench prints ``settle_tau_ns`` for each switch at both ends of the
       window, held to 5 ns by the project's own row at ss_cold; the offset row.
   * - DR-4
     - high
     - Detector level across corners: too low at ss_hot, clipped at ss_cold and ff_cold,
       so the search stops early.
     - A softly compressing detector load and a per-corner level from the detector's own
       corner run.
     - det_level at every corner; cal_err at ss_cold and ff_cold; ``make det-sweep``
       prints the detector level against code at each corner. Run at tt only so far: the
       level peaks at code 11 (414 mV) and stays within 4 mV of it from code 10 to 13,
       while the gain peaks at code 13.
   * - DR-5
     - medium
     - Reading det_out after done gives the level with the detector off, so the row fails
       with a working detector.
     - The calib bench ends with a tail that holds the calibrated code, forces det_en on
       through its kit cell and reads det_out with the tone on and off.
     - det_level (calib.det_mv) at every corner.
   * - DR-6
     - medium
     - Sink noise. A real sink at the available headroom has about 12 mS and adds about
       0.5 to F at ss_hot.
     - gm-boosted CG by cross-coupled MIM capacitors, the sink at about 0.37 V of overdrive
       with L = 0.5 um.
     - nf at every corner, nf_typical.
   * - DR-7
     - medium
     - Comparator offset with a 4 um2 input pair and 1 um2 latch devices is about 12.2 mV
       (3 sigma) at ss_cold.
     - Input devices of at least 10 um2 and latch devices of at least 2 um2.
     - offset (30 samples, ss_cold).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R2-1
     - high
     - The offset bench bisects by alterparam and reset. If a reset drew new mismatch,
       each step would test a different comparator and the result would spread by only
       about two thirds of the true sigma, so a failing comparator would pass.
     - signoff keeps one mismatch draw a run across alterparam and reset. The bench checks
       it: after the bisection it resets again and repeats the two levels of the final
       bracket, which must still decide apart.
     - ``offset_bracket_ok`` held to 1 by the project's own row on every offset sample;
       two runs of the same samples give the same offsets (recorded in the design
       notes).
   * - R2-2
     - medium
     - wake was not defined as a pulse or a level. Held high, it could either block done or
       start a search after every search.
     - A rising edge of wake, after a two-flop synchronizer, clears done and starts one
       search, whatever the pulse length.
     - Logic bench cases ``wake_held_past_done``, ``wake_one_clock_pulse`` and
       ``wake_high_then_low``.

Review of the built first cut
-----------------------------

The plan as changed by the first cut (the design description, sections on calibration, the
departures from the plan and the open issues) was reviewed against the specification alone,
by hand calculation and two operating-point runs of the kit's devices. Findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - R3-1
     - high
     - Detector mismatch. The tone-off level spreads from 0.58 to 1.62 V over eight seeds at
       tt. A seed with det_mv of 39 mV gives a held difference of about 6.6 mV at the
       steepest point, below the comparator offset, so the search stops at 16 (2.1 dB lost
       at ss_hot). A seed near 0.6 V gives hold switches of 65 kohm to 1.4 Mohm at ss_cold
       and a comparator input that barely conducts.
     - Closed by the detector null (R4-1 below).
     - See R4-1.
   * - R3-2
     - medium
     - The best code is 1 at ss_hot and 31 at ff_cold, outside the search's 2 to 29, and
       the clamp costs up to 0.3 dB. About 11 fF per side of extracted wiring would move
       ss_hot to code 0.
     - Closed by the re-ranged bank (R4-3 below).
     - See R4-3.
   * - R3-3
     - medium
     - mu is lowest at the top of the 0.1 to 10 GHz scan and still falling there, and
       common-mode stability is not checked.
     - The row's range is the specification's. The stab bench now also scans 0.01 to 20 GHz
       differentially and in common mode (R4-5 below).
     - Own rows ``stability_wide`` and ``stability_cm`` at every corner.
   * - R3-4
     - low
     - A wake pulse shorter than a clock can fall between two edges and be missed. Wake
       already high at rst_n release restarts the search about 3 clocks in (done near 41
       clocks).
     - The rising edge of wake sets a flop asynchronously, and that flop feeds the two-flop
       synchronizer in place of wake. The start pulse clears it, so every edge starts one
       search whatever the pulse length, with the same timing as before for a long pulse.
       A wake already high at the release is no edge and restarts nothing.
     - Logic bench cases ``short_wake_1ns_at_1ns`` to ``short_wake_1ns_at_23ns`` (1 ns
       pulses at five phases of the clock), ``short_wake_300ps_at_10ns``,
       ``wake_one_clock_pulse`` and ``wake_held_past_done``; reset test cases
       ``reset_wake_high_throughout``, ``reset_wake_edge_during_reset`` and
       ``reset_wake_edge_pending``.
   * - R3-5
     - low
     - The cold corners run the detector in its compressing part, so the held difference
       near the best code is smaller than square law gives, which may cost about 0.3 dB.
     - Superseded by R4-4 and R5-4.
     - See R4-4.

Review of the first cut with mismatch
-------------------------------------

The first cut was run with 8 fixed-seed mismatch samples at ss_hot and at ss_cold, and an
independent front-end deck checked gain, S11 and NF at the locked corners and five crossed
ones. Findings, with what the design now does:

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R4-1
     - high
     - Three of 16 dies ended the search at code 16 after one comparison, 3.7 to 5.3 dB
       below their best code. The static replica turned a few percent of mismatch into a
       tone-off det_out of 0.46 to 1.51 V, where the PMOS holds and the nfet_01v8
       comparator did not work, and det_mv fell below 150 mV on 7 of 16.
     - The detector is nulled before the first comparison by two current memories (one at
       the pair's summing node, one at det_out) while det_null holds the pair's gates
       shorted to their bias. The holds are LVT transmission gates and the StrongARM has an
       LVT input pair, so both work over the nulled range.
     - Own rows ``cal_err_mismatch`` and ``det_level_mismatch`` (6 samples at each of
       ss_hot, ss_cold and ff_cold); ``offset`` at three levels of the nulled range;
       ``hold_settling`` over seven levels.
   * - R4-2
     - medium
     - det_mv was read from 200 to 300 ns while det_out still settled from its start-up
       overshoot (137.7 mV read against 26.1 mV settled on one die).
     - Each level is read where it has settled, in blocks over its window, and the read
       fails when the level still moves by more than 1 mV or sits within 0.15 V of a rail.
     - Tests ``settled_level_startup_left_out``, ``settled_level_ramp_fails``,
       ``settled_level_slow_tail_fails``, ``settled_level_outside_data``; det_level at every
       corner and in every sample.
   * - R4-3
     - medium
     - The best code was 1 at ss_hot and 31 at ff_cold, outside the search's 2 to 29, and
       extracted wiring would move the low end below code 0.
     - A bank of 28.7 fF units with 12.8 um switches and no fixed capacitor: C(27)/C(4) of
       1.54 to 1.83 with both drawn blocks extracted.
     - tune bench at the locked and nine crossed corners (best code 7 to 23, design record
       of crossed corners); calib best_code at every corner.
   * - R4-4
     - low
     - The detector's peak lay two codes below the gain's at tt, with det_out in the
       compressing part of its load.
     - Most of the distance was not the circuit. Trapezoidal integration without a step limit
       moves the tank's resonance in the transient by about one code against the .ac, so
       every transient that judges the tank now has a step limit. The rest is the search's
       four-code chord on a curve that falls faster above its peak. Compression is gated by
       the own row ``det_ratio``.
     - ``make det-sweep`` at every corner (detector record: peak distance and held
       difference); ``det_ratio`` at every corner and in every sample.
   * - R4-5
     - low
     - mu of 1.007 to 1.009 at the top of the scan, and common mode not checked.
     - The stab bench adds a common-mode two-port and a scan of 0.01 to 20 GHz.
     - Own rows ``stability_cm`` and ``stability_wide`` at every corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R5-1
     - high
     - A det_mv read that forces the code and det_en never nulls, so a nulled die reads 0 to
       5 mV and fails.
     - The calib tail applies the search's own det_en and det_null sequence before it reads
       the tone-on and tone-off levels, and prints the tone-off level against det_out at
       the end of the null window (``det_off_shift_mv``).
     - ``det_level_mismatch`` in every sample; logic bench cases ``null_from_reset``,
       ``null_after_wake`` and ``null_reset_mid_window``.
   * - R5-2
     - medium
     - The bank's figures disagreed, and a one-code miss costs 0.05 to 0.12 dB.
     - The bank is sized for C(27)/C(4) of at least 1.5 with the extracted wiring.
     - tune bench (``c_ratio``) at the locked and crossed corners.
   * - R5-3
     - medium
     - A transmission gate's Ron peaks in the middle of the range, about 6 to 7 times its
       value at the ends, at ss_cold.
     - Switches sized for the middle of the range; the offset is taken at both ends and at
       the level of largest Ron.
     - ``hold_settling`` over seven levels at ss_cold; ``offset`` as the worst of 0.68, 0.9
       and 1.43 V in every sample.
   * - R5-4
     - medium
     - The detector level had no ceiling at ff_cold, and the mismatch rows did not cover it.
     - The mismatch rows run at ff_cold too. The read fails within 0.15 V of a rail, and
       ``det_ratio`` (level at -30 dBm over the level at -33 dBm) holds the detector to square
       law at the calibrated code.
     - ``det_ratio`` and ``det_ratio_mismatch``; ``make det-sweep`` (held difference against
       three times the offset's 3 sigma at each corner).
   * - R5-5
     - medium
     - CI time of 30 to 45 minutes on 8 cores with the new sets.
     - Both configurations run side by side, calib stops 30 ns after done, the tail reads
       only settled windows and starts its null 200 ns earlier, the offset bench bisects coarse
       then fine and leaves its settling runs out of mismatch samples, the low-mode sweep
       starts at -20 dBm after its small-signal point, and model_mc runs its 500 searches in
       one transient. Open: the whole of CI took 2334 to 3001 s (39 to 50 minutes) on 8 cores with the
       model, model_mc, logic bench and flow added, against the 30 minutes aimed at. Each
       calib run is three times longer since the 7.9 ps step limit, and 26 of them run (4
       corners in each configuration and 18 mismatch samples).
     - CI wall time, given with each landing.

Review of the detector null
---------------------------

Before the detector was reworked, its plan (a current memory at det_out, transmission-gate
holds, an LVT-input StrongARM, a null output of the search and the bench changes) was given
with the specification to one reviewer who had no part in it. The reviewer worked cases at the
worst corners by hand and with operating-point runs of the kit's devices. Its findings carry
N ids, because R6 names the review of the drawn core further down.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - N-1
     - high
     - The first cut's tone-off current into det_out spanned 85 to 280 uA, so a memory at
       det_out alone would sit at 0.91 to 1.05 V and the tone-on top would reach 1.46 V at
       ss_cold, leaving 0.15 V for the output devices. The gain near the top would fall to
       about 0.2, and a headroom row could not see it.
     - The pair's offset is nulled first at the summing node, so the output memory has a
       small, defined current. The output memory is LVT. Compression is gated by the ratio
       of the levels at -30 and -33 dBm (square law gives 2).
     - ``det_ratio`` and ``det_ratio_mismatch`` (at least 1.8); the calib bench prints the
       least Vsd less Vdsat of the output devices (``det_out_margin_mv``).
   * - N-2
     - medium
     - A fixed 15 mV limit on the held difference assumes 5 mV of 3 sigma offset; the peak
       distance had no limit.
     - The limit is three times the offset's 3 sigma measured at the same corner, and the
       peak distance is held to 2 codes.
     - ``make det-sweep`` with 30 offset samples at each corner (detector record).
   * - N-3
     - medium
     - A tail that runs its own null cannot see a search whose det_null never falls, which
       still passes calib wherever the best code is 13 to 19.
     - The search transient counts the clock periods with det_null high after rst_n release.
     - Own row ``null_window`` (exactly 3) at every corner; logic bench null cases.
   * - N-4
     - low
     - The switch row times only Ron times C_h; the real track is set by det_out's source.
     - The search transient measures how far each hold still moves in the last 5 ns of every
       track, driven by the detector, and how far each hold ends from det_out. The run showed
       the bank's switch nodes drifting back after every code change, so the bank has restore
       switches on them.
     - Own rows ``track_settling`` and ``track_error`` at every corner.
   * - N-5
     - low
     - Memory gm and the charge left by the transmission gate were understated; at ss_cold
       the gate's NMOS is nearly off near the top of the range.
     - The tone-off level is compared with det_out at the end of the null window.
     - ``det_off_shift_mv`` printed by calib at every corner and sample.

Review of the drawn core, the model and the logic
-------------------------------------------------

The design with lna_core and tank_bank drawn, the model, the logic and the datasheet was
reviewed from its netlists, layouts, sign-off logs and pending list, with a clean-clone
``.ci/run``, an independent front-end deck at the locked and crossed corners with the core
extracted, eight calib mismatch samples at ss_hot and a timing of the search transient with and
without ngspice's sparse solver. Every binding row was met at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R6-1
     - high
     - The rows core_nf and bank_gain_2405 of the drawn-block configuration stood pending as
       faults of the sign-off command, but signoff did what it documents: a row whose bench
       holds an undrawn cell is met on the schematic, and both rows ran whole-circuit benches.
       The same run spent 22 minutes on a second whole-circuit calib at four corners.
     - The drawn-block configuration runs two short benches, ``bank`` (32-code .ac, gain at
       2.405 GHz at the best code) and ``noise`` (.noise at the best code), which hold
       lna_core and tank_bank alone with the coil, source, mixer load, bank drivers and a copy
       of the bias lines as their own elements. bank_gain_2405 reads bank.gain_2405_db (the
       locked row changed with it). No row of the pending list describes a documented rule.
     - core_nf and bank_gain_2405 at every corner in ``signoff run
       signoff/rein_tank_core.toml``, judged on the extracted blocks; own row
       ``bias_lines`` in rein_tank holds the copied bias lines to the bias block within
       2 mV.
   * - R6-2
     - high
     - CI took 74.5 minutes and 512 CPU-minutes on a clean clone. calib was about 440 of
       them, and drawing the other three blocks adds devices to every calib step, because
       extraction splits fingers and copies into separate devices.
     - The drawn blocks are simulated from merged netlists of their extraction (``make
       pex``: one device with the kit's ``mult`` for the fingers and copies of each
       schematic device, all of Magic's wiring capacitance), which cut the search transient
       by about 40% with the same figures. The detector reads follow done in the search
       transient, and calib left the drawn-block configuration.
     - The wall and CPU time of a clean-clone ``.ci/run``, given in the README.
   * - R6-3
     - high
     - The detector level missed at crossed corners (80.0 and 88.3 mV against 150 mV),
       det_ratio was 1.59 to 1.65 at the cold ones and the held difference next to the peak
       was 16.6 mV at ss_hot against three times the offset's 3 sigma (23.7 mV).
     - The detector sets its own level from the tone (level set below).
     - The calib mismatch rows at ss_hot, ss_cold and ff_cold; ``make crossed`` and ``make
       det-sweep`` (crossed-corner record and detector record).
   * - R6-4
     - medium
     - The restore devices and delay inverters of the tank_bank schematic had no junction
       areas, so their junctions were zero in the schematic figures.
     - Every MOS of every schematic carries ad, as, pd and ps.
     - LVS of tank_bank in ``signoff run signoff/rein_tank_core.toml``.
   * - R6-5
     - low
     - Two mismatch samples beyond the project's six at each cold and hot corner calibrate
       like the others, det_ratio still under 1.8 at ss_cold.
     - None beyond R6-3.
     - Not run here: the review's held-out samples lie outside the project.

Review of the plan beyond the specification
-------------------------------------------

The plan for a detector that holds at every crossing, the drawing of env_det, hold_cmp and bias,
short benches for the drawn-block configuration and a shorter CI was reviewed by reading,
against the netlists, the search logic and the recorded results.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R7-1
     - high
     - A detector gain step chosen from the first held level lands after the null, and a
       change of conversion moves the nulled level (228 mV per uA at the summing node of the
       first cut), past the rail at ss_cold. A read that chooses the step again can pass
       det_mv while the search ran on a broken level.
     - The setting acts on an AC-coupled knob on the squaring pair's gates, which carries no
       DC and cannot move the nulled level, and it is made inside the detector while the
       search's det_set is high. The reads take the search's own setting in the search's
       own transient.
     - Own rows ``det_off_shift`` (tone-off level after the search within 10 mV of the
       nulled level), ``null_window`` and ``set_window`` at every corner; the calib mismatch
       rows at ss_cold.
   * - R7-2
     - high
     - A conversion set by temperature and process alone cannot serve ff_cold and the same
       corner with high passives, which differ only in passives.
     - The conversion is set from the measured level of the tone.
     - det_level and det_ratio at ff_cold in CI; the crossing ff_cold_highpass in ``make
       crossed``.
   * - R7-3
     - high
     - A PMOS-input comparator works only below about 0.75 V at ss_cold, and the offset
       bench's levels were typed in, so the crossover of a two-pair input could go untested.
     - One NMOS input pair, every held level above the detector's null and under the own
       row's headroom, and the offset bench's levels taken from a run of the detector at the
       same corner and sample.
     - Own row ``held_headroom``; the offset and hold_settling rows at the levels that the
       bench takes from the detector.
   * - R7-4
     - medium
     - Drawing env_det adds capacitance to the squaring pair's gates, about 7% of the level
       per fF.
     - The drawn detector keeps gate_p and gate_n within 1 fF of the schematic's estimate,
       with the coupling capacitors and the gate short at the pair.
     - The extracted capacitance of gate_p and gate_n (design notes, layout of env_det); the
       calib mismatch rows at ss_hot on the extracted env_det; ``make det-sweep`` and ``make
       crossed``.
   * - R7-5
     - high
     - The CI cuts first named saved about 100 of the 212 CPU-minutes needed, because the
       locked bank_gain_2405 read the calibrated code of four whole-circuit runs.
     - bank_gain_2405 moved to a short bench (the lock changed with it), the drawn blocks run
       from merged netlists, and the reads follow done in the search transient.
     - The wall and CPU time of a clean-clone ``.ci/run``, given in the README.

Review of the level-set detector
--------------------------------

Before the detector was given its level set, the plan for it (a knob on the squaring pair's
gates, sense capacitors on det_out, an OTA onto a held control v_set, and the search's det_set
clocks) was given with the specification to one reviewer who had no part in it. The reviewer
worked cases at the worst corners by hand and with operating-point runs of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R8-1
     - high
     - A knob made as one triode device across the two gates has its source at the gate bias,
       about 0.75 V. With body effect at ss_cold and 1.62 V it cannot turn on before v_set
       reaches the rail, so the strongest corner would keep the full conversion.
     - The knob device sits between two knob nodes, each coupled to its gate by a MIM
       capacitor and reset to vss in every null, so its terminals are near vss and v_set
       needs only 0.55 to 1.2 V.
     - ``det_block_level`` and ``det_level_set_overshoot`` at ss_cold; det_level,
       det_ratio and ``held_headroom`` at ss_cold in calib.
   * - R8-2
     - high
     - A level set made once, at code 16, leaves the level at the best code to the tank's
       peak-to-code-16 ratio, which spans 1.09 to 2.5 over the corners, so the held levels
       near the peak would again spread over the corners and could run into the rail.
     - det_set is also high in the two compare clocks of every step, with both holds isolated
       from det_out, so each step's two tracks share a setting made at the previous step's
       last code.
     - Logic bench protocol rules on det_set (``rtl``, test case ``rtl_protocol_set``);
       own rows ``set_window`` and ``held_headroom``; ``make crossed``.
   * - R8-3
     - medium
     - The level set is a feedback loop through the pair's square law, whose gain changes
       with the level, and the plan gave no evidence of its stability at any corner.
     - The OTA's gm is set by source resistors and v_set sits on 0.45 pF, for a phase
       margin near 60 degrees where the knob is steepest.
     - Own row ``det_level_set_overshoot`` (at most 10 %, a phase margin near 60 degrees) on
       env_det alone at every corner.
   * - R8-4
     - low
     - The calib bench kept det_en high after done by an OR of done and det_en, which glitches
       where the two cross at done, so the detector could lose its null before the reads.
     - The bench's latch is set at the first fall of det_set instead, well before done.
     - calib's tone-off read after done (``det_off_shift``) and the null level, at every
       corner.
