* missing model: the device names a model the PDK does not have
vdd vdd 0 {vdd}
ib vdd d 10u
m1 d d 0 0 nomodel_nmos w=2u l=1u

.control
op
print v(d)
.endc
.end
