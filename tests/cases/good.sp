* good deck: gate-source voltage of an NMOS diode at 10 uA
vdd vdd 0 {vdd}
ib vdd d 10u
xm1 d d 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
op
let vgs_mv = 1e3 * v(d)
print vgs_mv
.endc
.end
