* inverter_chain: twenty logic-size inverters on the sndr bench's clock

vdd vdd 0 {vdd}
vclk n0 0 pulse(0 {vdd} 1.557500e-08 1e-10 1e-10 1.552500e-08 3.125000e-08)

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

x1 n0 n1 vdd 0 inverter
x2 n1 n2 vdd 0 inverter
x3 n2 n3 vdd 0 inverter
x4 n3 n4 vdd 0 inverter
x5 n4 n5 vdd 0 inverter
x6 n5 n6 vdd 0 inverter
x7 n6 n7 vdd 0 inverter
x8 n7 n8 vdd 0 inverter
x9 n8 n9 vdd 0 inverter
x10 n9 n10 vdd 0 inverter
x11 n10 n11 vdd 0 inverter
x12 n11 n12 vdd 0 inverter
x13 n12 n13 vdd 0 inverter
x14 n13 n14 vdd 0 inverter
x15 n14 n15 vdd 0 inverter
x16 n15 n16 vdd 0 inverter
x17 n16 n17 vdd 0 inverter
x18 n17 n18 vdd 0 inverter
x19 n18 n19 vdd 0 inverter
x20 n19 n20 vdd 0 inverter

.option rshunt=1e12 klu method=gear

.control
tran 3.125e-08 5e-07 0 3n
let last = n20[length(n20) - 1]
print last
.endc
.end
