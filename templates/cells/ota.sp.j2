* {{ cell }}: fully differential two-stage Miller OTA, NMOS input, CMFB to vcm
{%- macro mos(name, d, g, s, b, model, dev) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ dev.w }}u l={{ dev.l }}u ng={{ dev.ng }}
{%- endmacro %}
.subckt {{ cell }} inp inn outp outn vcm ibias vdd vss

* bias
{{- mos("xmb", "ibias", "ibias", "vss", "vss", nmos, ota.bias) }}
{{- mos("xmt", "tail", "ibias", "vss", "vss", nmos, ota.tail) }}
{{- mos("xmnb", "pbias", "ibias", "vss", "vss", nmos, ota.pbias_sink) }}
{{- mos("xmpb", "pbias", "pbias", "vdd", "vdd", pmos, ota.pbias) }}

* input pair, common-centroid quad
{%- for unit in range(ota.pair.units) %}
{{- mos("xm1" ~ "ab"[unit], "d1n", "inp", "tail", "vss", nmos, ota.pair) }}
{{- mos("xm2" ~ "ab"[unit], "d1p", "inn", "tail", "vss", nmos, ota.pair) }}
{%- endfor %}

* first-stage loads, fixed part and common-mode trim
{{- mos("xm3", "d1n", "pbias", "vdd", "vdd", pmos, ota.load) }}
{{- mos("xm4", "d1p", "pbias", "vdd", "vdd", pmos, ota.load) }}
{{- mos("xm3c", "d1n", "cmfb", "vdd", "vdd", pmos, ota.load_trim) }}
{{- mos("xm4c", "d1p", "cmfb", "vdd", "vdd", pmos, ota.load_trim) }}

* second stage
{{- mos("xm6a", "outp", "d1n", "vdd", "vdd", pmos, ota.second) }}
{{- mos("xm6b", "outn", "d1p", "vdd", "vdd", pmos, ota.second) }}
{{- mos("xm7a", "outp", "ibias", "vss", "vss", nmos, ota.sink) }}
{{- mos("xm7b", "outn", "ibias", "vss", "vss", nmos, ota.sink) }}

* miller compensation
xrza d1n za vss rppd w={{ ota.nulling.w }}u l={{ ota.nulling.l }}u b=0
xrzb d1p zb vss rppd w={{ ota.nulling.w }}u l={{ ota.nulling.l }}u b=0
xcca za outp cap_cmim w={{ ota.miller.w }}u l={{ ota.miller.l }}u
xccb zb outn cap_cmim w={{ ota.miller.w }}u l={{ ota.miller.l }}u

* common-mode feedback
{{- mos("xmca", "cmfb", "outp", "ta", "vss", nmos, ota.cmfb_pair) }}
{{- mos("xmcb", "cref", "vcm", "ta", "vss", nmos, ota.cmfb_pair) }}
{{- mos("xmcc", "cmfb", "outn", "tb", "vss", nmos, ota.cmfb_pair) }}
{{- mos("xmcd", "cref", "vcm", "tb", "vss", nmos, ota.cmfb_pair) }}
{{- mos("xmta", "ta", "ibias", "vss", "vss", nmos, ota.cmfb_tail) }}
{{- mos("xmtb", "tb", "ibias", "vss", "vss", nmos, ota.cmfb_tail) }}
{{- mos("xmd1", "cmfb", "cmfb", "vdd", "vdd", pmos, ota.cmfb_load) }}
{{- mos("xmd2", "cref", "cref", "vdd", "vdd", pmos, ota.cmfb_load) }}
.ends {{ cell }}
