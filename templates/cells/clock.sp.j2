* clock: input buffer, clk to ck and ckb
{%- from "cells/macros.j2" import inverter with context %}
.subckt clock clk ck ckb vdd vss
{{- inverter("xi1", "clk", "ckb", "vdd", "vss", clock.first) }}
{{- inverter("xi2", "ckb", "ck", "vdd", "vss", clock.second) }}
.ends clock
