* ota stand-in: 40 dB with poles at 500 kHz and 150 MHz, common mode 0.9 vcm with a pole at 10 MHz
.subckt ota1 inp inn outp outn vcm ibias vdd vss
rbias ibias vss 10k

* differential path
gfirst vss first inp inn 1m
rfirst first vss 100k
cfirst first vss 3.1831p
gsecond vss second first vss 1m
rsecond second vss 1k
csecond second vss 1.061p

* common mode
gmode vss mode vcm vss 0.9m
rmode mode vss 1k
cmode mode vss 15.915p

ebuffer held vss mode vss 1

* outputs
eoutp outp held second vss 0.5
eoutn outn held second vss -0.5
.ends ota1
