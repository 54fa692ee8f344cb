OTA of the first integrator
===========================

The OTA is a fully differential two-stage Miller amplifier. An NMOS pair (xm1, xm2) with a tail current source (xmt) drives PMOS loads, and PMOS common-source stages (xm6a, xm6b) with NMOS current sinks (xm7a, xm7b) drive the outputs. Each side is compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor. Every current is mirrored from the ``ibias`` pin, which sinks 10 uA into the diode xmb.

Each first-stage load is split in two. The long device xm3 (xm4) carries about two thirds of the current from a fixed gate bias (pbias, from xmnb and the diode xmpb). The short device xm3c (xm4c) carries the rest and is driven by the common-mode feedback. Two NMOS pairs compare each output with vcm, and their summed current sets the gate of the trim devices through the diode xmd1. The long fixed loads keep the flicker noise low, and the short trim devices keep the pole at the feedback node well above the common-mode loop's crossover. With the whole load on the feedback node, that pole sat near 5 MHz and the common-mode phase margin fell to between 0 and 21 degrees.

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

The first reference thesis (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.5) asks for at least 40 dB of DC gain and a gain-bandwidth of 2 pi fs in rad/s. The project asks for more bandwidth. These rows of ``signoff/modulator.toml`` must hold at every corner on the extracted netlist, with the first integrator's own load:

=======================  ===============  ====================================================
Row                      Limit            Figure
=======================  ===============  ====================================================
ota_dc_gain              >= 40 dB         open-loop differential gain at 100 Hz
ota_gbw                  >= 48 MHz        unity-gain frequency of the open-loop gain (1.5 fs)
ota_phase_margin         >= 60 deg        phase margin of the integrator's loop gain
ota_cm_phase_margin      >= 60 deg        phase margin of the common-mode loop
ota_cm_offset            -50 to 50 mV     output common mode against vcm
=======================  ===============  ====================================================

The testbench (``templates/benches/ota.sp.j2``) places the OTA in the first integrator with the values that ``simdeltaclock size`` writes into ``design/modulator.toml`` (``doc/sizing.rst``): Rin = Rdac = 91.7 kOhm from each virtual ground, C1 = 3.48 pF from each output back to its virtual ground, 0.2 pF of wiring at each output, and the 15.7 kOhm coupling resistor of the second integrator from each output to vcm. A 10 MOhm resistor across each C1 closes the loop at DC. The loop is opened at the OTA's gates by 1 kH inductors, so the open-loop gain and the loop gain are read in one .ac run. With a low DC gain the 10 MOhm resistors keep the loop gain below 0 dB at the lowest frequencies, so it crosses 0 dB once on the way up, and the phase margin is read at its last crossing. The common-mode loop gain T comes from the response H of the output common mode to the vcm pin alone, as T = H / (1 - H), so no node inside the cell has to be opened. The input noise density is read at 100 kHz from .noise.

Hand calculation
----------------

The OTA's sizes in ``design/modulator.toml`` come from this calculation, which was made for the first bench's load (Rin = Rdac = 100 kOhm, C1 = 1 pF and a 100 kOhm coupling resistor). The gm/ID tables of the sizing tool will replace it.

1. The tail carries 20 uA, so each input device carries 10 uA. Each side is two units of 8/2 um. Near weak inversion gm/ID is about 17 /V, so gm1 is about 170 uS (the .op at tt gives 2 x 85 uS).
2. The Miller capacitor sets the unity-gain frequency, GBW = gm1 / (2 pi Cc). At 125 C gm/ID falls by about a quarter, and cap_cmim at wcs is about 10 % larger, so the typical GBW is set near 1.8 times the 48 MHz bound. A 14 x 14 um cap_cmim gives Cc = 196 um2 x 1.5 fF/um2 + 56 um x 0.04 fF/um = 0.296 pF, and GBW = 170 uS / (2 pi 0.296 pF) = 91 MHz. (The calculation first took 0.19 fF/um for the perimeter, 0.305 pF. The kit's cmim_core model has 0.04 fF/um.)
3. The second pole is gm6 / CL. The output sees 0.2 pF of load, C1 in series with the virtual ground's capacitance (about 0.15 pF), the drain capacitances and the common-mode sense gates, about 0.4 pF in all. For 60 degrees the second pole must lie at about 2.2 GBW, so gm6 >= 2 pi x 2.2 x 89 MHz x 0.4 pF = 490 uS. Each second stage carries 55 uA (mirror ratio 5 from the 10 uA diode, plus channel-length modulation at its higher VDS), and the 40/0.5 um PMOS gives 715 uS.
4. The nulling resistor is set to about 3/gm6, so the Miller zero moves into the left half plane and adds phase. An rppd of 0.5 x 8 um is 16 squares at 260 Ohm, about 4.2 kOhm with its heads.
5. The DC gain is (gm1 / (gds1 + gds3 + gds3c)) (gm6 / (gds6 + gds7 + 1/Rnext)). The .op at tt gives 170 uS / 5.9 uS = 29 and 715 uS / 34.8 uS = 20.5, so A0 = 595, or 55.5 dB, against 55.4 dB from .ac.
6. The common-mode sense pairs (4/1 um at 2.5 uA each) feed the diode xmd1 (12/1 um at 5 uA), and the trim devices (8/1 um) mirror two thirds of it, about 3.3 uA per side. The fixed loads (11.5/4 um) take the other 6.5 uA. Their ratio to xmpb was set from the .op, because the NMOS mirrors off ibias carry about 10 % more than their width ratio at their higher VDS. The common-mode loop crosses over at about gm_cm x 2/3 / (2 pi Cc) = 51 uS x 0.67 / (2 pi 0.305 pF) = 18 MHz, and the pole at the feedback node lies at about gm_d1 / C = 77 uS / (2 pi 0.15 pF) = 80 MHz.
7. Headroom decides the pair and tail sizes. At ss, 125 C, every mirror off ibias has a VDSsat of about 0.2 V. The 8/2 input units and the 4/1 common-mode pairs keep their sources high enough that the tails xmt, xmta and xmtb keep more than 50 mV above VDSsat (``simdeltaclock headroom``).

The supply current is 20 uA in the tail, 2 x 55 uA in the second stages, 10 uA in the common-mode pairs, 5 uA in the pbias branch and 10 uA in the bias diode, about 155 uA.

Results
-------

The run ``signoff run signoff/modulator.toml`` simulated the ota bench on the netlist that Magic extracted from the layout (``doc/layout.rst``), with the sized load, and ``signoff sim signoff/modulator.toml ota --corner CORNER`` printed the current and the noise of the same runs:

========  ==========  ========  ================  ===========  =========  ==========  ==================
Corner    DC gain dB  GBW MHz   Phase margin deg  CM PM deg    CM mV      Current uA  Noise nV/rtHz 100k
========  ==========  ========  ================  ===========  =========  ==========  ==================
tt        47.4        74.4      80.4              76.9         1.8        156.5       24.9
ss_hot    43.3        55.5      74.6              78.1         18.3       159.4       34.0
ss_cold   47.8        89.5      87.2              79.5         3.3        152.6       20.9
ff_hot    45.9        52.5      83.5              80.1         3.9        161.1       31.8
ff_cold   50.8        110.2     75.2              70.6         -9.0       158.6       18.9
========  ==========  ========  ================  ===========  =========  ==========  ==================

The noise is the differential input-referred density at 100 kHz, flicker included. Over the band, the rms density is 20.2 to 36.1 nV/rtHz, and the noise budget leaves the first OTA 44.7 to 56.9 nV/rtHz (``doc/sizing.rst``).

The 15.7 kOhm coupling resistor lowered the DC gain by 7 to 9 dB and the GBW by 7 to 14 MHz against the first bench's 100 kOhm load, and every row still holds.

The same run simulated 30 mismatch seeds at tt. The phase margin stayed between 79.9 and 80.8 degrees, and the output common mode between -38.4 and +21.6 mV, so the row ``ota_cm_offset_mismatch`` (+-50 mV) is met. With the first bench's 100 kOhm load it spread from -83.3 to +33.5 mV and missed on one seed. The coupling resistors to vcm now pull the output common mode toward vcm. The specification holds this row at tt only. The runs of ``signoff sim`` above also drew 30 seeds at each other corner, and there the common mode reached -54.6 mV at ss_cold and -111.3 mV at ff_cold, which would cost output range on one side.

The common mode follows the current balance of the first stage, because the trim devices correct it with only about 28 uS. The run ``signoff sim signoff/modulator.toml ota --schematic --samples 30 --corner tt`` on the first bench, with the currents of the bias devices printed, gave 35.6 mV per uA of CMFB diode current and showed that the pbias mirror xmnb (4/2 um) correlates most with the offset. The same run with xmnb made a twin of the bias diode (8/2 um, 10 uA) and xmpb doubled (20/4 um) reduced the spread only from 12.8 to 10.1 mV rms for 5.6 uA more, so that change was not taken. A run of ``signoff run signoff/modulator.toml`` with every NMOS mirror off ibias drawn at L = 4 um and twice its width (xmb 16/4, xmt 32/4, xmnb 8/4, xmta and xmtb 8/4, xm7a and xm7b 80/4 um) cut the schematic spread to 7.3 mV rms, but after extraction two of the 30 seeds still reached +54.8 and +56.1 mV, and the cell grew from 2463 to 5113 um2, so that change was not taken either. The correction of the trim devices grows only with their current, in weak inversion about I_trim / 0.18 V, so a larger trim share or a CMFB amplifier with voltage gain remains the way to cut the spread at the cold corners.
