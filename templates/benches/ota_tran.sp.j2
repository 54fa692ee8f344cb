* ota_tran: first integrator driven by a 32 MHz square DAC wave, for the cost of a transient
.include {{ netlist }}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {{ modulator.vcm }}
vib ibx ibias 0
ib 0 ibx {{ ota.ibias_ua }}u

* DAC wave, input at rest
vdacp dacp 0 pulse({{ modulator.vrefn }} {{ modulator.vrefp }} {{ 0.5 / modulator.fs_hz }} 0.1n 0.1n {{ 0.5 / modulator.fs_hz - 0.1e-9 }} {{ 1 / modulator.fs_hz }})
vdacn dacn 0 pulse({{ modulator.vrefp }} {{ modulator.vrefn }} {{ 0.5 / modulator.fs_hz }} 0.1n 0.1n {{ 0.5 / modulator.fs_hz - 0.1e-9 }} {{ 1 / modulator.fs_hz }})
xdut vgp vgn outp outn vcm ibias vdd 0 ota

* integrator network, closed at DC by the 1 Meg resistors
rinp vcm vgp {{ integrator1.rin_ohm }}
rdacp dacp vgp {{ integrator1.rdac_ohm }}
c1p vgp outn {{ integrator1.c1_pf }}p
rdcp vgp outn 1meg
rinn vcm vgn {{ integrator1.rin_ohm }}
rdacn dacn vgn {{ integrator1.rdac_ohm }}
c1n vgn outp {{ integrator1.c1_pf }}p
rdcn vgn outp 1meg
clp outp 0 {{ integrator1.load_pf }}p
cln outn 0 {{ integrator1.load_pf }}p
rnp outp vcm {{ integrator1.rnext_ohm }}
rnn outn vcm {{ integrator1.rnext_ohm }}

.control
tran {{ step_ns }}n {{ cycles / modulator.fs_hz }} 0 {{ step_ns }}n
meas tran swing_mv pp v(outp) from={{ 0.5 * cycles / modulator.fs_hz }}
let swing_mv = swing_mv * 1e3
print swing_mv
.endc
.end
