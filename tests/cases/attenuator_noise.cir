* Known-answer noise figure: 10 dB matched T-pad between a 100 ohm source held at 290 K and a 100 ohm load
* The test writes corner.inc beside this deck: ".temp T" and ".param dt_src = {16.85 - T}".
* Closed form with the load counted: F = 1 + (2 L - 1) T / 290, L = 10, T in kelvin.
.include corner.inc
.options sparse
V1 emf 0 dc 0 ac 1
* source resistance at 290 K whatever the circuit temperature (dtemp is honoured by .noise; temp= is not)
Rs emf in 100 dtemp={dt_src}
* T-pad, Z0 = 100, K = sqrt(10): series Z0 (K-1)/(K+1), shunt 2 Z0 K/(K^2-1)
Ra in mid 51.9493853296
Rb mid out 51.9493853296
Rc mid 0 70.2728368926
* matched load, at the circuit temperature
Rl out 0 100
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out) V1 lin 2 100meg 200meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
