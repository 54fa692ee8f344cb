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
