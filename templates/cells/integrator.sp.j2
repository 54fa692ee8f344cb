* integrator{{ index }}: active-RC integrator of {{ cell }}, its resistors of unit rppd segments and its cap_cmim pair
{%- from "cells/macros.j2" import resistor with context %}
.subckt integrator{{ index }} {{ ports | join(" ") }}
x{{ cell }} vgp vgn outp outn vcm ibias vdd vss {{ cell }}

* resistors into each virtual ground, each as long as its string of unit segments
{%- for side in ("p", "n") %}
{%- for path in paths %}
{{- resistor("xr" ~ path.name ~ side, path.source ~ side, "vg" ~ side, resistor_unit, path.length_um) }}
{%- endfor %}
{%- endfor %}

* integrating capacitors, top plate on the virtual ground
xcp vgp outn cap_cmim w={{ side_um }}u l={{ side_um }}u
xcn vgn outp cap_cmim w={{ side_um }}u l={{ side_um }}u
.ends integrator{{ index }}
