* {{ cell }} bench: open-loop gain, GBW, phase margin and noise of the OTA in integrator {{ cell[-1] }}
.include ../netlist/{{ cell }}.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {{ modulator.vcm }}
vib ibx ibias 0
ib 0 ibx {{ ota.ibias_ua }}u

* differential drive, opened at the gates by the inductors
vdiff vdiff 0 dc 0 ac 1
eip ginp vcm vdiff 0 0.5
ein ginn vcm vdiff 0 -0.5
cbp ginp gp 1u
cbn ginn gn 1u
lbp gp vgp 1e6
lbn gn vgn 1e6
vcmac vcmpin vcm dc 0 ac 0
xdut gp gn outp outn vcmpin ibias vdd 0 {{ cell }}

* integrator network; the resistors across the capacitors only close the loop at DC, and cgp and cgn stand in
* for the pair's gates, which the inductors take off the virtual grounds
{%- for side, gate, out in (("p", "vgp", "outn"), ("n", "vgn", "outp")) %}
{%- for name, ohm in stage.resistors %}
{{ name }}{{ side }} {{ gate }} vcm {{ ohm }} noisy=0
{%- endfor %}
cf{{ side }} {{ gate }} {{ out }} {{ stage.cf_pf }}p
rdc{{ side }} {{ gate }} {{ out }} {{ stage.rdc_ohm }} noisy=0
cg{{ side }} {{ gate }} 0 {{ ota.pair.gate_ff }}f
{%- endfor %}

* next stage and wiring
clp outp 0 {{ stage.load_pf }}p
cln outn 0 {{ stage.load_pf }}p
{%- if stage.rload_ohm %}
rnp outp vcm {{ stage.rload_ohm }} noisy=0
rnn outn vcm {{ stage.rload_ohm }} noisy=0
{%- endif %}

.control
* operating point and supply current
op
let current_ua = 1e6 * (-i(vdd) + abs(i(vib)) + abs(i(vcm)))
let out_cm_mv = 1e3 * (v(outp) + v(outn)) / 2 - 1e3 * v(vcm)
print current_ua out_cm_mv

* open-loop gain and loop gain
ac dec 100 10 10g
let gain = v(outp) - v(outn)
let loop = -(v(vgp) - v(vgn))
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find vdb(gain) at=100
meas ac unity_hz when vdb(gain)=0
* Take the last crossing, because the resistors across the capacitors keep the loop gain below 0 dB at DC and
* a low-gain corner then crosses once on the way up.
meas ac crossing_hz when vdb(loop)=0 fall=last
meas ac crossing_phase find loop_phase at=crossing_hz
let gbw_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + crossing_phase
print dc_gain_db gbw_mhz phase_margin_deg

* common-mode loop gain, T = H / (1 - H) from the response to the vcm pin alone
alter vdiff acmag=0
alter vcmac acmag=1
ac dec 100 10 10g
let cm_response = (v(outp) + v(outn)) / 2
let cm_loop = cm_response / (1 - cm_response)
let cm_loop_phase = 180 / pi * cph(cm_loop)
meas ac cm_crossing_hz when vdb(cm_loop)=0
meas ac cm_crossing_phase find cm_loop_phase at=cm_crossing_hz
let cm_phase_margin_deg = 180 + cm_crossing_phase
print cm_phase_margin_deg
alter vcmac acmag=0
alter vdiff acmag=1

* input-referred noise
noise v(outp, outn) vdiff lin 1 100k 100k
let noise_nv = inoise_spectrum * 1e9
print noise_nv
.endc
.end
