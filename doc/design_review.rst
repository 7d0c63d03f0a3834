Design review
=============

The plan was reviewed by reading and hand calculation before any circuit existed, and a
second reading of the plan and the specification followed. Each finding below is a failing
case worked through the plan at its worst corner. The table gives its severity, the fix that
the design now carries, and the test or run that covers it. Test names are those printed by
``make test``; bench figures are those printed by ``signoff run signoff/rein_tank.toml``.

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
     - Logic bench cases ``rtl_best_odd_17`` and ``rtl_best_even_16`` (zero offset), with
       ``rtl_every_best_code`` for codes 2 to 29; ``search_never_done`` for the reading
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
     - Logic bench cases ``rtl_wake_held_past_done``, ``rtl_wake_one_clock_pulse`` and
       ``rtl_wake_high_then_low``.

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
     - Open. A null of the detector level before the search (gates shorted to their bias
       during the wait, a small trim of the replica, or an auto-zeroed hold) is needed.
       It stands in the pending list as ``detector_trim``.
     - None yet. The calib rows run without mismatch; the offset bench drives the hold at
       the nominal level.
   * - R3-2
     - medium
     - The best code is 1 at ss_hot and 31 at ff_cold, outside the search's 2 to 29, and
       the clamp costs up to 0.3 dB. About 11 fF per side of extracted wiring would move
       ss_hot to code 0.
     - Open for the corner work: centre tt near 15 or 16 by trimming the fixed capacitor,
       and let the search reach the end codes.
     - calib cal_err at ss_hot (0.065 dB) and ff_cold (0.296 dB).
   * - R3-3
     - medium
     - mu is lowest at the top of the 0.1 to 10 GHz scan and still falling there, and
       common-mode stability is not checked.
     - Open. The row's range is the specification's. A wider scan and a common-mode check
       stand in the pending list as ``stability_margin``.
     - stab bench (mu_min at every corner).
   * - R3-4
     - low
     - A wake pulse shorter than a clock can fall between two edges and be missed. Wake
       already high at rst_n release restarts the search about 3 clocks in (done near 41
       clocks).
     - Open. wake must stay high for at least one clock period, as the port table in the
       README says. A set/reset capture of short pulses is left for the logic work.
     - Logic bench cases ``rtl_wake_one_clock_pulse`` and ``rtl_wake_held_past_done``.
   * - R3-5
     - low
     - The cold corners run the detector in its compressing part, so the held difference
       near the best code is smaller than square law gives, which may cost about 0.3 dB.
     - None needed for the binding row now. Recheck with the detector trim.
     - calib cal_err at ss_cold (0.054 dB) and ``make det-sweep``.
