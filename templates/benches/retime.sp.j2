* retime: clock buffer, both flip-flops and the DAC drivers on their rppd loads, fed a bit pattern that settles {{ logic.setup_ns }} ns before each falling edge
.include {{ netlist }}

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {{ modulator.vrefp }}
vrefn vrefn 0 {{ modulator.vrefn }}
vcm vcm 0 {{ modulator.vcm }}

* clock rising at the middle of each period, falling at its end
vclk clk 0 pulse(0 {vdd} {{ "%.6e" | format(clock.delay_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%.6e" | format(clock.high_s) }} {{ "%.6e" | format(clock.period_s) }})

* data in the comparator's sense, which the retiming inverts
bd d 0 v = {vdd} * pwl(time, {{ data | join(", ") }})

xck clk ck ckb vdd 0 clock
xrt d ck ckb r rb s sb vdd 0 retime
xdac r rb s sb vrefp vrefn dp dn kp kn vdd 0 dac

* DAC loads: both integrators' DAC resistors and one k0 resistor on each d node, one k0 resistor on each k node
{%- for side in ("p", "n") %}
{%- for name, length in loads.d %}
xl{{ name }}{{ side }} d{{ side }} vcm 0 rppd w={{ resistor.w_um }}u l={{ "%.3f" | format(length) }}u b=0
{%- endfor %}
xlk{{ side }} k{{ side }} vcm 0 rppd w={{ resistor.w_um }}u l={{ "%.3f" | format(loads.k) }}u b=0
{%- endfor %}

.option rshunt=1e12 klu reltol=5e-4
.control
tran {{ "%g" | format(logic.step_ns) }}n {{ "%.9e" | format(logic.stop_s) }} 0 {{ "%g" | format(logic.step_ns) }}n
write {{ logic.record }} v(clk) v(d) v(r) v(s) v(dp) v(dn) v(kp) v(kn)
let points = length(time)
print points
.endc
.end
