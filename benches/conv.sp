* Hoplin conv: conversion gain, supply power and IF common mode, the whole mixer on transistors
*
* The circuit and stimulus are benches/conv_circuit.spice. Settle 100 ns, then one DFT over 100 ns
* (10 IF, 190 RF and 180 LO periods): benches/conv.py.

.include conv_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 200n 0 10p
wrdata conv.dat v(ifp) v(ifn) i(vdd) v(vdd)
.endc
.end
