Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and the findings
below were fixed in the plan. A second reading of the plan added S1 and S2, and the first transistor
runs of the whole converter added S3 and S4. A review of the landed converter, which read its netlists
and ran its testbenches with extra node saves, added V1 to V8, and the work on V1 added V9. A review of the drawn DAC, the model and the controller's
sign-off added W1 to W8, a review of the plan beyond the specification added X1 to X5, and a check of
the correction against exact arithmetic added Y1. Each row names the
testbench or run that covers the finding. A run marked *open* is not built yet and stands in the
project's open list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top-plate sampling scales the DAC but not the input, so the raw span was about 1.15 V and
       inputs below about 59 mV read code 0.
     - Serious
     - Three range capacitors whose bottom plates follow ``vs`` while tracking and are switched as a
       thermometer afterwards. The raw space runs from 0 to 1119.
     - ``adc_full`` inputs at 0 V, 10 mV and 1.2 V; ``adc_window`` input 20 LSB below set-point 64 at
       every corner.
   * - R2
     - Sampling ``top_lsb`` with the input doubled the tracking load (1.1 LSB left after a 0.87 V step)
       and its switch added 0.2 to 0.33 Cu to ``top_lsb``.
     - Serious
     - ``top_lsb`` is parked at VREF by a small switch, with the low five bits of the tracking word at
       zero. The switch is a standard-threshold PMOS rather than lvt, because an lvt PMOS whose gate
       rises only to VREF leaks about 1 uA into ``top_lsb`` at ff, 85 C.
     - ``adc_window`` with far-apart consecutive inputs; the ``model`` bench's DNL over 20 seeds with
       the extracted ``top_lsb`` parasitic (row ``dnl_model``, every corner).
   * - R3
     - Standard-threshold switches nearly stop conducting around 0.9 V at ss, -20 C, 1.71 V.
     - Serious
     - lvt sample, iso and reset switches; sample TG near 1 kohm with half-size dummies; a wide input
       mux; at most 3.1 kohm in the tracking path. The sample TG was later replaced by a bootstrapped
       lvt NMOS (S3).
     - ``sample_switch`` deck (on-resistance and injected charge against VIN, 0.95 V included) at every
       corner, with own rows ``tracking_path`` and ``tracking_settling``.
   * - R4
     - Calibration could start before VCMP and the bias settled, freezing up to 2.7 LSB into the
       offset coefficient.
     - Serious
     - The controller waits 32 cycles after ``rst_n``. ``bias_startup`` prints the time for VCMP to
       settle within 0.1 LSB.
     - ``bias_startup`` (own rows ``vcmp_settle`` and ``bias_settle_fine``); ``adc_startup``, a whole
       converter from zero supplies at every corner (own rows ``startup_offset`` and
       ``startup_window_codes``).
   * - R5
     - Equal or swapped calibration sums divide by zero and give ``cal_done`` with every code 128.
     - Moderate
     - ``cal_done`` rises only for G within 0.9 to 1.2 and m_lo within 128 G +/- 96, and calibration
       repeats otherwise. ``over`` flags a search that ends at the edge of its reach.
     - Cases ``stuck_low``, ``stuck_high`` and ``swapped_levels`` of the controller's testbench around
       the model (``logic`` bench, row ``logic_bench``).
   * - R6
     - A window conversion far from its set-point drives the top plate beyond the rails.
     - Moderate
     - None in the circuit. The datasheet limits the distance from the set-point to 0.8 V, and
       ``over`` flags the code.
     - ``adc_far_input`` in ``make crossings`` at set-point 64, VIN at VREF, at the four crossings,
       ff, 85 C, 1.71 V among them (``doc/crossings.md``); case ``window_reach`` of the ``logic``
       bench for ``over``.
   * - R7
     - Window decisions 2 to 6 have no redundancy, so settling went straight into the code.
     - Moderate
     - A settling budget of 0.05 LSB for those decisions and an INL line split between the sample TG
       and the DAC.
     - ``adc_window`` at ss_cold; ``sample_switch`` injection curve.
   * - R8
     - The offset budget left out the kit's geometry factor on mismatch.
     - Moderate
     - Input pair of at least 6 um^2 per device at L of at least 0.5 um.
     - ``comparator_offset`` over 30 seeds.
   * - S1
     - With a slow VCMP (0.25 us), calibration after 32 cycles freezes about 2.5 LSB of offset, and
       every testbench that starts from the operating point misses it.
     - Serious for the plan
     - Kept the 32-cycle wait, because VCMP settles within 0.1 LSB in at most 0.37 us here (1.5 pF on
       the divider's 25 kohm). The start-up is now judged from zero supplies.
     - ``vcmp_settle``, ``bias_settle_fine``, ``startup_offset`` and ``startup_window_codes`` at every
       corner.
   * - S2
     - DVDD power from OpenSTA on the synthesised netlist has no clock tree, no routed wires and no
       glitches; 1 pF of clock network costs 104 uW at 32 MHz.
     - Moderate
     - DVDD power comes from the routed netlist with its clock tree and extracted parasitics, with
       activity from a gate-level run of the routed netlist over the full-range inputs (unit delays).
       The first routed figure missed the power row, so the clock tree and the controller's registers
       were reworked (Design failures, section Controller).
     - ``adc_full`` row ``power`` with DVDD from ``flow/dvdd_power.tcl`` on the routed controller.
   * - S3
     - ``top`` returns to VCMP for every input, so the dummies of the
       sample TG cancel nothing, and the channel charge of its PMOS half, absent below about 0.5 V,
       bends the sampled charge by about 2 raw LSB. Window codes then reached the 2 LSB limit.
     - Serious
     - Bootstrapped lvt NMOS sample switch without dummies; its gate rises above AVDD by the input, as is
       usual. Its review found V2 to V5.
     - ``sample_switch`` static linearity (own row ``sampling_linearity``); ``adc_window`` and
       ``adc_full``.
   * - S4
     - The range of R1 depends on the top-plate parasitic and the injected charge, and a larger constant
       injection moves raw code 0 V toward the top end, where 20 codes must stay free.
     - Moderate
     - The controller's tracking word stays at 800; the raw codes of 0 V and VREF are checked after
       every calibration.
     - Own row ``raw_headroom`` (at least 20 codes at each end) at every corner.
   * - V1
     - ``connect`` fell and the DAC returned to its tracking word at the same edge, so ``top`` dragged
       ``cmp_in`` towards ground before the iso switch opened and the reset switch dumped that charge
       into VCMP. VCMP dipped by 23 to 27 mV and was still 1.5 mV low at the second window decision
       after low codes (ss_cold), which calibration cannot remove.
     - Serious
     - Inside ``sample_switch`` the sample switch waits for the iso switch to open, so ``top`` floats
       back to its held level before it meets ``vs``, and the reset switch returns ``cmp_in`` to
       ``vrst``, a second divider in ``replica_bias``, so the charge never reaches VCMP. The DAC still
       returns to the tracking word at the end edge; returning it half a cycle later, tried first, let
       the DAC step reach ``vs`` and the input through the closed sample switch (Design failures,
       section Converter testbenches).
     - ``adc_window`` prints VCMP at the strobes of window decisions 2 to 6 of every conversion, against
       its operating-point value (own row ``vcmp_at_window_decisions``, 117 uV, every corner), and the
       codes of set-points 64 and 960; ``switch_stress`` prints the VCMP kick after a conversion.
   * - V2
     - Device voltages of the bootstrap reached 1.98 to 2.04 V on edges at ff, 1.89 V.
     - Moderate
     - Thick-oxide devices wherever a node rises above AVDD, small capacitors on two logic nodes whose
       fan-out coupled them beyond the rails, strong drivers and capacitors on the mux gates and on the
       range-switch gates, and a dummy on ``vs`` in ``cdac_switches``. The last two came from ``switch_stress`` once its second
       track edge started from the far end of the range.
     - ``switch_stress``, the worst terminal-pair voltage of every device of ``sample_switch`` and
       ``cdac_switches`` over both track edges and both connect edges at VIN = 1.2 V (own row ``switch_terminal_stress``,
       1.95 V, every corner; ``switch_thick_stress`` for the 5 V devices), and at 0 V and 1.3 to 1.5 V
       in its log.
   * - V3
     - Above about 0.8 V the boost pass device stayed on as the pull-down started and drained part of
       the boost charge, between two points of the linearity testbench.
     - Moderate
     - A small PMOS lifts the pass device's gate to ``boost_top`` once the switch gate starts to fall,
       so it turns off in the same way for every input. The same sweep later showed a step near 0.65 V
       at ss_cold from the range switches, whose NMOS gates now swing to AVDD.
     - Injection sweep of ``sample_switch`` from 0.6 to 1.0 V in 25 mV steps at every corner, with its
       largest step and bend between neighbouring points.
   * - V4
     - Inputs outside 0 to 1.2 V: more hold droop at -0.1 V and 85 C, and overstress above about 1.5 V.
     - Moderate
     - The README states the absolute input range.
     - ``sample_switch`` hold droop at VIN = -0.05 and -0.1 V, and ``switch_stress`` at VIN = -0.1 V and
       1.3 to 1.5 V.
   * - V5
     - The departure from the specification's transmission-gate sample switch rested on runs that were
       not kept.
     - Moderate
     - The TG netlist and a PMOS-first variant are kept as test cases, ``make tg-compare`` runs the
       ``sample_switch`` figures on each, and the README states the departure.
     - ``make tg-compare``, recorded in ``doc/sample_switch_tg.md``.
   * - V6
     - A reason in ``signoff/pending`` quoted a figure that no run had made.
     - Moderate
     - Every reason in ``signoff/pending`` was read against the last whole run before landing.
     - CI prints the list after every run.
   * - V7
     - The converter testbenches failed in a folder whose path has a capital letter, because ngspice
       lowercases the path of the compiled controller, and the run went on without the controller.
     - Moderate
     - d_cosim gets the file name alone, relative to the run folder. The testbench looks for it under
       the lower-case name before ngspice starts, and a log that shows a controller which did not load
       fails the run.
     - ``tests/converter_run.test`` runs the window testbench under ``build/Capital_Test``;
       ``tests/measure.test`` checks the deck line and the failure on a missing controller.
   * - V8
     - ``make`` stopped with an error before printing any code, because ``signoff sim`` also reports the
       rows of parts not built yet.
     - Moderate
     - ``make`` runs ``benches/window_run.tcl``, which prints the codes and fails only when the
       testbench itself failed.
     - CI runs ``make`` on its clean clone before ``make test``.
   * - V9
     - With V1 fixed VCMP was still up to 0.43 mV low at the window strobes. Each DAC step draws about
       1.4 pC from VREF through the 10 ohm source, and the VCMP capacitor to ground held that dip for
       the divider's time constant while the array saw VREF recover.
     - Moderate
     - The VCMP capacitor splits VREF in the resistors' ratio (a compensated divider), so VCMP follows
       VREF at once. Three earlier attempts are in Design failures.
     - Own row ``vcmp_at_window_decisions``.
   * - W1
     - The calibrated gain is 1.023 to 1.030, so about one output code in 37 receives two raw codes, a
       DNL of +0.95 LSB on the 10-bit code, while the DNL row judges raw codes only. The regulator's
       zero-error bin is 2.3 mV wide at some set-points and 1.1 mV at others.
     - Serious
     - ``code_fine`` keeps four fractional bits of the same quotient, truncated, and ``code`` is derived
       from it, so the two never disagree. The output DNL of ``code`` is reported.
     - Own rows ``fine_dnl_model`` and ``code_dnl_model`` (stretch) on the model over 20 seeds; the
       ``logic`` bench checks ``code`` and ``code_fine`` exactly against the calibration sums.
   * - W2
     - Calibrated at -20 C and converting at 85 C, the offset drifts by about 1.5 LSB, and only a
       reset recalibrates.
     - Serious
     - ``cal_req`` starts a background recalibration, one calibration slot in every eight conversions,
       and the new correction replaces the old one at a conversion boundary only if it passes the range
       check. The iso switch conducts mostly through its NMOS, because the channel charge of its PMOS,
       which stays on ``top``, carried most of the drift.
     - Own rows ``drift_offset_model`` and ``drift_recal_offset_model`` (``model_drift``), own rows
       ``recal_window_codes`` and ``recal_swap`` (``adc_recal`` on transistors at ss_cold), and the
       ``logic`` bench's recalibration cases.
   * - W3
     - The drawn top plates end on labels inside the array, and the routes to the switches and the
       preamplifier were estimated at 4 fF on ``top`` and ``cmp_in`` and nothing on ``top_lsb``.
     - Serious
     - ``adc_core`` carries the floorplan's route estimates (``top`` 7 fF, ``top_lsb`` 3 fF, ``cmp_in``
       and ``vcmp`` 10 fF, ``vs`` 30 fF) until the core is drawn.
     - Own row ``raw_headroom`` at every corner, and the DNL rows, with those estimates.
   * - W4
     - A window stream whose input leaves the reach stays at its edge with ``over`` set until the loop
       chooses full range.
     - Moderate
     - ``fallback`` turns every window conversion that sets ``over`` into full-range conversions until a
       code lands within the window's reach of the set-point.
     - Own rows ``fallback_codes``, ``fallback_full_codes`` and ``fallback_resumed`` (``adc_fallback`` on
       transistors at tt), and the ``logic`` bench's fallback cases.
   * - W5
     - The VREF source and decoupling with which the rows hold were not stated.
     - Moderate
     - The datasheet states a 50 ohm VREF source with no decoupling added inside the core.
     - ``make vref-source``, recorded in ``doc/vref_source.md``.
   * - W6
     - A generated document named a folder of the machine that made it.
     - Moderate
     - The generators name the run folder from ``build/`` on, the commit and the command.
     - ``tests/datasheet.test``.
   * - W7
     - The offset before calibration sat in a goal that a configuration of kind models cannot see.
     - Moderate
     - The locked limits carry it as the stretch row ``offset_raw``.
     - ``adc_window`` prints it at every corner.
   * - W8
     - The model's agreement row measures the N = 1 calibration's one-code changes as much as the model.
     - Moderate
     - ``adc_window`` also prints the agreement of raw codes and of codes corrected with one shared
       calibration, and the window cases reach set-points 12 and 1012.
     - Stretch rows ``model_agreement_raw`` and ``model_agreement_shared`` beside ``model_agreement``.
   * - X1
     - The preamplifier's power was budgeted against noise and decision time, while settling of window
       decisions 2 to 6 at ss_cold binds it.
     - Serious
     - The budget is set by settling, judged by a residue row at window decision 2.
     - *open*: the row comes with the lean preamplifier, which is the next step of the work.
   * - X2
     - The controller's budget leaned on clock gating, which is mostly used already.
     - Moderate
     - The arithmetic is held still when its result is not used, and what is used once a conversion is
       computed once.
     - Own row ``dvdd_power`` on the routed controller at tt (``adc_full``).
   * - X3
     - With ``pd`` high and the bias source left on, a cut IBIAS pin rises towards the source's
       compliance, and a running clock draws 2.3 uW.
     - Moderate
     - IBIAS is steered into its diode in power-down, the clock is gated at the port, and the datasheet
       asks the system to stop the clock and the bias source. Wake-up starts from the power-down state.
     - Own rows ``standby_total``, ``wake_code`` and ``wake_time`` (``adc_powerdown`` on transistors and the
       routed controller), stretch rows with the clock and the bias source left on.
   * - X4
     - ``code_fine`` reads 4797 and 4813 around a target of 4800, so an integrating loop limit-cycles
       between two raw codes.
     - Moderate
     - ``window_error`` = 16 (raw - D0) / G is exactly zero at the set-point's raw code.
     - The ``logic`` bench checks ``window_error`` exactly for every window conversion; the zero-error
       bins of ``model_nominal``.
   * - X5
     - Each fF on ``top`` costs about 0.34 raw code of headroom at ff_hot, and 15 fF would break the
       headroom row.
     - Moderate
     - ``top`` is budgeted at 7 fF outside the leaves and carried as such in ``adc_core``.
     - Own row ``raw_headroom`` at every corner.
   * - Y1
     - Truncated 1/G rounded values just above a half-integer down (raw 896 gave 843, exactly 843.504).
     - Minor
     - 1/G with 30 fractional bits and a bias of 2^-15 fine steps.
     - Own row ``logic_rounding``; the ``logic`` bench checks every code exactly.
