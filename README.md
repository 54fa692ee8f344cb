# simdeltaclock

simdeltaclock sizes and builds a clocked continuous-time delta-sigma front end on IHP SG13G2 at 1.2 V. It turns `design/spec.toml` into sized devices, SPICE netlists, ngspice testbenches and Magic layouts for two blocks: a second-order CIFB modulator (one-bit quantizer, NRZ DAC, fs = 32 MHz, BW = 250 kHz) and the 32 MHz Pierce crystal oscillator that clocks it. Every figure must hold from 1.08 to 1.32 V and from -40 to 125 C.

The loop synthesis, its continuous-time mapping, the behavioural loop and an ideal ngspice model that checks it are built, and so is the modulator's netlist: both OTAs and integrators, the comparator, the retiming flip-flops, the DAC drivers, the clock buffer and the bias mirror, each rendered from a template with the sizes of `design/modulator.toml`. The sizing tool builds the gm/ID tables, sizes both OTAs from them, scales the loop's states against each OTA's linear range at every corner, maps the loop with the OTAs' response, sizes the resistors and capacitors of both integrators from the noise budget and sizes the digital cells by rule. The sndr bench signs off the modulator's schematic at five corners with its short form, 128 settling and 4096 recorded cycles. Only the OTAs are laid out, the oscillator is still open, and `signoff/pending` lists every item that is not built or not met yet.

## Setting up

On a fresh machine, run one of these from the repository's root:

| Command | What it does |
|---|---|
| `make` | creates the virtual environment in `.venv`, installs the package, and runs the main job on the default design: the gm/ID tables, the loop report, then every netlist, testbench and layout into `build/` |
| `make test` | does the same, then runs the tests, signs off every block with `signoff run`, and prints `signoff/pending`. This is what CI runs |

`make build` builds any gm/ID table that is missing or out of date, prints the loop report and rebuilds the netlists and layouts, and `make lock` copies the locked specification files into `signoff/`. `make corners` runs the long form of the sndr bench (16384 recorded cycles, two tone phases) at every corner on the modulator's schematic, which takes over an hour a run and is never part of CI.

## Tools

The project needs these tools of the machine image. None of them is installed by the project.

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation (`PDK=ihp-sg13g2`, the kit's `.spiceinit`) |
| Magic with the kit's tech files | layouts drawn by the kit's device generators |
| KLayout and its Python module | the EXTBlock layer over rppd bodies, and the kit's DRC and LVS decks |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches on the extracted netlists at every corner |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

The Python packages are numpy, scipy, jinja2, pandas, matplotlib and pytest, all installed from PyPI into `.venv`, and klayout, whose module the layout build runs to add EXTBlock and to read the GDS back. Set `PYTHON_EXE` to use another Python that has the klayout module.

## Commands

| Command | What it does |
|---|---|
| `simdeltaclock loop` | synthesises the NTF, realises the CIFB coefficients, maps them to continuous time with the half-sample delay and the k0 pulse, prints the loop report with the scaled loop and its swing at every corner, and writes the plots to `build/loop/` (`doc/loop.rst`) |
| `simdeltaclock loop --check` | checks the loop as built: closed-loop poles inside the unit circle and a behavioural SQNR above 60 dB at -6 dBFS; exits with 1 and `loop UNSTABLE` otherwise |
| `simdeltaclock lut` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff and -40, 27 and 125 C into `build/lut/`, keeping every table whose key still matches (`--force` rebuilds them, `--jobs` sets the ngspice runs at a time) |
| `simdeltaclock size` | sizes both OTAs from the gm/ID tables, scales the loop against their linear range at every corner, sizes the integrators' resistors and capacitors from the noise budget, prints the sizing report and writes `design/modulator.toml` (`doc/sizing.rst`, `doc/ota.rst`) |
| `simdeltaclock build` | writes `build/netlist/*.spice`, `build/benches/*.sp` and `build/gds/*.gds` |
| `simdeltaclock headroom` | runs both OTAs' operating points at ss_cold and ss_hot and checks every tail and mirror |
| `simdeltaclock cost --cell ota1` | times a transient of one integrator for 1000 cycles at 3 ns and 0.5 ns steps, the least of three runs, against the ideal ngspice model run beside it; `--cell modulator` times the sndr bench on the whole modulator for 1024 cycles (`doc/budget.rst`) |
| `simdeltaclock logic` | checks the comparator (1 mV resolved within half a period less the flip-flop's setup time) and both flip-flops (a 64-bit pattern at 32 MHz) at every corner, measures the delay from the falling clock edge to the DAC nodes, checks the loop with it and counts the modulator's transistors (`doc/modulator.rst`, `doc/loop.rst`) |
| `python -m simdeltaclock.bench.sndr_run --corner tt` | runs the sndr bench at one corner outside signoff, the short form by default and the long form with `--form long --phase 90`, at the bench's setting and once more at the rerun setting after a solver stop (`doc/modulator.rst`) |
| `simdeltaclock proof-sndr` | compares the behavioural SNDR of the loop with both OTAs as predicted against the sndr figure at tt of the last `signoff run` (`doc/proof.rst`) |

Run them as `.venv/bin/python -m simdeltaclock COMMAND`. Every ngspice run of the tool sets `PDK=ihp-sg13g2`, uses the kit's `.spiceinit`, runs in its own folder with one thread and a fixed seed, and fails when its log holds an error line or a failed measure, whatever the exit code.

## Documents

| Page | Contents |
|---|---|
| `doc/loop.rst` | the NTF, the CIFB and CT coefficients, the STF options and the RC values |
| `doc/ota.rst` | both OTAs' topology, sizing and results |
| `doc/modulator.rst` | the modulator's cells, their checks, the sndr bench and its results |
| `doc/proof.rst` | the sizing's predicted gm, GBW and noise against ngspice |
| `doc/sizing.rst` | the gm/ID tables, the state scaling, the integrator values and the noise budget |
| `doc/layout.rst` | how the layouts are drawn |
| `doc/budget.rst` | the measured cost of a transient and the CI times |
| `doc/design_review.rst` | the findings of the design review and the test or run that covers each |
