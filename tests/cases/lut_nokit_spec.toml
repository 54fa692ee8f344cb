# specification naming a kit that does not exist

kit = "nokit"

[supply]
vdd_min = 1.08
vdd = 1.2
vdd_max = 1.32
temp_min = -40
temp_max = 125

[modulator]
fs_hz = 32e6
bw_hz = 250e3
vrefp = 0.9
vrefn = 0.3
vcm = 0.6
ibias_ua = 10.0

[devices]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
