* comparator: the StrongARM latch and SR latch behind the clock buffer, inputs {{ logic.input_mv }} mV apart about vcm in alternating sense
.include {{ netlist }}

* supplies
vdd vdd 0 {vdd}

* clock rising at the middle of each period, falling at its end
vclk clk 0 pulse(0 {vdd} {{ "%.6e" | format(clock.delay_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%g" | format(clock.edge_s) }} {{ "%.6e" | format(clock.high_s) }} {{ "%.6e" | format(clock.period_s) }})

* input: half the difference on each side, changed at each falling edge
bp inp 0 v = {{ modulator.vcm }} + 0.5e-3 * pwl(time, {{ inputs | join(", ") }})
bn inn 0 v = {{ modulator.vcm }} - 0.5e-3 * pwl(time, {{ inputs | join(", ") }})

xck clk ck ckb vdd 0 clock
xq inp inn ck q qb vdd 0 comparator

.option rshunt=1e12 klu reltol=5e-4
.control
tran {{ "%g" | format(logic.step_ns) }}n {{ "%.9e" | format(logic.stop_s) }} 0 {{ "%g" | format(logic.step_ns) }}n
write {{ logic.record }} v(clk) v(inp) v(inn) v(q) v(qb)
let points = length(time)
print points
.endc
.end
