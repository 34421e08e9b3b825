* integrator: open-loop gain and supply currents of bias and OTA
.include conditions.sp
.options reltol=1e-5 abstol=1e-15
.csparam vcm_c = {vcm}
.csparam vsw_c = {v_sw}

* Supplies, one per block
* Each block has its own AVDD source so that its current is measured apart. The master current
* comes from the bias cell's source, so i_bias_na counts it.
vdd_ota  avdd_ota  0 {vdd}
vdd_bias avdd_bias 0 {vdd}
ib avdd_bias ibias {ibias}

* Blocks
xbias avdd_bias 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xdut  avdd_ota  0 inp inn out vbp vcp vcn vbn integrator_ota
* INP sits at VCM and carries the AC stimulus.
vinp inp 0 dc {vcm} ac 1
* Servo: DC feedback through a huge L holds v(out) near its target; the huge C grounds INN for AC.
vshift shift 0 0
efb fb 0 out shift 1
lfb fb inn 1e12
cfb inn 0 1e12

.control
set num_threads=1
* 21 targets, VCM - V_sw to VCM + V_sw inclusive.
let npts = 21
let gmin = 1e9
let vmin = 0
let miss = 0
let kmid = (npts - 1)/2
let miss_mid = 0
let i_ota_mid = 0
let i_bias_mid = 0
let out_mid = 0
let k = 0
while k < npts
  let vt = vcm_c - vsw_c + 2*vsw_c*k/(npts - 1)
  let sh = vt - vcm_c
  alter vshift dc = sh
  op
  set vo_s = $&v(out)
  destroy all
  * Second op with the shift less the first one's miss. The follower alone leaves out off its
  * target by about 0.85 V / A at the window's edges, which a low gain A would count as a miss.
  let vo = $vo_s
  let sh = sh - (vo - vt)
  alter vshift dc = sh
  op
  set vo_s = $&v(out)
  let i_ota_pt = -1e9*i(vdd_ota)
  let i_bias_pt = -1e9*i(vdd_bias)
  set i_ota_s = $&i_ota_pt
  set i_bias_s = $&i_bias_pt
  ac lin 1 0.01 0.01
  let g = db(mag(v(out)/v(inp)))
  set g_s = $&g
  * Back to the constants plot, where the loop's vectors live.
  destroy all
  let vo = $vo_s
  let gg = $g_s
  echo point $&k target $&vt out $&vo gain $&gg dB
  * A point whose output misses its target by more than 2 mV is not a point of the window.
  if abs(vo - vt) > 2e-3
    echo ERROR servo missed target $&vt, out at $&vo
    let miss = miss + 1
  end
  * Currents at the middle point, where the target is VCM itself.
  if k = kmid
    let i_ota_mid = $i_ota_s
    let i_bias_mid = $i_bias_s
    let out_mid = vo
    if abs(vo - vt) > 2e-3
      let miss_mid = 1
    end
  end
  if gg < gmin
    let gmin = gg
    let vmin = vo
  end
  let k = k + 1
end
let out_lo = vcm_c - vsw_c
let out_hi = vcm_c + vsw_c
echo v_sw = $&vsw_c
echo out_lo = $&out_lo
echo out_hi = $&out_hi
if miss > 0
  * Loud failure: no gain_db, and an ERROR line, so the row reads "not measured".
  echo ERROR $&miss points off target: gain not judged
else
  echo gain_db = $&gmin
  echo out_at_min = $&vmin
end

* Supply currents at out = VCM
if miss_mid > 0
  echo ERROR output off VCM at the middle point: currents not judged
else
  echo i_ota_na = $&i_ota_mid
  echo i_bias_na = $&i_bias_mid
  echo out_at_currents = $&out_mid
end
.endc
.end
