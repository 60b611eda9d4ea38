* wrdata format probe: RC low pass, R = 1k, C = 1p (pole at 159 MHz), read back by read_table
V1 in 0 dc 0 sin(0 1 100meg) ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n
wrdata tran.txt v(in) v(out)
ac lin 3 100meg 300meg
* complex v(out) as two columns, mag/ph as one each
wrdata ac.txt v(out) mag(v(out)) ph(v(out))
set sqrnoise
noise v(out) V1 lin 3 100meg 300meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
setplot noise2
wrdata noise_total.txt onoise_total inoise_total
.endc
.end
