OTAs of the integrators
=======================

Each integrator has its own OTA, and both are drawn from one template (``templates/cells/ota.sp.j2``) as the cells
``ota1`` and ``ota2``. The OTA is a fully differential two-stage Miller amplifier. An NMOS pair (xm1, xm2) with a tail
current source (xmt) drives PMOS loads, and PMOS common-source stages (xm6a, xm6b) with NMOS current sinks (xm7a,
xm7b) drive the outputs. Each side is compensated by a cap_cmim Miller capacitor in series with an rppd nulling
resistor. Every current is mirrored from the ``ibias`` pin, which sinks 10 uA into the diode xmb.

Each first-stage load is split in two. The long device xm3 (xm4) carries half of the current from a fixed gate bias
(pbias, from xmnb and the diode xmpb). The short device xm3c (xm4c) carries the rest and is driven by the
common-mode feedback. Two NMOS pairs compare each output with vcm, and their summed current sets the gate of the trim
devices through the diode xmd1. The input pair is NMOS because every virtual ground sits at vcm = 0.6 V, which leaves
a PMOS pair no headroom for its tail at 1.08 V and -40 C.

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

The first reference thesis (Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section
III.5) asks for at least 40 dB of DC gain and a gain-bandwidth of 2 pi fs in rad/s. The loop asks more of the second
OTA, whose response sits in series with the a2 and k0 paths (``doc/loop.rst``). These rows of
``signoff/modulator.toml`` must hold at every corner on the extracted netlist, in the testbench below, which loads
each OTA with its own integrator's network drawn from ideal elements:

=============================  ========  ========  ====================================================
Row (ota1\_, ota2\_)           ota1      ota2      Figure
=============================  ========  ========  ====================================================
dc_gain                        >= 40 dB  >= 40 dB  open-loop differential gain at 100 Hz
gbw                            >= 48     >= 73     unity-gain frequency of the open-loop gain, MHz
phase_margin                   >= 60     >= 60     phase margin of the integrator's loop gain, deg
cm_phase_margin                >= 60     >= 60     phase margin of the common-mode loop, deg
cm_offset                      +-50 mV   +-50 mV   output common mode against vcm
cm_offset_mismatch             +-50 mV   +-50 mV   the same over 30 mismatch seeds at tt
phase_margin_mismatch          >= 60     >= 60     phase margin over 30 mismatch seeds at tt
=============================  ========  ========  ====================================================

The first OTA's 48 MHz is 1.5 fs. The second OTA's 73 MHz is what the loop needs at its slowest corner for the
corner spread to cost less than 1 dB (``doc/loop.rst``). The first OTA must also keep its in-band noise inside the
budget of ``doc/sizing.rst``, and every tail and mirror of both OTAs must keep 50 mV of VDS above VDSsat at ss_cold
and ss_hot (``simdeltaclock headroom``).

Testbench
---------

The testbench (``templates/benches/ota.sp.j2``, rendered as ``build/benches/ota1.sp`` and ``ota2.sp``) places the OTA
in its integrator with the values of ``design/modulator.toml``: for ota1 Rin and Rdac from each virtual ground, C1
back from each output, 0.2 pF of wiring and the coupling resistor of the second integrator to vcm at each output; for
ota2 Rc, Rdac2 and both k0 resistors from each virtual ground, C2 back from each output and 0.2 pF at each output for
the comparator and its wiring. These resistors and capacitors are ideal elements of the design file's values, so the
testbench leaves out the capacitance of the rppd strings that the integrators draw. The loop is opened at the OTA's
gates by 1 MH inductors, so the open-loop gain and the loop gain are read in one .ac run, and the phase margin is read
at the last 0 dB crossing of the loop gain. The common-mode loop gain T comes from the response H of the output common
mode to the vcm pin alone, as T = H / (1 - H). The common-mode run keeps the loop opened at the gates, so it leaves
out the common-mode path through the integrating capacitors into the pair. The input noise density is read at 100 kHz
from .noise.

A resistor across each integrating capacitor closes the loop at DC. It is 40 times the resistance at the virtual
ground, so the OTA's input offset reaches the outputs 41 times larger. It was 10 MOhm, which multiplied the offset by
220 for ota1 and by about 900 for ota2. Under mismatch one output then left its range, the common-mode sense pairs
saturated, and the row ``cm_offset_mismatch`` read the rail instead of the common-mode loop. In the modulator the loop holds the integrator outputs near the middle, so the bench now holds them too. The
resistor adds a pole and a zero more than two decades below the GBW. ``tests/test_ota_bench.py`` checks the phase
margin and the GBW against a hand calculation on a stand-in amplifier, once with a DC gain of 100 and once with 10,
whose loop gain rises through 0 dB before it falls.

The inductors that open the loop also take the pair's gates off the virtual grounds, where the integrator has them.
A capacitor of the pair's gate capacitance at tt, as the sizing predicts it (``gate_ff`` of the pair's table, 176.6 fF
for ota1 and 20.0 fF for ota2), therefore stands in for them on each virtual ground. Without it the first OTA's phase
margin read 69.0 instead of 62.2 degrees at ff_cold after extraction.

Sizing
------

``simdeltaclock size`` sizes both OTAs from the gm/ID tables and writes them into ``design/modulator.toml``
(``doc/sizing.rst`` describes the command). The choices that the tables do not make are in ``[modulator.ota1]`` and
``[modulator.ota2]`` of ``design/spec.toml``: the GBW each OTA must reach in the loop at its slowest corner and its
margin, the phase margins, the DC gain margin, the current of one mirror finger, and the gm/ID and length of each
device group. For each OTA the tool

1. draws every NMOS mirror from ibias as whole fingers of one width, the width at which one finger carries the unit
   current at the mirror gm/ID, and does the same for each PMOS mirror,
2. takes the fewest tail fingers, in two equal halves, and then the fewest sink fingers, for which the largest
   square Miller capacitor that keeps the required GBW at the slowest corner also gives the phase margin, the
   common-mode phase margin and the DC gain at every corner,
3. raises the pair's gm/ID until the tail keeps its headroom at ss_cold and ss_hot with 25 mV to spare,
4. sets the nulling resistor to ``nulling_factor`` / gm6 at tt, and
5. trims the width of the fixed loads so that at tt the fixed and trim loads carry half the tail with the
   common-mode feedback balanced.

Mirrors are made of whole fingers because the threshold of the kit's lv NMOS depends on the finger width. At
L = 2 um, VGS = VDS = 0.317 V and tt, one finger carries 1.04 uA/um at 4 um, 1.28 at 8 um, 1.61 at 16 um, 2.01 at
32 um and 2.40 at 64 um (threshold 219 mV down to 148 mV), while 16 um in two or four fingers carries exactly what 8 or
4 um in one does (ngspice, one device per width). A mirror with unequal finger widths would miss its ratio by tens of
percent, and by different amounts at each temperature.

The prediction reads gm, gds, the capacitances and the noise from the tables, finds the operating point of every
device from its current, and solves the two stages, the nulling resistor and the real load at each frequency. Two
effects that the quasi-static tables leave out are added. The pair's drain current lags its gate by a pole at about
2.5 times its fT (an .ac of one device put it at 670 MHz for 15/2 um at 27.5 uA and 4.4 GHz for 4/0.5 um), and the
second stage likewise. ``doc/proof.rst`` compares the predicted gm, GBW and noise with ngspice.

Results
-------

The run ``signoff run signoff/modulator.toml`` simulated both benches on the netlists that Magic extracted from the
layouts (``doc/layout.rst``), and ``signoff sim signoff/modulator.toml ota1 --corner CORNER`` (and ``ota2``) printed
the current and the noise of the same runs:

First OTA (ota1):

========  ==========  ========  ================  ===========  =========  ==========  ==================
Corner    DC gain dB  GBW MHz   Phase margin deg  CM PM deg    CM mV      Current uA  Noise nV/rtHz 100k
========  ==========  ========  ================  ===========  =========  ==========  ==================
tt        47.5        78.5      69.2              68.7         -0.4       172.1       26.5
ss_hot    43.5        58.9      64.9              69.3         7.4        171.8       35.9
ss_cold   47.9        93.6      75.0              71.9         0.7        167.0       22.3
ff_hot    46.3        56.7      74.1              73.0         0.0        177.0       33.8
ff_cold   50.9        111.4     62.2              61.3         -5.6       175.5       20.3
========  ==========  ========  ================  ===========  =========  ==========  ==================

Second OTA (ota2):

========  ==========  ========  ================  ===========  =========  ==========  ==================
Corner    DC gain dB  GBW MHz   Phase margin deg  CM PM deg    CM mV      Current uA  Noise nV/rtHz 100k
========  ==========  ========  ================  ===========  =========  ==========  ==================
tt        52.2        100.9     71.8              70.0         -2.2       122.1       44.7
ss_hot    48.5        80.6      69.5              70.3         5.4        121.0       58.7
ss_cold   51.9        109.9     76.7              72.2         -3.0       118.0       39.7
ff_hot    52.0        75.6      76.1              73.0         0.5        125.9       53.0
ff_cold   55.4        139.7     66.4              64.7         -7.1       124.2       34.8
========  ==========  ========  ================  ===========  =========  ==========  ==================

Every row holds at every corner in this testbench. In the integrators as drawn the margins are lower, in runs of
the extracted OTAs made outside the project's benches and not repeated by them (review U9). With the integrators' own
rppd strings and cap_cmim in place of the ideal network, both OTAs' phase margins fall below 60 degrees at ff_cold.
With both integrators closed as the modulator wires them, both OTAs' common-mode phase margins fall below 60 degrees
at ff_cold, and the second OTA's at four of the five corners. No row of the specification rests on these margins, but
you must not judge the integrators' damping or the second OTA's excess delay from the table, because the lower
margins make the damping less and the delay longer than the table's margins imply.

In this testbench the least margins are the first OTA's phase margins at ff_cold, 2.2 and 1.3 degrees above 60. Over
30 mismatch seeds at tt the output common mode stayed between -6.9 and +7.5 mV for ota1 (3.4 mV rms) and between -24.6
and +5.8 mV for ota2 (6.2 mV rms), and the phase margin between 68.9 and 69.7 and between 71.4 and 72.3 degrees. The
first OTA's noise over the band is 21.9 to 38.4 nV/rtHz against the 44.8 to 56.9 nV/rtHz that the budget leaves it
(``doc/sizing.rst``).

The cells are 44.5 x 72.1 um (3211 um2) and 40.5 x 60.2 um (2445 um2). Each extracts to 40 and 42 transistors, one
per finger and the two dummies of the input quad, against the about 26 each that review T5 asked for, because the
mirrors cannot be drawn with fewer fingers (above). Both OTAs together draw 296 uA at tt and 303 uA at ff_hot, ibias
pins included, against the 250 uA aimed at. The first OTA spends 100 uA in its second stages for its DC gain, because
the coupling resistor of the second integrator (18.3 kOhm) loads it, and the second OTA spends 60 uA in its sinks for
the phase margin at 140 MHz at ff_cold.

Common-mode offset over mismatch
--------------------------------

The row ``cm_offset_mismatch`` took three attempts. Each was run with ``signoff run signoff/modulator.toml``.

1. The hand-sized OTA with its first 100 kOhm load: -83.3 to +33.5 mV, one seed outside. Every NMOS mirror drawn at
   L = 4 um and twice its width cut the schematic's spread from 12.8 to 7.3 mV rms, but after extraction two seeds
   still reached +54.8 and +56.1 mV, and the cell doubled in area, so that change was not taken.
2. The same OTA with the sized 15.7 kOhm coupling resistor, which pulls the outputs toward vcm: -38.4 to +21.6 mV at
   tt, but -54.6 mV at ss_cold and -111.3 mV at ff_cold in runs of ``signoff sim`` at the other corners.
3. The OTAs sized from the tables, with half of the first OTA's load on the trim devices. With the 10 MOhm bench and
   before the fixed loads were trimmed, ota1 read -64.4 to -8.8 mV (two seeds outside) and an earlier sizing of the
   second OTA read down to -296 mV, 29 of 30 seeds outside. The .op of the failing seeds showed one output near vss: the bench's DC gain of 220 to 900 had
   turned a few mV of input offset into a differential output that the sense pairs could not follow. With the DC
   feedback described above, both OTAs meet the row, -6.9 to +7.5 mV and -24.6 to +5.8 mV. The nominal offset fell
   from -14 mV to within +-7.4 mV at every corner when the fixed loads were trimmed, because the pbias sink at its
   higher VDS carries 13 % more than the bias diode at tt.

The specification holds this row at tt only. The other corners were not run with mismatch in this release.
