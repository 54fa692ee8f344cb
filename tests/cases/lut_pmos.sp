* PMOS at one bias point: id, gm and cgg from .op and .ac, drain noise from .noise
vg 0 g {vgs} ac 1
vd 0 d {vds}
vb b 0 {vsb}
x1 d g 0 b sg13_lv_pmos w=10u l={length} ng=1
h1 out 0 vd 1

.control
op
let id = -i(vd)
print id
ac lin 1 1e6 1e6
let gm = real(-i(vd))
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
print gm cgg
noise v(out) vg dec 1 1 1e6
setplot noise1
let noise_1hz = onoise_spectrum[0]^2
let noise_1mhz = onoise_spectrum[6]^2
print frequency[0] frequency[6] noise_1hz noise_1mhz
.endc
.end
