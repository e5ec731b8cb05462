TUNREF bow: VREF(T) of the core and the trim at code 32 with an ideal amplifier, -40 to 125 C (design review R9)
* The derivation of the trim search's target offset (tunref/trim.py, TRIM_OFFSET_V): the pnp's XTI = 5 leaves
* VREF(T) a bow; a trim to exactly 1.250 V at 27 C would leave the whole curve low. The same ideal servo as the
* ladder bench (an integrator, 1 mS into 10 pF, and a buffer to VREF) forces SA = SB; each temperature is its
* own transient of 12 us from the operating point with the servo's node held at 1.25 V (.ic without uic: an
* operating point alone can find the ideal bandgap's second solution near 0.4 V). Every 5 C from -40 to 125 C.
* The post script prints the bow (max - min), the temperature of its peak, and VREF(27 C) less the bow's centre.
vsup vdd 0 dc {vdd}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vdd}
xcore vref sa ttop tbot 0 tunref_core
xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim
gint 0 vi sa sb 1m
cint vi 0 10p
evref vref 0 vi 0 1
.ic v(vi)=1.25
.control
set num_threads=1
let temp_c = -40
while temp_c < 126
  option temp = $&temp_c
  tran 100n 12u
  let vend = v(vref)[length(v(vref)) - 1]
  let vmid = v(vref)[length(v(vref)) - 21]
  echo "bow_point $&temp_c $&vend $&vmid"
  destroy all
  let temp_c = temp_c + 5
end
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
