* ota_dc: open-loop DC transfer of the OTA with the next stage's resistors, for its linear output range
.include ../netlist/ota.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {{ modulator.vcm }}
vib ibx ibias 0
ib 0 ibx {{ ota.ibias_ua }}u

* differential input about vcm
vdiff vdiff 0 0
eip inp vcm vdiff 0 0.5
ein inn vcm vdiff 0 -0.5
xdut inp inn outp outn vcm ibias vdd 0 ota

* next stage
rnp outp vcm {{ integrator1.rnext_ohm }}
rnn outn vcm {{ integrator1.rnext_ohm }}

.control
* transfer curve
dc vdiff -10m 10m 10u
let vout = v(outp) - v(outn)
let vout_cm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata transfer.txt vout vout_cm
let points = length(vout)
print points
.endc
.end
