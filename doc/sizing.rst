Sizing of the integrators and the OTAs
======================================

``simdeltaclock size`` turns the synthesised loop into both OTAs and the resistors and capacitors of both integrators,
and writes them into ``design/modulator.toml``. It sizes each OTA from the gm/ID tables for the load that its
integrator gives it (``doc/ota.rst``), scales each integrator's output so that its peak swing stays at 70 % of its own
OTA's linear output range at every corner, maps the loop with each OTA's closed-loop response, chooses Rin = Rdac from
the in-band noise budget, and sets every other resistor as a whole number of unit rppd segments. Each step depends on
the others, so the command repeats them until the file stops changing (two passes of the OTAs on the committed
design). Last, it sizes the comparator, the flip-flops, the clock buffer, the DAC drivers and the bias mirror by the
rules of ``[modulator.logic]`` (``doc/modulator.rst``). You run it after a change of ``design/spec.toml``, and commit
the file that it writes. A test regenerates
the file and fails if the committed one differs. It takes about 2 to 2.5 minutes on 8 cores.

The settings of the integrators are in ``[modulator.sizing]`` of ``design/spec.toml``, and those of each OTA in
``[modulator.ota1]`` and ``[modulator.ota2]``:

========================  =======  ==========================================================================
Field                     Value    Meaning
========================  =======  ==========================================================================
resistor_w_um             2.0      width of the unit rppd segment (``b = 0``)
resistor_l_um             20.0     length of the unit segment
swing_share               0.7      peak swing of each integrator as a share of its OTA's linear range
noise_level_dbfs          -6       level of the tone that the noise target refers to
noise_target_db           -70      in-band thermal noise below that tone, at the worst corner
resistor_noise_share      0.5      largest share of the target that Rin and Rdac may take at any corner
ota2_noise_share          0.05     share of the target left for the second OTA
wiring_pf                 0.2      load of each integrator output besides the next stage's resistors
========================  =======  ==========================================================================

Every figure on this page comes from ``simdeltaclock size`` on the commit that wrote the present
``design/modulator.toml``, unless it names another run. ``simdeltaclock loop`` prints the swing table again from the
committed design.

Corner values
-------------

The tool measures one unit rppd segment and one 30 x 30 um cap_cmim with ngspice at every corner
(``simdeltaclock.sizing.passives``). The RC product of the loop follows their product. The test
``tests/test_passives.py`` compares both with a hand calculation from the kit's model cards within 1 %.

=========  ==========  =======  =======  ========  ==========  ========  ==========  ========
Corner     Unit ohm    R        C        RC        ota1 V      Gain      ota2 V      Gain
=========  ==========  =======  =======  ========  ==========  ========  ==========  ========
tt         2619.5      +0.0 %   +0.0 %   +0.0 %    0.493       239       0.591       455
ss_hot     2405.5      -8.2 %   -9.9 %   -17.3 %   0.627       151       0.645       303
ss_cold    2852.9      +8.9 %   +9.9 %   +19.7 %   0.481       250       0.600       431
ff_hot     2933.0      +12.0 %  +10.0 %  +23.2 %   0.539       209       0.600       462
ff_cold    2341.0      -10.6 %  -10.0 %  -19.6 %   0.407       352       0.558       652
=========  ==========  =======  =======  ========  ==========  ========  ==========  ========

Note that the smallest RC is at ff_cold and the largest at ff_hot, not at ss_hot and ss_cold. The modulator's corner
table pairs bcs with -40 C at ff_cold and wcs with 125 C at ff_hot, so rppd's temperature coefficient adds to the
resistor corner there.

Each range is the OTA's linear output range, differential, from an open-loop ``.dc`` sweep of the OTA with its own
load (``templates/benches/ota_dc.sp.j2``): the coupling resistor to vcm for ota1, and no resistor for ota2. It is the
smaller of the two outputs at which the transfer curve falls 1 dB below the straight line of its small-signal gain.
The gain is the small-signal gain at the balance point. The first OTA's range is taken with the smallest coupling
resistor that the passes met (``range_load_ohm`` in the design file), because in whole units the resistor and the
range can otherwise flip between two neighbours for ever. Today both are 18.3 kOhm.

State scaling
-------------

Every RC moves together, so the swing grows as RC shrinks. The tool runs the behavioural loop at each corner's own
RC with a -3.5 dBFS tone for 8192 cycles, at bins 13 and 61 (about 51 and 238 kHz) and four phases each, and takes the
largest output of each integrator. The MSA picker subtracts 0.5 dB from the level where a swing first leaves its
bound, so -3.5 dBFS covers the -4 dBFS of the specification. Each integrator's output is then divided by the factor
that brings its tightest corner to 70 % of that corner's range. Every path into the integrator is divided by the
factor and every path out of it multiplied by it, so the sampled pulse response stays 1/NTF - 1 and the bit stream is
unchanged (within 1e-9 in ``tests/test_scaling.py``).

=========  ========  =========  =========  =========  =========
Corner     RC        x1 V       x1 %       x2 V       x2 %
=========  ========  =========  =========  =========  =========
tt         +0.0 %    0.210      42.5       0.196      33.2
ss_hot     -17.3 %   0.252      40.2       0.333      51.6
ss_cold    +19.7 %   0.169      35.1       0.145      24.3
ff_hot     +23.2 %   0.166      30.9       0.141      23.4
ff_cold    -19.6 %   0.285      70.0       0.391      70.0
=========  ========  =========  =========  =========  =========

The swings are differential peaks after scaling. ff_cold sets both factors, 8.869 for the first integrator and
17.740 for the second.

You can check the second factor by hand. At ff_cold the unscaled second integrator peaks at 11.551 times full scale,
and full scale is 0.6 V differential, so it would swing 6.931 V. Seventy percent of the second OTA's 0.558 V range is
0.3906 V, and 6.931 / 0.3906 = 17.74.

Mapping with the OTAs
---------------------

The second OTA's finite GBW delays the a2 and k0 paths, which the half-sample mapping does not see. The tool
therefore maps the scaled loop again with each OTA's response at the geometric middle of its GBW over the corners
(``simdeltaclock.loop.ota.compensate``), and sizes the resistors from that loop. Today the middles are 76.2 and
103.5 MHz, and the mapping raises a1 from 0.1128 to 0.1195, a2 from 0.1127 to 0.1181 and k0 from 0.0493 to 0.0658.
``doc/loop.rst`` shows what this buys and how the second OTA's GBW was chosen.

Resistors and capacitors
------------------------

Rin and Rdac take the same number of units, so full scale stays (vrefp - vrefn) Rin / Rdac = 0.6 V. Their noise,
16 kTR over the band, may take half of the noise target at the worst corner, which is ff_hot (125 C and the resistor
at +12 %). That allows 35 units, 91.7 kOhm at tt. C1 follows from a1 / k1 = 1 / (Rin C1 fs).

In the second integrator, the path with the smallest coefficient takes between 80 % and 100 % of the input
resistor's units, whichever count gives the smallest largest coefficient error, so no resistor exceeds Rin. Every
capacitor is drawn as a square cap_cmim and set between the values that its rounded paths ask.

===========  =====================  ============  =====  ========  ========  =======  ========
Integrator   Path                   Coefficient   Units  R kOhm    Error     C pF     Side um
===========  =====================  ============  =====  ========  ========  =======  ========
1            input                  0.11952       35     91.682    -0.01 %   2.8519   43.55
1            DAC                    0.11952       35     91.682    -0.01 %   2.8519   43.55
2            integrator 1           0.49994       7      18.336    +0.75 %   3.3834   47.44
2            DAC                    0.11807       30     78.585    -0.45 %   3.3834   47.44
2            k0, retimed bit        0.13154       27     70.726    -0.72 %   3.3834   47.44
2            k0, re-sampled bit     0.13154       27     70.726    -0.72 %   3.3834   47.44
===========  =====================  ============  =====  ========  ========  =======  ========

With the OTAs at their middle GBW, the loop built from these values has its largest closed-loop pole at 0.627. With
ideal OTAs its behavioural SQNR at -6 dBFS is 71.26 dB (32768 cycles, mean of four phases), against 69.86 dB for the
loop as synthesised. ``doc/loop.rst`` gives the SNDR with the OTAs at every corner.

Noise budget
------------

The target is 70 dB below a -6 dBFS tone, 4.521e-9 V2 differential in the 250 kHz band, or 134.5 nV/rtHz. The tool
refers every source to the input at each corner's temperature and resistance:

- Rin and Rdac of both sides give 8 kT Rin + 8 kT Rin^2 / Rdac.
- The first OTA's input noise sees a noise gain of 1 + Rin / Rdac = 2.
- The second integrator's resistors and OTA are referred to the first integrator's output and divided by its gain
  1 / (2 pi f Rin C1), so their density is weighted by (2 pi Rin C1)^2 BW^2 / 3 over the band. Its OTA is given 5 %
  of the target.
- kT/C of each capacitor over the OSR is shown for comparison. It is not added, because the resistors' noise already
  carries it in a continuous-time integrator.

=========  ======  =========  ===========  ==============  ==============  ==============  ==============  ======  ======
Corner     Temp C  Rin+Rdac   Integ. 2     OTA1 left       OTA1 .noise     OTA1 tables     OTA2 left       kT/C1   kT/C2
=========  ======  =========  ===========  ==============  ==============  ==============  ==============  ======  ======
tt         27      33.6 %     5.3 %        52.5 nV/rtHz    28.5 nV/rtHz    28.4 nV/rtHz    72.4 nV/rtHz    1.0 %   0.8 %
ss_hot     125     40.9 %     5.3 %        49.3 nV/rtHz    38.4 nV/rtHz    37.7 nV/rtHz    87.5 nV/rtHz    1.5 %   1.2 %
ss_cold    -40     28.4 %     5.4 %        54.7 nV/rtHz    24.1 nV/rtHz    24.2 nV/rtHz    60.5 nV/rtHz    0.7 %   0.6 %
ff_hot     125     49.9 %     5.7 %        44.8 nV/rtHz    36.0 nV/rtHz    35.5 nV/rtHz    58.8 nV/rtHz    1.2 %   1.0 %
ff_cold    -40     23.3 %     5.1 %        56.9 nV/rtHz    21.9 nV/rtHz    22.2 nV/rtHz    90.0 nV/rtHz    0.9 %   0.7 %
=========  ======  =========  ===========  ==============  ==============  ==============  ==============  ======  ======

The OTA densities are differential at the OTA's input, rms over the band from bin 3 of an 8192-point record
(11.7 kHz) to 250 kHz. "OTA1 .noise" is ``.noise`` of the sized OTA in its bench, flicker noise included
(``simdeltaclock.sizing.ota_noise``), and "OTA1 tables" the sizing's prediction. The command fails if the prediction
exceeds what the budget leaves at any corner. ff_hot sets Rin and leaves the first OTA the least noise, and the OTA
keeps 8.8 nV/rtHz of margin there.

The test ``tests/test_budget.py::test_resistor_noise_against_noise_analysis`` checks the resistor term with a second
simulation. It runs ``.noise`` of the first integrator at ff_hot, with its 35-unit rppd strings and a noiseless ideal
amplifier, and compares the input-referred density at 10 kHz and 250 kHz with 16 kTR at the corner's resistance. Both
agree within 0.001 dB.

gm/ID tables
------------

``simdeltaclock lut`` builds the gm/ID tables that the OTA sizing uses. Each table is one ngspice DC sweep of sg13_lv_nmos or sg13_lv_pmos, 10 um wide, at one process (tt, ss, ff) and temperature (-40, 27, 125 C), 18 tables in all. They live in ``build/lut/`` and are not committed. ``make`` and CI build them, and a table is kept while the key stored in it (a hash of the model files, the OSDI file and the sweep settings) still matches.

==========  ===============================================================================
Axis        Grid
==========  ===============================================================================
L           0.13, 0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8 and 4 um
VGS         0 to 1.325 V in 25 mV steps (magnitudes for the PMOS)
VDS         0 to 1.35 V in 50 mV steps
VSB         0, 0.2 and 0.4 V
==========  ===============================================================================

The tables hold id, gm, gds, gmb, vth and vdsat, the capacitances cgg, cgd and cdd with their overlap and junction parts, and the drain noise densities sid (white, A2/Hz) and sfl (flicker at 1 Hz, A2/Hz). A lookup takes one call and interpolates between grid points, for example:

.. code-block:: python

   from simdeltaclock.sizing import lut

   lut.lookup("nmos", "id/w", l=2.0, vds=0.3, corner="ss", temp=125, gm_id=15)
   lut.lookup("pmos", "gm/gds", l=1.0, vds=0.4, corner="tt", temp=27, vgs=0.6)

A point outside any axis, or a gm/ID that the curve does not reach, raises an error that names the axis and its range. Nothing is extrapolated. ``tests/test_lut.py`` compares on-grid points with ``.op``, ``.ac`` and ``.noise`` of the same device (id and gm within 1 %) and off-grid points with ``.op`` (within 3 %). Between lengths the tables interpolate a cubic spline of the logarithm against log L. Below about 0.1 V of VDS in weak inversion the interpolation is off by a few percent (8.8 % for a 0.14 um PMOS at 25 mV), so bias points there must be checked with ``.op``.
