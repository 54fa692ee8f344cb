* {{ cell }}_dc: open-loop DC transfer of the OTA with its own load, for its linear output range
.include ../netlist/{{ cell }}.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {{ modulator.vcm }}
vib ibx ibias 0
ib 0 ibx {{ ota.ibias_ua }}u

* differential input about vcm
vdiff vdiff 0 0
eip inp vcm vdiff 0 0.5
ein inn vcm vdiff 0 -0.5
xdut inp inn outp outn vcm ibias vdd 0 {{ cell }}

* next stage
clp outp 0 {{ stage.load_pf }}p
cln outn 0 {{ stage.load_pf }}p
{%- if stage.rload_ohm %}
rnp outp vcm {{ stage.rload_ohm }}
rnn outn vcm {{ stage.rload_ohm }}
{%- endif %}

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
