* retime: TSPC flip-flop on the rising edge of ckb for the DAC, and one on the rising edge of ck for the k0 pulse
{%- from "cells/macros.j2" import mos, inverter with context %}
{%- macro tspc(name, d, clock, qb) %}
{{- mos(name ~ "p1", name ~ "a", d, "vdd", "vdd", pmos, retime.p) }}
{{- mos(name ~ "p2", name ~ "x", clock, name ~ "a", "vdd", pmos, retime.p) }}
{{- mos(name ~ "n1", name ~ "x", d, "vss", "vss", nmos, retime.n) }}
{{- mos(name ~ "p3", name ~ "y", clock, "vdd", "vdd", pmos, retime.p) }}
{{- mos(name ~ "n2", name ~ "y", name ~ "x", name ~ "b", "vss", nmos, retime.n) }}
{{- mos(name ~ "n3", name ~ "b", clock, "vss", "vss", nmos, retime.n) }}
{{- mos(name ~ "p4", qb, name ~ "y", "vdd", "vdd", pmos, retime.p) }}
{{- mos(name ~ "n4", qb, clock, name ~ "c", "vss", nmos, retime.n) }}
{{- mos(name ~ "n5", name ~ "c", name ~ "y", "vss", "vss", nmos, retime.n) }}
{%- endmacro %}
.subckt retime d ck ckb r rb s sb vdd vss

* retime on the falling edge of the clock: rd is the inverse of d
{{- tspc("xf1", "d", "ckb", "rd") }}
{{- inverter("xi1", "rd", "rb", "vdd", "vss", retime.out) }}
{{- inverter("xi2", "rb", "r", "vdd", "vss", retime.out) }}

* re-sample on the next rising edge: s is r one half period later
{{- tspc("xf2", "rb", "ck", "s") }}
{{- inverter("xi3", "s", "sb", "vdd", "vss", retime.out) }}
.ends retime
