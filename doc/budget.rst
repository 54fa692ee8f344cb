Simulation cost and CI time
===========================

The CI budget rests on the cost of one transistor-level transient. You can measure it with ``simdeltaclock cost``, which runs one integrator (the OTA with its input, DAC and k0 resistors and its capacitor, and a 1 MOhm resistor across each capacitor to close it at DC) at tt. The DAC resistors are driven by a 32 MHz square wave between vrefn and vrefp with 0.1 ns edges, and the other inputs rest at vcm. Every run is one ngspice process in its own folder with one thread. The command takes the least of three runs, and runs the ideal ngspice model of the loop (``doc/loop.rst``) for the same cycles after each as a reference.

Cost per 1000 clock cycles
--------------------------

The runs ``signoff extract signoff/modulator.toml ota1 ota2`` followed by ``simdeltaclock cost --cell ota1`` and ``simdeltaclock cost --cell ota2`` (1000 cycles, three runs each, one after the other) on this machine (8 cores, load average 1 to 2 from nothing else) gave:

================================  ============  ===========  ========================  ======================
Netlist                           Transistors   Max step     Seconds per 1000 cycles   Ratio to ideal model
================================  ============  ===========  ========================  ======================
extracted ota1 (Magic, 135 C)     40            3 ns         37.2                      84
extracted ota1 (Magic, 135 C)     40            0.5 ns       79.1                      178
extracted ota2 (Magic, 135 C)     42            3 ns         40.5                      87
extracted ota2 (Magic, 135 C)     42            0.5 ns       86.9                      187
================================  ============  ===========  ========================  ======================

The ideal model took 0.44 and 0.47 s per 1000 cycles (least of three) in the two commands. Before the OTAs were sized from the tables, the hand-sized OTA extracted to 73 transistors and cost 73.9 s at 3 ns and 148.1 s at 0.5 ns in the same bench, and its 24-transistor schematic 28.4 s (runs of ``simdeltaclock cost`` recorded on this page at commit 52b39fb, without a reference run).

The cost still grows by about 0.9 s per extracted transistor for every 1000 cycles, 2.6 times the slope that the plan assumed (2.9 s plus 0.36 s per transistor). Redrawing the OTAs halved the first one's cost, because it now has 40 transistors instead of 73. A 0.5 ns maximum step costs about twice as much as 3 ns, because the 0.1 ns DAC edges already hold the step short around every edge.

The whole modulator
-------------------

``simdeltaclock cost --cell modulator`` runs the sndr bench (``doc/modulator.rst``) on the modulator's schematic netlist at tt for 1024 cycles without settling, with the bench's own solver settings, three times, and the ideal model after each. The schematic holds 110 MOS instances (140 fingers) and 16 rppd. These runs were made on this machine (8 cores) while five sndr runs of a sign-off ran beside them (load average 5 to 11):

==================================  ============  ===========  ========================  ======================
Netlist                             Transistors   Max step     Seconds per 1000 cycles   Ratio to ideal model
==================================  ============  ===========  ========================  ======================
modulator schematic, Gear           110           3 ns         219.5 (222.3, 229.9)      617
==================================  ============  ===========  ========================  ======================

The ideal model took 0.36 s per 1000 cycles (least of three). One sndr run of the earlier 8704 cycles therefore cost about 32 minutes of one core on a loaded machine; the five runs of the sign-off above took 32 to 36 minutes each, five at a time. Gear's method takes about 73 time points a cycle where the trapezoidal rule takes about 51, but the trapezoidal rule stopped every 10 to 100 us (``doc/modulator.rst``). Of the levers measured on 200 cycles at tt (Newton iterations set the cost; trtol and the step were tried with Gear, KLU with the trapezoidal rule):

==========================================================  ===================  =================================================
Setting                                                     Iterations           Kept
==========================================================  ===================  =================================================
KLU in place of the default solver                          same, 24 % faster    yes
trtol 25 in place of 7 with Gear                            -21 %                no: the runs stopped sooner (4, 15 and 28 us)
a 6 ns maximum step                                         -3 % time points     no
==========================================================  ===================  =================================================

The bench now runs its short form at a 2 ns step (``doc/modulator.rst``). The same command at that step, least of three runs, made while only the OTA tail fault's sndr run of a CI sign-off shared the machine (load average about 2 to 3), gave:

==================================  ============  ===========  ========================  ======================
Netlist                             Transistors   Max step     Seconds per 1000 cycles   Ratio to ideal model
==================================  ============  ===========  ========================  ======================
modulator schematic, Gear           110           2 ns         359.2                     855
==================================  ============  ===========  ========================  ======================

The ideal model took 0.42 s per 1000 cycles (least of three). A run made earlier at 2 ns, with thirteen ngspice runs on the machine's eight logical cores (load average 13 to 14), gave 718.4 s, about twice as much, so the figure depends strongly on the load. The 2 ns step takes about 82 time points a cycle (337894 saved points over 4096 recorded cycles in the solver runs of ``doc/modulator.rst``). At 359.2 s per 1000 cycles a short-form run of 4224 cycles costs about 25 minutes of one core.

The cost still grows with the device count, and the digital cells are 58 of the 110 instances. ``review:R8`` stays open.

CI time
-------

CI runs ``bash .ci/run`` on a fresh clone: it creates the virtual environment, builds every netlist and layout, runs pytest, signs off the modulator (today both OTAs are built) and prints ``signoff/pending``.

These runs of ``bash .ci/run`` on a fresh clone with an empty HOME measured the whole job on this machine (8 cores):

=====================================  ==========  =========  ====================================  ===========  ========
Run                                    Commit      Cores      Virtual environment (pip from PyPI)   pytest       Total
=====================================  ==========  =========  ====================================  ===========  ========
``bash .ci/run``                       61470b3     8          59 s                                  251 s        361 s
``taskset -c 0,1 bash .ci/run``        61470b3     2          57 s                                  296 s        427 s
``bash .ci/run``                       1dc6c4a     8          54 s                                  304 s        443 s
``taskset -c 0,1 bash .ci/run``        a77ca71     2          54 s                                  343 s        510 s
``bash .ci/run``                       4481b0c     8          57 s                                  496 s        654 s
``taskset -c 0,1 bash .ci/run``        f6a733f     2          57 s                                  549 s        774 s
``taskset -c 0,1 bash .ci/run``        ee06b1b     2          40 s                                  362 s        stopped at 2707 s
``taskset -c 2-7 bash .ci/run``        8668515     6          36 s                                  376 s        stopped at 1968 s
``taskset -c 2-7 bash .ci/run``        c9cb06f     6          38 s                                  423 s        failed
``taskset -c 0,1 bash .ci/run``        c9cb06f     2          36 s                                  434 s        stopped
=====================================  ==========  =========  ====================================  ===========  ========

The runs from ee06b1b to c9cb06f hold the sndr bench of 8704 cycles. The runs of ee06b1b and 8668515 had the bench's earlier settings, Gear alone and three attempts, and were stopped by hand once ss_hot of 8668515 had stopped with 'timestep too small' at all three (``doc/modulator.rst``), which fails the sign-off. The runs of c9cb06f ran side by side, on cores 2 to 7 and 0 to 1 of this machine. In the one on six cores, every sndr run that finished at its first attempt took 38 minutes, five at a time; tt and ss_hot stopped at 47 us, and their second attempt, then with first-order Gear, ran past the runner's 3600 s time-out, so its sign-off ended with an error after 3928 s of spec and the run failed. The run on two cores failed at tt and ss_hot in the same way and was stopped by hand at the end of the session, with ss_cold and ff_hot running in its second round.  The sign-off runs the five corners at once and the OTA tail fault's run after them, so on 8 cores CI takes at least two sndr runs, about 80 minutes with pytest, over the 60 minutes of the budget. On 2 cores the five corners and the fault take four rounds, well over two hours. Both stand in ``signoff/pending`` as ``budget:ci_eight_cores`` and ``budget:ci_two_cores``.

The short form (128 settling and 4096 recorded cycles, 4224 in all) halves every sndr run, and the bench runs a stopped run once more at its rerun setting instead of up to four times. The CI run of 1b8080a (``bash .ci/run`` on a fresh clone with an empty HOME, all 8 cores) took 5546 s: 82 s for the virtual environment, about 100 s for the tables and netlists, 390.9 s of pytest, 3763 s of spec in the sign-off and 1236 s of faults. It ran beside solver runs of ``doc/modulator.rst`` (four to nine other ngspice runs until about 21:00, load average 12 to 15), so an sndr run took about 40 minutes. Of the five corners, tt, ss_hot and ff_hot finished at the bench's setting, ss_cold stopped at 102 us and finished at the rerun setting, which set the spec's time, and ff_cold stopped at both. The OTA tail fault's run finished at the bench's setting in the 1236 s of the faults check, alone on the machine but for the cost runs above. That run ended with ``SIGNOFF FAIL``, because ff_cold's missing figure left the items ``peak_sndr/schematic`` and ``current/schematic`` without a value and without a pending row, and signoff then keeps no value of either row. Both items now have their rows in ``signoff/pending``, and ``simdeltaclock proof-sndr`` reads the tt figure from the tt run's log when the row kept no value (``doc/proof.rst``).

The sndr runs are deterministic: the same deck stops at the same time on every run. On this machine without other runs, the same sign-off takes about 47 minutes of spec (ss_cold's run to 102 us and its rerun, at about 12 s per us of simulated time) and about 21 minutes of faults, so CI takes about 80 minutes, and about 60 minutes where no corner needs its rerun. ``budget:ci_eight_cores`` stays in ``signoff/pending`` until a run shows 60 minutes. The CI run of 7d36e98 on the otherwise idle machine took 4132 s on all 8 cores, with 215 s of pytest. The run on 2 cores was made on 1b5678f, whose design and benches are those of 7d36e98: ``taskset -c 0,1 bash .ci/run`` on a fresh clone with an empty HOME, while four to eight sndr and qualification runs of ``doc/modulator.rst`` ran on the other six cores (load average 7 to 11). It took 7385 s (123 minutes) and exited 0:

========================================  ==========
Step                                      Time
========================================  ==========
virtual environment                       58 s
pytest (773 tests)                        502 s
spec of the modulator                     5121 s
faults of the modulator                   1608 s
the rest                                  96 s
========================================  ==========

The rest is the tables, the loop report, the netlists and layouts, the OTAs' DRC, LVS and extraction (which signoff runs beside the spec), the oscillator's sign-off and the proof. The spec ran the five corners two at a time: tt and ss_hot, then ss_cold and ff_hot, then ss_cold's rerun and ff_cold's two runs, which stop at 102.2 us, 32.1 us and 46.7 us as on every run of this design. The OTA tail fault's run then took the 1608 s of faults on its own. So CI on 2 cores takes about twice the 60 minutes of the budget and exceeds the 120 minutes after which a submission cannot land. Without the stops, the spec would take three rounds of about 26 minutes. ``budget:ci_two_cores`` holds the measured time.

pytest took 390.9 s in that CI run against 434 s in the runs of c9cb06f, and 249.7 s against 711.8 s when both were run serially on this machine at a load average of 11 to 20. The ngspice runs of the sizing and of the tests now run in threads, one per core, the behavioural loops in forked processes, and OpenBLAS keeps to one thread, which made one behavioural tone four times faster (1.11 s against 0.28 s). The regeneration of ``design/modulator.toml`` in ``tests/test_size.py`` went from 155.9 s to 33.8 s, the 200 ideal ramps of ``tests/test_overload.py`` from 72.6 s to 5.7 s, and the ideal-model test of the first-order Gear fallback (75.6 s) went with the fallback.

Before the sndr bench, most of the time went to the agreement tests of the ideal model (about 3 minutes, see below), to the regeneration of ``design/modulator.toml`` and to installing the Python packages. Building both OTAs' layouts takes about 7 s, and ``signoff run signoff/modulator.toml`` about 45 s on 8 cores (DRC 15 s, LVS and extraction 2 s each, both ota benches at five corners and 30 mismatch seeds 16 s, and the eld_sign fault 25 s). Every transient bench that is added later must set ``minutes`` in its ``[[bench]]`` entry from a measured run, and its time must be added to this page.

The OTA sizing added about 210 s on 8 cores and 260 s on 2 against the runs before it (1dc6c4a and a77ca71). Most of it is the regeneration of ``design/modulator.toml`` in ``tests/test_size.py``, which now sizes both OTAs twice, measures both OTAs' ranges and runs the behavioural loop at every corner with each OTA's quarter tail (about 2.5 minutes), and the loop report, which measures both ranges (about 30 s). The earlier sizing step added about 80 s on 8 cores and 80 s on 2. The gm/ID tables take 15 to 41 s (below), the loop report now measures the passives and the OTA's range at five corners (about 18 s), and the new tests add about 50 s, most of it the regeneration of ``design/modulator.toml`` (about 20 s) and the tables and direct simulations of ``tests/test_lut.py`` (about 30 s).

gm/ID tables
------------

``simdeltaclock lut`` builds 18 tables, one ngspice run each, with as many runs at a time as the job has cores. These runs of ``simdeltaclock lut --force`` each took the least of three, with the deck ``tests/cases/good.sp`` run after each as a reference:

=====================================  =========  ===========  ==================  ==========  ================================
Run                                    Jobs       Tables       Reference (good)    Ratio       Load (uptime, 1 minute)
=====================================  =========  ===========  ==================  ==========  ================================
all 8 cores                            8          15.2 s       0.177 s             85          0.6 before, 3.1 after
``taskset -c 0,1``                     2          40.8 s       0.242 s             169         3.4 to 4.5 from other work
=====================================  =========  ===========  ==================  ==========  ================================

The 18 tables cost about 77 core-seconds in all, 3.6 to 5.0 s each on an idle core, against the 3 core-minutes of the plan's budget line. In the CI runs above the command printed 141 s of table time over 8 jobs (about 18 s of wall time) on 8 cores and 84 s over 2 jobs (about 42 s) on 2. A table took about 8 s with eight runs at a time and about 4.6 s with two. A second ``make`` keeps every table whose key matches, in about 2 s.

Maximum step of the transient benches
-------------------------------------

The ideal ngspice model of the loop (``doc/loop.rst``, section Ideal ngspice model) shows that a 3 ns step resolves the loop's own dynamics: its mean SQNR over four phases of a -6 dBFS tone at 3 ns lies within 0.5 dB of the mean at 0.5 ns. ``tests/test_agreement.py`` runs every ideal-model run that its tests need at once, one ngspice run per core, and the CI run of 1b8080a (``bash .ci/run``, 8 cores) printed:

==========  ================  ================  ==========================
Phase       SQNR at 3 ns      SQNR at 0.5 ns    SQNR at the bench's 2 ns
==========  ================  ================  ==========================
0           70.06 dB          70.54 dB          69.59 dB
pi/2        70.28 dB          70.28 dB          70.28 dB
pi          69.42 dB          70.18 dB          69.87 dB
3 pi/2      68.52 dB          68.55 dB          68.51 dB
mean        69.57 dB          69.89 dB          69.56 dB
==========  ================  ================  ==========================

The 3 ns mean lies 0.32 dB under the 0.5 ns mean, and so does the bench's solver at 2 ns (Gear, reltol 5e-4, gmin 1e-10), against the limit of 0.5 dB. Where the runs differ, the bit streams part after 642 cycles, and the SQNRs then differ by the spread of two runs of the same loop.

The ideal model only shows that the step resolves the loop. The sndr bench's settings are chosen and qualified on the circuit itself (``doc/modulator.rst``, How signoff runs it and Solver stops), because its cost and its stops depend on the transistors.
