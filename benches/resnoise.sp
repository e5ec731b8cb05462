TUNREF resnoise: does the kit's poly resistor make thermal noise in ngspice? (before trusting the noise estimate)
* One res_high_po unit segment of the core (w 1.41 um, l 4.545 um) from node r to ground. Its resistance comes
* from an operating point with 1 uA forced into it; its noise voltage density at 1 kHz from .noise with a current
* source as the input. A resistor that makes thermal noise reads sqrt(4 k T R): the figure resnoise_ratio is the
* simulated density over that (1 when it does, 0 when the model is noiseless), at the corner's temperature.
.param ib=1u
ir 0 r dc {ib} ac 1
xr r 0 0 sky130_fd_pr__res_high_po w=1.41 l=4.545
* the simulation's temperature in C, as a voltage
btemp tc 0 v=temper
.control
set num_threads=1
op
let rdc = v(r) / 1u
let tk = 273.15 + v(tc)
let vth = sqrt(4 * 1.380649e-23 * tk * rdc)
noise v(r) ir lin 1 1k 1k
setplot noise1
let vn = onoise_spectrum
let ratio = vn / op1.vth
let vnn = vn * 1e9
let vthn = op1.vth * 1e9
echo "resnoise_temp_c = $&op1.v(tc)"
echo "resnoise_r_ohm = $&op1.rdc"
echo "resnoise_vn_nv = $&vnn"
echo "resnoise_4ktr_nv = $&vthn"
echo "resnoise_ratio = $&ratio"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
