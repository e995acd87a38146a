Noise figure method on a matched 6 dB pad
* The source is taken at 290 K and the pad at 25 C, as the noise bench takes the antennas and the circuit.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Rshunt1 in 0 150.48
Rseries in out 37.35
Rshunt2 out 0 150.48
Rload out 0 50
.temp 25
.control
set num_threads=1
op
let circuit_temp = @rsrc[temp]
alter rsrc dtemp = 16.85 - circuit_temp
noise v(out) vsrc lin 1 12g 12g 1
setplot noise1
let source = onoise_rsrc^2
let own = onoise_spectrum^2 - onoise_rload^2
let nf = 10*log10(own/source)
echo nf_db = $&nf
.endc
.end
