* failing measure: the RC node never reaches 2 V
v1 a 0 pulse(0 1 1n 1n 1n 10n 20n)
r1 a b 1k
c1 b 0 1p

.control
tran 0.1n 40n
meas tran rise_ns when v(b)=0.5 rise=1
meas tran never_ns when v(b)=2
print rise_ns
.endc
.end
