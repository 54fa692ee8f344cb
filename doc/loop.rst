Modulator loop
==============

The modulator is a second-order continuous-time CIFB loop with a one-bit quantizer and an NRZ DAC, clocked at fs = 32 MHz for a 250 kHz band. The comparator samples the output of the second integrator on the rising edge of clk. A flip-flop retimes its decision on the falling edge, so the DAC pulse for bit y[n] runs from (n + 0.5) Ts to (n + 1.5) Ts. This half-sample excess loop delay (ELD) is compensated by a direct path k0 into the second integrator.

You can reproduce every figure on this page with ``simdeltaclock loop``. It reads ``design/spec.toml`` (or the file given with ``--spec``), prints the tables, and writes the plots of \|NTF\|, \|STF\| and \|RSTF\| against frequency to ``build/loop/ntf.png``, ``stf.png`` and ``rstf.png`` (or the folder given with ``--out``). The synthesis uses numpy and scipy only, and no delta-sigma toolbox.

Specification fields
--------------------

The loop is set by these fields of ``[modulator]``. A field that is missing, of the wrong type or outside its range stops the command with exit code 2 and a one-line message that names the field. The kit must be one that the project knows.

================  ============  ======================================================================
Field             Design        Allowed values
================  ============  ======================================================================
fs_hz, bw_hz      32e6, 250e3   bw_hz below fs_hz / 2, and OSR = fs_hz / (2 bw_hz) of at least 4
order             2             1 to 6
ntf_zeros         "dc"          "dc", or "optimal" for the zeros that minimise the in-band noise
ntf_max_gain      not set       above 1, the bound on the peak \|NTF\|, optional
stf               "filtering"   "filtering" or "unity"
eld_fraction      0.5           0 up to but not including 1, the DAC delay d in units of Ts
rin_ohm           100e3         above 0
quantizer_bits    1             1 or more
================  ============  ======================================================================

Without ``ntf_max_gain`` every NTF pole is placed at z = 0. With it, the poles are those of a Butterworth highpass whose cutoff is raised until the peak \|NTF\| equals the bound, as in Lee's criterion (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section II.2). The optimal zeros are the roots of the Legendre polynomial of the loop's order, scaled to the band edge.

Noise transfer function
-----------------------

The design uses NTF(z) = (1 - z^-1)^2 with both poles at z = 0. Lee's bound is not applied by default, because it costs SQNR in a second-order loop (``doc/design_review.rst``, finding R13).

===============================  =====================
Figure                           Value
===============================  =====================
OSR                              64
NTF zeros                        1, 1
NTF poles                        0, 0
Peak \|NTF\|                     4.0 (12.04 dB) at 16 MHz
SQNR at -6 dBFS, eq. (1.20)      79.2 dB
SQNR at -6 dBFS, from \|NTF\|    73.2 dB
===============================  =====================

The first SQNR figure comes from eq. (1.20) of Broadband Direct RF Digitization Receivers, section 1.3.4, with N = 1 and L = 2. The second integrates white quantization noise of a one-bit quantizer with levels of +-1 over the band, shaped by \|NTF\|^2. Note that eq. (1.20) counts the full scale of a one-bit quantizer as twice its level spacing, so it reads 6 dB above the linear model.

Discrete-time prototype
-----------------------

The CIFB prototype has delaying integrators, and its coefficients are solved so that its loop filter equals 1/NTF - 1. When the zeros are optimised, the second integrator of each resonator takes its neighbour's new value, which keeps the resonator poles on the unit circle. The two STF options follow Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.3.2. The unity STF uses b_i = a_i and b_3 = 1 into the comparator, and the filtering STF uses b_1 = a_1 with the other b set to 0.

===========  =====  =========  =============  =====  =====
Integrator   a      b, unity   b, filtering   c      g
===========  =====  =========  =============  =====  =====
1            1      1          1              1      0
2            2      2          0              1      0
comparator          1          0
===========  =====  =========  =============  =====  =====

Continuous-time loop and ELD compensation
-----------------------------------------

Each integrator of the CT loop has a gain of fs per unit coefficient, so x1' = fs (b1 u - a1 v) and x2' = fs (x1 - a2 v - k0 path). A second flip-flop re-samples the retimed bit on the next rising edge. The k0 resistors are driven by the retimed bit and by the inverse of the re-sampled bit, so together they carry y[n] - y[n-1] from (n + d) Ts to (n + 1) Ts and nothing from (n + 1) Ts to (n + 1 + d) Ts. For a single bit this is a pulse of k0 / (1 - d) from d Ts to Ts and its negative from (1 + d) Ts to 2 Ts. Its integral is k0 at Ts and returns to zero at 2 Ts, so it adds exactly k0 z^-1 to the sampled loop filter. A k0 path driven by y[n] and y[n-1] over a whole period would instead add (k0/2)(z^-1 + z^-2) and leave a closed-loop pole outside the unit circle (``doc/design_review.rst``, finding R1).

The CT coefficients are found by impulse-invariant mapping (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section II.2). The sampled response of the CT loop filter to one DAC pulse and one k0 pulse is computed exactly with matrix exponentials over the pulse intervals, and the n coefficients and k0 are solved so that its first n + 1 samples equal those of 1/NTF - 1. The command then compares 128 samples and fails if they differ by more than 1e-6 of the largest one.

The design row below is from ``simdeltaclock loop``. The row for d = 0 is from the same command with ``--spec`` pointing at a copy of ``design/spec.toml`` with ``eld_fraction = 0.0``.

=================  ======  ======  ======  ===================  ===================================
ELD d              a1      a2      k0      Samples matched      Largest closed-loop pole of CT loop
=================  ======  ======  ======  ===================  ===================================
0.5 Ts (design)    1.000   2.000   0.875   within 0             0.0000
0 Ts               1.000   1.500   0       within 4.4e-16       0.0000
=================  ======  ======  ======  ===================  ===================================

At d = 0 the mapping gives the NRZ coefficients 1 and 1.5 and no k0. At d = 0.5 each k0 resistor carries a pulse of 1.75, twice k0.

Resistors and capacitors
------------------------

A coefficient k in units of fs is realised by R C = 1 / (k fs) on the integrating capacitor of its integrator. The first path into each integrator takes R = Rin = 100 kOhm, which sets that integrator's capacitor, and the other resistors follow from it. The DAC, the k0 resistors and any resonator path subtract at the virtual ground. These values are for the design's filtering STF.

===========  ======================  ===========  ========  ========  ========
Integrator   Path                    Coefficient  RC (ns)   R (kOhm)  C (fF)
===========  ======================  ===========  ========  ========  ========
1            input                   1.00         31.250    100.000   312.50
1            DAC                     1.00         31.250    100.000   312.50
2            integrator 1            1.00         31.250    100.000   312.50
2            DAC                     2.00         15.625    50.000    312.50
2            k0, retimed bit         1.75         17.857    57.143    312.50
2            k0, re-sampled bit      1.75         17.857    57.143    312.50
===========  ======================  ===========  ========  ========  ========

These values are not scaled for the integrator swing. Below them the report prints the scaled loop: the swing of each integrator at every corner against the OTA's linear range, the corner that sets each scale factor, and the RC table of the scaled loop with the same Rin. The scaled loop's sampled pulse response must still equal 1/NTF - 1, and the report prints how closely it does. The values that are built, in whole rppd units and sized for noise, come from ``simdeltaclock size`` (``doc/sizing.rst``). Here ``rin_ohm`` only sets the scale of these two tables.

STF and RSTF
------------

The command reports the STF of the DT prototype and of the CT loop for both options. The CT STF for an input tone at f is L0(j 2 pi f) NTF(exp(j 2 pi f / fs)), where L0 is the CT filter from the input to the comparator before sampling. The out-of-band gain is the peak \|STF\| from BW to fs/2, and the RSTF is 1 - STF (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.1). Its in-band figure is the largest \|RSTF\| up to BW in dB, so a negative value is an attenuation.

==========  =====  ========  ===========================  ====================================
STF         Loop   DC gain   Out-of-band gain             Largest \|RSTF\| in band
==========  =====  ========  ===========================  ====================================
unity       DT     1.00000   0.000 dB, flat               below -200 dB (the STF is exactly 1)
unity       CT     1.00000   12.913 dB at 15.33 MHz       -26.177 dB at 250 kHz
filtering   DT     1.00000   0.000 dB, flat (z^-2)        -20.163 dB at 250 kHz
filtering   CT     1.00000   -0.002 dB at 250 kHz         -26.182 dB at 250 kHz
==========  =====  ========  ===========================  ====================================

With the half-sample delay, the unity STF of the CT loop attenuates the input in band no better than the filtering STF, and its out-of-band gain is 12.9 dB, which can overload the quantizer with an out-of-band signal. The design therefore keeps the filtering STF. With d = 0 the unity STF of the CT loop would reach -32.185 dB in band at an out-of-band gain of 12.195 dB.

Behavioural loop and stability check
------------------------------------

The behavioural loop (``simdeltaclock.loop.behave``) simulates the CT loop as the circuit builds it. The comparator samples x2 on the rising edge at n Ts. The DAC carries y[n-1] up to (n + d) Ts and y[n] after it, and the k0 resistors carry k0 / (1 - d) (y[n] - y[n-1]) from (n + d) Ts to (n + 1) Ts. Between these edges every input except the sine is constant, so the states are carried from edge to edge exactly with matrix exponentials. The sine generator is appended to the state equations as two more states, so the input is integrated exactly as well and needs no hold. A ramp holds its amplitude over each cycle. The DAC levels are +-1 and 0 dBFS is a sine of amplitude 1, because Rin equals Rdac. The largest \|x\| within each cycle is taken on eight points on each side of the DAC edge.

``behave.tone`` runs a coherent tone at tone_bin fs / cycles after 512 settling cycles, and ``behave.ramp`` raises the level linearly in dB from -8 to 0 dBFS with a tone at fs / 640 (50 kHz). The phase is that of the tone at the start of the settling cycles. These options model the circuit's errors, and every random draw has a fixed seed.

============  ==========================================================================================
Option        Effect
============  ==========================================================================================
rc_scale      every RC path coefficient, k0 included, is divided by it (0.81 and 1.21 are the RC corners)
dc_gain       OTA DC gain A0 in V/V, one for both or one per integrator, so an integrator leaks at sigma / A0 (eq. III.13)
gbw_hz        OTA GBW, one for both or one per integrator, so an integrator output follows through a pole at GBW + sigma with a gain of GBW / (GBW + sigma) (eq. III.14)
jitter_s      rms of a Gaussian offset on each DAC edge, returned per cycle in ``edges_s``
============  ==========================================================================================

Here sigma is the sum of the coefficients of all paths into the integrator, times fs, because every resistor loads the virtual ground. It is 2 fs for the first integrator and 6.5 fs for the second of the unscaled loop, where both k0 resistors count, and about 0.24 fs and 0.9 fs of the scaled loop that is built. The two equations are those of Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.2.1, applied one after the other with 1/RC replaced by sigma. The GBW is in rad/s in these equations. An entry of None leaves that integrator ideal.

Finite OTAs
-----------

The second OTA's closed-loop response sits in series with the a2 and k0 paths, so it adds delay to the loop that the
half-sample mapping does not see. Its output at the sampling edge lags the k0 pulse, the first sample of the pulse
response falls (by a fifth at 60 MHz on the scaled loop), and the closed-loop poles move out. ``simdeltaclock.loop.ota``
holds the tools for this:

=====================  ===============================================================================================
Function               Use
=====================  ===============================================================================================
``compensate``         a1, a2 and k0 solved so that the pulse response with the given OTAs matches 1/NTF - 1 on
                       samples 1 and 2 and on the step from sample 3 to 4, repeated until the OTA poles, which
                       follow the path loads, settle
``sndr``               mean SNDR of the behavioural loop over four phases at one RC and one pair of OTAs
``needs``, ``spread``  the least GBW and DC gain per OTA for a given loss, and the loss at both ends of a GBW spread
``corners``            the SNDR at each corner with that corner's RC, GBWs and DC gains
``quarter_tail``       the OTA and corner where a tail cut to a quarter costs most SNDR
=====================  ===============================================================================================

The solve points of ``compensate`` were chosen on the scaled loop with 60 MHz on both OTAs, by runs of the four-phase
SNDR at -6 dBFS made while the mapping was written, with scripts that are not kept in the repository. Exact on
samples 1 to 3, the slope of the sampled ramp came out 22 % high and the SQNR at RC 0.804 fell to 58.5 dB. Least
squares over 128 samples followed the large late samples and gave 67.3, 68.1 and 67.0 dB at RC 0.804, 1 and 1.232.
Samples 1 and 2 with the step from 3 to 4 gave 70.2, 69.8 and 68.8 dB. ``tests/test_loop_ota.py`` holds the mapping and the sweep to
these properties on a few points.

The sizing maps the loop at the geometric middle of each OTA's GBW over the corners (``doc/sizing.rst``). How much the
second OTA needs was found with ``doc/scripts/ota_gbw_study.py``, which pairs each corner's RC with both OTAs' GBW at
that corner (the first OTA at 74 MHz at tt, the second at the grid value, both moving with the corner as the sizing
predicts), maps at the middle, and averages 32 runs per point (four bins and eight phases) against the loop with ideal
OTAs at the same RC. Its worst corner, with the standard error of the loss:

======================  ============  ============  =============================
Second OTA's GBW at tt  Worst corner  Loss dB       Against the 1 dB limit
======================  ============  ============  =============================
60 MHz                  ff_hot        1.50 +- 0.17  above
80 MHz                  ff_hot        1.11 +- 0.17  above, by 0.6 standard errors
100 MHz                 ss_cold       0.75 +- 0.22  below, by 1.2 standard errors
125 MHz                 ff_hot        0.51 +- 0.14  below, by 3.4 standard errors
160 MHz                 ss_cold       0.29 +- 0.19  below
125 MHz, not mapped     ss_hot        3.66 +- 0.23  above
======================  ============  ============  =============================

The run took 107 s on five processes (``OMP_NUM_THREADS=1 python doc/scripts/ota_gbw_study.py``). Mapping with the
OTAs' response is worth 2 to 4 dB at four of the five corners. The second OTA's GBW at its slowest corner is 0.73
times its tt value, so the sizing asks for 73 MHz there, the 100 MHz row, with a 6 % margin for the sizing's own
error (``[modulator.ota2]`` of ``design/spec.toml``). At ff_cold the mapped loop beats the ideal one by 1 to 2 dB,
which is a more aggressive loop than the one synthesised, not a gain to count on.

``simdeltaclock size`` runs the loop as built with the predicted OTAs at every corner and adds the thermal noise of
the budget. Its run on the present design printed:

=========  ========  ==========  ==========  ========  =========  ===================  ===================
Corner     RC        GBW1 MHz    GBW2 MHz    SNDR dB   Ideal dB   First OTA's tail/4   Second OTA's tail/4
=========  ========  ==========  ==========  ========  =========  ===================  ===================
tt         +0.0 %    75.6        101.8       68.31     69.86      66.91                63.69
ss_hot     -17.3 %   55.8        79.9        66.99     69.30      65.27                63.22
ss_cold    +19.7 %   92.1        114.0       67.98     69.88      66.97                65.16
ff_hot     +23.2 %   55.6        77.7        66.50     70.58      64.90                61.61
ff_cold    -19.6 %   104.5       137.9       68.66     68.61      67.81                65.11
=========  ========  ==========  ==========  ========  =========  ===================  ===================

The SNDR holds the OTAs and the thermal noise, and the ideal column neither. The last two columns are the same run
with one OTA's tail cut to a quarter of its width, as the sizing predicts it: the first OTA's quarter tail mostly
raises its noise, the second's mostly lowers its GBW. The second costs most, 4.9 dB at ff_hot,
where it leaves 61.6 dB. That is the OTA and the corner that the fault of the next release is held to. A four-phase
figure scatters by about 0.2 to 0.3 dB, so the corner could as well be tt (4.6 dB).

The prediction takes a tail cut to a quarter of its width to carry a quarter of its current. The kit's NMOS
threshold rises as a finger narrows (``doc/ota.rst``), so the real quarter-width tail carries less than that, and
its OTA loses more GBW than predicted. The transistor-level run of the fault will show by how much.

SNDR and maximum stable input
-----------------------------

Every SNDR of the project comes from ``simdeltaclock.bench.fft``. The record must hold a power of two of samples with a coherent tone. Its mean is removed and reported on its own as the offset, and a Hann window is applied. The band runs from bin 3 to floor(BW N / fs), so the DC term and its window leakage are left out. The signal is the tone bin and two bins on each side, and harmonics count as noise. A tone off its bin is refused when its window skirt outside the five signal bins exceeds 1 % of the in-band noise, because that skirt would pass for noise. You can run the same definition on a wrdata file or a file with one value per line:

.. code-block:: sh

   python -m simdeltaclock.bench.fft record.txt --full-scale 0.6

It prints ``sndr_db``, ``signal_dbfs``, ``offset``, ``tone_bin``, ``first_bin`` and ``last_bin``, and exits with 1 and a message for an empty, garbled or non-coherent record.

The maximum stable input (MSA) is read from a ramp by ``simdeltaclock.bench.overload.msa``. A cycle is unstable when an integrator's peak leaves its bound or the output holds one value for more than 32 cycles. The MSA is the level of the first unstable cycle less 0.5 dB, or the last level less 0.5 dB when no cycle is unstable. No SNDR enters the verdict. For the ideal loop the bounds are 6 on x1 and 12 on x2, close to twice the peak swing of a -2 dBFS tone (3.1 and 6.7).

Stability check
---------------

``simdeltaclock loop --check`` checks the loop whose coefficients ``ct.realize`` hands to the circuit. It fails when the largest closed-loop pole of the linearised loop is on or outside the unit circle, or when the behavioural SQNR at -6 dBFS on 32768 points is not above 60 dB. The design gives about 70 dB, and the floor leaves room for the spread over the tone's phase and the RC corners. The last line is ``loop STABLE`` with the largest pole and the SQNR, or ``loop UNSTABLE`` with every reason, and the command then exits with 1.

Both checks are needed. With k0 negated the one-bit loop still runs bounded at -6 dBFS, but the linearised loop has a pole at \|z\| = 1.67. A k0 raised to 1.29 times its value puts a pole at \|z\| = 1.01 while the behavioural SQNR stays at 70 dB. The sign-off fault ``eld_sign`` plants this sign error with ``tests/faults/eld_sign.patch`` and expects the check to fail.

==========================================  ======================================================  ===================================================================================
Figure                                      Value                                                   Printed by
==========================================  ======================================================  ===================================================================================
SQNR at -6 dBFS, 32768 points, phase 0      70.7 dB, largest pole 0.0000                            ``simdeltaclock loop --check``
SQNR at -6 dBFS, four phases                68.6 to 70.7 dB, mean 69.9 dB                           ``tests/test_behave.py::test_sqnr_of_the_design_at_minus_6_dbfs``
SQNR at RC 0.81                             68.9 dB, largest pole 0.6256                            ``tests/test_stability.py::test_rc_corners_pass``
SQNR at RC 1.21                             70.4 dB, largest pole 0.3298                            ``tests/test_stability.py::test_rc_corners_pass``
SQNR with A0 = 100, with GBW = 48 MHz       63.5 dB, 65.1 dB                                        ``tests/test_behave.py::test_finite_gain_and_gbw_cost_sqnr``
SQNR with 100 ps rms edge jitter            54.9 dB, against 55.1 dB from the error charge          ``tests/test_behave.py::test_jitter_loss_matches_the_error_charge_estimate``
MSA of 200 ramps (seeds 1 to 200)           200 at -4 dBFS or above, lowest -1.23 dBFS (seed 182)   ``tests/test_overload.py::test_two_hundred_ramps_of_the_ideal_loop``
k0 negated                                  largest pole 1.6723, SQNR 54.8 dB, largest x2 18.7      ``tests/test_stability.py::test_flipped_eld_sign_fails_on_the_poles_though_its_run_stays_bounded``
==========================================  ======================================================  ===================================================================================

Ideal ngspice model
-------------------

The ideal model is the CT loop of this page built of ideal ngspice elements. It checks the behavioural loop against a circuit simulator that shares none of its code, and it sets the maximum time step of the transient benches (``doc/budget.rst``). ``simdeltaclock.loop.ideal`` renders ``templates/benches/ideal_loop.sp.j2`` from a ``Ct`` into a folder of its own under ``build/ideal`` and runs it with ``simdeltaclock.spice.run``. The model is used in tests only and is never a cell of the design.

Each integrator is a B-source current of fs times 1 pF per unit coefficient into 1 pF, so x1' = fs (b1 u - a1 v) and x2' = fs (x1 - a2 v - k0 path) hold with one volt as full scale. The comparator, the retiming flop and the re-sampling flop are XSPICE ``d_dff`` models, clocked by a ``d_osc`` whose duty cycle is d. The DAC and the held bit are ``dac_bridge`` outputs at +-1, and the k0 path is the term k0 / (1 - d) (held - dac) of the second integrator. The maximum step is the argument ``step_ns`` (3 ns by default).

==================  ================================  ==============================================
Block               Elements                          Timing
==================  ================================  ==============================================
clock               ``d_osc``, ``d_buffer`` copies    runs 10 ps early, each phase is a delayed copy
strobe              ``d_tff`` into ``dac_bridge``     time points at n Ts and n Ts + 1 ps
comparator          ``adc_bridge`` into ``d_dff``     reads x2 at n Ts, clocked at n Ts + 1.05 ps
retiming flop       ``d_dff``                         DAC edge starts at (n + d) Ts
re-sampling flop    ``d_dff``                         held bit edge starts at n Ts
DAC and held bit    ``dac_bridge``, 1 ps ramps        a copy delayed by 1 ps ends each ramp
integrators         B-source into 1 pF                gain of fs per unit coefficient
==================  ================================  ==============================================

The timing rests on four properties of ngspice 45, each found on this deck.

- An ``adc_bridge`` output changes only at analog time points, and a digital clock edge alone makes no time point. The strobe therefore places a time point at every rising edge, and the comparator flop is clocked after the bridged decision of x2(n Ts) has arrived.
- ``d_osc`` applies no output delay, and a ``d_dff`` output follows its clock by clk_delay + rise_delay. The oscillator runs 10 ps early, and every clock phase is a delayed copy of it.
- The step after a breakpoint is backward Euler. When that step ends on the end of a DAC ramp, the ramp integrates as a step at its start. A copy of each bit delayed by the ramp time places that time point, and the flops start each DAC edge at (n + d) Ts and each held bit edge at n Ts. A second strobe point 1 ps after each rising edge keeps the backward Euler step there short.
- A ``pulse`` clock source lost the breakpoint at the end of its rise in about 0.3 % of the cycles, whenever a time point fell a rounding error before the edge. The comparator then sampled 300 ps late, so the clock is a ``d_osc``.

The deck saves x1, x2 and the DAC output in a binary raw file, which ``ideal.read_raw`` reads. The bit of cycle n is the DAC output at (n + 1) Ts, the states are interpolated at n Ts, and the peaks are the largest \|x\| over the time points of each cycle. ``ideal.tone`` and ``ideal.ramp`` return the same ``Run`` as ``behave.tone`` and ``behave.ramp``, with the same phase at the start of 512 settling cycles and the flops starting at +1. The ideal ramp rises continuously in dB through the behavioural ramp's level at every rising edge, while the behavioural ramp holds its level over each cycle.

Agreement with the behavioural loop
-----------------------------------

A single bit into the model, with the DAC levels at 0 and 1 and the comparator driven by a bit pattern, gives the sampled responses below. Both are exact to rounding, because every input of the integrators is then piecewise constant.

==============================  ================================================  =============================================================================
Response, 16 rising edges       Ideal model                                       Printed by
==============================  ================================================  =============================================================================
k0 path alone                   0, 0.875000, then 0, largest error 1.7e-15        ``tests/test_ideal_model.py::test_k0_path_alone_adds_k0_z1``
DAC and k0 paths                0, 2, 3, ... 16, largest error 5.1e-9             ``tests/test_ideal_model.py::test_sampled_pulse_response_matches_the_ct_loop``
==============================  ================================================  =============================================================================

The closed-loop runs use a -6 dBFS tone at bin 51 of 32768 points and four starting phases, with the SQNR from ``fft.sndr``. The limit is 1 dB on the mean over the four phases. The figures below are printed by ``tests/test_agreement.py::test_sqnr_agrees_over_four_phases``.

==========  ================  ========================  ============
Phase       Behavioural loop  Ideal model, 3 ns step    Difference
==========  ================  ========================  ============
0           70.68 dB          70.06 dB                  -0.62 dB
pi/2        70.28 dB          70.28 dB                  +0.01 dB
pi          69.95 dB          69.42 dB                  -0.54 dB
3 pi/2      68.55 dB          68.52 dB                  -0.03 dB
mean        69.86 dB          69.57 dB                  -0.30 dB
==========  ================  ========================  ============

At a 3 ns step the trapezoidal rule integrates the sine with a small error, and x2 of the ideal model drifts from the behavioural x2 by a few 1e-6 per cycle. At phases 0 and pi the bit streams part after 642 cycles, and from there the two records are different runs of the same loop, so their SQNRs differ by as much as the SQNR varies with the phase. At phases pi/2 and 3 pi/2 only 4 and 20 of the 32768 bits differ. At a 0.5 ns step no more than 72 bits of any phase differ from the behavioural loop's, as printed by ``tests/test_agreement.py::test_three_ns_step_against_half_ns``.

The MSA is taken from a ramp of 16384 cycles from -8 to 0 dBFS at each of the four phases, judged by ``overload.msa`` with the ideal loop's bounds of 6 and 12. The MSA of each model is its lowest ramp, and the limit is 0.5 dB. The figures are printed by ``tests/test_agreement.py::test_maximum_stable_input_agrees``.

==========  ======================================  ======================================
Phase       Behavioural loop                        Ideal model, 3 ns step
==========  ======================================  ======================================
0           -1.01 dBFS (x2 reaches 12.1)            -1.00 dBFS (33 equal bits)
pi/2        -0.94 dBFS (x2 reaches 12.2)            -0.94 dBFS (x2 reaches 12.1)
pi          -1.01 dBFS (33 equal bits)              -1.02 dBFS (x2 reaches 12.1)
3 pi/2      -0.93 dBFS (33 equal bits)              -0.92 dBFS (33 equal bits)
MSA         -1.01 dBFS                              -1.02 dBFS
==========  ======================================  ======================================

Delay of the retiming and the DAC
---------------------------------

The DAC pulse does not start exactly Ts/2 after the sample. The retiming flip-flop, its output inverters and the DAC driver add a delay after the falling clock edge (``doc/design_review.rst``, finding R12). You can measure it with ``simdeltaclock logic``, which runs the retime bench (``templates/benches/retime.sp.j2``) at every corner: the clock buffer, both flip-flops and the DAC drivers of the modulator's netlist, with the kit's rppd loads of both integrators on the DAC nodes. The delay is taken from the clock's falling edge at vdd/2 to the crossing of (vrefp + vrefn) / 2 by dp and dn, and the k0 delay from the rising edge to the crossing by kp and kn, each the mean over every edge of a 64-bit pattern.

The command then builds the loop from the resistors and capacitors of ``design/modulator.toml`` (``simdeltaclock.loop.delay.from_design``), scales every RC by the corner's measured ratio, and runs the stability check of ``simdeltaclock loop --check`` on it without and with the corner's DAC delay. The delayed loop starts the DAC pulse and the k0 pulse at Ts/2 plus the delay, keeps the k0 resistors' pulse height and keeps the end of the k0 pulse on the rising edge. The circuit ends the k0 pulse the k0 delay after the rising edge, so its k0 pulse is short of Ts/2 only by the difference of the two delays, at most 0.15 ns, while the model's is short by the whole DAC delay. The check is therefore the harder of the two.

The table is from ``simdeltaclock logic`` on the design of this page's commit, with ideal OTAs. The SQNR is one run of 32768 points at a single phase.

=======  =======  ======  =====  ============  ==========  =======  ==========
Corner   RC       DAC ns  k0 ns  Largest pole  With delay  SQNR dB  With delay
=======  =======  ======  =====  ============  ==========  =======  ==========
tt       +0.0 %   0.44    0.37   0.9709        0.9713      70.77    70.93
ss_hot   -17.3 %  0.67    0.56   0.9723        0.9733      71.79    70.55
ss_cold  +19.7 %  0.73    0.58   0.9716        0.9721      68.96    69.86
ff_hot   +23.2 %  0.32    0.28   0.9718        0.9720      69.06    69.29
ff_cold  -19.6 %  0.30    0.26   0.9727        0.9732      70.70    70.37
=======  =======  ======  =====  ============  ==========  =======  ==========

The delay is 0.30 to 0.73 ns, 1 to 2.3 % of Ts, and moves the largest closed-loop pole by at most 0.0010. The SQNR of a single run moves by up to 1.2 dB either way, which is the spread between runs whose bit streams part, as in the agreement section above, and not a loss. The mapping therefore keeps the half-sample delay. The delay is measured on the schematic netlist, because the comparator, flip-flops and DAC are not laid out yet; the extracted netlist's delay waits for the layout.
