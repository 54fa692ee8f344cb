* sndr: the modulator with a {{ sndr.level_dbfs }} dBFS tone in bin {{ sndr.tone_bin }} at {{ tone.phase_deg }} deg, {{ sndr.settle_cycles }} settling and {{ sndr.cycles }} recorded cycles ({{ sndr.form }} form)

* supplies, references and bias from ideal sources
vdd vdd 0 {vdd}
vrefp vrefp 0 {{ modulator.vrefp }}
vrefn vrefn 0 {{ modulator.vrefn }}
vcm vcm 0 {{ modulator.vcm }}
ib 0 ibias {{ modulator.ibias_ua }}u

* Solver settings (doc/modulator.rst). Tie every node to ground through 1e12 ohm, 1 pA at 1 V against the 3 uA of
* a DAC resistor: without it the operating point failed at ss_cold. KLU solves the same equations as the default
* solver, faster. The maximum step of the tran line bounds the steps between clock edges, because a Newton iteration
* of the kit's compiled models that fails there is never recovered (doc/modulator.rst, Solver stops).
.option rshunt=1e12 klu {{ sndr.solver }}

* clock rising at the middle of each period, falling at its end
vclk clk 0 pulse(0 {vdd} {{ "%.6e" | format(clock.delay_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%.6e" | format(clock.high_s) }} {{ "%.6e" | format(clock.period_s) }})

* differential tone about vcm, coherent in the record
vinp inp 0 sin({{ modulator.vcm }} {{ "%.6e" | format(tone.amplitude_v) }} {{ "%.9e" | format(tone.frequency_hz) }} 0 0 {{ "%g" | format(tone.phase_deg) }})
vinn inn 0 sin({{ modulator.vcm }} {{ "%.6e" | format(-tone.amplitude_v) }} {{ "%.9e" | format(tone.frequency_hz) }} 0 0 {{ "%g" | format(tone.phase_deg) }})

xdut inp inn clk out vrefp vrefn vcm ibias vdd 0 modulator

.control
save v(out) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp) i(vrefn) i(vcm)
tran {{ "%.6e" | format(clock.period_s) }} {{ "%.9e" | format(record.stop_s) }} {{ "%.9e" | format(record.start_s) }} {{ sndr.step_ns }}n

* current: into vdd, and the magnitude in every reference and bias pin
let ivdd = -i(vdd)
let irefp = abs(i(vrefp))
let irefn = abs(i(vrefn))
let icm = abs(i(vcm))
meas tran ivdd_a avg ivdd from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
meas tran irefp_a avg irefp from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
meas tran irefn_a avg irefn from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
meas tran icm_a avg icm from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
* the bias pin carries the ideal source's current
let ibias_a = {{ modulator.ibias_ua }}e-6
let current_ua = (ivdd_a + irefp_a + irefn_a + icm_a + ibias_a) * 1e6
print current_ua

* peak differential swing of each integrator
let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran swing1_v max x1 from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
meas tran swing2_v max x2 from={{ "%.9e" | format(record.start_s) }} to={{ "%.9e" | format(record.stop_s) }}
print swing1_v swing2_v

* bit stream, one sample in the middle of each bit, for the FFT post script
linearize v(out) v(vdd)
let bit = 2 * (v(out) gt 0.5 * v(vdd)) - 1
let samples = length(bit)
let offset_mv = mean(bit) * {{ "%g" | format(full_scale_mv) }}
print samples offset_mv
wrdata {{ record.file }} bit
.endc
.end
