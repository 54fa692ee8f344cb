* dac: inverters from vrefp and vrefn that drive the DAC and k0 resistors
{%- from "cells/macros.j2" import inverter with context %}
.subckt dac r rb s sb vrefp vrefn dp dn kp kn vdd vss

* retimed bit: dp at vrefn while r is high
{{- inverter("xd1", "r", "dp", "vrefp", "vrefn", dac) }}
{{- inverter("xd2", "rb", "dn", "vrefp", "vrefn", dac) }}

* re-sampled bit: kp at vrefp while s is high
{{- inverter("xk1", "sb", "kp", "vrefp", "vrefn", dac) }}
{{- inverter("xk2", "s", "kn", "vrefp", "vrefn", dac) }}
.ends dac
