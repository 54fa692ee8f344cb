* garbled deck: a resistor without a node and a broken source
vdd vdd 0 dc
r1 vdd
ib vdd d 10u 10u 10u

.control
op
print v(d)
.endc
.end
