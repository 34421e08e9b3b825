* ota_op: gm and gds of bias + integrator_ota at output = VCM, tt 3.3 V 27 C, and the gain there.
* ------------------------------------------------------------------------------------------------
* ota_op.sp: small-signal parameters of the amplifier for the gain formula
* ------------------------------------------------------------------------------------------------
* Not a sign-off bench, and no configuration lists it. It loads its own tt models so that
* tests/test_gain_hand.py can run it alone from any folder and compare the gain with its gm-gds formula.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/integrator_ota.spice
.include conditions.sp
.temp 27
.param vdd = 3.3
.options reltol=1e-5 abstol=1e-15

vdd avdd 0 {vdd}
ib avdd ibias {ibias}
xbias avdd 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xdut avdd 0 inp inn out vbp vcp vcn vbn integrator_ota
vinp inp 0 dc {vcm} ac 1
* Servo as in the integrator bench, target = VCM: no shift.
efb fb 0 out 0 1
lfb fb inn 1e12
cfb inn 0 1e12

.control
set num_threads=1
op
* Output side of the OTA: xin_n, xsink_r, xcasc_nr, xcasc_pr, xload_r (totals over m).
let gm_in = @m.xdut.xin_n.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_in = @m.xdut.xin_n.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_sink = @m.xdut.xsink_r.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_casc_n = @m.xdut.xcasc_nr.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_casc_n = @m.xdut.xcasc_nr.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_casc_n = @m.xdut.xcasc_nr.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_casc_p = @m.xdut.xcasc_pr.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmbs_casc_p = @m.xdut.xcasc_pr.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gds_casc_p = @m.xdut.xcasc_pr.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_load = @m.xdut.xload_r.msky130_fd_pr__pfet_g5v0d10v5[gds]
* Branch currents (magnitudes, nA) and the supply split.
let id_tail_na = 1e9*abs(@m.xdut.xtail.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_in_na = 1e9*abs(@m.xdut.xin_n.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_sink_na = 1e9*abs(@m.xdut.xsink_r.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_casc_na = 1e9*abs(@m.xdut.xcasc_nr.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_ota_na = id_tail_na + 1e9*abs(@m.xdut.xload_l.msky130_fd_pr__pfet_g5v0d10v5[id]) + 1e9*abs(@m.xdut.xload_r.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_vbp_na = 1e9*abs(@m.xbias.xbp.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_vcn_na = 1e9*abs(@m.xbias.xcn.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_vcp_na = 1e9*abs(@m.xbias.xcp.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_vbnc_na = 1e9*abs(@m.xbias.xbnc.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_vbpc_na = 1e9*abs(@m.xbias.xbpc.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_master_na = 1e9*abs(@m.xbias.xmaster.msky130_fd_pr__nfet_g5v0d10v5[id])
* The master comes from AVDD through ib, so it is counted in i(vdd).
let i_avdd_na = -1e9*i(vdd)
let i_bias_na = i_avdd_na - i_ota_na
let vout = v(out)
let vfold = v(xdut.fold_r)
let vsd_load = v(avdd) - v(xdut.top_r)
let vsd_tail = v(avdd) - v(xdut.tail)
let vcn = v(vcn)
let vcp = v(vcp)
let vibias = v(ibias)
* Hand calculation: A = gm_in (R_n || R_p), each side a cascode over its source resistance.
let r_f = 1/(gds_sink + gds_in)
let r_n = 1/gds_casc_n + r_f + (gm_casc_n + gmbs_casc_n)*r_f/gds_casc_n
let r_p = 1/gds_casc_p + 1/gds_load + (gm_casc_p + gmbs_casc_p)/(gds_casc_p*gds_load)
let r_out = r_n*r_p/(r_n + r_p)
let gain_db_hand = 20*log10(gm_in*r_out)
print gm_in gds_in gds_sink gm_casc_n gmbs_casc_n gds_casc_n gm_casc_p gmbs_casc_p gds_casc_p gds_load
print r_n r_p r_out gain_db_hand
print id_tail_na id_in_na id_sink_na id_casc_na i_ota_na
print id_master_na id_vbp_na id_vcn_na id_vcp_na id_vbnc_na id_vbpc_na i_bias_na i_avdd_na
print vout vfold vsd_load vsd_tail vcn vcp vibias
ac lin 1 0.01 0.01
let gain_db_op = db(mag(v(out)/v(inp)))
print gain_db_op
.endc
.end
