OTA of the first integrator
===========================

The OTA is a fully differential two-stage Miller amplifier. An NMOS pair (xm1, xm2) with a tail current source (xmt) drives PMOS loads (xm3, xm4), and PMOS common-source stages (xm6a, xm6b) with NMOS current sinks (xm7a, xm7b) drive the outputs. Each side is compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor. The common-mode feedback is continuous-time: two NMOS pairs compare each output with vcm, and their summed current sets the gate of the first-stage loads through the diode xmd1. Every current is mirrored from the ``ibias`` pin, which sinks 10 uA into the diode xmb.

The input pair is NMOS because every virtual ground sits at vcm = 0.6 V, which leaves a PMOS pair no headroom for its tail at 1.08 V and -40 C.

Ports
-----

============  =========  ==============================================
Port          Direction  Description
============  =========  ==============================================
inp, inn      input      virtual grounds of the integrator
outp, outn    output     integrator outputs, common mode held at vcm
vcm           input      common-mode reference, 0.6 V
ibias         input      bias current, 10 uA sunk into the cell
vdd, vss      supply     1.08 to 1.32 V, vss taps the substrate
============  =========  ==============================================

A rise of inp raises outp.

Requirements
------------

The first reference thesis (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.5) asks for at least 40 dB of DC gain and a gain-bandwidth of 2 pi fs in rad/s. The project asks for more bandwidth: a unity-gain frequency of at least 1.5 fs (48 MHz), a DC gain of at least 40 dB and a phase margin of at least 60 degrees, at every corner, with the first integrator's own load. These are the rows ``ota_dc_gain``, ``ota_gbw`` and ``ota_phase_margin`` of ``signoff/modulator.toml``.

The load in the bench is that of the first integrator: Rin = Rdac = 100 kOhm from each virtual ground, C1 = 1 pF from each output back to its virtual ground, 0.2 pF of wiring and next-stage capacitance, and the 100 kOhm coupling resistor of the second integrator at each output.

Hand calculation
----------------

The sizes in ``design/modulator.toml`` come from this calculation. The gm/ID tables of the sizing tool will replace it.

1. The tail carries 20 uA, so each input device carries 10 uA. Each side is two units of 5/2 um (W/L = 5 in all). Near weak inversion gm/ID is about 15 /V, so gm1 is about 150 uS.
2. The Miller capacitor sets the unity-gain frequency, GBW = gm1 / (2 pi Cc). At 125 C gm/ID falls by about a quarter, and cap_cmim at wcs is about 10 % larger, so the typical GBW is set near twice the 48 MHz bound. A 12 x 12 um cap_cmim gives Cc = 144 um2 x 1.5 fF/um2 + 48 um x 0.19 fF/um = 0.225 pF, and GBW = 150 uS / (2 pi 0.225 pF) = 106 MHz.
3. The second pole is gm6 / CL. The output sees 0.2 pF of load, C1 in series with the virtual ground's capacitance (about 0.1 pF), the drain capacitances and the common-mode sense gates, about 0.35 pF in all. For 60 degrees the second pole must lie at about 2.2 GBW, so gm6 >= 2 pi x 2.2 x 106 MHz x 0.35 pF = 510 uS. Each second stage carries 55 uA (mirror ratio 5.5 from the 10 uA diode), and the 40/0.5 um PMOS gives about 700 uS.
4. The nulling resistor is set to about 3/gm6, so the Miller zero moves into the left half plane and adds phase. An rppd of 0.5 x 8 um is 16 squares at 260 Ohm, about 4.2 kOhm with its heads.
5. The DC gain is (gm1 / (gds1 + gds3)) (gm6 / (gds6 + gds7 + 1/Rnext)). The .op at tt gives gm1 = 144 uS, gds1 + gds3 = 5.3 uS, gm6 = 715 uS and gds6 + gds7 + 10 uS = 35 uS, so A0 = 27 x 20, or 54.7 dB.
6. The common-mode sense pairs run with a larger overdrive (2/2 um at 2.5 uA), so their summed current stays linear over the output swing. The loop through them is about seven times slower than the differential loop, because their gm and the mirror ratio of 2 give about 35 uS against gm1.

The supply current is 20 uA in the tail, 2 x 55 uA in the second stages, 10 uA in the common-mode pairs and 10 uA in the bias diode, about 150 uA.

Results
-------

The run ``signoff sim signoff/modulator.toml ota --schematic`` on the schematic gave:

========  ==========  ========  ================  ============  ==================
Corner    DC gain dB  GBW MHz   Phase margin deg  Current uA    Noise nV/rtHz 100k
========  ==========  ========  ================  ============  ==================
tt        54.9        90.5      73.8              150.0         38.4
ss_hot    51.6        69.2      68.7              148.4         51.8
ss_cold   54.6        104.8     80.3              146.0         32.3
ff_hot    54.2        65.5      78.2              153.7         49.0
ff_cold   57.5        129.3     67.3              152.5         29.8
========  ==========  ========  ================  ============  ==================

The noise is the differential input-referred density at 100 kHz, flicker included. At 49 to 52 nV/rtHz at the hot corners it is above the roughly 39 nV/rtHz that the modulator's noise budget leaves the first OTA at ff_hot. The input pair and the loads must grow in area for flicker noise when the sizing tool sizes them from .noise, which is the open row ``sizing:ota_gbw`` of ``signoff/pending``.
