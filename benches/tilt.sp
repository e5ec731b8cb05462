TUNREF tilt: trimmed VREF(T) of the core and the trim cell with an ideal amplifier, per mismatch sample (R17)
* What a PTAT trim at 27 C leaves of each sample's own error, cheaply: the core and the trim cell (both from
* signoff, with the sample's mismatch), the ideal servo of the ladder and bow benches (1 mS into 10 pF and a
* buffer to VREF) forcing SA = SB, every reading a 12 us transient from the servo's node held at 1.25 V (.ic
* without uic; an operating point alone can find the ideal bandgap's second solution near 0.4 V). The OTA, the
* choppers and the follower are not here: their share is the offset row's residual times 1/beta (11.6).
* Trim as tunref/trim.py: VREF at codes 16 and 48 at 27 C, the line through them to the target, the nearest
* code and its neighbour towards the error. Then VREF at both codes at -40, 0, 40, 85 and 125 C, and the curve
* interpolated between them to meet the target exactly at 27 C (a continuous trim: no quantisation). Figures:
*   code                     the kept code (nearer the target at 27 C)
*   d_m40_mv, d_0_mv, d_40_mv, d_85_mv, d_125_mv   continuous-trim VREF(T) - VREF(27 C)
* The spread of d_m40_mv and d_125_mv over samples is the tilt that the trim does not remove; their value
* without mismatch is the bow. Target: 1.250 V + 2.68 mV, VREF(27 C) above the bow's centre (bench bow at tt,
* design review R9); tunref/trim.py's TARGET_V is to carry the same.
.csparam target = {vref_nom + 2.68m}
.csparam vddc = {vdd}
vsup vdd 0 dc {vdd}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
xcore vref sa ttop tbot 0 tunref_core
xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim
* VREF up moves SB up more than SA, so a current 1 mS x (SA - SB) into VI is negative feedback.
gint 0 vi sa sb 1m
cint vi 0 10p
evref vref 0 vi 0 1
.ic v(vi)=1.25
.control
set num_threads=1
save v(vref)
* shell variables carry values across analyses (each transient's plot is destroyed after its reading);
* setting a code: bit k of c onto vt<k>, 0 or VDD
option temp = 27
foreach code 16 48
  let c = $code
  let k = 0
  while k < 6
    let b = floor(c / 2) * 2
    let bv = (c - b) * vddc
    let c = b / 2
    alter vt$&k dc = $&bv
    let k = k + 1
  end
  tran 100n 12u
  let vr = v(vref)[length(v(vref)) - 1]
  set v$code = $&vr
  destroy all
end
let step = ($v48 - $v16) / 32
let c0 = floor(16 + (target - $v16) / step + 0.5)
set code0 = $&c0
let c = c0
let k = 0
while k < 6
  let b = floor(c / 2) * 2
  let bv = (c - b) * vddc
  let c = b / 2
  alter vt$&k dc = $&bv
  let k = k + 1
end
tran 100n 12u
let vr = v(vref)[length(v(vref)) - 1]
set vc0 = $&vr
destroy all
let c1 = $code0 + 1
if $vc0 > target
  let c1 = $code0 - 1
end
set code1 = $&c1
* the two codes at every temperature
foreach t -40 0 27 40 85 125
  option temp = $t
  foreach which 0 1
    if $which = 0
      let c = $code0
    else
      let c = $code1
    end
    let k = 0
    while k < 6
      let b = floor(c / 2) * 2
      let bv = (c - b) * vddc
      let c = b / 2
      alter vt$&k dc = $&bv
      let k = k + 1
    end
    tran 100n 12u
    let vr = v(vref)[length(v(vref)) - 1]
    let vmid = v(vref)[length(v(vref)) - 21]
    let settle_uv = abs(vr - vmid) * 1e6
    if settle_uv > 10
      echo "tilt: the servo had not settled at $t C (VREF moved $&settle_uv uV in the last 2 us)"
    end
    set va$which = $&vr
    destroy all
  end
  set w0_$t = $va0
  set w1_$t = $va1
end
* continuous trim: a * (code1 - code0) codes beyond code0 meets the target at 27 C
let a = (target - $w0_27) / ($w1_27 - $w0_27)
let kept = $code0
if abs($w1_27 - target) < abs($w0_27 - target)
  let kept = $code1
end
let code = kept
let vc27 = $w0_27 + a * ($w1_27 - $w0_27)
let d_m40_mv = ($w0_-40 + a * ($w1_-40 - $w0_-40) - vc27) * 1e3
let d_0_mv = ($w0_0 + a * ($w1_0 - $w0_0) - vc27) * 1e3
let d_40_mv = ($w0_40 + a * ($w1_40 - $w0_40) - vc27) * 1e3
let d_85_mv = ($w0_85 + a * ($w1_85 - $w0_85) - vc27) * 1e3
let d_125_mv = ($w0_125 + a * ($w1_125 - $w0_125) - vc27) * 1e3
echo "code = $&code"
echo "d_m40_mv = $&d_m40_mv"
echo "d_0_mv = $&d_0_mv"
echo "d_40_mv = $&d_40_mv"
echo "d_85_mv = $&d_85_mv"
echo "d_125_mv = $&d_125_mv"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
