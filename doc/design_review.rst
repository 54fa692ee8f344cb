Design review findings
======================

Two readings of the plan and the specification, one before any design work and one after, found the cases below. This page keeps every finding with its fix and the test or run that covers it. Where that test or run is not built yet, the finding has its own row in ``signoff/pending``.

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
R12    minor     The flip-flop and DAC inverter add 0.1 to 0.3 ns to the Ts/2 delay.         Delay taken from the extracted netlist                         pending ``review:R12``
R13    minor     Lee's criterion costs about 2.7 dB of SQNR.                                 (1 - z^-1)^2 by default, bounded NTF as an option              ``tests/test_loop_ntf.py``
R14    minor     rppd rises at hot and wcs, so resistor noise takes 62 % of the budget at    Noise budget at every corner                                   pending ``review:R14``
                 ff_hot.
R15    minor     The jitter relation misses the factor 2 of both sidebands and the aliased   sigma_phi^2 = 2 x integral of L(f), floor folded with the      pending ``review:R15``
                 wideband floor.                                                             clock-path bandwidth
R16    minor     ngspice 45 exits 0 after a failed measure and an OSDI load error.           The runner fails on error lines and failed measures            ``tests/test_spice.py``
R17    minor     The flipped ELD sign stays bounded at 56 dB, so a bounded-run check         Pole check and SQNR floor together                             ``tests/test_stability.py``, fault
                 misses it.                                                                                                                                 ``eld_sign``
R18    minor     The quarter-tail fault acts through GBW, so whether it is caught depends    Behavioural sweep of SNDR against GBW before the fault is      pending ``review:R18``
                 on the GBW margin.                                                          relied on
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
