Modulator cells and the sndr bench
==================================

The modulator is one netlist of nine cells, each rendered from a Jinja2 template in ``templates/cells/`` with the sizes of ``design/modulator.toml``. ``simdeltaclock build`` writes every cell to ``build/netlist/CELL.spice``, and ``build/netlist/modulator.spice`` holds the top cell with every cell that it holds. Every element of a cell is one of the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim); the build fails on any other. This page describes the cells, the checks of the comparator and the flip-flops, and the sndr bench that signs off the modulator's schematic at five corners. The modulator is not laid out yet.

Ports
-----

=============  =========  ==========================================================
Port           Direction  Description
=============  =========  ==========================================================
inp, inn       input      differential analog input, common mode at vcm
clk            input      32 MHz clock, CMOS levels
out            output     bit stream, high for +1, valid from the falling edge of clk
vrefp, vrefn   input      DAC reference levels, 0.9 V and 0.3 V
vcm            input      common-mode reference, 0.6 V
ibias          input      bias current, 10 uA sunk into the block
vdd, vss       supply     1.08 to 1.32 V, and vss taps the substrate
=============  =========  ==========================================================

Cells
-----

=============  ===============================================================================  ============  =======
Cell           Contents                                                                         Template      Fingers
=============  ===============================================================================  ============  =======
ota1, ota2     two-stage Miller OTA with CMFB (``doc/ota.rst``)                                  ota           38, 40
integrator1    ota1, Rin and Rdac into each virtual ground, a cap_cmim C1 on each side           integrator    0
integrator2    ota2, Rc, Rdac and two k0 resistors into each virtual ground, C2 on each side     integrator    0
clock          two inverters: clk to ckb and ck                                                 clock         4
comparator     StrongARM latch on the rising edge of ck, two buffers, NOR SR latch              comparator    23
retime         TSPC flip-flop on ckb for the DAC, TSPC flip-flop on ck for the k0 pulse,        retime        24
               and inverters for r, rb and sb
dac            four inverters from vrefp and vrefn                                              dac           8
bias           NMOS on the first OTA's ibias and a PMOS mirror into the second OTA's ibias      bias          3
modulator      the top cell                                                                     modulator     0
=============  ===============================================================================  ============  =======

The fingers are those of the schematic, from ``simdeltaclock logic``. Each finger is one transistor after extraction. The OTAs extract to 40 and 42 transistors (``doc/ota.rst``) and the other cells hold 62 fingers, so the whole modulator will extract to about 144 transistors, over the budget of 130 of the plan. This stays open in ``signoff/pending`` under ``review:T5``.

How the cells are wired
-----------------------

The comparator compares x2p with x2n, the second integrator's outputs, and sets q when x2p is higher. Its inverse qb is the data of the retiming flip-flop, which is clocked by ckb and so takes it on the falling edge of clk. The flip-flop's output is the retimed bit r, which drives out, and rb is its inverse. The second flip-flop takes rb on the next rising edge of ck and gives s, the re-sampled bit, and sb is its inverse. The DAC drivers turn them into levels of vrefp and vrefn:

======  ==========  ==================================================  =======================================
Node    Driven by   Level while the bit is high                         Resistors
======  ==========  ==================================================  =======================================
dp      r           vrefn                                               Rdac of both integrators, k0a, p side
dn      rb          vrefp                                               Rdac of both integrators, k0a, n side
kp      sb          vrefp while s is high                               k0b, p side
kn      s           vrefn while s is high                               k0b, n side
======  ==========  ==================================================  =======================================

Each integrator is inverting on each side and takes its resistors into the OTA's inp on the p side, with the capacitor from there to outn. The differential outputs therefore follow x1' = (u - 0.6 V r) / (R C) and x2' = x1 / (Rc C2) - 0.6 V r / (Rdac C2) + 0.6 V (s - r) / (Rk0 C2) in the loop's sense, as ``templates/benches/ideal_loop.sp.j2`` models them. The k0 resistors carry s - r, which is non-zero only from the falling edge to the next rising edge.

Sizing by rule
--------------

``simdeltaclock size`` sizes the OTAs and integrators (``doc/sizing.rst``) and then the other cells by the rules of ``[modulator.logic]`` in ``design/spec.toml``:

===================  ======  ====================================================================================
Field                Design  Meaning
===================  ======  ====================================================================================
l_um                 0.13    length of every logic device
n_um, p_um           1, 2    unit NMOS and PMOS width of the gates, the flip-flops and the latch
clock_drive          2       the second clock inverter in units
comparator_pair_um   4       width of each input device of the StrongARM latch
comparator_tail_um   4       width of its clocked tail
comparator_cross_um  2       width of its cross-coupled devices, NMOS and PMOS
comparator_reset_um  1       width of its four reset devices
dac_drop_share       0.02    largest drop across a DAC driver, as a share of the half swing (vrefp - vrefn) / 2
finger_max_um        20      widest finger
===================  ======  ====================================================================================

The DAC drivers are sized from their on-resistance. The tool runs an operating point of each driver at ss_hot and ss_cold, with the gate at vdd and 10 mV across the channel, at the width that it asks for, three times over, because the kit's threshold depends on the width. A node of the DAC carries the DAC resistors of both integrators and one k0 resistor, 12.7 uA at the lowest rppd of the five corners, and the driver must drop at most 2 % of 0.3 V there. The width is 10 % above the least that meets it. This drop lowers every DAC level by the same share, which scales the feedback of a one-bit loop as a whole; the loop's noise shaping does not change, and the full scale moves by under 2 %. The k nodes carry a third of that current, so the two k0 resistors of a side differ by about 1.3 % of the k0 pulse.

The bias NMOS is a copy of the first OTA's bias device, so it carries the same 10 uA, and the PMOS pair takes the first OTA's pbias length and current density.

Each resistor of an integrator is a string of unit rppd segments in the plan's layout. The schematic draws it as one rppd of the string's resistance: its length adds, for every extra segment, the two heads of 35 ohm um each that the kit's model gives a segment's ends (``netlist.string_length``). ``tests/test_netlist.py`` compares one such rppd with 35 segments in series: +0.00 % at tt, +0.02 % at ss_hot and -0.25 % at ff_cold, where the heads' temperature coefficient differs from the body's.

Comparator
----------

The comparator is a StrongARM latch: an NMOS pair on a clocked tail, cross-coupled NMOS and PMOS, and four PMOS that reset both outputs and both drains of the pair while ck is low. The first netlist drove a NAND SR latch straight from the latch's outputs, as the plan has it. Its comparator bench found it stuck: alternating inputs of 1 mV and 5 mV gave the same decision every cycle at tt. The SR latch loads the two outputs of the StrongARM latch unequally, by its own state, which gave more than 5 mV of hysteresis. Without the SR latch, the StrongARM latch alone took every 1 mV decision right. The latch's outputs now go through two inverters, whose load does not depend on the SR latch's state, into a NOR SR latch, which takes active-high set and reset. This costs four devices.

Checks of the comparator and the flip-flops
-------------------------------------------

You run both checks with ``simdeltaclock logic``, and ``tests/test_logic.py`` runs them at every corner:

- The comparator bench drives the clock buffer and the comparator with inputs 1 mV apart about vcm, in alternating sense for 32 cycles, so that every decision flips the latch against the previous one. Every decision must be right, and the latch's output must cross vdd/2 within half a period less 1 ns after the clock's rising edge crosses vdd/2. The 1 ns is the setup time that the retime bench gives the flip-flop.
- The retime bench drives the clock buffer, both flip-flops and the DAC drivers on their rppd loads with the first 64 bits of the 7-bit maximal-length sequence, each settled 1 ns before its falling edge. Every retimed and re-sampled bit must be right, and every DAC node must sit within 2 % of the half swing of its reference while its bit is held.

Both benches run at reltol 5e-4. At the default 1e-3, ngspice's own tolerance on the latch's nodes is about as large as the 1 mV input.

The table is from ``simdeltaclock logic`` on the design of this page's commit:

==========  =========  ================  =================  ================  ==============  ============
Corner      Decisions  Comparator        Resolve            Flip-flop errors  DAC level       DAC delay
                       errors            (limit 14.62 ns)   (r, s)            (limit 6.0 mV)  (k0 delay)
==========  =========  ================  =================  ================  ==============  ============
tt          32         0                 0.54 ns            0, 0              3.98 mV         0.44 (0.37) ns
ss_hot      32         0                 0.78 ns            0, 0              5.18 mV         0.67 (0.56) ns
ss_cold     32         0                 1.26 ns            0, 0              4.26 mV         0.73 (0.58) ns
ff_hot      32         0                 0.35 ns            0, 0              2.96 mV         0.32 (0.28) ns
ff_cold     32         0                 0.40 ns            0, 0              3.55 mV         0.30 (0.26) ns
==========  =========  ================  =================  ================  ==============  ============

``tests/test_logic.py`` also compares the DAC drop that the drivers' on-resistance predicts with the retime bench's at ss_cold. The delays enter the loop check of ``doc/loop.rst``.

The sndr bench
--------------

The sndr bench (``templates/benches/sndr.sp.j2``, settings in ``[benches.sndr]`` of ``design/spec.toml``) drives the modulator with a differential sine of -6 dBFS, 0.150 V peak on each side about vcm. The clock is a pulse with 0.1 ns edges that rises at the middle of each period and falls at its end. The references, vcm and the 10 uA into ibias come from ideal sources of the bench. The bench has two forms, each with 128 settling cycles before its record:

=========  ==========  ========================  =================  =====================================
Form       Record      Tone                      Phases             Run by
=========  ==========  ========================  =================  =====================================
short      4096        bin 7, 54.7 kHz           0 deg              ``signoff run``, every corner
long       16384       bin 29, 56.6 kHz          0 and 90 deg       ``make corners``, every corner
=========  ==========  ========================  =================  =====================================

Both tone bins are prime and coherent over their record. The deck prints these figures, and ``simdeltaclock.bench.fft`` reads the bit stream that it writes with ``wrdata``:

=============  ====================================================================================================
Figure         How it is made
=============  ====================================================================================================
sndr_db        coherent FFT of the bit stream with its mean removed and a Hann window, from bin 3 to 250 kHz
offset         mean of the bit stream, in units of full scale; offset_mv is the same in mV of differential input
current_ua     mean current into vdd, plus the mean magnitude of the current in vrefp, vrefn and vcm, plus the 10 uA
               of the ideal bias source
swing1_v       peak of \|x1p - x1n\|, the first integrator's differential output, over the record
swing2_v       peak of \|x2p - x2n\|, the second integrator's
rerun          1 when the figures come from the rerun setting (below), 0 otherwise
=============  ====================================================================================================

Each bit is sampled three quarters into its period, between the rising edge and the falling edge that retimes the next bit.

There is no transient noise in the bench yet, so sndr_db is the SQNR plus the distortion of the circuit, not its SNDR. The noise of the resistors and the OTAs comes with the next release of the benches, and ``modulator:spec:peak_sndr`` stays in ``signoff/pending`` until then.

How signoff runs it
~~~~~~~~~~~~~~~~~~~

``signoff/modulator.toml`` runs the bench as a command, ``simdeltaclock.bench.sndr_run``, once for each corner. The command renders the short form from the template, includes the header and the cells that signoff hands over, runs it with ``simdeltaclock.spice.run``, computes the FFT of its bit stream and prints the deck's figures, the FFT's and ``rerun``. When ngspice stops the run with 'timestep too small', the command runs the deck once more from t = 0 at the rerun setting. A run that stops at both settings fails, and its error names the time and the node of both stops. Any other error fails at once. The log of each run (``command.log`` in signoff's folder of the corner) says which setting made the figures.

==========  ===============  ======================================  ===================================
Setting     Maximum step     Solver                                  Fields of ``[benches.sndr]``
==========  ===============  ======================================  ===================================
bench       2 ns             Gear, reltol 5e-4, gmin 1e-10           ``step_ns``, ``solver``
rerun       3 ns             Gear, reltol 5e-4, gmin 1e-10           ``rerun_step_ns``, ``rerun_solver``
==========  ===============  ======================================  ===================================

Both settings also tie every node to ground through 1e12 ohm (``.option rshunt``, 1 pA at 1 V against the 3 uA of a DAC resistor), without which the operating point failed at ss_cold, and solve with KLU. The bench's ``minutes`` (80) covers a run and its rerun on a loaded machine.

You can run one corner outside signoff with ``.venv/bin/python -m simdeltaclock.bench.sndr_run --corner tt``, and the long form with ``--form long --phase 90``. Outside signoff the command takes the header of ``simdeltaclock.spice.corner_header`` and ``build/netlist/modulator.spice``, and works in ``build/runs/sndr/``. ``make corners`` runs the long form at both phases at every corner, as many runs at a time as the machine has cores, and prints one line a run and the mean of each corner.

Solver stops
~~~~~~~~~~~~

The bench used to stop now and then with 'timestep too small', about 1.4 times per ms of simulated time at Gear and a 3 ns step. Each stop came at the breakpoint where the clock starts to rise, after a few long steps from a quiet state, and no step, however small, converged after it. The sign-off deck of the last release stops so at 47.3906 us at tt every time it is run.

The cause lies in how ngspice drives the kit's compiled PSP models. A model loaded through OSDI takes its terminal voltages from the previous Newton iterate (``prev_solve``, ngspice's ``CKTrhsOld``) and ignores the predictor mode in which ngspice's built-in models extrapolate their voltages from the accepted time points. When a Newton iteration fails, ngspice cuts the step by 8 and iterates again, but it starts from the failed iterate. PSP has no limiting of its own Newton steps, so a failed iteration can leave its iterate far off, or not a number, and every shorter step then starts from the same point and fails too. With ``set ngdebug`` ngspice reports nodes that are not a number in the first iterations of the operating point of the modulator and of an inverter chain, and a chain of ngspice's built-in BSIM4 never stops. So a stop is one Newton iteration that fails at a clock edge, after a step long enough that the edge moves the solution far from the previous point.

The remedy within the bench is a shorter maximum step, which bounds the steps between the clock edges. The inverter chain of ``tests/cases/inverter_chain.sp`` (twenty logic-size inverters on the bench's clock, 1 and 2 um wide, 0.13 um long) reproduces the stop in about 1.5 s:

===========================================  ============  ====================================
Setting                                      Maximum step  Result
===========================================  ============  ====================================
Gear                                         3 ns          stops at 78.075 ns (third rising edge)
Gear, reltol 5e-4, gmin 1e-10                3 ns          stops at 78.075 ns
Gear                                         2.9, 2.5, 2 and 1 ns   6400 cycles (200 us), no stop
Gear, reltol 5e-4, gmin 1e-10                2.5 and 2 ns  16 cycles, no stop (the test)
Gear with reltol 1e-4, trtol 1 or chgtol 1e-16  3 ns          no stop at 78 ns
Gear with abstol 1e-10, vntol 1e-7, gmin 1e-10, itl4 200, rshunt 1e9 or KLU   3 ns   stops at 78.075 ns
===========================================  ============  ====================================

``tests/test_solver_stops.py`` keeps the chain: it must stop at plain Gear and 3 ns, and pass at both settings of the bench. The chain has no ibias node and no noise breakpoints, so its pass is weak evidence for the modulator, and the stop count over the modulator's own runs below is what the settings are judged by.

The OTA tail fault
------------------

The sizing's behavioural sweep (``doc/loop.rst``) names the second OTA's tail cut to a quarter as the fault that costs most, at ff_hot. ``tests/faults/ota2_quarter_tail.patch`` cuts that tail in ``design/modulator.toml`` from four fingers of 3.93 um to one, ``signoff run`` rebuilds the netlists in a copy of the project (``simdeltaclock build --no-layout``) and runs the sndr bench at ff_hot, and the row ``peak_sndr_fault`` (at least 60 dB, ff_hot only) must fail. The fault ``ota2_quarter_tail`` of ``signoff/modulator.toml`` checks that it does.

=================================================  ==============  ==================
Figure at ff_hot                                   Sound design    Quarter tail
=================================================  ==============  ==================
behavioural SNDR of the sizing, with noise         66.50 dB        61.61 dB
behavioural SQNR at the bench's tone and record    70.58 dB        63.21 dB
sndr bench on the modulator's schematic            68.28 dB        35.14 dB
=================================================  ==============  ==================

The behavioural figures come from ``simdeltaclock size`` (the loop report) and from ``simdeltaclock.sizing.proof.sndr_prediction`` at ff_hot on the design file and on a copy with the patch applied; the prediction takes the quarter tail's lower GBW and DC gain, 29.1 MHz and 51.9 dB against 77.7 MHz and 54.0 dB. The bench figures are from a ``signoff run signoff/modulator.toml`` made while this page was written, on the netlists of this design with the sndr bench as a plain deck of the same solver settings (the sound design's from its spec check, the quarter tail's from its faults check). The transistor-level loop loses 33 dB where the behavioural loop loses 7: the small-signal model of the prediction does not see what a quarter of the first stage's current does to the second OTA in a running loop. The fault is caught, by a wide margin.

Results at five corners
-----------------------

The figures below are from the sign-off run of CI on commit c9cb06f (``bash .ci/run`` on a fresh clone with ``taskset -c 2-7``, six cores), in its ``build/signoff/modulator/spec/sndr/CORNER/command.log``. They are of the modulator's schematic and hold no transient noise, so sndr_db is the SQNR plus the distortion.

==========  ========  ==========  ========  ========  =========  =======
Corner      SNDR      Current     x1 peak   x2 peak   Offset     Attempt
==========  ========  ==========  ========  ========  =========  =======
ss_cold     66.65 dB  339.8 uA    0.169 V   0.181 V   0.59 mV    1
ff_hot      67.72 dB  380.6 uA    0.172 V   0.184 V   0.44 mV    1
ff_cold     67.60 dB  384.9 uA    0.239 V   0.281 V   0.15 mV    1
==========  ========  ==========  ========  ========  =========  =======

At tt and ss_hot the first attempt stopped 47.4 and 47.1 us into the run, and the second, then with first-order Gear, ran past the 3600 s time-out that the runner had, so that CI failed. First-order Gear is now the last attempt, and the command sets no time-out of its own. The hand run of the sign-off made earlier (Gear alone, the bench as a plain deck, the same netlists) gave 66.59 dB and 363.7 uA at tt, 61.88 dB and 352.7 uA at ss_hot, and 68.28 dB at ff_hot; its ss_cold stopped at 122 us. ss_hot is the tightest corner, 1.9 dB over the limit before any noise is added.

Every corner draws 340 to 385 uA, under the specification's 600 uA. The swings are peaks of the differential output over the record, well inside each OTA's linear range (``doc/sizing.rst``).
