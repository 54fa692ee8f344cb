{#- kit device lines shared by the cell templates -#}
{%- macro mos(name, d, g, s, b, model, dev) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ dev.w }}u l={{ dev.l }}u ng={{ dev.ng }}
{%- endmacro %}
{%- macro inverter(name, a, y, hi, lo, dev) %}
{{- mos(name ~ "p", y, a, hi, "vdd", pmos, dev.p) }}
{{- mos(name ~ "n", y, a, lo, "vss", nmos, dev.n) }}
{%- endmacro %}
{%- macro resistor(name, a, b, unit, length_um) %}
{{ name }} {{ a }} {{ b }} vss rppd w={{ unit.w_um }}u l={{ "%.3f" | format(length_um) }}u b=0
{%- endmacro %}
