* integrator: open-loop DC gain of bias + integrator_ota over the window VREF +/- V_sw
* Prints gain_db, the lowest over the window.
.include conditions.sp
.options reltol=1e-5 abstol=1e-15
.csparam vref_c = {vref}
.csparam vsw_c = {v_sw}

vdd avdd 0 {vdd}
* Master current from AVDD into IBIAS; every gate of the OTA comes from the bias cell.
ib avdd ibias {ibias}
xbias avdd 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xdut avdd 0 inp inn out vbp vcp vcn vbn integrator_ota
* INP sits at VREF and carries the AC stimulus.
vinp inp 0 dc {vref} ac 1
* Servo: DC feedback through a huge L holds v(out) near its target; the huge C grounds INN for AC.
vshift shift 0 0
efb fb 0 out shift 1
lfb fb inn 1e12
cfb inn 0 1e12

.control
set num_threads=1
* 21 targets, VREF - V_sw to VREF + V_sw inclusive.
let npts = 21
let gmin = 1e9
let vmin = 0
let miss = 0
let k = 0
while k < npts
  let vt = vref_c - vsw_c + 2*vsw_c*k/(npts - 1)
  let sh = vt - vref_c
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
  if gg < gmin
    let gmin = gg
    let vmin = vo
  end
  let k = k + 1
end
let out_lo = vref_c - vsw_c
let out_hi = vref_c + vsw_c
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
.endc
.end
