* ota_tran: integrator {{ cell[-1] }} driven by a 32 MHz square DAC wave, for the cost of a transient
.include {{ netlist }}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {{ modulator.vcm }}
vib ibx ibias 0
ib 0 ibx {{ ota.ibias_ua }}u

* DAC wave, input at rest
vdacp dacp 0 pulse({{ modulator.vrefn }} {{ modulator.vrefp }} {{ 0.5 / modulator.fs_hz }} 0.1n 0.1n {{ 0.5 / modulator.fs_hz - 0.1e-9 }} {{ 1 / modulator.fs_hz }})
vdacn dacn 0 pulse({{ modulator.vrefp }} {{ modulator.vrefn }} {{ 0.5 / modulator.fs_hz }} 0.1n 0.1n {{ 0.5 / modulator.fs_hz - 0.1e-9 }} {{ 1 / modulator.fs_hz }})
xdut vgp vgn outp outn vcm ibias vdd 0 {{ cell }}

* integrator network, closed at DC by the 1 Meg resistors
{%- for side, gate, out, dac in (("p", "vgp", "outn", "dacp"), ("n", "vgn", "outp", "dacn")) %}
{%- for name, ohm in stage.resistors %}
{{ name }}{{ side }} {{ dac if name == "rdac" else "vcm" }} {{ gate }} {{ ohm }}
{%- endfor %}
cf{{ side }} {{ gate }} {{ out }} {{ stage.cf_pf }}p
rdc{{ side }} {{ gate }} {{ out }} 1meg
{%- endfor %}
clp outp 0 {{ stage.load_pf }}p
cln outn 0 {{ stage.load_pf }}p
{%- if stage.rload_ohm %}
rnp outp vcm {{ stage.rload_ohm }}
rnn outn vcm {{ stage.rload_ohm }}
{%- endif %}

.control
tran {{ step_ns }}n {{ cycles / modulator.fs_hz }} 0 {{ step_ns }}n
meas tran swing_mv pp v(outp) from={{ 0.5 * cycles / modulator.fs_hz }}
let swing_mv = swing_mv * 1e3
print swing_mv
.endc
.end
