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
       bypassed resistor, and the pins sit near 0.42 V.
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
       prints the detector level against code at each corner.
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
