Design review findings
======================

Four readings of the plan and the specification, one before any design work and three after, found the cases below. This page keeps every finding with its fix and the test or run that covers it. Where that test or run is not built yet, the finding has its own row in ``signoff/pending``.

First review
------------

=====  ========  ==========================================================================  =============================================================  ===========================================================
Case   Severity  Failing case                                                                Fix                                                            Covered by
=====  ========  ==========================================================================  =============================================================  ===========================================================
R1     serious   A k0 path driven by y[n] and the inverse of y[n-1] adds (k0/2)(z^-1 +       RZ k0 pulse from the falling edge to the next rising edge,     ``tests/test_ideal_model.py`` (k0 z^-1)
                 z^-2), a pole at 1.24 and 64 dB instead of 71 dB at -6 dBFS.                weight 2 k0, built from the retimed and re-sampled bit         and ``tests/test_loop_ct.py``
R2     serious   A PMOS input pair leaves its tail between +72 and -27 mV at ss, -40 C,      NMOS input pair, area sized for flicker noise                  ``simdeltaclock headroom`` and ``tests/test_headroom.py``;
                 1.08 V, with the virtual grounds at 0.6 V.                                                                                                 the sndr bench at ss_cold is pending ``modulator:spec:peak_sndr``
R3     serious   The Hann window puts half of a DC offset into bin 1, so 0.3 mV of offset    FFT removes the mean, band starts at bin 3, offset reported    ``tests/test_fft.py``
                 reads 61 dB against 69 dB.                                                  on its own
R4     serious   Per-level SNDR scatters by 11 dB at -4 dBFS, so the overload verdict        One ramped run judged by integrator swing and runs of          ``tests/test_overload.py``
                 failed a stable loop in about 30 % of sweeps.                               equal bits
R5     serious   8192-point SQNR of two correct simulators differs by over 1.5 dB in 40 %    32768 points over four phases, 1 dB on SQNR, 0.5 dB on MSA     ``tests/test_agreement.py``
                 of phases.
R6     serious   The static noise case has no DC feedback, so its output is a random walk    Bench resistor across each C, 200 degrees of freedom,          pending ``review:R6``
                 and the ratio to .noise spans -2.5 to +8.3 dB.                              flicker from a shaped fixed-seed waveform
R7     serious   In .op the first OTA saturates, so no offset can be read there.             Read resistor values from .op, offsets from short transients   pending ``review:R7``
R8     serious   The CI budget came to about 280 core-minutes.                               Jitter at tt, one overload ramp, short steady run, step from   ``doc/budget.rst`` (cost per 1000 cycles, CI times); the
                                                                                             a convergence run, few-device flip-flops                       benches it counts are pending ``review:R8``
R9     serious   The Pierce gm budget gave a margin of 3.9 at ss, 125 C with 13 pF.          Core sized at ss_hot with cap wcs, budget at ff_hot            pending ``review:R9``
R10    serious   The start-up bench needed 32k to 64k cycles per corner.                     Steady bench from the predicted amplitude, start-up stretch    pending ``review:R10``
                                                                                             row at tt and ss_hot
R11    minor     The jitter loss from two decorrelated runs was negative in a third of       Loss computed within one run from the applied edge offsets     pending ``review:R11``
                 runs.
R12    minor     The flip-flop and DAC inverter add 0.1 to 0.3 ns to the Ts/2 delay.         Delay taken from the extracted netlist                         ``simdeltaclock logic`` on the schematic (``doc/loop.rst``);
                                                                                                                                                            the extracted delay pending ``review:R12``
R13    minor     Lee's criterion costs about 2.7 dB of SQNR.                                 (1 - z^-1)^2 by default, bounded NTF as an option              ``tests/test_loop_ntf.py``
R14    minor     rppd rises at hot and wcs, so resistor noise takes 62 % of the budget at    Noise budget at every corner                                   the budget table of ``simdeltaclock size``
                 ff_hot.                                                                                                                                    (``doc/sizing.rst``), ``tests/test_budget.py``
R15    minor     The jitter relation misses the factor 2 of both sidebands and the aliased   sigma_phi^2 = 2 x integral of L(f), floor folded with the      pending ``review:R15``
                 wideband floor.                                                             clock-path bandwidth
R16    minor     ngspice 45 exits 0 after a failed measure and an OSDI load error.           The runner fails on error lines and failed measures            ``tests/test_spice.py``
R17    minor     The flipped ELD sign stays bounded at 56 dB, so a bounded-run check         Pole check and SQNR floor together                             ``tests/test_stability.py``, fault
                 misses it.                                                                                                                                 ``eld_sign``
R18    minor     The quarter-tail fault acts through GBW, so whether it is caught depends    Behavioural sweep of SNDR against GBW before the fault is      the sweep in ``simdeltaclock size`` (``doc/loop.rst``); the
                 on the GBW margin.                                                          relied on                                                      fault ``ota2_quarter_tail`` on the row ``peak_sndr_fault``
                                                                                                                                                            (``doc/modulator.rst``)
=====  ========  ==========================================================================  =============================================================  ===========================================================

Second review
-------------

The second reading found three cases. Each was checked by the shortest run or calculation that shows it, and each holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - Case
     - Failing case
     - Rule that the oscillator or the bench must keep
     - Covered by
   * - S1
     - The steady bench runs 94 us against the crystal's 275 us envelope time constant, so exp(-94/275) = 71 % of any starting error remains and the current row reads back its own initial guess.
     - The steady bench starts once above and once below the predicted amplitude and hold voltage, and fails unless both runs reach the same amplitude, hold voltage and current within 2 %. The run is lengthened until they do.
     - pending ``review:S1``
   * - S2
     - The modulator's loop delay and k0 pulse width follow the clock's duty cycle, and no bench checks clk_out.
     - The steady bench loads clk_out with the modulator's clk input and has rows for frequency, levels and duty cycle at every corner. The sndr and overload benches run at both duty limits.
     - pending ``review:S2``
   * - S3
     - The mismatch bench feeds resistor values to a noiseless behavioural loop, so it reads about 70 dB whatever the circuit does.
     - Each seed's SNDR adds the noise and distortion power of the extracted tt sndr run, and the worst seeds run at transistor level with device mismatch, held to 60 dB.
     - pending ``review:S3``

Case S1 is arithmetic on the plan's own numbers. Case S3 follows from the plan's mismatch bench, whose loop has no noise source. For case S2, ``python3 doc/scripts/duty_cycle.py`` computes the largest closed-loop pole of the linearised loop (a1 = 1, a2 = 2, k0 = 0.875, NTF (1 - z^-1)^2) when the falling edge, and with it the DAC pulse and the end of the k0 pulse, moves with the duty cycle:

==========  ===========
High time   Largest pole
==========  ===========
40 %        1.251
45 %        0.868
50 %        0.073
55 %        0.657
60 %        0.862
65 %        1.013
==========  ===========

At 50 % the poles lie at the origin, and the 0.07 that the script gives comes from its time step. At 65 % a pole pair leaves the unit circle, as the case says, and at 40 % the loop is unstable too. The clock must therefore hold its duty cycle well inside 45 to 60 %, which the oscillator's squarer and buffer must be designed for.

Third review
------------

A reading of the plan's revision after the first OTA found eight more cases. Each fix is part of the plan. Where the test or run is not built yet, the case has its own row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - States scaled at the corner with the smallest swing overflow where RC is smallest. Scaled to 70 % at RC +21 %, the second integrator reaches about 150 % of its range at RC -19 %.
     - The swing is taken at each corner's own RC over 8192 cycles and four phases of a -3.5 dBFS tone, against the OTA's range at the same corner, and the tightest corner sets each factor.
     - ``simdeltaclock size`` and the loop report (``doc/sizing.rst``), ``tests/test_scaling.py``. The measured RC is smallest at ff_cold (-19.6 %), which sets both factors.
   * - T2
     - A clock held to 45 to 55 % high time can fail the SNDR and MSA rows at ss_hot, where the loop is stable only from about 48 to 60 %.
     - The duty window comes from the behavioural loop at the smallest and largest RC with the measured delay, for at most 1 dB of loss. The squarer holds it at every corner, and the overload runs at both limits are made at the corner of smallest RC.
     - pending ``review:T2``
   * - T3
     - The second OTA's closed-loop pole adds loop delay to the a2 and k0 paths, which the half-sample mapping does not see (67.8 dB at 124 MHz and 66.4 dB at 60 MHz against 69.4 dB).
     - The mapping takes each OTA's closed-loop response at the middle of its corner spread, and the second OTA's GBW is sized so that its spread costs less than 1 dB.
     - ``simdeltaclock.loop.ota.compensate`` in ``simdeltaclock size``, the study of ``doc/loop.rst`` (0.75 +- 0.22 dB at the chosen GBW, 0.51 +- 0.14 dB with 25 % more), the row ``ota2_gbw`` (73 MHz) and ``tests/test_loop_ota.py``.
   * - T4
     - A quarter tail held to tt is caught at neither OTA, because it costs least there.
     - The patch cuts the tail of the OTA that the behavioural GBW sweep names, and the fault has its own row at the corner that the sweep names.
     - The sweep names the second OTA at ff_hot (4.9 dB, ``doc/loop.rst``). The fault ``ota2_quarter_tail`` cuts its tail and is held to the row ``peak_sndr_fault`` at ff_hot, where the sndr bench reads 35.1 dB against 68.3 dB for the sound design (``doc/modulator.rst``).
   * - T5
     - Two OTAs drawn like the first extract to 146 transistors, and the CI table came to about 70 minutes on 2 cores.
     - Both OTAs are redrawn with wide fingers toward 100 transistors for the modulator, and the steady bench is loaded by the clock buffer only. A measured time over 60 minutes on 2 cores becomes a ``budget:`` row.
     - Both OTAs are redrawn and extract to 40 and 42 transistors, not 26 each, because the mirrors need whole fingers of one width (``doc/ota.rst``). The other cells hold 62 fingers, so the modulator will extract to about 144 transistors (``doc/modulator.rst``), and the CI times with the sndr bench are in ``doc/budget.rst``; the count over 130 is pending ``review:T5``.
   * - T6
     - An overload ramp of 4096 cycles reads a lower swing peak than 8192 cycles do.
     - The ramp stays at 8192 cycles.
     - pending ``review:T6``
   * - T7
     - The mismatch bench read ``.noise`` at an operating point where the first OTA is railed.
     - Each seed's ``.noise`` and ``.dc`` are taken in the static case, with a resistor across each integrating capacitor.
     - pending ``review:T7``
   * - T8
     - With a hold pole, the amplitude loop is of second order, and a start error of more than a few percent decays at the crystal's 275 us.
     - The regulator's damping is at least 0.7, both steady runs start within 5 % of the predicted amplitude, and the run length follows from the designed settling time.
     - pending ``review:T8``

Note that the corner of smallest RC in the modulator's corner table is ff_cold, not ss_hot as the cases T2 and T4 assume (``doc/sizing.rst``). The duty-limit runs will take the corner that the loop names, and the sweep has named ff_hot for the fault's row, where the RC is largest and both OTAs are slowest.

Fourth review
-------------

The first whole-modulator transients read 66.6 dB at tt and 61.9 dB at ss_hot without noise, against about 70.4 dB predicted, and cost 23 to 38 minutes a run with solver stops. Short runs of the retime, clock and DAC cells found U1 to U5, and a reading of the revised plan found U6 to U8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - U1
     - dp is driven through two inverters and dn through one, so a falling bit's differential crossing lags a rising bit's by 32.5 ps at tt and 56.3 ps at ss_hot. Each transition then adds an unshaped error, about 2.5 dB at tt and 4.3 dB at ss_hot, with a second harmonic near -70 dBc.
     - Complementary outputs of equal depth drive both sides of the DAC, and the retime check holds the difference of the mean rising and falling crossings to 5 ps at every corner.
     - pending ``review:U1``
   * - U2
     - The OTAs' phase margins add 0.50 ns (tt) to 0.71 ns (ss_hot) of delay to the second integrator, on top of the retime delay, and the one-pole behavioural OTA sees none of it (2.1 dB lost at tt, up to 4.4 dB at ss_hot).
     - The behavioural loop takes each OTA's two poles from its .ac, and the mapping compensates the whole excess delay at the middle of its corner spread.
     - pending ``review:U2``
   * - U3
     - One 4096-point record scatters by 1.39 dB (1st percentile 2.76 dB under the mean), so a design at 61.5 dB fails one of five corners about half the time, and a proof against a four-phase mean misses too often.
     - At least 3 dB of margin on the long form at every corner, and the proof judged against the 1st to 99th percentile of behavioural 4096-point records, widened by 3 dB.
     - The long form exists (``make corners``, ``doc/modulator.rst``). Of four long-form runs at tt and ss_hot only one finished, because the others stopped. The long form at every corner, the margin on it and the percentile proof are pending ``review:U3``.
   * - U4
     - The bench's tolerance was qualified on the ideal model, whose nodes sit near 0 V, while reltol 5e-4 allows about 0.3 mV of Newton error at the 0.6 V virtual grounds.
     - The settings are qualified on the circuit against reltol 1e-5, vntol 1e-8 and a 1 ns step, on the sampled states until the bit streams part and on the in-band floor over four phases.
     - ``doc/scripts/solver_qualification.py`` at tt over four phases and ``doc/scripts/solver_screen.py`` from t = 0, with their figures in ``doc/modulator.rst`` (Solver qualification). The bench's reltol 5e-4 fails both tests and reltol 1e-4 fails the floor test by less, while the setting that passes costs about three times as much, so the case is pending ``review:U4``.
   * - U5
     - The CI table charged a run as if it had an idle core, 142 s per 1000 cycles against the 219.5 s measured with one process per core, and so came to about 120 minutes on 2 cores at 144 transistors.
     - Costs are taken as CI runs them, the overload ramp starts at -4.5 dBFS, the modulator aims at 100 extracted transistors, and the 2-core time stays a ``budget:`` row until it is met.
     - ``simdeltaclock cost --cell modulator`` and the CI runs of ``doc/budget.rst``. The transistor count is pending ``review:T5``.
   * - U6
     - The bench stopped about 1.4 times per ms of simulated time and CI simulates about 2 ms, so under a rule of no rerun a clean CI had a probability of about 5 %.
     - The cause is looked for on the bench itself. Until it is removed, one rerun from t = 0 at a second qualified setting is allowed, counted in the budget and printed, and a fault counts only where its run printed a figure under the limit.
     - ``simdeltaclock.bench.sndr_run`` and ``tests/test_sndr_bench.py`` (one printed rerun), the inverter chain of ``tests/test_solver_stops.py``, and the stops over the runs of ``doc/modulator.rst`` (Solver stops). The cause is not removed, so the case is pending ``review:U6``.
   * - U7
     - Compensating the middle corner's delay moves ff_cold's largest pole to 1.07 at 48 % duty, and the duty-limit runs were planned at ss_hot only.
     - The duty window is derived on the compensated loop at each corner's own RC and delay, and the duty-limit runs are made where the window is narrowest.
     - pending ``review:U7``
   * - U8
     - The plan named ss_hot and ss_cold for the RC extremes and ss_hot for the tail fault.
     - The plan's corner words follow the measured corners: smallest RC at ff_cold, largest at ff_hot, tail fault at ff_hot.
     - ``doc/sizing.rst`` (corner table) and the row ``peak_sndr_fault`` at ff_hot.
   * - U9
     - The pages gave OTA margins of an ideal integrator network, no load on out, no duty cycle of clk, and 3 dB at ss_hot.
     - They say what the testbench leaves out and what read below 60 dB.
     - ``doc/ota.rst``, ``doc/modulator.rst``

Mutation draw
-------------

A mutation draw (random seed 20261220) planted forty single-line changes in the loop code, in ``simdeltaclock/bench/fft.py`` and in ``simdeltaclock/bench/overload.py``, one per copy of the repository, and ran the tests on each copy. The equation core (ntf, cifb, ct, behave, stability and overload) caught 18 of its 20 changes. The changes below survived, so each now has a test. Every test was checked by applying its change by hand, seeing the test fail and restoring the source. The draw gives a score and is not run in CI.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Change that survived
     - Test
     - What the test checks
   * - The tolerance check of ``ct.realize`` made ``>=``, or its tolerance of 1e-6 halved
     - ``tests/test_loop_ct.py``, ``test_detuned_resonator_just_inside_and_just_past_the_tolerance`` and ``test_miss_equal_to_the_tolerance_is_accepted``
     - An order-2 loop with optimal zeros whose resonator angles are stretched by 1 + 2.5e-7 misses by 0.79e-6 and must realise. Stretched by 1 + 3.8e-7 it misses by 1.19e-6 and must fail. A miss equal to the tolerance must realise.
   * - The signal power of the \|NTF\| SQNR taken as 20 ** (level / 10) / 2
     - ``tests/test_loop_report.py``, ``test_sqnr_of_the_linear_model_by_hand``
     - The design reads 73.175 dB, as does the closed-form integral of 16 sin^4(pi f) over the band. The change gives 71.37 dB.
   * - The NTF and STF plots swapped
     - ``tests/test_loop_report.py``, ``test_each_plot_shows_its_own_response``
     - Title and legend of every saved plot.
   * - The DC gain of the DT STF read with its numerator at z = 0.5
     - ``tests/test_loop_report.py``, ``test_unity_stf_dc_gain``
     - The unity STF has a DC gain of 1 for the DT prototype and the CT loop. The change gives 0.25.
   * - RC in ns doubled, the unity comparator coefficient taken from the wrong entry, or integrator rows numbered from 0
     - ``tests/test_loop_report.py``, ``test_table_rows_in_full``
     - The integrator 2 and comparator rows of the DT and CT tables and the DAC row of integrator 2 in the RC table are matched whole. A wrong comparator entry is caught when its value in the design differs from 1.
   * - The settling cycles left out of ``ideal.tone``
     - ``tests/test_ideal_model.py``, ``test_settling_cycles_run_ahead_of_the_record``
     - A tone of 64 settling and 64 recorded cycles must give exactly the last 64 bits and states of a 128-cycle run of the same tone.
   * - The default ``hold_s`` of ``ideal.Source`` changed from 0 to 1
     - ``tests/test_ideal_model.py``, ``test_ramp_without_a_hold_rises_from_the_start``
     - A ramp made without ``hold_s`` must rise from t = 0 in the rendered deck. The default is kept because the tone and pulse sources are built without that field.
   * - ``rin_ohm <= 0`` made ``<= 1``
     - ``tests/test_loop_settings.py``
     - An input resistor of 0.5 Ohm is read, and 0, -0.5 and a string fail.
   * - The centre term dropped from ``fft.bin_offset``
     - ``tests/test_fft.py``, ``test_bin_offset_of_a_tone_between_bins``
     - Tones at bins 51.3 and 50.7 read offsets of +0.300 and -0.300 from bin 51. The change gives 0.861.
   * - fs / 4 printed as the band limit, or the smallest bin named as the tone's bin
     - ``tests/test_fft.py``, ``test_band_and_centring_messages_in_full``
     - The band and centring messages are matched whole.
   * - Equal timestamps accepted by ``fft.read_record``
     - ``tests/test_fft.py``, ``test_repeated_time_fails_as_garbled``
     - The record ``tests/cases/repeated_time_record.txt`` repeats a time and must fail.

The draw's set of tests left out ``tests/test_ideal_model.py``, which catches three more changes of the ideal model, and ``tests/test_agreement.py`` was run on no copy, so neither counts in the score.

Mutation draw 4402
------------------

A second draw (random seed 4402) planted forty single-line changes in the sizing code, in ``simdeltaclock/bench/fft.py``, ``simdeltaclock/bench/sndr_run.py``, ``simdeltaclock/bench/logic.py`` and ``simdeltaclock/loop/ota.py``, one per copy, and ran the fast tests that import each changed module. It caught 25 of the 40. Each change below now has a test. Every test was run once with its change applied by hand, was seen failing, and passed again on the restored source. Changes in ``simdeltaclock/bench/sndr_run.py`` are not covered here, because that module is being rewritten. Like the first draw, this one gives a score and is not run in CI.

.. list-table::
   :header-rows: 1
   :widths: 24 30 38 8

   * - Change that survived
     - Test
     - What the test checks
     - Seen failing
   * - The kT/C term of ``sizing/budget.py`` taken as ``1 * kt / c1``
     - ``tests/test_budget.py::test_ktc_terms_by_hand``
     - Both kT/C terms at ff_hot against 2kT/C/OSR by hand, 1.7178e-10 V2 for C1 = 1 pF.
     - yes
   * - The cap_cmim side of ``passives.measure`` made 15 um instead of 30 um
     - ``tests/test_passives.py::test_corners_against_hand_calculation``
     - The capacitance at every corner against the hand value within 1 %, now with ``abs=0``. Without it the check passes on the change, because the default absolute tolerance of 1e-12 is as large as the capacitance.
     - yes
   * - ``> 0.5 * step`` made ``> 1.0 * step`` for the points below the balance point in ``sizing/linear_range.py``
     - ``tests/test_linear_range.py::test_two_points_below_the_balance_point``
     - A sweep with two points below the balance point, the nearer 0.55 step away, must give the compression point between them by hand. With the nearer 0.45 step away it must fail as an end of the sweep.
     - yes
   * - ``diff(frequency) <= 0`` made ``< 0`` in ``sizing/ota_noise.py``
     - ``tests/test_ota_noise.py::test_repeated_frequency_fails_as_garbled``
     - The spectrum ``tests/cases/spectrum_repeated_frequency.txt`` repeats one frequency and must fail. Without the repeated row it reads 20 nV/rtHz.
     - yes
   * - ``min(..., stop - 1)`` made ``min(..., stop)`` in ``Table.vgs_at``
     - ``tests/test_lut.py::test_gm_id_lookup_at_both_ends_of_the_curve``
     - On a made-up table whose gm/ID falls from VGS 0 to the last VGS point, the least gm/ID gives VGS 1.0 V and the greatest 0 V.
     - yes
   * - ``max(id_ - 1, 0)`` made ``max(id_ - 0, 0)`` in the VDS interpolation of ``Table.curve``
     - ``tests/test_lut.py::test_vds_interpolation_matches_the_whole_axis``
     - At VDS 0.42 V and 0.63 V on a made-up table that bends in VDS, the curve must equal a monotone cubic through every VDS point within 1e-12.
     - yes
   * - The probe voltage of ``sizing/logic.py`` made 5 mV instead of 10 mV
     - ``tests/test_logic.py::test_driver_deck_probes_with_ten_millivolts``
     - The driver deck puts 10 mV across each device and divides the same 10 mV, times the width, by the current.
     - yes
   * - ``SIGNAL_SIDE`` of ``bench/fft.py`` made 4 instead of 2
     - ``tests/test_fft.py::test_spur_beside_the_signal_bins_counts_as_noise``
     - A spur at -40 dBc 3 bins from the tone must give 40.79 dB, and one 4 bins away 40.00 dB, on either side of the tone.
     - yes
   * - The comparator deck's input made 0 mV, or its alternation ``k % 2`` made ``k % 1``
     - ``tests/test_logic.py::test_comparator_deck_alternates_one_millivolt``
     - The deck, rendered without a netlist, must drive +1 mV and -1 mV in turn over its 32 decisions.
     - yes
   * - ``> vdd / 2`` made ``> vdd / 4`` for r in the retime check
     - ``tests/test_logic.py::test_retime_bit_read_at_half_the_supply``
     - An r held at 0.49 VDD through a high bit counts as an error and at 0.51 VDD it does not. The reverse holds for a low bit.
     - yes
   * - The seed of the bit pattern made 254 instead of 0x7F
     - ``tests/test_logic.py::test_pattern_starts_from_all_ones``
     - The first 16 bits of the PRBS7 pattern must be 0000001000001100.
     - yes
   * - ``slow > fast`` made ``slow >= fast`` in ``loop/ota.py`` ``spread``
     - ``tests/test_loop_ota.py::test_spread_of_zero_is_accepted``
     - Equal low and high GBW must map at that GBW and measure both ends. A low end 1 Hz above the high end must fail.
     - yes
