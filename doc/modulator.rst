Modulator cells and the sndr bench
==================================

The modulator is one netlist of nine cells, each rendered from a Jinja2 template in ``templates/cells/`` with the sizes of ``design/modulator.toml``. ``simdeltaclock build`` writes every cell to ``build/netlist/CELL.spice``, and ``build/netlist/modulator.spice`` holds the top cell with every cell that it holds. Every element of a cell is one of the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim); the build fails on any other. This page describes the cells, the checks of the comparator and the flip-flops, and the sndr bench that signs off the modulator's schematic at five corners. The modulator is not laid out yet.

Ports
-----

=============  =========  ================================================================================
Port           Direction  Description
=============  =========  ================================================================================
inp, inn       input      differential analog input, common mode at vcm
clk            input      32 MHz clock, CMOS levels, 50 % high time
out            output     bit stream, high for +1, valid from the falling edge of clk, also drives the DAC
vrefp, vrefn   input      DAC reference levels, 0.9 V and 0.3 V
vcm            input      common-mode reference, 0.6 V
ibias          input      bias current, 10 uA sunk into the block
vdd, vss       supply     1.08 to 1.32 V, and vss taps the substrate
=============  =========  ================================================================================

out is the retimed bit r itself, and the same node drives the DAC (How the cells are wired). A load on out slows r,
and with it the DAC's edges, so it adds to the loop's delay. The sndr and retime benches leave out unloaded, so you
must buffer out at the pin with one minimum gate.

The falling edge of clk starts the DAC pulse and ends the k0 pulse, so the loop's delay and the k0 pulse follow the
duty cycle. Every sndr figure is measured at 50 % high time. The window of duty cycles that the loop tolerates is not
derived yet (review T2). At 55 % high, one short-form record at tt with the extracted OTAs and ordinary sources
(Results at five corners) has already read below the specification's 60 dB, in runs made outside the project's
benches and not repeated by them (review U9).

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

A redraw of both OTAs was tried in which every device takes the fewest fingers of at most 20 um and each mirror is set by width, corrected for the threshold of its own finger width. Its OTAs extract to 33 and 29 transistors (about 124 for the modulator), draw 294.5 uA together at tt, and pass every OTA row (a sign-off run on a copy of ``signoff/modulator.toml`` that held only the two OTAs), DRC and LVS. Its sndr runs gave a figure at all five corners without a stop in the CI run of 6bf1336, a commit of that redraw that was not merged (tt 68.73 dB, ss_hot 63.35 dB, ss_cold 68.54 dB, ff_hot 67.09 dB, ff_cold 69.37 dB, 346 to 390 uA). Its planted quarter tail, one finger of 3.94 um (in the faults check of that CI run) and then one of 4.35 um (5.0 of the tail's 20.5 uA at ff_hot in an .op of the mirror alone, in one run of the bench at ff_hot on that netlist), left the loop without a tone, so the fault's sndr run gave no figure and the faults check failed. Its sizing also made pytest take 553 s on 8 cores in that CI run, against 215 s in the idle CI run of 7d36e98. The redraw is therefore not part of this design, and how the fault must be planted on it stays open with ``review:T5``.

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

The bench stops now and then with 'timestep too small'. Every stop seen comes at or just after the breakpoint where the clock starts to rise, after a few long steps from a quiet state, and no step, however small, converges after it. A stop repeats exactly when the same deck is run again, and any change of a setting moves it. The sign-off deck of the last release stops at 47.3906 us at tt every time.

What is known of the cause comes from ngspice's source and from the runs below. A device compiled through OSDI (the kit's PSP and r3_cmc models) takes its terminal voltages from the previous Newton iterate (``CKTrhsOld``, read in ``src/osdi/osdiload.c`` of ngspice's source) and has no predictor, where ngspice's built-in models extrapolate their voltages from the accepted time points. When a Newton iteration fails, ngspice cuts the step by 8 and iterates again from the failed iterate. A failed iteration that left an iterate far off, or not a number, is therefore never recovered. With ``set ngdebug``, ngspice reports nodes that are not a number in the operating point of the modulator and of the inverter chain below, and a singular matrix at an internal node of an rppd resistor (``n.xdut.xi2.xrcn.nr1#i1``). Raising ``itl4`` to 100 leaves a stop exactly where it was, so the iteration does not converge slowly but diverges. Which device starts the divergence is not found, so the cause is not removed.

The inverter chain of ``tests/cases/inverter_chain.sp`` (twenty logic-size inverters on the bench's clock, 1 and 2 um wide, 0.13 um long) stops the same way in about 1.5 s:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Setting
     - Max step
     - Result
   * - Gear
     - 3 ns
     - stops at 78.075 ns, the third rising edge
   * - Gear, reltol 5e-4, gmin 1e-10
     - 3 ns
     - stops at 78.075 ns
   * - Gear with abstol 1e-10, vntol 1e-7, gmin 1e-10, itl4 200, rshunt 1e9, KLU or maxord 1
     - 3 ns
     - stops at 78.075 ns
   * - Gear with reltol 1e-4, trtol 1, chgtol 1e-16 or cshunt 1e-15, or the trapezoidal rule
     - 3 ns
     - no stop at 78 ns
   * - Gear
     - 2.9, 2.5, 2 or 1 ns
     - no stop in 6400 cycles (200 us)
   * - Gear, reltol 5e-4, gmin 1e-10
     - 2 ns
     - no stop in 16 cycles (the test)

Whether the chain stops depends on the exact steps that lead into the breakpoint, not on the size of the step. Over the test deck's 16 cycles at plain Gear, it stops at 3 and 5 ns and passes at 2.5, 2.6, 2.8, 3.2, 4 and 6 ns, and at 3 ns it passes when the clock's delay is 15.5 or 16 ns instead of 15.575 ns. At 3 ns, the steps into the second and the third rising edge are the same (3.000 ns, then 1.532 ns onto the breakpoint), and the chain passes the second and stops at the third. It also passes at 3 ns with trtol 1e6 or chgtol 1e-11, which leave the steps to the maximum step and the breakpoints. The last step before every stop seen, in the chain and in the modulator, is delmin / 8 (delmin is 1e-11 times the maximum step), so the last attempts failed to converge rather than being rejected for their truncation error. A stop is therefore a rare event that no setting removes, only moves.

``tests/test_solver_stops.py`` keeps the chain: it must stop at plain Gear and 3 ns, and pass at the bench's setting. The chain has no ibias node and no noise breakpoints, and on the modulator a shorter step did not lower the stop rate, so the chain's pass is weak evidence. The settings are judged by their stops on the modulator itself, in the runs of this page (short form, tone phase 0 unless named, schematic netlist):

.. list-table::
   :header-rows: 1
   :widths: 12 24 34 30

   * - Max step
     - Other options
     - Corner
     - Result
   * - 2.5 ns
     - none
     - tt at 0, 90, 180 and 270 deg
     - stops at 31.08 and 50.70 us; 180 deg clean; 270 deg clean to 85 us, ended
   * - 2.5 ns
     - none
     - 512 cycles at tt, ss_hot, ss_cold, ff_cold and the tail fault at ff_hot
     - clean
   * - 2.5 ns
     - cshunt 1e-15
     - tt
     - stops at 31.42 us
   * - 2.5 ns
     - trapezoidal rule
     - tt
     - stops at 43.92 us
   * - 2.5 ns
     - reltol 1e-4
     - tail fault at ff_hot
     - stops at 30.61 us
   * - 2.5 ns
     - smooth clock, no breakpoints
     - tt
     - stops at 4.20 us
   * - 2 ns
     - none
     - tt at 0, 90, 180 and 270 deg
     - 0, 90 and 180 deg clean; stops at 52.30 us at 270 deg
   * - 2 ns
     - none, long form (16512 cycles)
     - tt and ss_hot at 0 and 90 deg
     - stops at 285.30 us (tt, 0 deg), 136.77 us (tt, 90 deg) and 255.92 us (ss_hot, 0 deg); ss_hot at 90 deg clean to 516 us
   * - 2 ns
     - reltol 1e-4
     - tt at 0, 90, 180 and 270 deg
     - stops at 36.67 us (0 deg) and 40.05 us (180 deg); 90 and 270 deg clean
   * - 2 ns
     - none, the CI run of 1b8080a
     - tt, ss_hot, ff_hot and the tail fault at ff_hot
     - clean
   * - 2 ns
     - none, the CI run of 1b8080a
     - ss_cold, ff_cold
     - stops at 102.21 and 32.08 us
   * - 3 ns
     - none, the CI run of 1b8080a
     - ss_cold, ff_cold (reruns)
     - ss_cold clean; ff_cold stops at 46.67 us
   * - 3 ns
     - none
     - tt at 0 deg
     - stops at 40.30 us
   * - 1 ns
     - none
     - tt, ss_hot
     - clean
   * - 1 ns
     - none
     - ss_cold, ff_cold
     - stops at 6.64 and 39.11 us
   * - 1 ns
     - none, and itl4 100
     - tail fault at ff_hot
     - stops at 3.89 us
   * - 1 ns
     - cshunt 1e-15
     - ss_cold
     - stops at 31.27 us
   * - 1 ns
     - smooth clock, no breakpoints
     - tail fault at ff_hot
     - stops at 0.28 us

"Clean" means all 4224 cycles, and "ended" a run that was stopped by hand with no solver stop. Every affordable setting stops somewhere: with no other option, over the runs above and the cost runs of ``doc/budget.rst``, 2 ns stopped 3 times in about 1.2 ms of simulated time (and 3 times more in the 1.19 ms of the long-form runs), 2.5 ns 3 times in about 0.4 ms, 1 ns 3 times in about 0.44 ms and 3 ns 2 times in about 0.2 ms, and reltol 1e-4 at 2 ns stopped 2 times in about 0.34 ms, against about 1.4 stops per ms at 3 ns in the longer runs of the last release. A single short-form run (132 us) therefore stops with a probability of roughly 0.3 at 2 ns. The bench runs at 2 ns, which had the fewest stops per ms here and which the inverter chain passes, and reruns at 3 ns. The stops are deterministic, so a CI run of an unchanged design repeats the same stops and reruns. ``review:U6`` stays in ``signoff/pending`` until the cause is removed.

Solver qualification
~~~~~~~~~~~~~~~~~~~~

A setting is qualified on the circuit against a reference run at Gear, reltol 1e-5, vntol 1e-8, gmin 1e-10 and a 1 ns step. ``python3 doc/scripts/solver_qualification.py`` runs the short form at tt at four phases of the tone for each setting, writes both integrators' differential outputs at every time point of the record, and compares each run with the reference run of the same phase. The sampled states must agree within 0.1 % of full scale (0.6 mV) until the bit streams part, and the mean in-band floor over the phases must agree within 0.5 dB. ``--read`` compares runs that are already in its folder. These runs were made at tt while other runs shared the machine (load average 12 to 15):

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 16 18 24

   * - Setting
     - Phase
     - SNDR
     - Floor
     - Bits part at
     - Largest x1, x2 difference
   * - reference
     - 0
     - 69.04 dB
     - -74.97 dBFS
     - 
     - 
   * - reference
     - 90
     - 69.54 dB
     - -75.47 dBFS
     - 
     - 
   * - reference
     - 180
     - 67.96 dB
     - -73.88 dBFS
     - 
     - 
   * - reference
     - 270
     - 70.26 dB
     - -76.19 dBFS
     - 
     - 
   * - bench, 2 ns
     - 0
     - 66.77 dB
     - -72.69 dBFS
     - record cycle 6
     - 0.11 %, 0.93 %
   * - bench, 2 ns
     - 90
     - 67.95 dB
     - -73.87 dBFS
     - record cycle 5
     - 0.06 %, 1.5 %
   * - bench, 2 ns
     - 180
     - 68.42 dB
     - -74.35 dBFS
     - record cycle 13
     - 0.03 %, 0.82 %
   * - bench, 2 ns
     - 270
     - stopped at 52.30 us
     - 
     - 
     - 
   * - Gear, 2.5 ns
     - 180
     - 67.51 dB
     - -73.44 dBFS
     - record cycle 13
     - 0.09 %, 0.80 %
   * - reltol 1e-4, 2 ns
     - 0
     - stopped at 36.67 us
     - 
     - 
     - 
   * - reltol 1e-4, 2 ns
     - 90
     - 69.14 dB
     - -75.06 dBFS
     - record cycle 64
     - 0.05 %, 0.55 %
   * - reltol 1e-4, 2 ns
     - 180
     - stopped at 40.05 us
     - 
     - 
     - 
   * - reltol 1e-4, 2 ns
     - 270
     - 69.12 dB
     - -75.05 dBFS
     - before the record
     - 

The bench's setting fails both tests. Its floor lies 1.14 dB above the reference's over the three phases that both finished, against 0.5 dB, and its states differ from the reference's by up to 1.5 % of full scale by the first recorded cycles, where the bit streams part. The runs save nothing before the record, so the streams may have parted in the settling cycles already. The reference's runs took about three times as long as the bench's (9275 to 9393 s against 2613 to 3202 s on the same loaded machine), which the CI budget cannot hold for every corner and the fault. So the reltol of 5e-4 costs the bench about 1 to 2 dB of SNDR at tt, and the figures of the sign-off are pessimistic by about that much. The rerun setting at 3 ns was started at four phases too, but its runs were stopped by hand (one had stopped at 40.30 us) to free the cores for CI, so it is not qualified. Both stay open under ``review:U4``.

A tighter reltol of 1e-4 (Gear, gmin 1e-10, 2 ns) was run at the same four phases, four at a time with a CI run and two long-form runs on the other cores (load average 8 to 10). It stopped twice, at 36.67 us and 40.05 us, as often as the bench's setting, so it does not lower the stop rate. Its floor lies 0.77 dB above the reference's over the two phases that finished, against 0.5 dB, so it fails too, though by less than the bench's 1.14 to 1.69 dB. Its two finished runs took 3244 and 3366 s, but the bench's runs of the table were made under another load, so the two are not compared. Timed as whole processes in turn on one pinned core, three runs of each on the screen's 192-cycle deck below (tt, phase 0, load average 7 to 9 on the 8 cores), reltol 1e-4 took 143.8 to 157.1 s against 86.7 to 93.0 s for the bench's setting, a ratio of 1.68 (1.59 to 1.81 pair by pair). The bench therefore keeps reltol 5e-4: a setting that passes both tests costs about the reference's three times, which no CI of the budget can hold, and the cheaper settings measured here fail both.

Because the record runs save no state before the record, the states are compared from t = 0 in a second, shorter study. ``python3 doc/scripts/solver_screen.py`` cuts the short-form deck to its first 192 cycles, saves both states from t = 0, samples them where clk starts to rise, and compares each setting with the reference until the sign of x2 first differs (where the decisions part). These runs were made at tt, phase 0, all eight at once on six cores with a CI run on the other two:

==========================================  =======  ============  ==================  ==============
Setting (Gear, gmin 1e-10)                  Seconds  Parting edge  First edge > 0.1 %  Largest before
==========================================  =======  ============  ==================  ==============
reference: reltol 1e-5, vntol 1e-8, 1 ns    325
reltol 1e-5, vntol 1e-8, 2 ns               322      140           141                 0.07 %
reltol 5e-5, 2 ns                           228      none by 191   152                 0.24 %
reltol 1e-4, 2 ns                           192      none by 191   128                 0.42 %
reltol 5e-4, trtol 1, 2 ns                  203      none by 191   128                 0.45 %
reltol 2e-4, 2 ns                           169      149           93                  0.70 %
reltol 5e-4, 2 ns (bench)                   135      133           80                  0.93 %
reltol 5e-4, vntol 1e-8, 2 ns               129      133           80                  0.93 %
==========================================  =======  ============  ==================  ==============

The last column is the largest difference of x1 or x2 before the decisions part (or by edge 191), as a share of full scale. Three more settings were screened later, one after another on one core with less load beside them, so their times are not comparable with the table's: the trapezoidal rule at reltol 5e-4 (78 s, parting at edge 133, over 0.1 % from edge 72, 1.1 % before parting) and at reltol 2e-4 (93 s, no parting by edge 191, over 0.1 % from edge 96, 0.78 %), and Gear at reltol 5e-4 with trtol 3 (117 s, parting at edge 149, over 0.1 % from edge 94, 0.65 %). Every setting agrees with the reference within 0.03 % while both integrators come off the rails (the first 60 edges). Once the loop regulates, a run whose bits still match the reference's sees the same feedback, so the difference of the states is the integral of the solver's error and grows with time. Among the Gear settings it grows fastest at the bench's reltol of 5e-4, where it passes 0.1 % at edge 80 and reaches 0.93 % before the decisions part at edge 133. vntol does nothing, while trtol 1 at reltol 5e-4 does as much as reltol 1e-4, so the error is the truncation error of the steps that the tolerance allows, not the Newton tolerance. Only reltol 1e-5 at 2 ns stays within 0.1 % until its decisions part, at about the cost of the reference.

Settling
~~~~~~~~

The short form settles for 128 cycles before its record. ``python3 doc/scripts/settling.py`` runs the bench for 512 cycles from t = 0 at the bench's setting of the time (Gear at 2.5 ns) and prints the peak of each integrator's differential output (x1, then x2) in blocks of 32 cycles. A block counts as steady when both peaks stay within 1.1 times the largest peak of the run's second half:

======================  ===================  =======================  ========================
Run                     Steady from cycle    Peaks, cycles 0 to 31    Peaks, cycles 64 to 95
======================  ===================  =======================  ========================
tt                      64                   1.18, 1.22 V             0.17, 0.18 V
ss_hot                  32                   1.04, 1.10 V             0.21, 0.27 V
ss_cold                 64                   1.06, 1.09 V             0.12, 0.15 V
ff_cold                 64                   1.30, 1.33 V             0.17, 0.23 V
tail fault at ff_hot    32                   1.29, 0.56 V             0.60, 0.45 V
======================  ===================  =======================  ========================

Both integrators leave the rails in the first 32 cycles and are steady by cycle 64 at every corner that was run and under the OTA tail fault, so 128 settling cycles hold twice the time that the loop needs. ff_hot was run only with the fault.

Short and long forms
~~~~~~~~~~~~~~~~~~~~

One record of 4096 points scatters from phase to phase of the tone. ``python3 doc/scripts/record_scatter.py`` runs the behavioural loop with both OTAs as predicted (``simdeltaclock.sizing.proof.sndr_prediction``) at each form's bin, record and settling:

========  ======  ===========================  ===================================  =======  =========
Corner    Form    Phases                       SQNR of each                         Mean     Std. dev.
========  ======  ===========================  ===================================  =======  =========
tt        short   0, 90, 180, 270 deg          73.78, 72.16, 71.46, 69.47 dB        71.72    1.79
tt        long    0, 90 deg                    70.59, 70.84 dB                      70.72    0.18
ss_hot    short   0, 90, 180, 270 deg          67.84, 70.32, 69.22, 70.52 dB        69.48    1.23
ss_hot    long    0, 90 deg                    70.04, 68.69 dB                      69.37    0.95
========  ======  ===========================  ===================================  =======  =========

The short form's four records at tt span 4.3 dB, so one short-form figure can lie 2 to 3 dB from the long form's, as the plan's scatter of 1.4 dB a record says. The long form was run at transistor level at tt and ss_hot, at 0 and 90 deg, on the design of 1b5678f with the bench's setting (``python -m simdeltaclock.bench.sndr_run --form long --phase P --corner C``, one core each, with CI and solver runs on the other cores). A long-form run takes about two hours of one core there, and three of the four stopped at the bench's setting: tt at 0 deg at 285.30 us, tt at 90 deg at 136.77 us and ss_hot at 0 deg at 255.92 us. Their reruns were stopped by hand because they could not end within the session. ss_hot at 90 deg finished without a stop:

========  ======  ======  =============================  ==================================
Corner    Form    Phase   Transistor level               Behavioural loop (table above)
========  ======  ======  =============================  ==================================
ss_hot    short   0 deg   62.99 dB (CI run of 7d36e98)   67.84 dB
ss_hot    long    90 deg  63.78 dB, 352.8 uA             68.69 dB
tt        short   0 deg   66.77 dB (CI run of 7d36e98)   73.78 dB
tt        long    0, 90   stopped                        70.59, 70.84 dB
========  ======  ======  =============================  ==================================

At ss_hot the long form reads 0.79 dB above the short form, and the behavioural loop 0.85 dB, so the transistor-level loop sits about 4.9 dB under the behavioural one in both forms. At tt no long-form figure exists. A long-form run of 516 us stops more often than not at the stop rate of the bench, so ``make corners`` rarely gives all ten figures. The long form at every corner, its 3 dB margin and the percentile proof stay open under ``review:U3``.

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

The sign-off counts the fault only where its run printed a figure under the limit. In the CI run of 1b8080a (short form, 2 ns), the faults check's run at ff_hot finished at the bench's setting and printed 34.38 dB and 284.3 uA (``build/signoff/modulator/faults/ota2_quarter_tail/run/spec/sndr/ff_hot/command.log``, ``rerun = 0``), against 70.45 dB for the sound design at ff_hot in the same run's spec check. ``faults`` passed, so the fault is caught by a figure, not by a stopped run.

Results at five corners
-----------------------

The figures below are from the sign-off run of CI on commit 1b8080a (``bash .ci/run`` on a fresh clone with an empty HOME, all 8 cores, with four solver runs of this page beside it), in its ``build/signoff/modulator/spec/sndr/CORNER/command.log``. They are of the modulator's schematic, short form, and hold no transient noise, so sndr_db is the SQNR plus the distortion.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 9 9 9 43

   * - Corner
     - SNDR
     - Current
     - x1 peak
     - x2 peak
     - Offset
     - Setting that made the figure
   * - tt
     - 66.77 dB
     - 363.9 uA
     - 0.198 V
     - 0.219 V
     - 0.29 mV
     - bench
   * - ss_hot
     - 62.99 dB
     - 352.8 uA
     - 0.259 V
     - 0.310 V
     - 0.59 mV
     - bench
   * - ss_cold
     - 67.68 dB
     - 339.8 uA
     - 0.155 V
     - 0.173 V
     - 0.59 mV
     - rerun; the bench's run stopped at 102.21 us
   * - ff_hot
     - 70.45 dB
     - 380.5 uA
     - 0.164 V
     - 0.182 V
     - 0.59 mV
     - bench
   * - ff_cold
     - none
     - none
     - 
     - 
     - 
     - both stopped, the bench's at 32.08 us and the rerun at 46.67 us

ff_cold gave no figure: both its runs stopped, so ``peak_sndr`` and ``current`` fail there and stay in ``signoff/pending`` (``review:U6``). ss_hot is the tightest corner. Its figure above is 3.0 dB over the limit, but it is of the schematic with ideal sources and no noise. With both OTAs extracted, the input, the references and vcm driven through ordinary source impedances and decoupling, clk from a kit buffer, a kit flip-flop on out, and the loop filter's device noise added from .noise, a short-form record at ss_hot and -6 dBFS has already read below 60 dB, in runs made outside the project's benches and not repeated by them (review U9). At ss_hot the margin therefore lies within the scatter of one short-form record, about 1.4 dB (Short and long forms). The hand run of the last release's long deck gave 61.88 dB at ss_hot.

Every corner that gave a figure draws 340 to 381 uA, under the specification's 600 uA. The swings are peaks of the differential output over the record, well inside each OTA's linear range (``doc/sizing.rst``).
