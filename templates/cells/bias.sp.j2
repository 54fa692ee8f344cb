* bias: mirror from the first OTA's ibias to the second OTA's
{%- from "cells/macros.j2" import mos with context %}
.subckt bias ibias ib2 vdd vss
{{- mos("xmn", "pb", "ibias", "vss", "vss", nmos, bias.n) }}
{{- mos("xmp1", "pb", "pb", "vdd", "vdd", pmos, bias.p) }}
{{- mos("xmp2", "ib2", "pb", "vdd", "vdd", pmos, bias.p) }}
.ends bias
