* modulator: second-order CIFB continuous-time delta-sigma modulator, one-bit quantizer and NRZ DAC
.subckt modulator inp inn clk out vrefp vrefn vcm ibias vdd vss

* loop filter
xi1 inp inn dp dn x1p x1n vcm ibias vdd vss integrator1
xi2 x1p x1n dp dn kp kn x2p x2n vcm ib2 vdd vss integrator2

* quantizer, retiming and DAC
xck clk ck ckb vdd vss clock
xq x2p x2n ck y yb vdd vss comparator
xrt yb ck ckb out rb s sb vdd vss retime
xdac out rb s sb vrefp vrefn dp dn kp kn vdd vss dac

* bias of the second OTA
xb ibias ib2 vdd vss bias
.ends modulator
