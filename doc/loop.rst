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

These values are not yet scaled for the integrator swing or sized for noise. That is done by the sizing step (``sizing:integrator_rc`` in ``signoff/pending``).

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
dc_gain       OTA DC gain A0 in V/V, so each integrator leaks at sigma / A0 (eq. III.13)
gbw_hz        OTA GBW, so each integrator output follows through a pole at GBW + sigma with a gain of GBW / (GBW + sigma) (eq. III.14)
jitter_s      rms of a Gaussian offset on each DAC edge, returned per cycle in ``edges_s``
============  ==========================================================================================

Here sigma is the sum of the coefficients of all paths into the integrator, times fs, because every resistor loads the virtual ground. It is 2 fs for the first integrator and 6.5 fs for the second, where both k0 resistors count. The two equations are those of Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.2.1, applied one after the other with 1/RC replaced by sigma. The GBW is in rad/s in these equations.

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
