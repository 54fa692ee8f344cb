* comparator: StrongARM latch on the rising edge of ck, buffered into a NOR SR latch
{%- from "cells/macros.j2" import mos, inverter with context %}
.subckt comparator inp inn ck q qb vdd vss

* latch: on falls when inp is above inn
{{- mos("xm0", "tail", "ck", "vss", "vss", nmos, comparator.tail) }}
{{- mos("xm1", "dip", "inp", "tail", "vss", nmos, comparator.pair) }}
{{- mos("xm2", "din", "inn", "tail", "vss", nmos, comparator.pair) }}
{{- mos("xm3", "on", "op", "dip", "vss", nmos, comparator.cross_n) }}
{{- mos("xm4", "op", "on", "din", "vss", nmos, comparator.cross_n) }}
{{- mos("xm5", "on", "op", "vdd", "vdd", pmos, comparator.cross_p) }}
{{- mos("xm6", "op", "on", "vdd", "vdd", pmos, comparator.cross_p) }}

* reset while ck is low
{%- for node in ("on", "op", "dip", "din") %}
{{- mos("xmr" ~ loop.index, node, "ck", "vdd", "vdd", pmos, comparator.reset) }}
{%- endfor %}

* buffers, so that the latch's state does not load on and op unequally
{{- inverter("xb1", "on", "son", "vdd", "vss", comparator.buffer) }}
{{- inverter("xb2", "op", "sop", "vdd", "vss", comparator.buffer) }}

* NOR SR latch: son high sets q, sop high resets it
{{- mos("xms1", "q1", "sop", "vdd", "vdd", pmos, comparator.nor_p) }}
{{- mos("xms2", "q", "qb", "q1", "vdd", pmos, comparator.nor_p) }}
{{- mos("xms3", "q", "sop", "vss", "vss", nmos, comparator.nor_n) }}
{{- mos("xms4", "q", "qb", "vss", "vss", nmos, comparator.nor_n) }}
{{- mos("xms5", "qb1", "son", "vdd", "vdd", pmos, comparator.nor_p) }}
{{- mos("xms6", "qb", "q", "qb1", "vdd", pmos, comparator.nor_p) }}
{{- mos("xms7", "qb", "son", "vss", "vss", nmos, comparator.nor_n) }}
{{- mos("xms8", "qb", "q", "vss", "vss", nmos, comparator.nor_n) }}
.ends comparator
